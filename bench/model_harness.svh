// Clock, reset and differential input of the converter's model, shared by its testbenches.

    localparam int PERIOD_PS = 8000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [4:0] trim = '0;
    real        vinp;
    real        vinn;
    real        vd = 0.0;                   // differential input about VCM
    logic [7:0] data;
    logic       data_valid;
    logic       decision;
    logic       cmp_en;

    mayarc_model dut (.clk, .rst_n, .vinp, .vinn, .trim, .data, .data_valid, .decision, .cmp_en);

    always #(PERIOD_PS / 2) clk = ~clk;
    initial #10000 rst_n = 1'b1;

    always_comb begin
        vinp = mayarc_params::vcm() + vd / 2.0;
        vinn = mayarc_params::vcm() - vd / 2.0;
    end
