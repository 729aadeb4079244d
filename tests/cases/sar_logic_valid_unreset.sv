// The SAR logic with data_valid left out of the reset, for the reset test's own test.
module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,    // 1 when the input is above the trial
    output logic       track,
    output logic       cmp_en,
    output logic [7:0] dac_p,
    output logic [7:0] dac_n,
    output logic [7:0] data,
    output logic       data_valid
);

    localparam logic [3:0] LAST_PHASE = 4'd9;
    localparam logic [3:0] FIRST_COMPARE = 4'd2;
    localparam logic [7:0] MSB_TRIAL = 8'b1000_0000;

    logic [3:0] phase;
    logic [3:0] phase_next;
    logic [7:0] trial_next;

    // NEXT PHASE AND TRIAL CODE
    always_comb begin
        phase_next = (phase == LAST_PHASE) ? 4'd0 : phase + 4'd1;

        trial_next = dac_p;
        for (int b = 1; b < 8; b++) begin
            if (phase_next == 4'(10 - b)) begin
                trial_next[b] = decision;
                trial_next[b - 1] = 1'b1;
            end
        end
        if (phase_next == 4'd0)
            trial_next = MSB_TRIAL;
    end

    // REGISTERS
    // After reset only phase[0] moves at the first clock edge, so a release
    // close to that edge can at worst start the conversion one cycle later.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= 4'd0;
            track      <= 1'b1;
            cmp_en     <= 1'b0;
            dac_p      <= MSB_TRIAL;
            dac_n      <= ~MSB_TRIAL;
            data       <= 8'd0;
        end else begin
            phase <= phase_next;
            dac_p <= trial_next;
            dac_n <= ~trial_next;

            if (phase_next == 4'd0) begin
                track  <= 1'b1;
                cmp_en <= 1'b0;
            end else if (phase_next == FIRST_COMPARE) begin
                track  <= 1'b0;
                cmp_en <= 1'b1;
            end

            if (phase == LAST_PHASE)
                data <= {dac_p[7:1], decision};
            data_valid <= (phase == LAST_PHASE);
        end
    end

endmodule
