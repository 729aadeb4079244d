// Real-number model of the Mayarc converter around its SAR logic.
module mayarc_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vinp,
    input  real        vinn,
    input  logic [4:0] trim,
    output logic [7:0] data,
    output logic       data_valid,
    output logic       decision,
    output logic       cmp_en
);

    logic       track;
    logic [7:0] dac_p;
    logic [7:0] dac_n;
    real        held_p;
    real        held_n;
    real        top_pos;
    real        top_neg;

    sampler_model sampler_p (.track, .vin(vinp), .capacitance(mayarc_params::top_p), .held(held_p));
    sampler_model sampler_n (.track, .vin(vinn), .capacitance(mayarc_params::top_n), .held(held_n));

    cdac_model cdac (.held_p, .held_n, .dac_p, .dac_n, .top_pos, .top_neg);

    comparator_model comparator (
        .clk, .cmp_en, .vdiff(top_neg - top_pos), .trim, .decision
    );

    sar_logic logic_core (
        .clk, .rst_n, .decision, .track, .cmp_en, .dac_p, .dac_n, .data, .data_valid
    );

endmodule
