// ---------------------------------------------------------------------------
// fold_logic_cosim.sv      fold_logic ports for d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// The Verilator shim of ngspice's d_cosim reads at most 32 bits a port and
// sends an output only when it changes, so the 88 outputs leave on five
// ports and are held at 0 until the first clock edge, which makes the reset
// values reach the bridges. d_cosim maps the first node of the bracket list
// to the MSB of the first port, in declaration order.
module fold_logic_cosim (
    input  logic [20:0] din,
    output logic [7:0]  dout_status,
    output logic [19:0] dout_trim_3,
    output logic [19:0] dout_trim_2,
    output logic [19:0] dout_trim_1,
    output logic [19:0] dout_trim_0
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

    logic started = 1'b0;
    always_ff @(posedge clk)
        started <= 1'b1;

    assign dout_status = started ? {code, cal_done, cal} : '0;
    assign dout_trim_3 = started ? trim[79:60] : '0;
    assign dout_trim_2 = started ? trim[59:40] : '0;
    assign dout_trim_1 = started ? trim[39:20] : '0;
    assign dout_trim_0 = started ? trim[19:0]  : '0;

endmodule
