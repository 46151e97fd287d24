// ---------------------------------------------------------------------------
// fold_logic_cosim.sv      fold_logic on one vector each way for d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps the first node of each bracket list to the vector's MSB, so
// the order below is the order of the nodes in the macro netlist.
module fold_logic_cosim (
    input  logic [20:0] din,
    output logic [86:0] dout
);

    wire        rst_n  = din[20];
    wire        clk    = din[19];
    wire [2:0]  coarse = din[18:16];
    wire [15:0] fine   = din[15:0];

    logic [5:0]  code;
    logic        cal_done;
    logic        cal;
    logic [79:0] trim;

    fold_logic logic_core (
        .clk      (clk),
        .rst_n    (rst_n),
        .fine     (fine),
        .coarse   (coarse),
        .code     (code),
        .cal_done (cal_done),
        .cal      (cal),
        .trim     (trim)
    );

    assign dout = {code, cal_done, cal, trim};

endmodule
