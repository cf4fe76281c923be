// Reset testbench of sar_ctrl

`timescale 1ns / 1ps

module tb_reset;

    localparam real PERIOD = 5.0;
    localparam real VCM = 0.6;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       phi_t = 1'b1;
    real        vinp = VCM + 0.123, vinn = VCM - 0.123;
    logic [9:0] code;
    logic       valid;

    sar_adc_model dut (
        .clk(clk), .rst_n(rst_n), .phi_t(phi_t), .vinp(vinp), .vinn(vinn),
        .code(code), .valid(valid)
    );

    always #(PERIOD / 2) clk = !clk;

    // every output of sar_ctrl, one bit a place
    localparam int WIDTH = 50;
    wire [WIDTH-1:0] outputs = {dut.control.sample_en, dut.control.comp_en, dut.control.park,
                                dut.control.park_b, dut.control.tested,
                                dut.control.pending, dut.control.decision, dut.control.decision_b,
                                dut.control.code, dut.control.valid};
    string names [WIDTH];
    bit    unknown [WIDTH];
    int    samples = 0;

    initial begin : label
        int place;
        place = WIDTH - 1;
        names[place--] = "sample_en";
        names[place--] = "comp_en";
        names[place--] = "park";
        names[place--] = "park_b";
        for (int i = 7; i >= 0; i--)
            names[place--] = $sformatf("tested[%0d]", i);
        for (int i = 8; i >= 0; i--)
            names[place--] = $sformatf("pending[%0d]", i);
        for (int i = 8; i >= 0; i--)
            names[place--] = $sformatf("decision[%0d]", i);
        for (int i = 8; i >= 0; i--)
            names[place--] = $sformatf("decision_b[%0d]", i);
        for (int i = 9; i >= 0; i--)
            names[place--] = $sformatf("code[%0d]", i);
        names[place] = "valid";
    end

    // look at every bit four times a clock period
    task automatic look(input string phase);
        samples++;
        for (int i = 0; i < WIDTH; i++)
            if ($isunknown(outputs[i]) && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("UNKNOWN %s is %b at %0t ps, %s", names[i], outputs[i], $time, phase);
            end
    endtask

    // power up with rst_n floating, then hold it low
    // The DAC registers clear at the first falling edge after a rising edge in reset,
    // so every output is looked at from one clock period after rst_n falls.
    initial begin : run
        int count;
        rst_n = 1'bx;
        #0.5 rst_n = 1'b0;
        #(PERIOD);
        while ($realtime < 30.0) begin
            look("during reset");
            #(PERIOD / 4);
        end

        // release between edges and watch the whole frame after it
        @(posedge clk);
        #1.0 rst_n = 1'b1;
        repeat (14 * 4) begin
            look("after release");
            #(PERIOD / 4);
        end

        count = 0;
        foreach (unknown[i])
            count += unknown[i];
        $display("tb_reset: %0d looks at %0d output bits", samples, WIDTH);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
