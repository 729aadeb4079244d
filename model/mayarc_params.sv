// Block figures of the Mayarc model at one corner and mismatch sample, read from a file.
package mayarc_params;

    localparam int MAX_POINTS = 64;

    // SUPPLY AND TIMING
    real vdd = 1.8;
    real period = 8.0e-9;
    real clock_delay = 0.0;                 // CLK falling to CLKC rising
    real capture_margin = 0.1e-9;           // DECISION buffer and register setup

    // SAMPLER
    int  lag_points = 0;
    real lag_level [MAX_POINTS];            // single-ended input, V
    real lag_time [MAX_POINTS];             // s
    real kt = 1.380649e-23 * 300.15;

    // DAC, farads, index 8 the dummy
    real cap_p [9] = '{10e-15, 20e-15, 40e-15, 80e-15, 160e-15, 320e-15, 640e-15, 1280e-15, 10e-15};
    real cap_n [9] = '{10e-15, 20e-15, 40e-15, 80e-15, 160e-15, 320e-15, 640e-15, 1280e-15, 10e-15};
    real top_p = 2560e-15;                  // whole top plate
    real top_n = 2560e-15;

    // COMPARATOR
    real offset = 0.0;                      // threshold at trim code 0, V
    real step = 0.0;                        // threshold change for one trim code, V
    real noise = 0.0;                       // input-referred rms, V
    int  delay_points = 0;
    real delay_input [MAX_POINTS];          // beyond the threshold, V, signed
    real delay_time [MAX_POINTS];           // CLKC rising to DECISION, s

    function automatic real vrefp();
        return vdd / 2.0 + 0.5;
    endfunction

    function automatic real vrefn();
        return vdd / 2.0 - 0.5;
    endfunction

    function automatic real vcm();
        return vdd / 2.0;
    endfunction

    // PARAMETER FILE
    // One figure a line: a key, then an index where the key takes one, then the value.
    function automatic void load(string path);
        int fd;
        int got;
        int index;
        string key;
        string side;
        real value;
        real level;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open %s", path);
        while (!$feof(fd)) begin
            got = $fscanf(fd, "%s", key);
            if (got != 1) break;
            case (key)
                "vdd":         got = $fscanf(fd, "%f", vdd);
                "clock_delay": got = $fscanf(fd, "%f", clock_delay);
                "offset":      got = $fscanf(fd, "%f", offset);
                "step":        got = $fscanf(fd, "%f", step);
                "noise":       got = $fscanf(fd, "%f", noise);
                "delay": begin
                    got = $fscanf(fd, "%f %f", level, value) - 1;
                    if (delay_points == MAX_POINTS) $fatal(1, "model: too many delay points");
                    delay_input[delay_points] = level;
                    delay_time[delay_points] = value;
                    delay_points++;
                end
                "lag": begin
                    got = $fscanf(fd, "%f %f", level, value) - 1;
                    if (lag_points == MAX_POINTS) $fatal(1, "model: too many lag points");
                    lag_level[lag_points] = level;
                    lag_time[lag_points] = value;
                    lag_points++;
                end
                "cap": begin
                    got = $fscanf(fd, "%s %d %f", side, index, value) - 2;
                    if (index < 0 || index > 8) $fatal(1, "model: capacitor index %0d", index);
                    if (side == "p") cap_p[index] = value;
                    else if (side == "n") cap_n[index] = value;
                    else $fatal(1, "model: capacitor side %s", side);
                end
                "top": begin
                    got = $fscanf(fd, "%s %f", side, value) - 1;
                    if (side == "p") top_p = value;
                    else if (side == "n") top_n = value;
                    else $fatal(1, "model: top plate side %s", side);
                end
                default: $fatal(1, "model: unknown key %s in %s", key, path);
            endcase
            if (got != 1) $fatal(1, "model: garbled value after %s in %s", key, path);
        end
        $fclose(fd);
    endfunction

    // TABLES
    // Tracking lag at an input level, linear between points and flat beyond the ends
    function automatic real lag(real level);
        if (lag_points == 0) return 0.0;
        if (level <= lag_level[0]) return lag_time[0];
        for (int i = 1; i < lag_points; i++)
            if (level <= lag_level[i])
                return lag_time[i - 1] + (lag_time[i] - lag_time[i - 1])
                    * (level - lag_level[i - 1]) / (lag_level[i] - lag_level[i - 1]);
        return lag_time[lag_points - 1];
    endfunction

    // Decision delay at an input beyond the threshold, from the points of the same sign.
    // A latch regenerates exponentially, so the delay is linear in the logarithm of the
    // input, and below the smallest point it grows along the line through the two smallest.
    function automatic real decision_delay(real input_v);
        real magnitude;
        real x [MAX_POINTS];
        real y [MAX_POINTS];
        int count;
        int low;
        count = 0;
        magnitude = (input_v < 0.0) ? -input_v : input_v;
        if (magnitude < 1e-9) magnitude = 1e-9;
        for (int i = 0; i < delay_points; i++)
            if ((delay_input[i] > 0.0) == (input_v > 0.0)) begin
                x[count] = $ln((delay_input[i] < 0.0) ? -delay_input[i] : delay_input[i]);
                y[count] = delay_time[i];
                count++;
            end
        if (count == 0) return 0.0;
        if (count == 1) return y[0];
        // points are sorted by magnitude in the file
        low = 0;
        for (int i = 1; i < count - 1; i++)
            if ($ln(magnitude) > x[i]) low = i;
        if ($ln(magnitude) >= x[count - 1]) return y[count - 1];
        return y[low] + (y[low + 1] - y[low]) * ($ln(magnitude) - x[low]) / (x[low + 1] - x[low]);
    endfunction

    // RANDOM NUMBERS
    // xorshift64*, seeded from the command line, and Box-Muller for normal draws
    longint unsigned state = 64'h9E37_79B9_7F4A_7C15;

    function automatic void seed(int unsigned value);
        state = 64'h9E37_79B9_7F4A_7C15 ^ (64'(value) * 64'hBF58_476D_1CE4_E5B9);
        if (state == 0) state = 1;
    endfunction

    function automatic real uniform();
        state ^= state >> 12;
        state ^= state << 25;
        state ^= state >> 27;
        return (real'((state * 64'h2545_F491_4F6C_DD1D) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real normal();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.141592653589793 * uniform());
    endfunction

endpackage
