// SAR controller testbench

`timescale 1ns / 1ps

module sar_ctrl_tb;

    localparam real PERIOD     = 1000.0 / 24.0;
    localparam real TRIM_STEP  = 1.0 / 2048.0;
    localparam int  CAL_CYCLES = 62;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        q = 1'bx;
    logic        sample, cal, cmp_en, valid, cal_done;
    logic [31:0] sel;
    logic [4:0]  b;
    logic [6:0]  trim;
    logic [9:0]  dout;

    sar_ctrl dut (.*);

    always #(PERIOD / 2.0) clk = !clk;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;
    int seed = 20260101;
    logic checking = 1'b0;

    // Analog model state
    real vin = 0.0;
    real vin_held = 0.0;
    real offset = 0.0;
    real noise_sigma = 0.0;
    logic random_comparator = 1'b0;
    int  late_decisions = 0;

    function automatic int tap_of(input logic [31:0] select);
        tap_of = -1;
        for (int i = 0; i < 32; i++)
            if (select[i]) tap_of = i;
    endfunction

    function automatic real trim_volts(input logic [6:0] code);
        trim_volts = (real'(code) - 64.0) * TRIM_STEP;
    endfunction

    function automatic int ideal_code(input real v);
        real scaled;
        scaled = $floor(1024.0 * v);
        if (scaled < 0.0) ideal_code = 0;
        else if (scaled > 1023.0) ideal_code = 1023;
        else ideal_code = int'(scaled);
    endfunction

    function automatic int expected_trim(input real vos);
        expected_trim = 0;
        for (int c = 0; c < 128; c++)
            if (trim_volts(c[6:0]) < vos) expected_trim = c;
    endfunction

    // Find x or z bits
    // The reduction is used in place of $isunknown, which reports wide
    // concatenations as unknown in this Icarus release.
    function automatic logic has_unknown(input logic [65:0] value);
        has_unknown = (^value) === 1'bx;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t ns: %s", $time, what);
    endtask

    // Hold the input
    // The top plate opens at the falling edge of sample outside calibration.
    always @(negedge sample)
        if (!cal) vin_held = vin;

    // Strobe the latch
    // A decision is made while the clock is low and held until the next strobe.
    always @(negedge clk) begin
        real difference, noise;
        int tap;
        if (cmp_en === 1'b1) begin
            if (cal) begin
                difference = 0.0;
            end else begin
                tap = tap_of(sel);
                difference = real'(tap) / 32.0 + real'(b) / 1024.0 - vin_held;
            end
            noise = 0.0;
            if (noise_sigma > 0.0)
                noise = noise_sigma * real'($dist_normal(seed, 0, 1000)) / 1000.0;
            #2;
            if (random_comparator) begin
                // Move some decisions past the sampling edge to mimic a slow latch.
                if ($urandom % 4 == 0) begin
                    late_decisions++;
                    #(PERIOD / 2.0);
                end
                q = $urandom % 2;
            end else begin
                q = (difference + offset - trim_volts(trim) + noise) > 0.0;
            end
        end
    end

    // Check every clock
    always @(negedge clk) if (checking) begin
        logic [65:0] outputs;
        outputs = {sample, cal, sel, b, trim, cmp_en, dout, valid, cal_done};
        checks++;
        if (has_unknown(outputs)) begin
            unknown_outputs++;
            fail($sformatf("unknown output %b", outputs));
        end
        if (!$onehot(sel))
            fail($sformatf("select not one-hot: %h", sel));
        if ((cal || sample) && (sel !== 32'h0001_0000 || b !== 5'd0))
            fail($sformatf("select %h and b %b while sampling or calibrating", sel, b));
        if (sample && cmp_en)
            fail("strobe enabled while sampling");
    end

    // Check each code
    // Every conversion is queued at its sampling edge and checked at its
    // valid pulse. Conversions that saw a random decision are only counted.
    real  queue_in[$];
    logic queue_tainted[$];
    logic judging = 1'b0;
    int   codes_checked = 0;

    always @(negedge sample)
        if (!cal) begin
            queue_in.push_back(vin);
            queue_tainted.push_back(random_comparator || !judging);
        end

    always @(negedge clk)
        if (random_comparator && cmp_en && !cal && queue_tainted.size() > 0)
            queue_tainted[queue_tainted.size() - 1] = 1'b1;

    always @(negedge rst_n) begin
        queue_in.delete();
        queue_tainted.delete();
    end

    always @(posedge clk) begin
        #1;
        if (valid === 1'b1 && rst_n) begin
            real v;
            logic tainted;
            if (queue_in.size() == 0) begin
                fail("valid with no sampled input");
            end else begin
                v = queue_in.pop_front();
                tainted = queue_tainted.pop_front();
                if (!tainted) begin
                    codes_checked++;
                    if (dout !== ideal_code(v))
                        fail($sformatf("vin %.9f V gave %0d, expected %0d", v, dout, ideal_code(v)));
                end
            end
        end
    end

    // Reset and calibrate
    task automatic reset_and_calibrate(output int cycles);
        rst_n = 1'b0;
        #(PERIOD * 3.3);
        @(negedge clk);
        #3 rst_n = 1'b1;
        cycles = 0;
        while (cycles < 200) begin
            @(posedge clk);
            cycles++;
            #1;
            if (cal_done) break;
        end
    endtask

    // Convert a list of inputs
    real inputs[$];

    // Each input is applied right after a sampling edge, then the run
    // waits for the last valid so that every code is checked.
    task automatic run_codes(input string name);
        int codes_before, failed_before, count;
        codes_before = codes_checked;
        failed_before = failures;
        count = inputs.size();
        foreach (inputs[i]) begin
            @(negedge sample);
            #5 vin = inputs[i];
        end
        repeat (3) @(posedge valid);
        $display("  %-22s %5d codes, %0d failures", name, codes_checked - codes_before, failures - failed_before);
        if (codes_checked - codes_before < count)
            fail($sformatf("%s: %0d codes checked of %0d", name, codes_checked - codes_before, count));
    endtask

    // Calibrate against one offset
    task automatic check_trim(input real vos, input real sigma);
        int cycles, found, expected;
        offset = vos;
        noise_sigma = sigma;
        reset_and_calibrate(cycles);
        found = trim;
        expected = expected_trim(vos);
        $display("  offset %7.3f mV noise %5.3f mV: trim %3d, expected %3d, %0d cycles",
                 vos * 1e3, sigma * 1e3, found, expected, cycles);
        if (cycles != CAL_CYCLES)
            fail($sformatf("calibration took %0d cycles", cycles));
        if (found != expected)
            fail($sformatf("trim %0d for offset %.4f mV, expected %0d", found, vos * 1e3, expected));
        repeat (30) begin
            @(negedge clk);
            if (trim !== found[6:0]) fail("trim moved after calibration");
        end
        noise_sigma = 0.0;
    endtask

    initial begin
        int cycles;
        real vos;

        $display("sar_ctrl testbench");

        // Reset with the comparator unknown
        $display("reset test");
        #(PERIOD * 2.2);
        if (has_unknown({sample, cal, sel, b, trim, cmp_en, dout, valid, cal_done})) begin
            unknown_outputs++;
            fail($sformatf("outputs unknown in reset: %b", {sample, cal, sel, b, trim, cmp_en, dout, valid, cal_done}));
        end
        if (!(sample && cal && sel == 32'h0001_0000 && b == 0 && trim == 7'd64
              && !cmp_en && dout == 0 && !valid && !cal_done))
            fail("reset values");
        checking = 1'b1;
        q = 1'b0;

        // Calibration count
        $display("calibration count");
        reset_and_calibrate(cycles);
        $display("  cal_cycles = %0d", cycles);
        if (cycles != CAL_CYCLES) fail($sformatf("calibration took %0d cycles", cycles));

        // Trim search
        $display("trim search");
        check_trim(0.0001, 0.0);
        check_trim(0.0033, 0.0);
        check_trim(-0.0029, 0.0);
        check_trim(0.0125, 0.0);
        check_trim(-0.0127, 0.0);
        check_trim(0.0, 0.0);
        check_trim(-5.0 * TRIM_STEP, 0.0);
        check_trim(0.030, 0.0);
        check_trim(-0.040, 0.0);
        for (int i = 0; i < 6; i++) begin
            vos = (real'($dist_uniform(seed, -40, 40)) + 0.5) * TRIM_STEP;
            check_trim(vos, 0.25 * TRIM_STEP);
        end

        // Conversions with the trim nulled
        $display("conversions");
        offset = trim_volts(trim);
        judging = 1'b1;

        inputs.delete();
        for (int k = 0; k <= 32; k++) inputs.push_back(real'(k) / 32.0);
        run_codes("tap thresholds");

        inputs.delete();
        for (int k = 1; k < 32; k++) inputs.push_back(real'(k) / 32.0 - 1.0 / 1048576.0);
        run_codes("below tap thresholds");

        inputs = '{0.0, 1.0 / 4096.0, -0.01, 1.0, 1.0 - 1.0 / 1048576.0, 1.02};
        run_codes("rails");

        inputs.delete();
        for (int n = 0; n < 1024; n++) inputs.push_back(real'(n) / 1024.0);
        run_codes("code thresholds");

        inputs.delete();
        for (int n = 1; n < 1024; n += 3) inputs.push_back(real'(n) / 1024.0 - 1.0 / 1048576.0);
        run_codes("below code thresholds");

        inputs.delete();
        for (int i = 0; i < 400; i++) inputs.push_back(real'($urandom(seed) % 1048576) / 1048576.0);
        run_codes("random");

        // Garbage and late decisions
        $display("random comparator");
        random_comparator = 1'b1;
        repeat (12 * 60) @(posedge clk);
        random_comparator = 1'b0;
        $display("  %0d late decisions", late_decisions);

        // Reset during a conversion
        $display("reset during conversion");
        repeat (5) @(posedge clk);
        #7 rst_n = 1'b0;
        #1;
        if (!(sample && cal && sel == 32'h0001_0000 && b == 0 && trim == 7'd64
              && !cmp_en && dout == 0 && !valid && !cal_done))
            fail("asynchronous reset values");
        offset = 0.0021;
        judging = 1'b0;
        reset_and_calibrate(cycles);
        if (cycles != CAL_CYCLES) fail($sformatf("recalibration took %0d cycles", cycles));
        offset = trim_volts(trim);
        judging = 1'b1;
        inputs = '{0.3, 0.71, 0.5, 0.25};
        run_codes("after reset");

        checking = 1'b0;
        $display("checks = %0d", checks);
        $display("codes = %0d", codes_checked);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Stop a hung run
    initial begin
        #(PERIOD * 60000);
        $display("FAIL: time-out");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
