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
    // Reset release
    // -----------------------------------------------------------------------

    // rst_n comes straight from a pin, so its release is retimed to clk
    logic [1:0] reset_sync;
    always_ff @(posedge clk or negedge rst_n)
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

    // -----------------------------------------------------------------------
    // Trim search
    // -----------------------------------------------------------------------

    typedef enum logic [1:0] {IDLE, SETTLE, SEARCH, DONE} state_t;
    state_t     state;
    logic [4:0] count;
    logic [2:0] bit_index;
    logic [2:0] phase;
    logic [4:0] trim_code [16];
    logic [2:0] votes     [16];

    always_ff @(posedge clk or negedge rst_n) begin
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
            below = (i == 0)  ? ~fine_held[15] : fine_held[i-1];
            above = (i == 15) ? ~fine_held[0]  : fine_held[i+1];
            corrected[i] = (below & fine_held[i]) | (fine_held[i] & above) | (below & above);
        end

    logic [4:0] ones;
    always_comb begin
        ones = '0;
        for (int i = 0; i < 16; i++)
            ones = ones + corrected[i];
    end

    // fine phase p = (x + 31) mod 32, its upper half marked by comparator 15
    wire        fold_parity = corrected[15];
    wire  [5:0] phase_full  = fold_parity ? 6'd32 - {1'b0, ones} : {1'b0, ones};
    wire  [3:0] fine_phase  = phase_full[3:0];

    wire  [1:0] coarse_count = coarse_held[0] + coarse_held[1] + coarse_held[2];

    // bit synchronisation
    logic signed [3:0] segment;
    always_comb begin
        segment = $signed({2'b00, coarse_count});
        if (coarse_count[0] != fold_parity)
            segment = (fine_phase >= 4'd8) ? segment - 4'sd1 : segment + 4'sd1;
    end

    wire signed [8:0] code_signed = 9'sd16 * segment + $signed({5'b0, fine_phase}) + 9'sd1;

    // -----------------------------------------------------------------------
    // Output pipeline
    // -----------------------------------------------------------------------

    logic [5:0] code_stage;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code_stage <= '0;
            code       <= '0;
        end else begin
            if (code_signed < 0)        code_stage <= 6'd0;
            else if (code_signed > 63)  code_stage <= 6'd63;
            else                        code_stage <= code_signed[5:0];
            code <= code_stage;
        end

endmodule
