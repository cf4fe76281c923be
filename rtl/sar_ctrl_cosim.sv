// sar_ctrl for ngspice d_cosim

`timescale 1ps / 1ps

module sar_ctrl_cosim (
    input  logic [5:0]  inputs,
    output logic [24:0] outputs_high,
    output logic [24:0] outputs_low
);

    logic        clk;
    logic [49:0] outputs;

    // split the outputs into ports of at most 32 bits
    // With all 50 outputs on one port, ngspice stalled at its first time step, and
    // the same deck runs with two ports of 25. The shim's source keeps one 32-bit
    // value word per port.
    assign outputs_high = outputs[49:25];
    assign outputs_low  = outputs[24:0];

    // rebuild the clock from the two toggle flip-flops
    // Each toggles one flip-flop delay after its own clock edge, so their
    // exclusive OR rises and falls with the synthesised registers' outputs.
    // rst_n holds both toggles at 0, so in reset the logic takes the tree's leaf
    // itself: the registers without a reset must see the clock in reset, as on chip.
    // Every bench releases and asserts rst_n away from a clock edge.
    assign clk = inputs[3] ? inputs[5] ^ inputs[4] : inputs[0];

    // keep one vector each way, in the subcircuit's pin order
    // The shim maps the first XSPICE node of a port list onto the vector's top bit.
    sar_ctrl core (
        .clk       (clk),
        .rst_n     (inputs[3]),
        .q         (inputs[2]),
        .phi_t     (inputs[1]),
        .sample_en (outputs[49]),
        .comp_en   (outputs[48]),
        .park      (outputs[47]),
        .park_b    (outputs[46]),
        .tested    (outputs[45:38]),
        .pending   (outputs[37:29]),
        .decision  (outputs[28:20]),
        .decision_b(outputs[19:11]),
        .code      (outputs[10:1]),
        .valid     (outputs[0])
    );

endmodule
