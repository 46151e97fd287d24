// ---------------------------------------------------------------------------
// offset_harness.sv        fold_logic on one comparator for the offset bench
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// The offset bench runs one fine comparator, so fine[0] is its decision and
// the other comparators read 0. To measure the trim step, the bench can force
// comparator 0's trim code; the override lives here, outside the product
// logic. d_cosim maps the first node of each bracket list to the vector's MSB.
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
