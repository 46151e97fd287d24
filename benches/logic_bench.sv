// ---------------------------------------------------------------------------
// logic_bench.sv           fold_logic around the front-end model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_bench;

    localparam real LSB         = 15.625e-3;
    localparam int  CAL_LIMIT   = 128;
    localparam int  PRINT_LIMIT = 40;
    localparam int  WATCHDOG    = 20000;

    // -----------------------------------------------------------------------
    // Clock, model and logic
    // -----------------------------------------------------------------------

    logic clk = 1'b0;
    logic rst_n;
    real  vin = 0.0;
    always #5 clk = ~clk;

    logic [15:0] fine_model, fine_mask = '0;
    logic [2:0]  coarse_model, coarse_mask = '0;
    wire  [15:0] fine_logic   = fine_model ^ fine_mask;
    wire  [2:0]  coarse_logic = coarse_model ^ coarse_mask;

    logic [5:0]  code;
    logic        cal_done;
    logic        cal;
    logic [79:0] trim;

    fold_model front_end (
        .vin    (vin),
        .clk    (clk),
        .cal    (cal),
        .trim   (trim),
        .fine   (fine_model),
        .coarse (coarse_model)
    );

    fold_logic logic_core (
        .clk      (clk),
        .rst_n    (rst_n),
        .fine     (fine_logic),
        .coarse   (coarse_logic),
        .code     (code),
        .cal_done (cal_done),
        .cal      (cal),
        .trim     (trim)
    );

    // -----------------------------------------------------------------------
    // Failure count
    // -----------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("FAIL %0t: %s", $realtime, message);
        else if (failures == PRINT_LIMIT + 1)
            $display("FAIL further failures not printed");
    endtask

    // A hung search or pipeline must not end as a pass, so the run stops
    // without a summary.
    initial begin
        repeat (WATCHDOG) @(posedge clk);
        $fatal(1, "logic_bench: watchdog after %0d cycles", WATCHDOG);
    end

    // -----------------------------------------------------------------------
    // Monitors
    // -----------------------------------------------------------------------

    always @(posedge clk)
        if (rst_n === 1'b1 && cal === 1'b1 && cal_done === 1'b1)
            fail("cal and cal_done high together");

    // The last trim bit and cal_done are set on the same edge, so a trim is
    // compared from the cycle after.
    logic [79:0] trim_earlier;
    logic        cal_done_earlier = 1'b0;
    always @(negedge clk) begin
        if (rst_n === 1'b1 && cal_done_earlier === 1'b1 && cal_done === 1'b1 && trim !== trim_earlier)
            fail($sformatf("trim changed after calibration, from %h to %h", trim_earlier, trim));
        trim_earlier     = trim;
        cal_done_earlier = cal_done;
    end

    // -----------------------------------------------------------------------
    // Ideal quantiser and coarse error
    // -----------------------------------------------------------------------

    function automatic int ideal_code(input real x);
        int n;
        n = int'($floor(x)) + 32;
        return (n < 0) ? 0 : (n > 63) ? 63 : n;
    endfunction

    function automatic logic [2:0] shifted_coarse(input real x, input real shift);
        for (int k = 0; k < 3; k++)
            shifted_coarse[k] = x >= 16.0 * k - 14.0 + shift;
    endfunction

    // -----------------------------------------------------------------------
    // Conversion pipeline
    // -----------------------------------------------------------------------

    // One conversion a cycle, driven 1 ns after the rising edge. The input
    // set now is sampled on the next edge, the masks set now act on the
    // decisions of the edge just passed, and the code now belongs to the
    // input sampled two edges back.
    real         pending_x         [$];
    logic [15:0] pending_flip      [$];
    real         pending_shift     [$];
    int          pending_tolerance [$];
    string       pending_label     [$];

    bit [63:0] codes_seen;
    bit        tracking = 1'b0;

    task automatic check_oldest();
        int expected, error;
        expected = ideal_code(pending_x[0]);
        if (pending_tolerance[0] >= 0) begin
            checks++;
            if ($isunknown(code)) begin
                fail($sformatf("%s: x %0.4f LSB, code unknown", pending_label[0], pending_x[0]));
            end else begin
                error = int'(code) - expected;
                if (error > pending_tolerance[0] || -error > pending_tolerance[0])
                    fail($sformatf("%s: x %0.4f LSB, code %0d, expected %0d", pending_label[0],
                                   pending_x[0], code, expected));
                if (tracking)
                    codes_seen[code] = 1'b1;
            end
        end
        void'(pending_x.pop_front());
        void'(pending_flip.pop_front());
        void'(pending_shift.pop_front());
        void'(pending_tolerance.pop_front());
        void'(pending_label.pop_front());
    endtask

    task automatic convert(input real x, input logic [15:0] flip, input real shift,
                           input int tolerance, input string label);
        int last;
        @(posedge clk);
        #1;

        last = pending_x.size() - 1;
        if (last >= 0) begin
            fine_mask   = pending_flip[last];
            coarse_mask = coarse_model ^ shifted_coarse(pending_x[last], pending_shift[last]);
        end

        if (pending_x.size() == 3)
            check_oldest();

        vin = x * LSB;
        pending_x.push_back(x);
        pending_flip.push_back(flip);
        pending_shift.push_back(shift);
        pending_tolerance.push_back(tolerance);
        pending_label.push_back(label);
    endtask

    task automatic exact(input real x, input string label);
        convert(x, 16'h0000, 0.0, 0, label);
    endtask

    task automatic drain();
        repeat (3)
            convert(0.0, 16'h0000, 0.0, -1, "drain");
    endtask

    // -----------------------------------------------------------------------
    // Reset and trim search
    // -----------------------------------------------------------------------

    task automatic reset_and_search(input string label);
        int  cycles;
        bit  cal_seen;
        @(posedge clk);
        #1 rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #1 rst_n = 1'b1;

        cycles   = 0;
        cal_seen = 1'b0;
        while (cal_done !== 1'b1 && cycles < 2 * CAL_LIMIT) begin
            @(posedge clk);
            #1;
            cycles++;
            cal_seen |= (cal === 1'b1);
        end

        checks++;
        if (cal_done !== 1'b1)
            fail($sformatf("%s: no cal_done within %0d cycles of reset release", label, 2 * CAL_LIMIT));
        else if (cycles > CAL_LIMIT)
            fail($sformatf("%s: cal_done %0d cycles after reset release, limit %0d", label, cycles,
                           CAL_LIMIT));
        if (!cal_seen)
            fail($sformatf("%s: cal never high during the search", label));
        if (cal !== 1'b0)
            fail($sformatf("%s: cal not low after the search", label));
        $display("%s: cal_done %0d cycles after reset release", label, cycles);
    endtask

    // Bench-side comparators for the search check. Comparator i reads high
    // when its trim is above target i. A decision is inverted now and then,
    // at least three cycles apart, so a five-decision majority must still
    // find every target.
    localparam logic [79:0] TARGETS = {5'd10, 5'd28, 5'd3, 5'd19, 5'd12, 5'd27, 5'd5, 5'd23,
                                       5'd8, 5'd30, 5'd1, 5'd15, 5'd17, 5'd16, 5'd31, 5'd0};
    bit search_check = 1'b0;
    int quiet [16];
    int inverted = 0;
    int seed     = 20240611;

    // The decisions read the trims as they were at the edge, and reach the
    // logic 1 ns later, well before its falling-edge capture.
    always @(posedge clk)
        if (search_check) begin
            logic [15:0] decision;
            for (int i = 0; i < 16; i++) begin
                logic invert;
                invert      = (quiet[i] == 0) && (($random(seed) & 3) == 0);
                decision[i] = (trim[5*i +: 5] > TARGETS[5*i +: 5]) ^ invert;
                quiet[i]    = invert ? 2 : (quiet[i] > 0) ? quiet[i] - 1 : 0;
                inverted   += invert;
            end
            #1 fine_mask = fine_model ^ decision;
        end

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    string vcd_file;
    bit    activity_only;
    int    earlier;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        activity_only = $value$plusargs("vcd=%s", vcd_file);
        if (activity_only)
            $dumpfile(vcd_file);

        // power-up search with the input past negative full scale
        vin = -33.6 * LSB;
        reset_and_search("power-up search");

        // slow ramp over 1.25 x full scale
        earlier = failures;
        tracking = 1'b1;
        for (int k = 0; k < 640; k++)
            exact(-40.0 + (k + 0.5) / 8.0, "ramp");
        drain();
        tracking = 1'b0;
        for (int n = 0; n < 64; n++)
            if (!codes_seen[n])
                fail($sformatf("ramp: code %0d missing", n));
        $display("ramp: 640 conversions, %0d failures", failures - earlier);

        // sine at 509/1024 of the clock, the activity record for power
        earlier = failures;
        if (activity_only)
            $dumpvars(0, logic_core);
        for (int k = 0; k < 1024; k++)
            exact(0.13 + 31.8 * $sin(2.0 * 3.14159265358979 * 509.0 * k / 1024.0 + 0.3), "sine");
        drain();
        $display("sine: 1024 conversions, %0d failures", failures - earlier);
        if (activity_only) begin
            $dumpflush;
            $display("activity record written to %s, later checks not run", vcd_file);
            $finish;
        end

        // every single bubble at every code, over-range included
        earlier = failures;
        for (int n = -2; n < 66; n++)
            for (int i = 0; i < 16; i++)
                convert(n - 31.5, 16'(1) << i, 0.0, 1, $sformatf("bubble on fine %0d", i));
        drain();
        $display("bubbles: 1088 conversions, %0d failures", failures - earlier);

        // every coarse trip point moved by -9 to +7 LSB, the bit-sync window
        earlier = failures;
        for (int step = -18; step <= 14; step++)
            for (int k = 0; k < 256; k++)
                convert(-32.0 + (k + 0.5) / 4.0, 16'h0000, step / 2.0, 0,
                        $sformatf("coarse error %0.1f LSB", step / 2.0));
        drain();
        $display("coarse error: 8448 conversions, %0d failures", failures - earlier);

        // clamp up to twice full scale
        earlier = failures;
        for (int k = 0; k < 64; k++) begin
            exact(-64.0 + k / 2.0 + 0.25, "clamp low");
            exact(32.0 + k / 2.0 + 0.25, "clamp high");
        end
        drain();
        $display("clamp: 128 conversions, %0d failures", failures - earlier);

        // trim search against known offsets
        earlier = failures;
        search_check = 1'b1;
        reset_and_search("search check");
        search_check = 1'b0;
        fine_mask    = '0;
        for (int i = 0; i < 16; i++) begin
            checks++;
            if (trim[5*i +: 5] !== TARGETS[5*i +: 5])
                fail($sformatf("search check: trim %0d is %0d, target %0d", i, trim[5*i +: 5],
                               TARGETS[5*i +: 5]));
        end
        $display("search check: %0d decisions inverted, %0d failures", inverted, failures - earlier);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
