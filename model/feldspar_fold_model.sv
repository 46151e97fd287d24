// ---------------------------------------------------------------------------
// feldspar_fold_model.sv   converter model with its logic
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module feldspar_fold_model (
    input  real         vin,
    input  logic        clk,
    input  logic        rst_n,
    output logic [5:0]  code,
    output logic        cal_done
);

    logic [15:0] fine;
    logic [2:0]  coarse;
    logic        cal;
    logic [79:0] trim;

    fold_model analog (
        .vin    (vin),
        .clk    (clk),
        .cal    (cal),
        .trim   (trim),
        .fine   (fine),
        .coarse (coarse)
    );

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

endmodule
