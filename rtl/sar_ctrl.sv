// SAR conversion control

`timescale 1ps / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       q,
    input  logic       phi_t,
    output logic       sample_en,
    output logic       comp_en,
    output logic       park,
    output logic       park_b,
    output logic [7:0] tested,
    output logic [8:0] pending,
    output logic [8:0] decision,
    output logic [8:0] decision_b,
    output logic [9:0] code,
    output logic       valid
);

    localparam logic [3:0] LAST = 4'd11;

    logic [3:0] period;
    logic       screen;
    logic       screened;
    logic       armed;

    // decision terms that do not depend on q
    // They are kept apart, so that q meets only the select in front of each
    // decision register: q arrives 0.3 ns before the falling edge at the slow corner.
    (* keep *) logic [8:0] take;
    (* keep *) logic [8:0] hold;
    logic live;
    always_comb begin
        live = armed && (period != 4'd0 || !rst_n);
        for (int bit_index = 0; bit_index < 9; bit_index++) begin
            take[bit_index] = (period == 4'(10 - bit_index)) && !screen;
            hold[bit_index] = decision[bit_index] && live;
        end
    end

    // one register per decision
    // Both arrays and the code take this register, the N array its output and the
    // P array the other, so a decision that resolves at the capture edge is taken
    // one way by both. It clears in T0, so that at the edge that decides the bit the
    // P line falls from 1 and the N line rises from 0 only, each at most delayed
    // against pending's fall and never a pulse on the P plate.
    logic [8:0] next_decision;
    for (genvar bit_index = 0; bit_index < 9; bit_index++) begin : step
        dac_select select (.take(take[bit_index]), .decision(q), .hold(hold[bit_index]),
                           .next(next_decision[bit_index]));
    end
    assign decision_b = ~decision;

    // bit states for the predrivers
    // A bit is pending until it takes its decision, and bit k is set for its test at
    // the edge that decides bit k+1. tested is the next bit's pending line inverted,
    // which saves eight registers' clock power; it fits the 0.9 ns to the DAC pins
    // behind the clock tree of sg13g2_buf_4, like decision_b.
    assign tested = ~pending[8:1];

    // the code's last bit, the decision or the screened state
    logic take_code;
    logic hold_code;
    logic next_code;
    assign take_code = (period == LAST) && !screen;
    assign hold_code = (period == LAST) ? screened : code[0];
    dac_select select_code (.take(take_code), .decision(q), .hold(hold_code), .next(next_code));

    // count periods T0 to T11 on the rising edge
    // Reset parks the counter in T0 and sets sample_en and clears comp_en at once, so
    // the sampling switches follow the clock: they conduct in each high phase, and
    // the boot capacitors recharge in each low phase, from power-up on. armed is
    // still low at the first rising edge after reset, which starts a whole T0 with
    // sample_en low: the first frame tracks without a break from that edge to the
    // falling edge of T1, as a normal frame does after its DAC return.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            period    <= 4'd0;
            sample_en <= 1'b1;
            valid     <= 1'b0;
        end else begin
            period    <= (period == LAST || !armed) ? 4'd0 : period + 4'd1;
            sample_en <= (period == 4'd0) && armed && !screen;
            valid     <= (period == LAST);
        end
    end

    // park the DAC at the reset code in T0 and in reset
    // park rises with T0, or with the first rising edge in reset, while the switches
    // conduct, and the decided bits clear under it half a period later. It stays high
    // through the first T0 after reset. Both polarities leave their own registers,
    // kept apart from valid.
    (* keep *) logic park_hold;
    (* keep *) logic park_b_hold;
    always_ff @(posedge clk) begin
        park_hold   <= (period == LAST) || !rst_n || !armed;
        park_b_hold <= (period != LAST) && rst_n && armed;
    end
    assign park = park_hold;
    assign park_b = park_b_hold;

    // see reset only at a rising edge
    // From an assertion of rst_n to the next rising edge the DAC registers hold, live
    // stays high, so the plates never move under open switches. They clear at the
    // falling edge after it, under park.
    always_ff @(posedge clk)
        armed <= rst_n;

    // take decisions and step the DAC on the falling edge
    // The edge that ends T(k+1) registers decision k into bit 9-k, sets bit 8-k for the
    // next test and leaves the final code in place through T11.
    always_ff @(negedge clk) begin
        decision <= next_decision;
        for (int bit_index = 0; bit_index < 9; bit_index++)
            pending[bit_index] <= !(live && (!pending[bit_index] || take[bit_index]));
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            comp_en  <= 1'b0;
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
            if (period == LAST)
                code[9:1] <= screen ? 9'b0 : decision;
            code[0] <= next_code;
        end
    end

endmodule

// One decision register's next state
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
