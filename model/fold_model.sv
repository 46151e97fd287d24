// ---------------------------------------------------------------------------
// fold_model.sv            real-number model of the converter's analog part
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

    localparam real LSB         = 0.5 / 32;
    localparam int  TRANSITIONS = 63;
    localparam int  MID_CODE    = 16;
    localparam int  HISTORY     = 1024;
    localparam int  GRID        = 200;
    localparam real GRID_STEP   = 0.2;      // ns
    localparam real MEMORY      = 4.0;      // pole time constants kept

    // -----------------------------------------------------------------------
    // Parameters, SI units in the file, ns inside
    // -----------------------------------------------------------------------

    real    preamp_crossing   [16];
    real    preamp_gain       [16];
    real    preamp_swing      [16];
    real    preamp_pole;
    real    folder_gain       [4];
    real    folder_saturation [4];
    real    folder_pole       [4];
    real    fine_crossing     [TRANSITIONS];
    real    fine_delay        [16];
    real    coarse_crossing   [3];
    real    coarse_delay      [3];
    real    comparator_offset [16];
    real    path_offset       [16];
    real    comparator_noise  [16];
    real    trim_step         [16];
    integer noise_seed;

    real    fine_correction   [TRANSITIONS];
    integer grid_points;
    real    earliest;

    // -----------------------------------------------------------------------
    // Signal chain
    // -----------------------------------------------------------------------

    function automatic real preamp(input int k, input real x);
        return preamp_swing[k] * $tanh(preamp_gain[k] * (x - preamp_crossing[k]) / preamp_swing[k]);
    endfunction

    // The two half-size end pairs are held switched by the ladder's end
    // taps, so they add a constant, which sets where the end folds saturate.
    function automatic real folder(input int j, input real x);
        return folder_gain[j] * (preamp(j, x) - preamp(j + 4, x) + preamp(j + 8, x) - preamp(j + 12, x))
               + folder_saturation[j];
    endfunction

    // fine signal i = 4j + m, with F(4) = -F(0)
    function automatic real interpolate(input int i, input real f0, f1, f2, f3);
        real folds [5];
        int  j, m;
        folds = '{f0, f1, f2, f3, -f0};
        j = i / 4;
        m = i % 4;
        return ((4 - m) * folds[j] + m * folds[j + 1]) / 4;
    endfunction

    function automatic real static_fine(input int i, input real x);
        return interpolate(i, folder(0, x), folder(1, x), folder(2, x), folder(3, x));
    endfunction

    // transition x = t LSB belongs to fine signal (t + 30) mod 16
    function automatic int transition_signal(input int t);
        return (t + 30 + 32) % 16;
    endfunction

    // The tanh folds put the interpolated crossings a fraction of an LSB
    // off the measured ones, so each crossing gets a constant that moves it
    // back. It is chosen by the fold the input is in, and the step it makes
    // halfway between two crossings falls where the signal is far from zero.
    function automatic real correction(input int i, input real x);
        real best;
        int  chosen;
        best   = 1e9;
        chosen = 0;
        for (int t = i - 46; t <= 31; t += 16)
            if (t >= -31 && (x - fine_crossing[t + 31]) ** 2 < best) begin
                best   = (x - fine_crossing[t + 31]) ** 2;
                chosen = t + 31;
            end
        return fine_correction[chosen];
    endfunction

    // -----------------------------------------------------------------------
    // Ideal converter
    // -----------------------------------------------------------------------

    // A fold 3 LSB wide (swing over gain) puts the end transitions near
    // +-31 LSB, and the crossing constants make every transition exact.
    task automatic set_ideal();
        for (int k = 0; k < 16; k++) begin
            preamp_crossing[k]   = (4 * k - 30) * LSB;
            preamp_gain[k]       = 4.0;
            preamp_swing[k]      = 4.0 * 3 * LSB;
            fine_delay[k]        = 0.0;
            comparator_offset[k] = 0.0;
            path_offset[k]       = 0.0;
            comparator_noise[k]  = 0.0;
            trim_step[k]         = 2.5e-3;
        end
        preamp_pole = 0.0;
        for (int j = 0; j < 4; j++) begin
            folder_gain[j]       = 1.0;
            folder_saturation[j] = -4.0 * 3 * LSB;
            folder_pole[j]       = 0.0;
        end
        for (int t = -31; t <= 31; t++)
            fine_crossing[t + 31] = t * LSB;
        for (int c = 0; c < 3; c++) begin
            coarse_crossing[c] = (16 * c - 14) * LSB;
            coarse_delay[c]    = 0.0;
        end
        noise_seed = 1;
    endtask

    // -----------------------------------------------------------------------
    // Parameter file
    // -----------------------------------------------------------------------

    string  loaded [$];
    real    values [TRANSITIONS];
    integer count;

    task automatic store(input string name);
        int expected;
        if (name == "preamp_crossing" || name == "preamp_gain" || name == "preamp_swing" || name == "fine_delay"
            || name == "comparator_offset" || name == "path_offset" || name == "comparator_noise" || name == "trim_step")
            expected = 16;
        else if (name == "folder_gain" || name == "folder_saturation" || name == "folder_pole")
            expected = 4;
        else if (name == "coarse_crossing" || name == "coarse_delay")
            expected = 3;
        else if (name == "fine_crossing")
            expected = TRANSITIONS;
        else if (name == "noise_seed" || name == "preamp_pole")
            expected = 1;
        else
            $fatal(1, "fold_model: unknown parameter %s", name);
        if (count != expected)
            $fatal(1, "fold_model: %s has %0d values, not %0d", name, count, expected);
        foreach (loaded[n])
            if (loaded[n] == name)
                $fatal(1, "fold_model: %s given twice", name);
        loaded.push_back(name);

        // times are given in seconds and kept in ns
        for (int n = 0; n < count; n++) begin
            if (name == "preamp_crossing")        preamp_crossing[n]   = values[n];
            else if (name == "preamp_gain")       preamp_gain[n]       = values[n];
            else if (name == "preamp_swing")      preamp_swing[n]      = values[n];
            else if (name == "fine_delay")        fine_delay[n]        = values[n] * 1e9;
            else if (name == "comparator_offset") comparator_offset[n] = values[n];
            else if (name == "path_offset")       path_offset[n]       = values[n];
            else if (name == "comparator_noise")  comparator_noise[n]  = values[n];
            else if (name == "trim_step")         trim_step[n]         = values[n];
            else if (name == "folder_gain")       folder_gain[n]       = values[n];
            else if (name == "folder_saturation") folder_saturation[n] = values[n];
            else if (name == "folder_pole")       folder_pole[n]       = values[n] * 1e9;
            else if (name == "coarse_crossing")   coarse_crossing[n]   = values[n];
            else if (name == "coarse_delay")      coarse_delay[n]      = values[n] * 1e9;
            else if (name == "preamp_pole")       preamp_pole          = values[n] * 1e9;
            else if (name == "fine_crossing")     fine_crossing[n]     = values[n];
            else                                  noise_seed           = $rtoi(values[n]);
        end
    endtask

    function automatic bit is_number(input string token);
        return (token[0] == "-" || token[0] == "+" || token[0] == "." || (token[0] >= "0" && token[0] <= "9"));
    endfunction

    task automatic read_parameters(input string path);
        integer file, status;
        string  token, name, rest;
        real    value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "fold_model: cannot open %s", path);
        name  = "";
        count = 0;
        while ($fscanf(file, "%s", token) == 1) begin
            if (token[0] == "#") begin
                status = $fgets(rest, file);
            end else if (is_number(token)) begin
                if (name == "" || count == TRANSITIONS || $sscanf(token, "%f", value) != 1)
                    $fatal(1, "fold_model: stray value %s in %s", token, path);
                values[count] = value;
                count = count + 1;
            end else begin
                if (name != "")
                    store(name);
                name  = token;
                count = 0;
            end
        end
        if (name != "")
            store(name);
        $fclose(file);
        if (loaded.size() != 16)
            $fatal(1, "fold_model: %s gives %0d of the 16 parameters", path, loaded.size());
    endtask

    // -----------------------------------------------------------------------
    // Set-up
    // -----------------------------------------------------------------------

    string path;
    real   longest;

    initial begin
        set_ideal();
        if ($value$plusargs("model_params=%s", path))
            read_parameters(path);

        for (int t = -31; t <= 31; t++)
            fine_correction[t + 31] = -static_fine(transition_signal(t), fine_crossing[t + 31]);

        // The grid ends at the shortest fine delay before the edge, since no
        // comparator looks at a later point.
        earliest = fine_delay[0];
        foreach (fine_delay[i]) begin
            if (fine_delay[i] < 0.0)
                $fatal(1, "fold_model: fine_delay %0d is negative", i);
            if (fine_delay[i] < earliest)
                earliest = fine_delay[i];
        end
        longest = 0.0;
        foreach (folder_pole[j])
            if (MEMORY * folder_pole[j] > longest)
                longest = MEMORY * folder_pole[j];
        longest = longest + MEMORY * preamp_pole;
        grid_points = 1;
        foreach (fine_delay[i])
            if (longest > 0.0 || fine_delay[i] > earliest)
                if ($rtoi((longest + fine_delay[i] - earliest) / GRID_STEP) + 2 > grid_points)
                    grid_points = $rtoi((longest + fine_delay[i] - earliest) / GRID_STEP) + 2;
        if (grid_points > GRID)
            $fatal(1, "fold_model: pole and delays need %0d grid points, more than %0d", grid_points, GRID);

        fine   = '0;
        coarse = '0;
    end

    // -----------------------------------------------------------------------
    // Input history
    // -----------------------------------------------------------------------

    real    history_time  [HISTORY];
    real    history_value [HISTORY];
    integer newest = -1;
    integer recorded = 0;

    always @(vin) begin
        if (newest < 0 || history_time[newest] != $realtime) begin
            newest   = (newest + 1) % HISTORY;
            recorded = (recorded < HISTORY) ? recorded + 1 : HISTORY;
        end
        history_time[newest]  = $realtime;
        history_value[newest] = vin;
    end

    // input at an earlier time, linear between the recorded changes
    function automatic real input_at(input real at);
        integer later, earlier;
        if (recorded == 0)
            return 0.0;
        later = newest;
        if (at >= history_time[later])
            return history_value[later];
        for (int n = 1; n < recorded; n++) begin
            earlier = (newest - n + HISTORY) % HISTORY;
            if (history_time[earlier] <= at)
                return history_value[earlier] + (history_value[later] - history_value[earlier])
                       * (at - history_time[earlier]) / (history_time[later] - history_time[earlier]);
            later = earlier;
        end
        return history_value[later];
    endfunction

    // -----------------------------------------------------------------------
    // Folder poles and tap delays
    // -----------------------------------------------------------------------

    // Folder outputs on a grid that ends at the clock edge, each through its
    // first-order pole. The grid starts MEMORY time constants back, at the
    // steady state of its first point.
    real input_grid [GRID];
    real raw        [4][GRID];
    real folded     [4][GRID];

    task automatic sample_input(input real instant);
        integer earlier, later;
        real    at;
        earlier = newest;
        for (int n = 1; n < recorded && history_time[earlier] > instant - earliest - (grid_points - 1) * GRID_STEP; n++)
            earlier = (newest - n + HISTORY) % HISTORY;
        for (int n = 0; n < grid_points; n++) begin
            at    = instant - earliest - (grid_points - 1 - n) * GRID_STEP;
            later = (earlier + 1) % HISTORY;
            while (earlier != newest && history_time[later] <= at) begin
                earlier = later;
                later   = (earlier + 1) % HISTORY;
            end
            if (recorded == 0)
                input_grid[n] = 0.0;
            else if (earlier == newest || history_time[earlier] > at)
                input_grid[n] = history_value[earlier];
            else
                input_grid[n] = history_value[earlier] + (history_value[later] - history_value[earlier])
                                * (at - history_time[earlier]) / (history_time[later] - history_time[earlier]);
        end
    endtask

    // exact response of each pole to a folder output linear between points
    task automatic fold_history(input real instant);
        real decay, slope, earlier, filtered;
        sample_input(instant);

        // preamplifier pole on the input, ahead of the limiting
        decay    = (preamp_pole > 0.0) ? $exp(-GRID_STEP / preamp_pole) : 0.0;
        earlier  = input_grid[0];
        filtered = input_grid[0];
        for (int n = 0; n < grid_points; n++) begin
            if (n > 0) begin
                slope    = (input_grid[n] - earlier) / GRID_STEP;
                filtered = decay * (filtered - earlier) + input_grid[n] - slope * preamp_pole * (1.0 - decay);
                earlier  = input_grid[n];
            end
            for (int j = 0; j < 4; j++)
                raw[j][n] = folder(j, filtered);
        end

        for (int j = 0; j < 4; j++) begin
            decay = (folder_pole[j] > 0.0) ? $exp(-GRID_STEP / folder_pole[j]) : 0.0;
            folded[j][0] = raw[j][0];
            for (int n = 1; n < grid_points; n++) begin
                slope = (raw[j][n] - raw[j][n - 1]) / GRID_STEP;
                folded[j][n] = decay * (folded[j][n - 1] - raw[j][n - 1]) + raw[j][n]
                               - slope * folder_pole[j] * (1.0 - decay);
            end
        end
    endtask

    function automatic real folded_at(input int j, input real delay);
        real    place, part;
        integer below;
        place = (grid_points - 1) - (delay - earliest) / GRID_STEP;
        below = $rtoi(place);
        if (below >= grid_points - 1)
            return folded[j][grid_points - 1];
        part = place - below;
        return folded[j][below] * (1.0 - part) + folded[j][below + 1] * part;
    endfunction

    // -----------------------------------------------------------------------
    // Comparators
    // -----------------------------------------------------------------------

    function automatic real gaussian();
        return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real trim_voltage(input int i);
        return trim_step[i] * ($itor(trim[5 * i +: 5]) - MID_CODE);
    endfunction

    real instant, signal, lag;

    // While cal is high the fine comparators' inputs are shorted to the fold
    // common mode, so each sees its own offset and trim alone.
    always @(posedge clk) begin
        instant = $realtime;
        fold_history(instant);

        for (int i = 0; i < 16; i++) begin
            if (cal) begin
                signal = 0.0;
            end else begin
                signal = interpolate(i, folded_at(0, fine_delay[i]), folded_at(1, fine_delay[i]),
                                     folded_at(2, fine_delay[i]), folded_at(3, fine_delay[i]));
                lag    = fine_delay[i] + folder_pole[i / 4] + preamp_pole;
                signal = signal + correction(i, input_at(instant - lag)) + path_offset[i];
            end
            fine[i] <= signal + comparator_offset[i] + trim_voltage(i) + comparator_noise[i] * gaussian() > 0.0;
        end

        for (int c = 0; c < 3; c++)
            coarse[c] <= input_at(instant - coarse_delay[c]) > coarse_crossing[c];
    end

endmodule
