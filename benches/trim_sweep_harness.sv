// ---------------------------------------------------------------------------
// trim_sweep_harness.sv    trip point at every trim code
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// Successive approximation as in offset_harness.sv, once for each trim code
// from 0 to 31 in turn. The code moves on the falling edge that raises valid,
// so the new code has a cycle and a half before its first decision, and the
// measured code must be read just ahead of that edge. The first three
// searches at code 0 are discarded, because vcm settles through 80 kOhm into
// 1.8 pF and the idle units' sources charge slowly.
module trim_sweep_harness (
    input  logic [2:0]  din,
    output logic [18:0] dout
);

    localparam int          BITS = 13;
    localparam logic [12:0] MID  = 13'h1000;

    wire bench_rst_n = din[2];
    wire clk         = din[1];
    wire decision    = din[0];

    logic [12:0] dac;
    logic [3:0]  bit_index;
    logic [4:0]  code;
    logic        restart;
    logic        valid;
    logic        finished;
    logic [1:0]  warmup;
    logic        started = 1'b0;

    always_ff @(negedge clk or negedge bench_rst_n) begin
        if (!bench_rst_n) begin
            dac       <= MID;
            bit_index <= 4'(BITS - 1);
            code      <= 5'd0;
            restart   <= 1'b1;
            valid     <= 1'b0;
            finished  <= 1'b0;
            warmup    <= 2'd0;
        end else begin
            valid <= 1'b0;

            if (restart && !finished) begin
                restart   <= 1'b0;
                dac       <= MID;
                bit_index <= 4'(BITS - 1);
            end else if (!finished) begin
                if (decision)
                    dac[bit_index] <= 1'b0;
                if (bit_index == 0) begin
                    valid   <= (warmup == 2'd3);
                    restart <= 1'b1;
                    if (warmup != 2'd3)
                        warmup <= warmup + 1'b1;
                    else if (code == 5'd31)
                        finished <= 1'b1;
                    else
                        code <= code + 1'b1;
                end else begin
                    bit_index             <= bit_index - 1'b1;
                    dac[bit_index - 1'b1] <= 1'b1;
                end
            end
        end
    end

    always_ff @(posedge clk)
        started <= 1'b1;

    assign dout = started ? {valid, code, dac} : '0;

endmodule
