// Delay testbench of the comparator model

`timescale 1ns / 1ps

module tb_delay;

    localparam real VCM = 0.6;
    localparam real TIMEOUT = 20.0;

    logic strobe = 1'b0;
    real  vinp = VCM, vinn = VCM;
    logic outp, outn;

    comparator dut (.strobe(strobe), .vinp(vinp), .vinn(vinn), .outp(outp), .outn(outn));

    // strobe once for each overdrive in the file
    // Each overdrive is applied around the trip point, so the model's own offset is
    // taken off the input.
    initial begin : run
        string path;
        int handle, status;
        real overdrive, start, td;
        if (!$value$plusargs("overdrives=%s", path))
            $fatal(1, "tb_delay: +overdrives=FILE is missing");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "tb_delay: cannot read %s", path);
        #1;
        while (!$feof(handle)) begin
            status = $fscanf(handle, "%f\n", overdrive);
            if (status != 1)
                $fatal(1, "tb_delay: unreadable overdrive in %s", path);

            // set the input during the reset phase
            vinp = VCM + 0.5 * (overdrive * 1.0e-3 - dut.offset);
            vinn = VCM - 0.5 * (overdrive * 1.0e-3 - dut.offset);
            #5;

            // strobe and time the first output to rise
            strobe = 1'b1;
            start  = $realtime;
            fork
                wait (outp || outn);
                #(TIMEOUT);
            join_any
            disable fork;
            if (!(outp || outn))
                $fatal(1, "tb_delay: no decision within %.1f ns at %g mV", TIMEOUT, overdrive);
            td = $realtime - start;
            if (outp != (overdrive >= 0.0))
                $fatal(1, "tb_delay: wrong decision at %g mV", overdrive);
            $display("delay overdrive_mv = %g td_ns = %.4f", overdrive, td);
            strobe = 1'b0;
            #5;
        end
        $fclose(handle);
        $finish;
    end

endmodule
