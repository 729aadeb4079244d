// Trimmed comparator with input noise and a decision delay that grows as the input shrinks.
module comparator_model
    import mayarc_params::*;
(
    input  logic       clk,
    input  logic       cmp_en,
    input  real        vdiff,      // TOPN - TOPP
    input  logic [4:0] trim,       // two's complement
    output logic       decision = 1'b0
);

    real beyond;
    real window;

    // DECISION
    // CLKC rises clock_delay after CLK falls. A decision that takes longer than the time left
    // to the next rising edge leaves the SR latch, and so DECISION, where it was. The
    // threshold's shift with the previous decision on floating top plates is left out,
    // because the history_shift row holds it below 0.5 mV.
    always @(negedge clk) begin
        if (cmp_en) begin
            beyond = vdiff + noise * normal() - (offset + step * $signed(trim));
            window = period / 2.0 - clock_delay - capture_margin;
            if (decision_delay(beyond) < window)
                decision = (beyond > 0.0);
        end
    end

endmodule
