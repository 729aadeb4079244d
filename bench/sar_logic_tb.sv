// Self-checking bench of the SAR logic inside the converter's model.
module sar_logic_tb;

    localparam real LSB = 2.0 / 256.0;
    localparam int SPREAD = 1536;           // evenly spaced inputs besides the transitions

`include "model_harness.svh"

    real        inputs [$];
    int         sample = 0;
    int         converted = 0;
    int         failures = 0;
    logic [7:0] decided;
    int         decisions = 0;
    int         cycles_since_valid = -1;
    int         valid_high = 0;

    // INPUTS
    // Both ends of the range, a quarter LSB either side of every transition, then an even
    // spread across the range
    initial begin
        inputs.push_back(-1.0);
        inputs.push_back(1.0 - LSB / 4.0);
        for (int k = 1; k < 256; k++) begin
            inputs.push_back((k - 128) * LSB - LSB / 4.0);
            inputs.push_back((k - 128) * LSB + LSB / 4.0);
        end
        for (int k = 0; k < SPREAD; k++)
            inputs.push_back(-1.0 + (k + 0.5) * 2.0 / SPREAD);
        vd = inputs[0];
    end

    always @(negedge dut.track) begin
        sample++;
        decisions = 0;
        if (sample < inputs.size()) vd = inputs[sample];
    end

    // DECISIONS
    // The comparator decides on the falling edge; its result is taken just after, as the
    // logic will register it on the next rising edge.
    always @(negedge clk) begin
        if (cmp_en) begin
            #1;
            if (decisions < 8) decided[7 - decisions] = decision;
            decisions++;
        end
    end

    // CHECKS
    always @(posedge clk) begin
        if (rst_n) begin
            if (data_valid) begin
                if (decisions != 8) begin
                    $display("conversion %0d: %0d decisions", converted, decisions);
                    failures++;
                end
                if (data !== decided) begin
                    $display("conversion %0d: input %f V, data %0d, decided %0d", converted,
                             inputs[converted], data, decided);
                    failures++;
                end
                if (cycles_since_valid != -1 && cycles_since_valid != 10) begin
                    $display("conversion %0d: DATA_VALID after %0d cycles", converted, cycles_since_valid);
                    failures++;
                end
                cycles_since_valid = 0;
                converted++;
                if (converted == inputs.size()) begin
                    $display("conversions = %0d", converted);
                    $display("failures = %0d", failures);
                    $finish;
                end
            end
            if (cycles_since_valid >= 0) cycles_since_valid++;
        end
    end

    // DATA_VALID must be high for exactly one cycle
    always @(negedge clk) begin
        if (rst_n && data_valid) begin
            valid_high++;
            if (valid_high > 1) begin
                $display("DATA_VALID high for %0d cycles", valid_high);
                failures++;
            end
        end else
            valid_high = 0;
    end

    // A run that stops converting must not end silently.
    initial begin
        #(PERIOD_PS * 10 * 2200);
        $display("conversions = %0d", converted);
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
