// ---------------------------------------------------------------------------
// offset_harness.sv        fold_logic and trip-point search for one comparator
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// The offset and trim benches run one fine comparator, so fine[0] is its
// decision and the other comparators read 0. The harness finds the
// comparator's trip point by successive approximation of a bench-side input
// DAC: at the reset trim code (16), then either at codes 0 and 31 forced
// here (ends high) or after fold_logic's own search. d_cosim maps the first
// node of each bracket list to the vector's MSB, and sends an output only
// when it changes, so the outputs stay at 0 until the first clock edge.
module offset_harness (
    input  logic [3:0]  din,
    output logic [20:0] dout
);

    localparam int         BITS = 13;
    localparam logic [12:0] MID = 13'h1000;

    wire ends        = din[3];
    wire bench_rst_n = din[2];
    wire clk         = din[1];
    wire decision    = din[0];

    typedef enum logic [2:0] {AT_RESET, AT_ZERO, AT_FULL, SEARCH, AFTER_TRIM, FINISHED} step_t;

    step_t      step;
    logic [12:0] dac;
    logic [3:0]  bit_index;
    logic        restart;
    logic        valid;
    logic        logic_rst_n;
    logic        started = 1'b0;

    logic [5:0]  code;
    logic        cal_done;
    logic        cal;
    logic [79:0] trim;

    fold_logic logic_core (
        .clk      (clk),
        .rst_n    (logic_rst_n),
        .fine     ({15'b0, decision}),
        .coarse   (3'b0),
        .code     (code),
        .cal_done (cal_done),
        .cal      (cal),
        .trim     (trim)
    );

    // -----------------------------------------------------------------------
    // Successive approximation
    // -----------------------------------------------------------------------

    // One cycle a bit. The latch decides on the rising edge and holds, so
    // the decision is read on the falling edge, where the next trial is set
    // and has half a period to settle. A one means the input is above the
    // trip point, so the trial bit is cleared.
    always_ff @(negedge clk or negedge bench_rst_n) begin
        if (!bench_rst_n) begin
            step        <= AT_RESET;
            dac         <= MID;
            bit_index   <= 4'(BITS - 1);
            restart     <= 1'b1;
            valid       <= 1'b0;
            logic_rst_n <= 1'b0;
        end else begin
            valid <= 1'b0;

            case (step)
                AT_RESET, AT_ZERO, AT_FULL, AFTER_TRIM:
                    if (restart) begin
                        restart   <= 1'b0;
                        dac       <= MID;
                        bit_index <= 4'(BITS - 1);
                    end else begin
                        if (decision)
                            dac[bit_index] <= 1'b0;
                        if (bit_index == 0) begin
                            valid   <= 1'b1;
                            restart <= 1'b1;
                            case (step)
                                AT_RESET: step <= ends ? AT_ZERO : SEARCH;
                                AT_ZERO:  step <= AT_FULL;
                                default:  step <= FINISHED;
                            endcase
                            if (step == AT_RESET && !ends)
                                logic_rst_n <= 1'b1;
                        end else begin
                            bit_index             <= bit_index - 1'b1;
                            dac[bit_index - 1'b1] <= 1'b1;
                        end
                    end

                SEARCH:
                    if (cal_done)
                        step <= AFTER_TRIM;

                default: ;
            endcase
        end
    end

    // -----------------------------------------------------------------------
    // Outputs
    // -----------------------------------------------------------------------

    logic [4:0] trim_out;
    always_comb
        case (step)
            AT_ZERO: trim_out = 5'd0;
            AT_FULL: trim_out = 5'd31;
            default: trim_out = trim[4:0];
        endcase

    always_ff @(posedge clk)
        started <= 1'b1;

    assign dout = started ? {valid, cal_done, cal, trim_out, dac} : '0;

endmodule
