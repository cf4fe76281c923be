// Converter model around sar_ctrl

`timescale 1ns / 1ps

module sar_adc_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       phi_t,
    input  real        vinp,
    input  real        vinn,
    output logic [9:0] code,
    output logic       valid
);

    import model_args::*;

    logic       q;
    logic       sample_en, comp_en;
    logic       park, park_b;
    logic [7:0] tested;
    logic [8:0] pending, decision, decision_b;
    logic [8:0] dac_p, dac_n;
    logic       sample, clock_late, enable, strobe;
    logic       outp, outn;
    real        vsp, vsn, vtopp, vtopn, vcinp, vcinn;
    real        strobe_delay;

    initial strobe_delay = optional("strobe_ns", 0.4);

    sar_ctrl control (
        .clk(clk), .rst_n(rst_n), .q(q), .phi_t(phi_t),
        .sample_en(sample_en), .comp_en(comp_en),
        .park(park), .park_b(park_b), .tested(tested), .pending(pending), .decision(decision), .decision_b(decision_b),
        .code(code), .valid(valid)
    );

    // decode the bottom plates as cdac_driver's first gates do
    // The P array takes the inverted decision. Bit 8 rests high, the others low.
    assign dac_p[8]   = park || pending[8] || decision_b[8];
    assign dac_n[8]   = park || pending[8] || decision[8];
    assign dac_p[7:0] = {8{park_b}} & tested & (pending[7:0] | decision_b[7:0]);
    assign dac_n[7:0] = {8{park_b}} & tested & (pending[7:0] | decision[7:0]);

    // gate the sampling edge as clock_gen does
    // sample_en is high in T1 only, so tracking ends at the falling edge of T1.
    assign sample = !comp_en && (clk || !sample_en);

    // strobe 0.4 ns after each rising edge while comp_en is high
    // comp_en is latched while the delayed clock is high, so a change at the falling edge
    // takes effect at the next strobe.
    always @(clk)
        clock_late <= #(strobe_delay) clk;

    always @(clock_late or comp_en)
        if (!clock_late)
            enable = comp_en;

    assign strobe = enable && clock_late;

    sampler sampling (
        .sample(sample), .vinp(vinp), .vinn(vinn), .vsp(vsp), .vsn(vsn)
    );

    cdac #(.SIDE(0)) array_p (.dac(dac_p), .vsample(vsp), .vtop(vtopp), .vjoin(vcinp));
    cdac #(.SIDE(1)) array_n (.dac(dac_n), .vsample(vsn), .vtop(vtopn), .vjoin(vcinn));

    comparator decide (
        .strobe(strobe), .vinp(vcinp), .vinn(vcinn), .outp(outp), .outn(outn)
    );

    output_latch latch (.outp(outp), .outn(outn), .phi_t(phi_t), .q(q));

endmodule
