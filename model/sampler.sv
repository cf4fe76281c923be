// Top-plate sampler

`timescale 1ns / 1ps

module sampler (
    input  logic sample,
    input  real  vinp,
    input  real  vinn,
    output real  vsp,
    output real  vsn
);

    import model_args::*;

    real gain, a2, a3;

    // read the sampling network's distortion
    initial begin
        if (ideal()) begin
            gain = 1.0;
            a2   = 0.0;
            a3   = 0.0;
        end else begin
            gain = required("sampler_gain");
            a2   = required("sampler_a2");
            a3   = required("sampler_a3");
        end
        vsp = 0.0;
        vsn = 0.0;
    end

    // hold both sides at the falling edge of sample
    // The distortion is applied to the differential sample, around the sampled common mode.
    always @(negedge sample) begin : hold
        real vd, common, vs;
        vd     = vinp - vinn;
        common = 0.5 * (vinp + vinn);
        vs     = gain * (vd + a2 * vd * vd + a3 * vd * vd * vd);
        vsp    = common + 0.5 * vs;
        vsn    = common - 0.5 * vs;
    end

endmodule
