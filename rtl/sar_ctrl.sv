// SAR controller

module sar_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        q,
    output logic        sample,
    output logic        cal,
    output logic [31:0] sel,
    output logic [4:0]  b,
    output logic [6:0]  trim,
    output logic        cmp_en,
    output logic [9:0]  dout,
    output logic        valid,
    output logic        cal_done
);

    localparam logic [31:0] TAP_CENTRE  = 32'h0001_0000;
    localparam logic [6:0]  TRIM_CENTRE = 7'd64;
    localparam logic [3:0]  LAST_PHASE  = 4'd11;

    // Reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Capture the decision
    // q enters this one flop only. Every later use of a decision reads
    // its output, so a late latch decision cannot split across registers.
    logic decision;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) decision <= 1'b0;
        else          decision <= q;

    // Sequence counters
    logic [3:0] phase;
    logic [5:0] cal_count;
    logic       have_code;

    logic       calibrating, converting_next;
    logic [3:0] phase_next;
    logic [5:0] cal_count_next;
    logic       cal_done_next;
    logic       cal_active_next;
    logic [2:0] cal_step, cal_step_next;

    assign calibrating     = !cal_done;
    assign cal_done_next   = cal_done || cal_count == 6'd63;
    assign converting_next = cal_done_next;
    assign cal_count_next  = calibrating ? cal_count + 6'd1 : cal_count;
    assign phase_next      = !cal_done ? 4'd0 :
                             (phase == LAST_PHASE) ? 4'd0 : phase + 4'd1;
    assign cal_step        = cal_count[2:0];
    assign cal_step_next   = cal_count_next[2:0];
    assign cal_active_next = !cal_done_next && cal_count_next >= 6'd8;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            phase     <= 4'd0;
            cal_done  <= 1'b0;
            have_code <= 1'b0;
        end else begin
            phase     <= phase_next;
            cal_done  <= cal_done_next;
            if (cal_done && phase == LAST_PHASE) have_code <= 1'b1;
        end

    // Phase outputs
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            sample <= 1'b1;
            cal    <= 1'b1;
            cmp_en <= 1'b0;
            valid  <= 1'b0;
        end else begin
            cal <= !cal_done_next;
            if (converting_next) begin
                sample <= phase_next <= 4'd1;
                cmp_en <= phase_next >= 4'd2;
            end else begin
                sample <= !cal_active_next || cal_step_next == 3'd0;
                cmp_en <= cal_active_next && cal_step_next != 3'd0;
            end
            valid <= have_code && phase == 4'd0 && cal_done;
        end

    // Select candidates
    // The tap select is a mux of two registered one-hot candidates, steered
    // by the decision flop alone. Outside the MSB decisions both are equal.
    logic [31:0] tap_down, tap_up;
    logic [31:0] tap_down_next, tap_up_next;
    logic        select_enable;

    assign sel = decision ? tap_down : tap_up;

    always_comb begin
        tap_down_next = TAP_CENTRE;
        tap_up_next   = TAP_CENTRE;
        if (converting_next)
            case (phase_next)
                4'd3: begin tap_down_next = sel >> 8; tap_up_next = sel << 8; end
                4'd4: begin tap_down_next = sel >> 4; tap_up_next = sel << 4; end
                4'd5: begin tap_down_next = sel >> 2; tap_up_next = sel << 2; end
                4'd6: begin tap_down_next = sel >> 1; tap_up_next = sel << 1; end
                4'd7: begin tap_down_next = sel >> 1; tap_up_next = sel;      end
                4'd8, 4'd9, 4'd10, 4'd11:
                      begin tap_down_next = sel;      tap_up_next = sel;      end
                default: ;
            endcase
    end

    // Gate the select bank
    assign select_enable = converting_next &&
                           (phase_next == 4'd0 || (phase_next >= 4'd3 && phase_next <= 4'd8));

    // The bank has eight gates of eight flip-flops each. One gate on all 64 clock pins
    // gave a 1.5 ns clock edge on kit cells, and the bank then missed hold against data
    // launched from the ungated clock.
    for (genvar slice = 0; slice < 8; slice++) begin : select_bank
        logic slice_clock;

        sar_clock_gate select_gate (.clk(clk), .enable(select_enable), .gated(slice_clock));

        always_ff @(posedge slice_clock or negedge reset_n)
            if (!reset_n) begin
                tap_down[slice*4 +: 4] <= TAP_CENTRE[slice*4 +: 4];
                tap_up[slice*4 +: 4]   <= TAP_CENTRE[slice*4 +: 4];
            end else begin
                tap_down[slice*4 +: 4] <= tap_down_next[slice*4 +: 4];
                tap_up[slice*4 +: 4]   <= tap_up_next[slice*4 +: 4];
            end
    end

    // LSB register
    // b_pending marks the bit whose decision sits in the decision flop.
    logic [4:0] b_trial, b_pending;
    logic [4:0] b_trial_next, b_pending_next;

    assign b = b_trial & ~(b_pending & {5{decision}});

    always_comb begin
        b_trial_next   = 5'b0;
        b_pending_next = 5'b0;
        if (converting_next)
            case (phase_next)
                4'd7:  b_trial_next = 5'b10000;
                4'd8:  begin b_trial_next = b | 5'b01000; b_pending_next = 5'b10000; end
                4'd9:  begin b_trial_next = b | 5'b00100; b_pending_next = 5'b01000; end
                4'd10: begin b_trial_next = b | 5'b00010; b_pending_next = 5'b00100; end
                4'd11: begin b_trial_next = b | 5'b00001; b_pending_next = 5'b00010; end
                default: ;
            endcase
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            b_trial   <= 5'b0;
            b_pending <= 5'b0;
        end else begin
            b_trial   <= b_trial_next;
            b_pending <= b_pending_next;
        end

    // Trim search state
    // The seventh vote of a bit is still in the decision flop during the
    // next bit's sampling clock, so the bit is resolved there, through
    // the same flop, and stored one clock later.
    logic [6:0] trim_code, trim_pending, trim_mask;
    logic [2:0] votes;
    logic       majority;
    logic       cal_enable, cal_clock;

    assign majority  = votes >= 3'd4 || (votes == 3'd3 && decision);
    assign trim      = (trim_code & ~trim_pending) | (trim_pending & {7{majority}});
    assign trim_mask = 7'b1000_000 >> (cal_count[5:3] - 3'd1);

    assign cal_enable = calibrating || trim_pending != 7'b0;

    sar_clock_gate cal_gate (.clk(clk), .enable(cal_enable), .gated(cal_clock));

    always_ff @(posedge cal_clock or negedge reset_n)
        if (!reset_n) begin
            cal_count    <= 6'd4;
            votes        <= 3'd0;
            trim_pending <= 7'b0;
        end else begin
            cal_count    <= cal_count_next;
            trim_pending <= (calibrating && cal_count >= 6'd8 && cal_step == 3'd7) ? trim_mask : 7'b0;
            if (cal_step == 3'd0)
                votes <= 3'd0;
            else if (cal_step >= 3'd2 && calibrating)
                votes <= votes + {2'b0, decision};
        end

    // Trim register
    logic [6:0] trim_next, trim_trial;
    logic [2:0] trim_bit_next;
    logic       trim_enable, trim_clock;

    assign trim_bit_next = cal_count_next[5:3] - 3'd1;
    assign trim_trial    = 7'b1000_000 >> trim_bit_next;
    assign trim_next     = (cal_active_next && cal_step_next == 3'd0) ? trim | trim_trial : trim;

    assign trim_enable = trim_pending != 7'b0 || (cal_active_next && cal_step_next == 3'd0);

    sar_clock_gate trim_gate (.clk(clk), .enable(trim_enable), .gated(trim_clock));

    always_ff @(posedge trim_clock or negedge reset_n)
        if (!reset_n) trim_code <= TRIM_CENTRE;
        else          trim_code <= trim_next;

    // Encode the tap
    logic [4:0] tap_index;

    always_comb begin
        tap_index = 5'd0;
        for (int i = 0; i < 32; i++)
            if (sel[i]) tap_index = tap_index | 5'(i);
    end

    // Output registers
    // The MSBs and the first four LSBs are held at the end of the last
    // trial, because the select returns to the centre tap while sampling.
    logic [8:0] code_hold;
    logic       hold_enable, hold_clock;
    logic       dout_enable, dout_clock;

    assign hold_enable = cal_done && phase == LAST_PHASE;
    assign dout_enable = cal_done && have_code && phase == 4'd0;

    sar_clock_gate hold_gate (.clk(clk), .enable(hold_enable), .gated(hold_clock));
    sar_clock_gate dout_gate (.clk(clk), .enable(dout_enable), .gated(dout_clock));

    always_ff @(posedge hold_clock or negedge reset_n)
        if (!reset_n) code_hold <= 9'd0;
        else          code_hold <= {tap_index, b[4:1]};

    always_ff @(posedge dout_clock or negedge reset_n)
        if (!reset_n) dout <= 10'd0;
        else          dout <= {code_hold, !decision};

endmodule

// Clock gate
module sar_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 gate_cell (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
    logic enable_latched;

    always_latch
        if (!clk) enable_latched = enable;

    assign gated = clk & enable_latched;
`endif

endmodule
