// Dynamic comparator

`timescale 1ns / 1ps

module comparator (
    input  logic strobe,
    input  real  vinp,
    input  real  vinn,
    output logic outp,
    output logic outn
);

    import model_args::*;

    // Below this overdrive the delay stops growing, so that a zero input still resolves.
    localparam real FLOOR_V = 1.0e-6;

    real offset, noise, t0, tau;
    int  stream;

    real overdrive;
    real delay;
    logic decision;
    int unsigned strobes;
    logic [32:0] resolution;

    initial begin
        if (ideal()) begin
            offset = 0.0;
            noise  = 0.0;
            t0     = 1.0;
            tau    = 0.0;
        end else begin
            offset = required("offset_mv") * 1.0e-3;
            noise  = required("noise_mv") * 1.0e-3;
            t0     = required("delay_t0_ns");
            tau    = required("delay_tau_ns");
        end
        stream  = 7919 * seed() + 17;
        strobes = 0;
        outp    = 1'b0;
        outn    = 1'b0;
    end

    // decide at the strobe and schedule the latch outputs
    // The decision is tagged with its strobe, so that one resolving after the reset
    // (or after the next strobe) is dropped and the output latch keeps its old state.
    always @(posedge strobe) begin : decide
        real magnitude;
        overdrive = vinp - vinn + offset + noise * $dist_normal(stream, 0, 1_000_000) / 1.0e6;
        decision  = overdrive >= 0.0;
        magnitude = overdrive < 0.0 ? -overdrive : overdrive;
        if (magnitude < FLOOR_V)
            magnitude = FLOOR_V;
        delay = t0 + tau * $ln(1.0e-3 / magnitude);

        // clip where a large overdrive takes the fitted curve below zero
        if (delay < 0.0)
            delay = 0.0;

        strobes++;
        resolution <= #(delay) {strobes, decision};
    end

    always @(resolution)
        if (strobe && resolution[32:1] == strobes) begin
            outp = resolution[0];
            outn = !resolution[0];
        end

    // reset both outputs low
    always @(negedge strobe) begin
        outp = 1'b0;
        outn = 1'b0;
    end

endmodule
