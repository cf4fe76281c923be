// Sine testbench of the converter model

`timescale 1ns / 1ps

module tb_sine;

    localparam real PERIOD = 5.0;
    localparam real FULL_SCALE = 1.0;
    localparam real VCM = 0.6;
    localparam real PI = 3.14159265358979323846;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       phi_t = 1'b1;
    real        vinp = VCM, vinn = VCM;
    logic [9:0] code;
    logic       valid;

    int    points, bin, written, skipped, handle;
    real   amplitude, frequency;
    string path;

    sar_adc_model dut (
        .clk(clk), .rst_n(rst_n), .phi_t(phi_t), .vinp(vinp), .vinn(vinn),
        .code(code), .valid(valid)
    );

    always #(PERIOD / 2) clk = !clk;

    // set up the tone
    // The tone is coherent: bin cycles in points frames of 12 clock periods.
    initial begin : setup
        real dbfs;
        if (!$value$plusargs("codes=%s", path))
            $fatal(1, "tb_sine: +codes=FILE is missing");
        if (!$value$plusargs("points=%d", points))
            points = 1024;
        if (!$value$plusargs("bin=%d", bin))
            bin = 511;
        dbfs      = model_args::optional("amplitude_dbfs", -1.0);
        amplitude = FULL_SCALE * 10.0 ** (dbfs / 20.0);
        frequency = real'(bin) / (real'(points) * 12.0 * PERIOD);
        handle    = $fopen(path, "w");
        if (handle == 0)
            $fatal(1, "tb_sine: cannot write %s", path);
        $display("tb_sine: %0d points, bin %0d, %.3f MHz at %.2f dBFS", points, bin,
                 frequency * 1.0e3, dbfs);
        #(4.2 * PERIOD) rst_n = 1'b1;

        // stop a run whose codes never come
        #((points + 10) * 12 * PERIOD);
        $fatal(1, "tb_sine: %0d of %0d codes after %0d frames", written, points, points + 10);
    end

    // drive the input just before each falling edge with its value at that edge
    // Any falling edge can be the sampling one, so the sample is exact without a fine time step.
    always @(posedge clk) begin : drive
        real vd;
        #(PERIOD / 2 - 0.001);
        vd   = amplitude * $sin(2.0 * PI * frequency * ($realtime + 0.001));
        vinp = VCM + 0.5 * vd;
        vinn = VCM - 0.5 * vd;
    end

    // write the codes, skipping the first two frames
    always @(negedge clk)
        if (rst_n && valid) begin
            if (skipped < 2)
                skipped++;
            else begin
                $fdisplay(handle, "%0d", code);
                written++;
                if (written == points) begin
                    $fclose(handle);
                    $display("tb_sine: wrote %0d codes to %s", written, path);
                    $finish;
                end
            end
        end

endmodule
