// ---------------------------------------------------------------------------
// fold_logic.sv            trim search and output encoder
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module fold_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] fine,
    input  logic [2:0]  coarse,
    output logic [5:0]  code,
    output logic        cal_done,
    output logic        cal,
    output logic [79:0] trim
);

    localparam logic [4:0] LAST_SETTLE = 5'd15;
    localparam logic [2:0] LAST_PHASE  = 3'd6;
    localparam logic [2:0] FIRST_VOTE  = 3'd2;
    localparam logic [4:0] MID_CODE = 5'd16;

    // -----------------------------------------------------------------------
    // Search clock
    // -----------------------------------------------------------------------

    typedef enum logic [1:0] {IDLE, SETTLE, SEARCH, DONE} state_t;
    state_t state;

    // The trim search and the reset synchroniser hold still once the trims
    // are set, so their clock is gated off then. The latch is transparent
    // while clk is low, which keeps glitches off search_clk.
    wire  searching = (state != DONE);
    logic search_open;
    always_latch
        if (!clk) search_open = searching;
    wire  search_clk = clk & search_open;

    // -----------------------------------------------------------------------
    // Reset release
    // -----------------------------------------------------------------------

    // rst_n comes straight from a pin, so its release is retimed to clk. The
    // synchroniser runs on search_clk, since the search is its only reader
    // and a register on the gated clock must not read one on clk that
    // changes on the same edge (simulators order the two differently).
    logic [1:0] reset_sync;
    always_ff @(posedge search_clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    wire run = reset_sync[1];

    // -----------------------------------------------------------------------
    // Comparator capture
    // -----------------------------------------------------------------------

    // The latches decide on the rising edge and hold until the next one, so
    // they are read on the falling edge, away from their transitions.
    logic [15:0] fine_held;
    logic [2:0]  coarse_held;
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            fine_held   <= '0;
            coarse_held <= '0;
        end else begin
            fine_held   <= fine;
            coarse_held <= coarse;
        end

    // The encoder reads a rising-edge copy and so has the whole period. Its
    // reset value, comparator 15 alone high, encodes to code 0, so code
    // holds 0 until the first conversion comes through.
    logic [15:0] fine_sync;
    logic [2:0]  coarse_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            fine_sync   <= 16'h8000;
            coarse_sync <= '0;
        end else begin
            fine_sync   <= fine_held;
            coarse_sync <= coarse_held;
        end

    // -----------------------------------------------------------------------
    // Trim search
    // -----------------------------------------------------------------------

    logic [4:0] count;
    logic [2:0] bit_index;
    logic [2:0] phase;
    logic [4:0] trim_code [16];
    logic [2:0] votes     [16];

    always_ff @(posedge search_clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            count     <= '0;
            bit_index <= 3'd4;
            phase     <= '0;
            cal       <= 1'b0;
            cal_done  <= 1'b0;
            for (int i = 0; i < 16; i++) begin
                trim_code[i] <= MID_CODE;
                votes[i]     <= '0;
            end
        end else begin
            case (state)
                IDLE: if (run) begin
                    state <= SETTLE;
                    cal   <= 1'b1;
                    count <= '0;
                end

                SETTLE: begin
                    count <= count + 1'b1;
                    if (count == LAST_SETTLE) begin
                        state     <= SEARCH;
                        bit_index <= 3'd4;
                        phase     <= '0;
                    end
                end

                SEARCH: begin
                    phase <= (phase == LAST_PHASE) ? '0 : phase + 1'b1;

                    for (int i = 0; i < 16; i++) begin
                        if (phase == 0) begin
                            trim_code[i][bit_index] <= 1'b1;
                            votes[i]                <= '0;
                        end else if (phase >= FIRST_VOTE) begin
                            votes[i] <= votes[i] + fine_held[i];
                        end

                        // a majority of ones means the trial code is too high
                        if (phase == LAST_PHASE && votes[i] + fine_held[i] >= 3)
                            trim_code[i][bit_index] <= 1'b0;
                    end

                    if (phase == LAST_PHASE) begin
                        if (bit_index == 0) begin
                            state    <= DONE;
                            cal      <= 1'b0;
                            cal_done <= 1'b1;
                        end else begin
                            bit_index <= bit_index - 1'b1;
                        end
                    end
                end

                DONE: ;
            endcase
        end
    end

    always_comb
        for (int i = 0; i < 16; i++)
            trim[5*i +: 5] = trim_code[i];

    // -----------------------------------------------------------------------
    // Encoder
    // -----------------------------------------------------------------------

    // Three-input majority around the circle. Comparator 15 neighbours
    // comparator 14 and the inverse of comparator 0, and comparator 0
    // neighbours the inverse of comparator 15.
    logic [15:0] corrected;
    always_comb
        for (int i = 0; i < 16; i++) begin
            logic below, above;
            below = (i == 0)  ? ~fine_sync[15] : fine_sync[i-1];
            above = (i == 15) ? ~fine_sync[0]  : fine_sync[i+1];
            corrected[i] = (below & fine_sync[i]) | (fine_sync[i] & above) | (below & above);
        end

    // fine phase p = (x + 31) mod 32, its upper half marked by comparator 15
    wire fold_parity = corrected[15];

    function automatic logic [1:0] full_add(input logic a, b, c);
        return {(a & b) | (a & c) | (b & c), a ^ b ^ c};
    endfunction

    // 15:4 counter of the other comparators, as carry-save stages, which
    // keeps the path within the period at the slow corner
    logic [1:0] first_level [5];
    always_comb
        for (int i = 0; i < 5; i++)
            first_level[i] = full_add(corrected[3*i], corrected[3*i+1], corrected[3*i+2]);

    wire [1:0] units_a = full_add(first_level[0][0], first_level[1][0], first_level[2][0]);
    wire [1:0] units_b = full_add(units_a[0], first_level[3][0], first_level[4][0]);
    wire [1:0] twos_a  = full_add(first_level[0][1], first_level[1][1], first_level[2][1]);
    wire [1:0] twos_b  = full_add(first_level[3][1], first_level[4][1], units_a[1]);
    wire [1:0] twos_c  = full_add(twos_a[0], twos_b[0], units_b[1]);
    wire [1:0] fours   = full_add(twos_a[1], twos_b[1], twos_c[1]);
    wire [3:0] ones    = {fours, twos_c[0], units_b[0]};

    // The phase is the count of ones on the lower half and 32 minus it on the
    // upper half. There comparator 15 is one of the ones, so modulo 16 the
    // phase is 15 minus the count of the rest, its bitwise inverse.
    wire [3:0] fine_phase = ones ^ {4{fold_parity}};

    wire [1:0] coarse_count = coarse_sync[0] + coarse_sync[1] + coarse_sync[2];

    // bit synchronisation
    logic signed [3:0] segment;
    always_comb begin
        segment = $signed({2'b00, coarse_count});
        if (coarse_count[0] != fold_parity)
            segment = fine_phase[3] ? segment - 4'sd1 : segment + 4'sd1;
    end

    wire signed [8:0] code_signed = 9'sd16 * segment + $signed({5'b0, fine_phase}) + 9'sd1;

    // -----------------------------------------------------------------------
    // Output register
    // -----------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                 code <= '0;
        else if (code_signed < 0)   code <= 6'd0;
        else if (code_signed > 63)  code <= 6'd63;
        else                        code <= code_signed[5:0];

endmodule
