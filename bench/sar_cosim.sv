// SAR logic with its ports packed into one input and one output vector for d_cosim.
module sar_cosim (
    input  logic [2:0]  inputs,    // clk, rst_n, decision
    output logic [26:0] outputs    // track, cmp_en, dac_p, dac_n, data, data_valid
);

    sar_logic logic_core (
        .clk        (inputs[2]),
        .rst_n      (inputs[1]),
        .decision   (inputs[0]),
        .track      (outputs[26]),
        .cmp_en     (outputs[25]),
        .dac_p      (outputs[24:17]),
        .dac_n      (outputs[16:9]),
        .data       (outputs[8:1]),
        .data_valid (outputs[0])
    );

endmodule
