// Both capacitor arrays after charge redistribution: top-plate voltages for a trial code.
module cdac_model
    import mayarc_params::*;
(
    input  real        held_p,     // sampled input of each side
    input  real        held_n,
    input  logic [7:0] dac_p,      // trial code, and its complement on the n array
    input  logic [7:0] dac_n,
    output real        top_pos,    // TOPP
    output real        top_neg     // TOPN
);

    // Charge on each top plate is conserved from the sample, taken with the top at VCM:
    //   top = VCM + sum_i C_i * (Vbottom_i - held) / Ctop
    // with Vbottom_i = VREFP for a bit at 1 and VREFN for a bit at 0. The dummy of the p array
    // sits at VREFN and that of the n array at VREFP.
    always_comb begin
        real charge_p;
        real charge_n;
        charge_p = cap_p[8] * (vrefn() - held_p);
        charge_n = cap_n[8] * (vrefp() - held_n);
        for (int i = 0; i < 8; i++) begin
            charge_p += cap_p[i] * ((dac_p[i] ? vrefp() : vrefn()) - held_p);
            charge_n += cap_n[i] * ((dac_n[i] ? vrefp() : vrefn()) - held_n);
        end
        top_pos = vcm() + charge_p / top_p;
        top_neg = vcm() + charge_n / top_n;
    end

endmodule
