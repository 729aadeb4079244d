`timescale 1ns / 1ps

module sar_reset_tb;

    localparam int CYCLES = 10;         // clock cycles a conversion
    localparam int CONVERSIONS = 4;
    localparam int OUTPUT_BITS = 27;

    logic       clk;
    logic       rst_n;
    logic       decision;
    logic       track;
    logic       cmp_en;
    logic [7:0] dac_p;
    logic [7:0] dac_n;
    logic [7:0] data;
    logic       data_valid;

    logic [15:0] pattern = 16'hACE1;    // LFSR seed
    int unsigned unknown_outputs = 0;

    sar_logic dut (.*);

    // DECISION PATTERN
    // The comparator decides after CLK falls, so decision moves 1 ns after each falling edge.
    always @(negedge clk) begin
        #1 decision = pattern[0];
        pattern = {pattern[0] ^ pattern[2] ^ pattern[3] ^ pattern[5], pattern[15:1]};
    end

    function automatic int unsigned unknown_bits();
        logic [OUTPUT_BITS-1:0] outputs;
        unknown_bits = 0;
        outputs = {track, cmp_en, dac_p, dac_n, data, data_valid};
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown_bits++;
    endfunction

    initial begin
        // RESET WITH UNKNOWN INPUTS
        clk = 1'bx;
        decision = 1'bx;
        rst_n = 1'bx;
        #1 rst_n = 1'b0;
        #20;

        // CLOCK, THEN RELEASE BETWEEN EDGES
        fork
            begin
                clk = 1'b0;
                forever #4 clk = ~clk;
            end
        join_none
        repeat (2) @(posedge clk);
        @(negedge clk);
        #2 rst_n = 1'b1;

        // COUNT AT EVERY EDGE
        // Values are read as the edge occurs, before the registers take their next state.
        repeat (2 * CYCLES * CONVERSIONS) begin
            @(clk);
            unknown_outputs += unknown_bits();
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
