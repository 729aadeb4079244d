// Drives the Mayarc model as the transistor benches drive the core, and prints its codes.
module model_tb;

    localparam real PI = 3.141592653589793;

`include "model_harness.svh"

    string      mode = "dc";
    string      path;
    int         count = 0;
    int         code = 0;
    int         seed = 1;
    int         bin = 0;
    real        amplitude = 0.0;
    real        inputs [$];
    int         sample = 0;
    int         converted = 0;

    // INPUT
    // A sine is evaluated on the sampler's own step.
    always begin
        wait (dut.track);
        while (dut.track) begin
            if (mode == "sine")
                vd = amplitude * $sin(2.0 * PI * bin * ($realtime * 1.0e-12) / (count * 10 * PERIOD_PS * 1.0e-12));
            #5;
        end
    end

    // A DC input moves to the next value once the previous one is sampled.
    always @(negedge dut.track) begin
        sample++;
        if (mode == "dc" && sample < inputs.size())
            vd = inputs[sample];
    end

    // CODES
    always @(posedge clk) begin
        if (rst_n && data_valid) begin
            if (mode == "trim")
                $display("decision %0d", data[7]);
            else
                $display("code %0d", data);
            converted++;
            if (converted == count) $finish;
        end
    end

    // SETTINGS
    initial begin
        real value;
        int fd;
        if ($value$plusargs("params=%s", path)) mayarc_params::load(path);
        void'($value$plusargs("mode=%s", mode));
        void'($value$plusargs("seed=%d", seed));
        mayarc_params::seed(seed);
        if (mode == "trim") begin
            if (!$value$plusargs("code=%d", code) || !$value$plusargs("count=%d", count))
                $fatal(1, "model_tb: trim needs +code and +count");
            if (code < -16 || code > 15) $fatal(1, "model_tb: trim code %0d", code);
            trim = 5'(code);
        end else if (mode == "dc") begin
            if (!$value$plusargs("inputs=%s", path)) $fatal(1, "model_tb: dc needs +inputs");
            if ($value$plusargs("code=%d", code)) trim = 5'(code);
            fd = $fopen(path, "r");
            if (fd == 0) $fatal(1, "model_tb: cannot open %s", path);
            while ($fscanf(fd, "%f", value) == 1) inputs.push_back(value);
            $fclose(fd);
            count = inputs.size();
            if (count == 0) $fatal(1, "model_tb: no inputs in %s", path);
            vd = inputs[0];
        end else if (mode == "sine") begin
            if (!$value$plusargs("count=%d", count) || !$value$plusargs("bin=%d", bin)
                || !$value$plusargs("amplitude=%f", amplitude))
                $fatal(1, "model_tb: sine needs +count, +bin and +amplitude");
            if ($value$plusargs("code=%d", code)) trim = 5'(code);
        end else
            $fatal(1, "model_tb: unknown mode %s", mode);
    end

endmodule
