// ---------------------------------------------------------------------------
// offset_harness.sv        fold_logic with a bench trim override
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// The offset bench needs comparator 0 at fixed trim codes to measure the
// step. The override lives here, outside the product logic.
module offset_harness (
    input  logic [8:0] din,
    output logic [6:0] dout
);

    wire       rst_n      = din[8];
    wire       clk        = din[7];
    wire       force_trim = din[6];
    wire [4:0] forced     = din[5:1];
    wire       decision   = din[0];

    logic [5:0]  code;
    logic        cal_done;
    logic        cal;
    logic [79:0] trim;

    fold_logic logic_core (
        .clk      (clk),
        .rst_n    (rst_n),
        .fine     ({15'b0, decision}),
        .coarse   (3'b0),
        .code     (code),
        .cal_done (cal_done),
        .cal      (cal),
        .trim     (trim)
    );

    assign dout = {cal_done, cal, force_trim ? forced : trim[4:0]};

endmodule
