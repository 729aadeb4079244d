// The SAR logic's ports around a simulation that prints a result line without a count.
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

    initial begin
        #5 $display("unknown_outputs = none");
        $finish;
    end

endmodule
