// ---------------------------------------------------------------------------
// fold_model.sv            ideal front end, stand-in for the model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module fold_model (
    input  real         vin,
    input  logic        clk,
    input  logic        cal,
    input  logic [79:0] trim,
    output logic [15:0] fine,
    output logic [2:0]  coarse
);

    localparam real        LSB       = 15.625e-3;
    localparam real        SATURATED = 31.5;
    localparam logic [4:0] MID_CODE  = 5'd16;

    // An ideal front end has no figures to read, so a parameter file asked
    // for must not pass unnoticed.
    initial
        if ($test$plusargs("model_params"))
            $fatal(1, "fold_model: the ideal front end takes no +model_params");

    // -----------------------------------------------------------------------
    // Ideal folds
    // -----------------------------------------------------------------------

    // Fine signal i is positive from its crossing at i - 30 + 32n LSB for
    // 16 LSB. Every crossing lies within +-31 LSB and the end folds saturate
    // beyond, so the input is held just past the outermost crossings.
    function automatic logic fine_decision(input real x, input int index);
        real held, phase;
        held  = (x > SATURATED) ? SATURATED : (x < -SATURATED) ? -SATURATED : x;
        phase = held - (index - 30);
        phase = phase - 32.0 * $floor(phase / 32.0);
        return phase < 16.0;
    endfunction

    function automatic logic coarse_decision(input real x, input int index);
        return x >= 16.0 * index - 14.0;
    endfunction

    // -----------------------------------------------------------------------
    // Comparators
    // -----------------------------------------------------------------------

    // With cal high the inputs are shorted and an ideal comparator sees its
    // trim alone. A code above mid-code reads high, and mid-code itself reads
    // low, so the search settles on mid-code.
    always_ff @(posedge clk) begin
        for (int i = 0; i < 16; i++)
            fine[i] <= cal ? (trim[5*i +: 5] > MID_CODE) : fine_decision(vin / LSB, i);
        for (int k = 0; k < 3; k++)
            coarse[k] <= coarse_decision(vin / LSB, k);
    end

endmodule
