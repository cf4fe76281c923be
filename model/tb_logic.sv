// Self-checking testbench of sar_ctrl around the ideal model

`timescale 1ns / 1ps

module tb_logic;

    localparam real PERIOD = 5.0;
    localparam real VCM = 0.6;
    localparam real LSB = 2.0 / 1024.0;
    localparam real BEYOND = 1.0 + 0.030;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       phi_t = 1'b1;
    real        vinp = VCM, vinn = VCM;
    logic [9:0] code;
    logic       valid;

    string defect;
    int    failures = 0;
    int    checks = 0;
    int    seed = 20;

    // thresholds in LSB from mid-scale, tested from both sides
    int threshold [17] = '{0, 1, -1, 2, -2, 127, -128, 255, 256, -256, -257, 341, -342, 510, -510,
                           511, -511};

    sar_adc_model dut (
        .clk(clk), .rst_n(rst_n), .phi_t(phi_t), .vinp(vinp), .vinn(vinn),
        .code(code), .valid(valid)
    );

    always #(PERIOD / 2) clk = !clk;

    function automatic logic [9:0] ideal_code(input real vd);
        real level;
        level = $floor(vd / LSB) + 512.0;
        if (level < 0.0)
            return 10'd0;
        if (level > 1023.0)
            return 10'd1023;
        return 10'(int'(level));
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0t ps: %s", $time, message);
    endtask

    task automatic set_input(input real vd);
        vinp = VCM + 0.5 * vd;
        vinn = VCM - 0.5 * vd;
    endtask

    // check the two arrays after every clock edge
    // A decided bit sits high on one array and low on the other, an undecided bit at the
    // same level on both. The DAC may return to the reset code only while the switches
    // conduct. Reset's first half period leaves the registers unknown, so checks start later.
    int array_checks = 0;
    logic [8:0] last_p = 'x;
    logic [8:0] last_n = 'x;
    localparam logic [8:0] DAC_RESET = 9'b1_0000_0000;

    task automatic check_arrays();
        logic decided, on_p, on_n, open_bit;
        array_checks++;
        for (int i = 0; i <= 8; i++) begin
            on_p     = dut.dac_p[i];
            on_n     = dut.dac_n[i];
            open_bit = dut.pending[i];
            decided  = !dut.park && !open_bit && (i == 8 || dut.tested[i]);
            if (on_p === 1'bx || on_n === 1'bx || open_bit === 1'bx || decided === 1'bx)
                fail($sformatf("bit %0d of the arrays is unknown", i));
            else if (decided && on_p === on_n)
                fail($sformatf("bit %0d decided but at %b on both arrays", i, on_p));
            else if (!decided && on_p !== on_n)
                fail($sformatf("bit %0d undecided but %b on P and %b on N", i, on_p, on_n));
        end
    endtask

    always @(clk)
        if ($realtime > 10.0) begin
            #1.0 check_arrays();
        end

    always @(dut.dac_p or dut.dac_n) begin
        if ({dut.dac_p, dut.dac_n} === {DAC_RESET, DAC_RESET} && (^{last_p, last_n}) !== 1'bx
                && {last_p, last_n} !== {DAC_RESET, DAC_RESET} && dut.sample !== 1'b1)
            fail("the DAC returned to the reset code under open switches");
        last_p = dut.dac_p;
        last_n = dut.dac_n;
    end

    // unbroken tracking before each sampling edge
    // The sampling edge is the fall of sample that ends T1. The switches must conduct
    // without a break for at least T0 and the high phase of T1 before it, in the first
    // frame after reset as in any other.
    realtime track_start = 0.0;
    always @(dut.sample) begin
        if (dut.sample === 1'b1)
            track_start = $realtime;
        else if (dut.sample === 1'b0 && rst_n === 1'b1 && dut.control.period == 4'd1
                 && $realtime - track_start < 1.5 * PERIOD - 0.01)
            fail($sformatf("the sampling edge came after %.2f ns of tracking",
                           $realtime - track_start));
    end

    // result of the last frame, due at the next T0
    bit         pending = 1'b0;
    logic [9:0] pending_code;
    string      pending_label;

    task automatic check_pending();
        if (!pending) begin
            if (valid !== 1'b0)
                fail($sformatf("valid is %b in T0 with no frame before it", valid));
            return;
        end
        checks++;
        pending = 1'b0;
        if (valid !== 1'b1)
            fail($sformatf("%s: valid is %b at the next T0", pending_label, valid));
        else if (code !== pending_code)
            fail($sformatf("%s: code %0d, expected %0d", pending_label, code, pending_code));
    endtask

    // run one frame from the rising edge of T0 to the next
    // pulse is the period in which phi_t is low for one clock (0 is the screen), or -1.
    // The input changes 0.5 ns into T0, well before the sampling edge at the end of T1.
    task automatic frame(input real vd, input int pulse, input logic [9:0] expected,
                         input string label);
        for (int period = 0; period < 12; period++) begin
            phi_t = (period != pulse);
            #0.5;
            if (period == 0) begin
                check_pending();
                set_input(vd);
            end else if (valid !== 1'b0)
                fail($sformatf("%s: valid is %b in T%0d", label, valid, period));
            @(posedge clk);
        end
        phi_t         = 1'b1;
        pending       = 1'b1;
        pending_code  = expected;
        pending_label = label;
    endtask

    // check the last frame at this T0
    task automatic flush();
        #0.5;
        check_pending();
    endtask

    task automatic convert(input real vd, input string label);
        frame(vd, -1, ideal_code(vd), $sformatf("%s, vd = %.5f V", label, vd));
    endtask

    // load frame beyond full scale, then the screen frame
    task automatic screen(input bit state);
        logic returned;
        frame(state ? BEYOND : -BEYOND, -1, state ? 10'd1023 : 10'd0,
              $sformatf("load frame for %0d", state));
        returned = state;
        if (defect == "n" && state)
            returned = 1'b0;
        if (defect == "p" && !state)
            returned = 1'b1;
        frame(0.0, 0, {9'd0, returned}, $sformatf("screen frame from %0d, defect %s", state, defect));
    endtask

    // uniform input away from every threshold by 0.05 LSB or more
    function automatic real random_input();
        real vd, fraction;
        vd       = 2.2 * ($urandom(seed) % 1_000_000) / 1.0e6 - 1.1;
        fraction = vd / LSB - $floor(vd / LSB);
        if (fraction < 0.05)
            vd += 0.05 * LSB;
        else if (fraction > 0.95)
            vd -= 0.05 * LSB;
        return vd;
    endfunction

    initial begin : run
        if (!$value$plusargs("defect=%s", defect))
            defect = "none";
        $display("tb_logic: defect %s", defect);

        // leave reset just after a rising edge; the next rising edge starts T0
        repeat (3) @(posedge clk);
        #0.2 rst_n = 1'b1;
        @(posedge clk);
        convert(0.25 * LSB, "first frame after reset");

        // edges of the range and the clip
        $display("tb_logic: range and thresholds");
        foreach (threshold[i]) begin
            convert((threshold[i] - 0.05) * LSB, $sformatf("below threshold %0d", threshold[i]));
            convert((threshold[i] + 0.05) * LSB, $sformatf("above threshold %0d", threshold[i]));
        end
        convert(-512.5 * LSB, "below the low clip");
        convert(512.5 * LSB, "above the high clip");
        convert(-BEYOND, "30 mV below full scale");
        convert(BEYOND, "30 mV above full scale");
        convert(-1.5, "far below full scale");
        convert(1.5, "far above full scale");

        // random inputs
        $display("tb_logic: random inputs");
        for (int i = 0; i < (defect == "none" ? 300 : 20); i++)
            convert(random_input(), $sformatf("random %0d", i));

        // screen from both states, each followed by a conversion
        $display("tb_logic: screen frames");
        screen(1'b1);
        convert(0.37, "after the screen from 1");
        screen(1'b0);
        convert(-0.61, "after the screen from 0");
        screen(1'b0);
        screen(1'b1);
        convert(0.05 * LSB, "after two screens");

        // phi_t pulses in the middle of a conversion and the frame after
        // A defective latch flips on any pulse, so these run on the good latch alone.
        if (defect == "none") begin
            $display("tb_logic: phi_t pulses within conversions");
            for (int period = 1; period < 12; period++) begin
                frame(0.4123, period, ideal_code(0.4123), $sformatf("phi_t low in T%0d", period));
                convert(-0.2871, $sformatf("after phi_t low in T%0d", period));
            end
        end

        // reset in the middle of a frame
        $display("tb_logic: reset within a frame");
        flush();
        set_input(0.7);
        repeat (6) @(posedge clk);
        #1.0 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #0.5;
        if (valid !== 1'b0 || code !== 10'd0)
            fail($sformatf("in reset: valid %b code %b", valid, code));
        @(posedge clk);
        #0.2 rst_n = 1'b1;
        @(posedge clk);
        convert(-0.0456, "first frame after reset in mid-frame");
        convert(0.9, "second frame after reset in mid-frame");

        // reset in the middle of a screen frame
        $display("tb_logic: reset within a screen frame");
        phi_t = 1'b0;
        flush();
        @(posedge clk);
        phi_t = 1'b1;
        repeat (4) @(posedge clk);
        #1.0 rst_n = 1'b0;
        @(posedge clk);
        #0.2 rst_n = 1'b1;
        @(posedge clk);
        convert(-0.3333, "first frame after reset in a screen frame");
        flush();

        $display("tb_logic: %0d frames checked, arrays checked %0d times", checks, array_checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
