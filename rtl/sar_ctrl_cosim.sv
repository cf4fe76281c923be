// sar_ctrl for ngspice d_cosim

`timescale 1ps / 1ps

module sar_ctrl_cosim (
    input  logic [4:0]  inputs,
    output logic [30:0] outputs
);

    logic clk;

    // rebuild the clock from the two toggle flip-flops
    // Each toggles one flip-flop delay after its own clock edge, so their
    // exclusive OR rises and falls with the synthesised registers' outputs.
    assign clk = inputs[4] ^ inputs[3];

    // keep one vector each way, in the subcircuit's pin order
    // The shim maps the first XSPICE node of a port list onto the vector's top bit.
    sar_ctrl core (
        .clk       (clk),
        .rst_n     (inputs[2]),
        .q         (inputs[1]),
        .phi_t     (inputs[0]),
        .sample_en (outputs[30]),
        .comp_en   (outputs[29]),
        .dac_p     (outputs[28:20]),
        .dac_n     (outputs[19:11]),
        .code      (outputs[10:1]),
        .valid     (outputs[0])
    );

endmodule
