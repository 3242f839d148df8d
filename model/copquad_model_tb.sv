// ----------------------------------------------------------------------------
// copquad_model_tb.sv    Tones, wake-up and spectrum runs of the model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module copquad_model_tb;

    parameter real STEP   = 1.0;     // ns, the model's step
    parameter real VDD_V  = 3.3;
    parameter real VDDL_V = 1.2;
    parameter real PERIOD = 40.0;    // ns, 25 MHz sequencer clock

    localparam real PI = 3.14159265358979;

    // ========================================================================
    // Model and sequencer
    // ========================================================================
    real        vin, vmid, lp, bp, hp, notch, vdd, vddl, vss;
    logic       en_l, hold_l, ap_l, rdy_l;
    logic [4:0] trim;

    logic       clk, rst_n, en, ready, bias_en, hold, use_sequencer;
    logic [3:0] hold_cycles;

    copquad_model #(
        .STEP (STEP)
`include "model_parameters.svh"
    ) dut (
        .VIN (vin), .VMID (vmid),
        .LP (lp), .BP (bp), .HP (hp), .NOTCH (notch),
        .EN_L (en_l), .HOLD_L (hold_l), .AP_L (ap_l), .TRIM_L (trim), .RDY_L (rdy_l),
        .VDD (vdd), .VDDL (vddl), .VSS (vss)
    );

    copquad_seq sequencer (
        .clk (clk), .rst_n (rst_n), .en (en), .bias_rdy (rdy_l),
        .hold_cycles (hold_cycles),
        .bias_en (bias_en), .hold (hold), .ready (ready)
    );

    always_comb begin
        en_l   = use_sequencer ? bias_en : 1'b1;
        hold_l = use_sequencer ? hold    : 1'b0;
    end

    initial clk = 1'b1;
    always #(PERIOD / 2.0) clk = ~clk;

    // ========================================================================
    // Helpers
    // ========================================================================
    string mode, folder;
    integer file;

    function automatic string path(input string name);
        return {folder, "/", name};
    endfunction

    // Drive VIN half a step ahead of the model, so that the model takes the
    // value of step n at step n and never races the testbench.
    task automatic wait_step();
        #(STEP);
    endtask

    task automatic hold_dc(input real level, input real time_ns, output real lp_mean);
        integer n, count;
        real sum;
        count = $rtoi(time_ns / STEP);
        sum = 0.0;
        vin = vmid + level;
        for (n = 0; n < count; n++) begin
            wait_step();
            if (n >= count / 2)
                sum += lp - vmid;
        end
        lp_mean = sum / (count - count / 2);
    endtask

    // Outputs at rest, taken off every tone. A tone's window is a whole
    // number of steps, not of periods, so the offsets would leak into it.
    real lp_rest, bp_rest, hp_rest, notch_rest;

    task automatic rest(input real time_ns);
        integer n;
        vin = vmid;
        for (n = 0; n < $rtoi(time_ns / STEP); n++)
            wait_step();
        lp_rest = lp - vmid;
        bp_rest = bp - vmid;
        hp_rest = hp - vmid;
        notch_rest = notch - vmid;
    endtask

    // One tone: settle, then correlate every output with the input over a
    // whole number of periods, pairing each output with the input sample
    // that the model took in the same step.
    task automatic tone(input real f_hz, input real amplitude, input real settle_ns,
                        input real measure_ns);
        integer n, settle, measure, periods;
        real w, t, s, c, applied;
        real vin_re, vin_im, lp_re, lp_im, bp_re, bp_im, hp_re, hp_im, no_re, no_im;
        real denominator;

        w = 2.0 * PI * f_hz * 1.0e-9;
        periods = $rtoi(measure_ns * f_hz * 1.0e-9) + 1;
        settle  = $rtoi(settle_ns / STEP);
        measure = $rtoi(periods / (f_hz * 1.0e-9) / STEP + 0.5);
        vin_re = 0.0; vin_im = 0.0; lp_re = 0.0; lp_im = 0.0; bp_re = 0.0; bp_im = 0.0;
        hp_re = 0.0;  hp_im = 0.0;  no_re = 0.0; no_im = 0.0;

        applied = 0.0;
        vin = vmid;
        for (n = 0; n <= settle + measure; n++) begin
            wait_step();
            if (n > settle) begin
                t = (n - 1) * STEP;
                c = $cos(w * t);
                s = -$sin(w * t);
                vin_re += applied * c;          vin_im += applied * s;
                lp_re  += (lp - vmid - lp_rest) * c;        lp_im += (lp - vmid - lp_rest) * s;
                bp_re  += (bp - vmid - bp_rest) * c;        bp_im += (bp - vmid - bp_rest) * s;
                hp_re  += (hp - vmid - hp_rest) * c;        hp_im += (hp - vmid - hp_rest) * s;
                no_re  += (notch - vmid - notch_rest) * c;  no_im += (notch - vmid - notch_rest) * s;
            end
            applied = amplitude * $sin(w * n * STEP);
            vin = vmid + applied;
        end

        denominator = vin_re * vin_re + vin_im * vin_im;
        $fdisplay(file, "%.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e",
                  f_hz, (lp_re * vin_re + lp_im * vin_im) / denominator,
                  (lp_im * vin_re - lp_re * vin_im) / denominator,
                  f_hz, (bp_re * vin_re + bp_im * vin_im) / denominator,
                  (bp_im * vin_re - bp_re * vin_im) / denominator,
                  f_hz, (hp_re * vin_re + hp_im * vin_im) / denominator,
                  (hp_im * vin_re - hp_re * vin_im) / denominator,
                  f_hz, (no_re * vin_re + no_im * vin_im) / denominator,
                  (no_im * vin_re - no_re * vin_im) / denominator);
    endtask

    // ========================================================================
    // Runs
    // ========================================================================
    // every run takes the trim code from +trim, 17 by default, and the mode
    // from +ap, 0 (notch) by default
    // ac:   tones from f_start to f_stop, per_decade a decade (ac.dat), then
    //       LP offset and DC gain (dc.dat) unless hold_ns is 0
    // wake: sequencer wake-up with VIN 0.3 V above VMID (wake.dat, edges.dat)
    // thd:  LP samples of a coherent tone after settling (thd.dat)
    initial begin : main
        real f_start, f_stop, per_decade, amplitude, settle_ns, measure_ns, rest_ns, hold_ns;
        real en_ns, stop_ns, f_hz, sample_ns, lp_offset, lp_high, lp_low;
        real t_en_l, t_rdy_l, t_release, t_ready;
        integer points, n, cycles, periods, samples, every, code, mode_ap;
        logic en_l_old, rdy_l_old, hold_l_old, ready_old;

        vdd  = VDD_V;
        vddl = VDDL_V;
        vss  = 0.0;
        vmid = VDD_V / 2.0;
        vin  = vmid;
        use_sequencer = 1'b0;
        en = 1'b0;
        rst_n = 1'b0;
        hold_cycles = 4'd8;
        code = 17;
        void'($value$plusargs("trim=%d", code));
        if (code < 0 || code > 31)
            $fatal(1, "copquad_model_tb: trim code %0d outside 0 to 31", code);
        trim = code[4:0];
        mode_ap = 0;
        void'($value$plusargs("ap=%d", mode_ap));
        if (mode_ap != 0 && mode_ap != 1)
            $fatal(1, "copquad_model_tb: +ap=%0d is neither 0 nor 1", mode_ap);
        ap_l = mode_ap[0];

        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "copquad_model_tb: no +mode=ac|wake|thd");
        if (!$value$plusargs("folder=%s", folder))
            folder = ".";

        #(STEP / 2.0);

        if (mode == "ac") begin
            if (!$value$plusargs("f_start=%f", f_start))       f_start = 1.0e5;
            if (!$value$plusargs("f_stop=%f", f_stop))         f_stop = 1.0e7;
            if (!$value$plusargs("per_decade=%f", per_decade)) per_decade = 40.0;
            if (!$value$plusargs("amplitude=%f", amplitude))   amplitude = 0.01;
            if (!$value$plusargs("settle_ns=%f", settle_ns))   settle_ns = 3000.0;
            if (!$value$plusargs("measure_ns=%f", measure_ns)) measure_ns = 2000.0;
            if (!$value$plusargs("rest_ns=%f", rest_ns))       rest_ns = 20000.0;
            if (!$value$plusargs("hold_ns=%f", hold_ns))       hold_ns = 20000.0;

            file = $fopen(path("ac.dat"), "w");
            if (file == 0)
                $fatal(1, "copquad_model_tb: cannot write %s", path("ac.dat"));
            rest(rest_ns);
            points = $rtoi(per_decade * $log10(f_stop / f_start) + 0.5);
            for (n = 0; n <= points; n++) begin
                f_hz = f_start * 10.0 ** (n / per_decade);
                tone(f_hz, amplitude, settle_ns, measure_ns);
            end
            $fclose(file);

            if (hold_ns > 0.0) begin
                hold_dc(0.0, hold_ns, lp_offset);
                hold_dc(0.05, hold_ns, lp_high);
                hold_dc(-0.05, hold_ns, lp_low);
                file = $fopen(path("dc.dat"), "w");
                $fdisplay(file, "lp_offset_mv = %.6e", 1.0e3 * lp_offset);
                $fdisplay(file, "lp_dc_gain = %.8e", (lp_high - lp_low) / 0.1);
                $fclose(file);
            end

        end else if (mode == "wake") begin
            cycles = 8;
            void'($value$plusargs("hold_cycles=%d", cycles));
            hold_cycles = cycles[3:0];
            if (!$value$plusargs("en_ns=%f", en_ns))           en_ns = 1500.0;
            if (!$value$plusargs("stop_ns=%f", stop_ns))       stop_ns = 6000.0;
            use_sequencer = 1'b1;
            vin = vmid + 0.3;

            file = $fopen(path("wake.dat"), "w");
            if (file == 0)
                $fatal(1, "copquad_model_tb: cannot write %s", path("wake.dat"));
            t_en_l = -1.0; t_rdy_l = -1.0; t_release = -1.0; t_ready = -1.0;
            en_l_old = 1'b0; rdy_l_old = 1'b0; hold_l_old = 1'b1; ready_old = 1'b0;
            while ($realtime < stop_ns) begin
                wait_step();
                if ($realtime >= 100.0)
                    rst_n = 1'b1;
                if ($realtime >= en_ns)
                    en = 1'b1;
                if (en_l === 1'b1 && en_l_old !== 1'b1 && t_en_l < 0.0)        t_en_l = $realtime;
                if (rdy_l === 1'b1 && rdy_l_old !== 1'b1 && t_rdy_l < 0.0)     t_rdy_l = $realtime;
                if (hold_l === 1'b0 && hold_l_old !== 1'b0 && t_release < 0.0
                    && t_en_l >= 0.0)                                         t_release = $realtime;
                if (ready === 1'b1 && ready_old !== 1'b1 && t_ready < 0.0)     t_ready = $realtime;
                en_l_old = en_l; rdy_l_old = rdy_l; hold_l_old = hold_l; ready_old = ready;
                $fdisplay(file, "%.10e %.10e %.10e %.10e", $realtime * 1.0e-9, lp - vmid,
                          $realtime * 1.0e-9, en ? VDDL_V : 0.0);
            end
            $fclose(file);
            file = $fopen(path("edges.dat"), "w");
            $fdisplay(file, "en_ns = %.6f", en_ns);
            $fdisplay(file, "en_l_ns = %.6f", t_en_l);
            $fdisplay(file, "rdy_l_ns = %.6f", t_rdy_l);
            $fdisplay(file, "release_ns = %.6f", t_release);
            $fdisplay(file, "ready_ns = %.6f", t_ready);
            $fdisplay(file, "clock_ns = %.6f", PERIOD);
            $fclose(file);

        end else if (mode == "thd") begin
            if (!$value$plusargs("f_hz=%f", f_hz))             f_hz = 1.0e5;
            if (!$value$plusargs("amplitude=%f", amplitude))   amplitude = 0.3;
            if (!$value$plusargs("periods=%d", periods))       periods = 64;
            if (!$value$plusargs("samples=%d", samples))       samples = 1000;
            if (!$value$plusargs("settle_ns=%f", settle_ns))   settle_ns = 20000.0;
            sample_ns = 1.0e9 / f_hz / samples;
            every = $rtoi(sample_ns / STEP + 0.5);
            if (every < 1 || every * STEP - sample_ns > 1.0e-6 * sample_ns
                || sample_ns - every * STEP > 1.0e-6 * sample_ns)
                $fatal(1, "copquad_model_tb: %0.4f ns samples are no whole number of steps",
                       sample_ns);

            file = $fopen(path("thd.dat"), "w");
            if (file == 0)
                $fatal(1, "copquad_model_tb: cannot write %s", path("thd.dat"));
            n = 0;
            while (1) begin
                wait_step();
                vin = vmid + amplitude * $sin(2.0 * PI * f_hz * 1.0e-9 * n * STEP);
                if (n * STEP >= settle_ns && (n - $rtoi(settle_ns / STEP)) % every == 0) begin
                    $fdisplay(file, "%.10e %.10e", (n * STEP - settle_ns) * 1.0e-9, lp - vmid);
                    if ((n - $rtoi(settle_ns / STEP)) / every >= periods * samples - 1)
                        break;
                end
                n++;
            end
            $fclose(file);

        end else begin
            $fatal(1, "copquad_model_tb: unknown mode %s", mode);
        end
        $finish;
    end

endmodule
