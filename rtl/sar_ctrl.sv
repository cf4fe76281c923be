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
    logic [9:0] decisions;
    logic       screen;
    logic       screened;

    // count periods T0 to T11 on the rising edge
    // Reset parks the counter in T0, so the first frame after reset tracks and converts.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            period    <= 4'd0;
            sample_en <= 1'b1;
            valid     <= 1'b0;
            code      <= '0;
        end else begin
            period    <= (period == LAST) ? 4'd0 : period + 4'd1;
            sample_en <= (period == LAST) || (period == 4'd0);
            valid     <= (period == LAST);
            if (period == LAST)
                code <= screen ? {9'b0, screened} : decisions;
        end
    end

    // take decisions and step the DAC on the falling edge
    // The edge that ends T(k+1) registers decision k. Bit 9-k takes the decision and bit 8-k is set for the next test.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            comp_en   <= 1'b0;
            dac_p     <= DAC_RESET;
            dac_n     <= DAC_RESET;
            decisions <= '0;
            screen    <= 1'b0;
            screened  <= 1'b0;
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

            if (period == LAST) begin
                // dac_n still holds decisions 1 to 9 at this edge
                decisions <= {dac_n, q};
                dac_p     <= DAC_RESET;
                dac_n     <= DAC_RESET;
            end else if (period >= 4'd2 && !screen) begin
                dac_p[4'd10 - period] <= ~q;
                dac_n[4'd10 - period] <= q;
                if (period <= 4'd9) begin
                    dac_p[4'd9 - period] <= 1'b1;
                    dac_n[4'd9 - period] <= 1'b1;
                end
            end
        end
    end

endmodule
