// The SAR logic's ports with a statement that does not compile.
module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,
    output logic       track,
    output logic       cmp_en,
    output logic [7:0] dac_p,
    output logic [7:0] dac_n,
    output logic [7:0] data,
    output logic       data_valid
);

    assign track = ;

endmodule
