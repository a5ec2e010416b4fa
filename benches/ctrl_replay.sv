// Controller replay testbench
`timescale 1ps / 1ps

module ctrl_replay;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        q = 1'b0;
    logic        sample, cal, cmp_en, valid, cal_done;
    logic [31:0] sel;
    logic [4:0]  b;
    logic [6:0]  trim;
    logic [9:0]  dout;

    sar_ctrl dut (.*);

    function automatic logic is_level(input integer value);
        is_level = value === 0 || value === 1;
    endfunction

    // Apply the input events
    // Each line holds a time in ps and the levels of clk, rst_n and q
    // from that time on, as the converter run crossed half the supply.
    initial begin
        string       events, dump, text, extra;
        int          file, found, lines;
        logic [63:0] instant;
        integer      clock_level, reset_level, decision_level;

        if (!$value$plusargs("events=%s", events) || !$value$plusargs("vcd=%s", dump))
            $fatal(1, "give +events=FILE and +vcd=FILE");
        file = $fopen(events, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", events);

        $dumpfile(dump);
        $dumpvars(0, dut);
        lines = 0;
        while ($fgets(text, file)) begin
            found = $sscanf(text, "%d %d %d %d %s", instant, clock_level, reset_level, decision_level, extra);
            if (found != 4 || ^instant === 1'bx || !is_level(clock_level) || !is_level(reset_level) ||
                    !is_level(decision_level))
                $fatal(1, "%s line %0d is garbled: %s", events, lines + 1, text);
            if (instant < $time)
                $fatal(1, "event %0d at %0d ps goes back in time", lines + 1, instant);
            #(instant - $time);
            clk   = clock_level[0];
            rst_n = reset_level[0];
            q     = decision_level[0];
            lines++;
        end
        if (lines == 0)
            $fatal(1, "%s holds no events", events);
        #1000;
        $display("replayed %0d events up to %0d ps", lines, $time);
        $finish(0);
    end

endmodule
