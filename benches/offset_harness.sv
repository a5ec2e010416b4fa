// urbsar offset testbench harness
`timescale 1ns / 1ps

module offset_harness #(
    parameter int SETTLE_CLOCKS = 3,
    parameter int SEARCH_BITS = 11
) (
    input  logic                   clk,
    input  logic                   q,
    output logic                   rst_n,
    output logic                   sample,
    output logic                   cal,
    output logic                   cmp_en,
    output logic [6:0]             trim,
    output logic [4:0]             b,
    output logic [SEARCH_BITS-1:0] search,
    output logic                   phase_untrimmed,
    output logic                   phase_trimmed,
    output logic                   finished
);

  localparam logic [SEARCH_BITS-1:0] MIDDLE = 1 << (SEARCH_BITS - 1);

  typedef enum logic [2:0] {SETTLE, HOLD_UNTRIMMED, SEARCH_UNTRIMMED, CALIBRATE, HOLD_TRIMMED, SEARCH_TRIMMED, DONE} state_t;

  state_t state = SETTLE;
  logic [7:0] count = '0;
  logic [$clog2(SEARCH_BITS+1)-1:0] bit_index = '0;
  logic [SEARCH_BITS-1:0] code = MIDDLE;
  logic reset_n = 1'b0;

  logic ctrl_sample, ctrl_cal, ctrl_cmp_en, ctrl_valid, ctrl_cal_done;
  logic [31:0] ctrl_sel;
  logic [4:0] ctrl_b;
  logic [6:0] ctrl_trim;
  logic [9:0] ctrl_dout;

  // controller under test
  sar_ctrl controller (
      .clk(clk), .rst_n(reset_n), .q(q),
      .sample(ctrl_sample), .cal(ctrl_cal), .sel(ctrl_sel), .b(ctrl_b), .trim(ctrl_trim),
      .cmp_en(ctrl_cmp_en), .dout(ctrl_dout), .valid(ctrl_valid), .cal_done(ctrl_cal_done)
  );

  // step the measurement sequence
  always_ff @(posedge clk) begin
    case (state)
      SETTLE: begin
        count <= count + 1;
        if (count == SETTLE_CLOCKS) begin
          state <= HOLD_UNTRIMMED;
          count <= '0;
        end
      end
      HOLD_UNTRIMMED, HOLD_TRIMMED: begin
        code <= MIDDLE;
        bit_index <= SEARCH_BITS[$bits(bit_index)-1:0] - 1'b1;
        if (state == HOLD_UNTRIMMED)
          state <= SEARCH_UNTRIMMED;
        else
          state <= SEARCH_TRIMMED;
      end
      SEARCH_UNTRIMMED, SEARCH_TRIMMED: begin
        // q = 1: the bottom plates are above the trip point, so the trial bit is cleared
        if (q)
          code[bit_index] <= 1'b0;
        if (bit_index != 0) begin
          code[bit_index-1] <= 1'b1;
          bit_index <= bit_index - 1;
        end else begin
          if (state == SEARCH_UNTRIMMED) begin
            state <= CALIBRATE;
            reset_n <= 1'b1;
          end else begin
            state <= DONE;
          end
        end
      end
      CALIBRATE: begin
        code <= MIDDLE;
        if (ctrl_cal_done)
          state <= HOLD_TRIMMED;
      end
      default: ;
    endcase
  end

  // analog drives: the controller's own during calibration, the harness's otherwise
  always_comb begin
    rst_n = reset_n;
    search = code;
    phase_untrimmed = state == SEARCH_UNTRIMMED;
    phase_trimmed = state == SEARCH_TRIMMED;
    finished = state == DONE;
    if (state == CALIBRATE) begin
      sample = ctrl_sample;
      cal = ctrl_cal;
      cmp_en = ctrl_cmp_en;
      trim = ctrl_trim;
      b = ctrl_b;
    end else begin
      // Hold the top plate on vcm while settling, as the controller does in reset.
      // A top plate left floating since the supply ramp would not settle in one hold clock.
      sample = state == SETTLE || state == HOLD_UNTRIMMED || state == HOLD_TRIMMED;
      cal = 1'b1;
      cmp_en = state == SEARCH_UNTRIMMED || state == SEARCH_TRIMMED;
      trim = state == SETTLE || state == HOLD_UNTRIMMED || state == SEARCH_UNTRIMMED ? 7'd64 : ctrl_trim;
      b = '0;
    end
  end

endmodule

// d_cosim wrapper: one input vector and one output vector
module offset_cosim (
    input  logic [1:0]  controls,
    output logic [29:0] status
);

  logic rst_n, sample, cal, cmp_en, phase_untrimmed, phase_trimmed, finished;
  logic [6:0] trim;
  logic [4:0] b;
  logic [10:0] search;

  offset_harness harness (
      .clk(controls[1]), .q(controls[0]), .rst_n(rst_n), .sample(sample), .cal(cal), .cmp_en(cmp_en),
      .trim(trim), .b(b), .search(search), .phase_untrimmed(phase_untrimmed), .phase_trimmed(phase_trimmed),
      .finished(finished)
  );

  assign status = {rst_n, sample, cal, cmp_en, trim, b, search, phase_untrimmed, phase_trimmed, finished};

endmodule
