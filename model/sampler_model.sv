// Bottom-plate sampler of one array: first-order tracking with a lag that follows the input.
module sampler_model
    import mayarc_params::*;
#(
    parameter int STEP_PS = 5
) (
    input  logic track,
    input  real  vin,
    input  real  capacitance,  // whole top plate
    output real  held          // group voltage against the top plate at VCM, frozen at the sample
);

    real tracked = 0.0;

    // TRACKING
    // d(tracked)/dt = (vin - tracked) / lag(vin), explicit Euler on a step well below the
    // smallest lag
    always begin
        wait (track);
        while (track) begin
            #(STEP_PS);
            if (lag(vin) > 0.0)
                tracked = tracked + (vin - tracked) * (STEP_PS * 1.0e-12) / lag(vin);
            else
                tracked = vin;
        end
    end

    // SAMPLE
    // The top-plate switch opens and freezes the charge with kT/C noise on the top plate.
    always @(negedge track) begin
        held = tracked + normal() * $sqrt(kt / capacitance);
    end

endmodule
