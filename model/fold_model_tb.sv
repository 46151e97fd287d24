// ---------------------------------------------------------------------------
// fold_model_tb.sv         sine and ramp records of the converter model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module fold_model_tb;

    localparam real PERIOD     = 10.0;
    localparam real FIRST_EDGE = 5.0;
    localparam real READ_DELAY = 25.0;
    localparam real INPUT_STEP = 0.2;
    localparam real WINDOW     = 5.0;

    real    vin = 0.0;
    logic   clk = 1'b0;
    logic   rst_n = 1'b0;
    logic [5:0] code;
    logic   cal_done;

    feldspar_fold_model dut (
        .vin      (vin),
        .clk      (clk),
        .rst_n    (rst_n),
        .code     (code),
        .cal_done (cal_done)
    );

    // -----------------------------------------------------------------------
    // Stimulus settings
    // -----------------------------------------------------------------------

    string  out_path, shape;
    real    release_time, start_time, stop_time, amplitude, frequency, ramp_low, ramp_high;
    integer out_file;

    initial begin
        if (!$value$plusargs("out=%s", out_path))          $fatal(1, "fold_model_tb: no +out");
        if (!$value$plusargs("shape=%s", shape))           $fatal(1, "fold_model_tb: no +shape");
        if (!$value$plusargs("release=%f", release_time))  $fatal(1, "fold_model_tb: no +release");
        if (!$value$plusargs("start=%f", start_time))      $fatal(1, "fold_model_tb: no +start");
        if (!$value$plusargs("stop=%f", stop_time))        $fatal(1, "fold_model_tb: no +stop");
        if (shape == "sine") begin
            if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "fold_model_tb: no +amplitude");
            if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "fold_model_tb: no +frequency");
        end else if (shape == "ramp") begin
            if (!$value$plusargs("low=%f", ramp_low))        $fatal(1, "fold_model_tb: no +low");
            if (!$value$plusargs("high=%f", ramp_high))      $fatal(1, "fold_model_tb: no +high");
        end else begin
            $fatal(1, "fold_model_tb: unknown shape %s", shape);
        end
        out_file = $fopen(out_path, "w");
        if (out_file == 0)
            $fatal(1, "fold_model_tb: cannot write %s", out_path);
    end

    // -----------------------------------------------------------------------
    // Clock, reset and input
    // -----------------------------------------------------------------------

    initial begin
        #(FIRST_EDGE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    initial begin
        #(release_time) rst_n = 1'b1;
    end

    // The sine is written every 200 ps over the 5 ns before each rising edge,
    // which holds the model's memory of its poles and delays, and the model
    // interpolates between. The ramp moves once a cycle, on the falling
    // edge, so each sample sees a steady input.
    localparam real PI = 3.14159265358979;
    initial begin
        #1;
        if (shape == "sine") begin
            forever @(negedge clk)
                repeat ($rtoi(WINDOW / INPUT_STEP) + 1) begin
                    vin = ($realtime < start_time) ? 0.0
                          : amplitude * $sin(2.0 * PI * frequency * ($realtime - start_time) * 1e-9);
                    #(INPUT_STEP);
                end
        end else begin
            vin = ramp_low;
            forever @(negedge clk)
                if ($realtime > start_time - READ_DELAY)
                    vin = ramp_low + (ramp_high - ramp_low) * ($realtime - start_time + READ_DELAY) / (stop_time - start_time);
        end
    end

    // -----------------------------------------------------------------------
    // Record
    // -----------------------------------------------------------------------

    // The code of a sampling edge is read mid-cycle two cycles later, as the
    // transistor benches read it.
    always @(negedge clk) begin
        if ($realtime - READ_DELAY >= start_time)
            $fwrite(out_file, "%.4f %0d %0d\n", $realtime - READ_DELAY, code, cal_done);
        if ($realtime > stop_time + READ_DELAY) begin
            $fclose(out_file);
            $finish;
        end
    end

endmodule
