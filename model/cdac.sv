// Capacitor DAC of one side

`timescale 1ns / 1ps

module cdac #(
    parameter int SIDE = 0
) (
    input  logic [8:0] dac,
    input  real        vsample,
    output real        vtop,
    output real        vjoin
);

    import model_args::*;

    localparam logic [8:0] DAC_RESET = 9'b1_0000_0000;
    localparam real VCM = 0.6;

    real vref, unit, sigma, parasitic, cin;
    real weight [0:8];
    real cap [0:8];
    real total = 0.0;

    // draw each weight's capacitance once
    // Each side has its own stream, so P and N get independent mismatch from one +seed.
    initial begin : draw
        int stream;
        real normal, sum;
        if (ideal()) begin
            vref      = 1.0;
            unit      = 4.0e-15;
            sigma     = 0.0;
            parasitic = unit;
            cin       = 0.0;
            for (int i = 0; i <= 8; i++)
                weight[i] = 2.0 ** i;
        end else begin
            vref      = required("vref_v");
            unit      = required("unit_ff") * 1.0e-15;
            sigma     = required("unit_sigma");
            parasitic = required("top_parasitic_ff") * 1.0e-15;
            cin       = required("cin_ff") * 1.0e-15;
            for (int i = 0; i <= 8; i++) begin
                weight[i] = required($sformatf("weight%0d", i));
                if (weight[i] <= 0.0)
                    $fatal(1, "model: +weight%0d=%g must be positive", i, weight[i]);
            end
            if (unit <= 0.0 || parasitic < 0.0 || cin < 0.0 || sigma < 0.0)
                $fatal(1, "model: unit_ff must be positive, unit_sigma, top_parasitic_ff and cin_ff not negative");
        end
        stream = 2 * seed() + SIDE;
        sum    = parasitic;
        for (int i = 8; i >= 0; i--) begin
            normal = $dist_normal(stream, 0, 1_000_000) / 1.0e6;
            cap[i] = weight[i] * unit * (1.0 + sigma / $sqrt(weight[i]) * normal);
            sum += cap[i];
        end
        total = sum;
        update();
    end

    // top plate after the bottom plates moved from the reset code
    task automatic update();
        real moved;
        if (total <= 0.0)
            return;
        moved = 0.0;
        for (int i = 0; i <= 8; i++)
            moved += cap[i] * (real'(dac[i]) - real'(DAC_RESET[i]));
        vtop = vsample + vref * moved / total;

        // cin tracks at VCM and shares charge with the top plate once joined
        vjoin = (total * vtop + cin * VCM) / (total + cin);
    endtask

    always @(dac or vsample)
        update();

endmodule
