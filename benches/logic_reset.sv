// ---------------------------------------------------------------------------
// logic_reset.sv           fold_logic outputs after reset with unknown inputs
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_reset;

    localparam int OUTPUT_BITS = 88;
    localparam int PRINT_LIMIT = 20;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [15:0] fine;
    logic [2:0]  coarse;
    always #5 clk = ~clk;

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

    wire [OUTPUT_BITS-1:0] outputs = {code, cal_done, cal, trim};

    // -----------------------------------------------------------------------
    // Input patterns
    // -----------------------------------------------------------------------

    int seed = 1618;

    // every bit unknown, 0 or 1 at random
    task automatic scramble_with_unknowns();
        for (int i = 0; i < 16; i++) begin
            int draw;
            draw    = $random(seed);
            fine[i] = draw[1] ? 1'bx : draw[0];
        end
        for (int k = 0; k < 3; k++) begin
            int draw;
            draw      = $random(seed);
            coarse[k] = draw[1] ? 1'bx : draw[0];
        end
    endtask

    task automatic scramble();
        fine   = 16'($random(seed));
        coarse = 3'($random(seed));
    endtask

    // -----------------------------------------------------------------------
    // Output check
    // -----------------------------------------------------------------------

    bit [OUTPUT_BITS-1:0] unknown_seen = '0;
    bit                   checking     = 1'b0;
    int                   checks       = 0;
    int                   reports      = 0;

    function automatic string output_name(input int bit_index);
        if (bit_index >= 82) return $sformatf("code[%0d]", bit_index - 82);
        if (bit_index == 81) return "cal_done";
        if (bit_index == 80) return "cal";
        return $sformatf("trim[%0d]", bit_index);
    endfunction

    // Outputs are read 1 ns after each edge, once they have settled.
    always @(clk) begin
        #1;
        if (checking) begin
            checks++;
            for (int b = 0; b < OUTPUT_BITS; b++)
                if ($isunknown(outputs[b])) begin
                    if (!unknown_seen[b] && reports < PRINT_LIMIT) begin
                        $display("UNKNOWN %0t: %s", $realtime, output_name(b));
                        reports++;
                    end
                    unknown_seen[b] = 1'b1;
                end
        end
    end

    // -----------------------------------------------------------------------
    // Reset sequences
    // -----------------------------------------------------------------------

    // Reset is held with unknown and random inputs and released at the given
    // offset after a rising edge (0 is the edge's own time step). Random
    // decisions then run through the search and into conversion.
    task automatic reset_sequence(input string label, input real release_offset, input int cycles);
        @(posedge clk);
        #2 rst_n = 1'b0;
        #1 checking = 1'b1;

        for (int k = 0; k < 6; k++) begin
            @(negedge clk);
            if (k % 2 == 0) begin
                fine   = 'x;
                coarse = 'x;
            end else begin
                scramble_with_unknowns();
            end
        end

        @(posedge clk);
        #(release_offset) rst_n = 1'b1;
        scramble();
        repeat (cycles) begin
            @(negedge clk);
            #2 scramble();
        end
        $display("%s: released %0.1f ns after the edge, %0d cycles run", label, release_offset, cycles);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-up, everything unknown
        fine   = 'x;
        coarse = 'x;
        repeat (3) @(posedge clk);

        reset_sequence("power-up", 3.0, 200);
        reset_sequence("after calibration", 7.0, 30);
        reset_sequence("during the search", 0.0, 200);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
