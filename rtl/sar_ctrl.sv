// SAR conversion control

`timescale 1ps / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       q,
    input  logic       phi_t,
    output logic       sample_en,
    output logic       comp_en,
    output logic [8:0] dac_p,
    output logic [8:0] dac_n,
    output logic [9:0] code,
    output logic       valid
);

    localparam logic [3:0] LAST = 4'd11;
    localparam logic [8:0] DAC_RESET = 9'b1_0000_0000;

    logic [3:0] period;
    logic       screen;
    logic       screened;

    // DAC steps that do not depend on q
    // They are kept apart, so that q meets only the last gate before each DAC
    // register: q arrives 0.3 ns before the falling edge at the slow corner.
    (* keep *) logic [8:0] take;
    (* keep *) logic [8:0] hold_p;
    (* keep *) logic [8:0] hold_n;
    always_comb begin
        for (int bit_index = 0; bit_index < 9; bit_index++) begin
            take[bit_index] = (period == 4'(10 - bit_index)) && !screen;
            hold_p[bit_index] = (period == LAST) ? DAC_RESET[bit_index]
                : ((bit_index < 8 && period == 4'(9 - bit_index) && !screen) || dac_p[bit_index]);
            hold_n[bit_index] = (period == LAST) ? DAC_RESET[bit_index]
                : ((bit_index < 8 && period == 4'(9 - bit_index) && !screen) || dac_n[bit_index]);
        end
    end

    // select each bit's decision or its held value
    // The bits that reset to 1 are held inverted, so every DAC register resets
    // to 0. The kit has no set flip-flop, and the inverter that synthesis would
    // put in front of the register lands on q's path.
    localparam logic [8:0] INVERTED = DAC_RESET;
    logic [8:0] state_p;
    logic [8:0] state_n;
    logic [8:0] next_p;
    logic [8:0] next_n;
    assign dac_p = state_p ^ INVERTED;
    assign dac_n = state_n ^ INVERTED;
    for (genvar bit_index = 0; bit_index < 9; bit_index++) begin : step
        if (INVERTED[bit_index]) begin : stored_inverted
            dac_select select_p (.take(take[bit_index]), .decision(q), .hold(!hold_p[bit_index]), .next(next_p[bit_index]));
            dac_select_inverted select_n (.take(take[bit_index]), .decision(q), .hold(!hold_n[bit_index]), .next(next_n[bit_index]));
        end else begin : stored
            dac_select_inverted select_p (.take(take[bit_index]), .decision(q), .hold(hold_p[bit_index]), .next(next_p[bit_index]));
            dac_select select_n (.take(take[bit_index]), .decision(q), .hold(hold_n[bit_index]), .next(next_n[bit_index]));
        end
    end

    // the code's last bit, the decision or the screened state
    logic take_code;
    logic hold_code;
    logic next_code;
    assign take_code = (period == LAST) && !screen;
    assign hold_code = (period == LAST) ? screened : code[0];
    dac_select select_code (.take(take_code), .decision(q), .hold(hold_code), .next(next_code));

    // count periods T0 to T11 on the rising edge
    // Reset parks the counter in T0, so the first frame after reset tracks and converts.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            period    <= 4'd0;
            sample_en <= 1'b1;
            valid     <= 1'b0;
        end else begin
            period    <= (period == LAST) ? 4'd0 : period + 4'd1;
            sample_en <= (period == LAST) || (period == 4'd0);
            valid     <= (period == LAST);
        end
    end

    // take decisions and step the DAC on the falling edge
    // The edge that ends T(k+1) registers decision k. Bit 9-k takes the decision and bit 8-k is set for the next test.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            comp_en  <= 1'b0;
            state_p  <= '0;
            state_n  <= '0;
            code     <= '0;
            screen   <= 1'b0;
            screened <= 1'b0;
        end else begin
            comp_en <= (period >= 4'd1) && (period <= 4'd10) && !screen;

            // take a screen request in the middle of T0
            // The tester holds phi_t low from T0 to T1. A pulse at any other
            // time never reaches the logic, so it cannot disturb a conversion.
            if (period == 4'd0)
                screen <= !phi_t;

            // keep the screened state from the middle of T1
            if (period == 4'd1 && screen)
                screened <= q;

            // load the code half a period ahead of valid
            // dac_n still holds decisions 1 to 9 at this edge. Taking the code
            // here saves a second bank of ten registers.
            if (period == LAST)
                code[9:1] <= screen ? 9'b0 : dac_n;
            code[0] <= next_code;

            state_p <= next_p;
            state_n <= next_n;
        end
    end

endmodule

// One DAC bit's next state
// Kept as its own module through synthesis, so that the decision enters the
// last gate before the register and no logic is merged behind it.
(* keep_hierarchy *)
module dac_select (
    input  logic take,
    input  logic decision,
    input  logic hold,
    output logic next
);

    assign next = take ? decision : hold;

endmodule

// One DAC bit's next state, from the inverted decision
(* keep_hierarchy *)
module dac_select_inverted (
    input  logic take,
    input  logic decision,
    input  logic hold,
    output logic next
);

    assign next = take ? !decision : hold;

endmodule
