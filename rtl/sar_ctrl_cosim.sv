// SAR controller for d_cosim

`timescale 1ns / 1ps

// The Icarus shim passes at most 32 bits a port and lists the ports in
// declaration order, most significant bit first, so the select has a port
// of its own and every other output shares the second.
module sar_ctrl_cosim (
    input  logic [2:0]  controls,
    output logic [31:0] taps,
    output logic [26:0] status
);

    logic [4:0] b;
    logic [6:0] trim;
    logic [9:0] dout;
    logic       sample, cal, cmp_en, valid, cal_done;

    sar_ctrl controller (
        .clk      (controls[2]),
        .rst_n    (controls[1]),
        .q        (controls[0]),
        .sample   (sample),
        .cal      (cal),
        .sel      (taps),
        .b        (b),
        .trim     (trim),
        .cmp_en   (cmp_en),
        .dout     (dout),
        .valid    (valid),
        .cal_done (cal_done)
    );

    assign status = {sample, cal, b, trim, cmp_en, dout, valid, cal_done};

    // Log the calibration's end and each code to codes.log in the run's folder, flushed at
    // once, so that a long record shows its progress while it runs. The run's own output is
    // left alone, because a line flushed into it could land inside a printed value.
    integer progress;
    logic   calibrated = 1'b0;

    initial progress = $fopen("codes.log", "w");

    always @(posedge controls[2]) begin
        if (cal_done && !calibrated) begin
            $fdisplay(progress, "%9.4f us: calibration done, trim code %0d", $realtime / 1000.0, trim);
            $fflush(progress);
        end
        calibrated <= cal_done;
        if (valid) begin
            $fdisplay(progress, "%9.4f us: code %0d", $realtime / 1000.0, dout);
            $fflush(progress);
        end
    end

endmodule
