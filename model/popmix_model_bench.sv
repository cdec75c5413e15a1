`timescale 1ns / 1ps

module popmix_model_bench;

    localparam real PI = 3.141592653589793;
    localparam real CLOCK_NS = 50.0;
    localparam real RA = 50.0;

    real        emf = 0.0;
    real        vout;
    real        vport;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal_en = 1'b0;
    logic       cmp;
    logic [5:0] trim;
    logic       cal_done;
    logic       cal_sat;
    logic       cmp_clk;
    logic       trim_refresh;

    popmix_model model (.emf, .trim, .cmp_clk, .cmp, .vout, .vport);
    popmix_cal cal (.clk, .rst_n, .cal_en, .cmp, .trim, .cal_done, .cal_sat, .cmp_clk, .trim_refresh);

    always #(CLOCK_NS / 2) clk = ~clk;

    // tones: emf amplitude of each from its available power in dBm, into a 50 ohm differential source
    real tone_freq [2];
    real tone_amp [2];

    always #0.5 emf = tone_amp[0] * $cos(2.0 * PI * tone_freq[0] * $realtime * 1e-9)
                    + tone_amp[1] * $cos(2.0 * PI * tone_freq[1] * $realtime * 1e-9);

    function automatic real amplitude(input real dbm);
        return $sqrt(8.0 * RA * 1e-3 * 10.0 ** (dbm / 10.0));
    endfunction

    // single-bin dft of vout and vport over a window of whole periods, sampled every 0.5 ns
    task automatic phasor(input real window_ns, input real freq [],
                          output real out_mag [], output real port_mag []);
        real out_re [], out_im [], port_re [], port_im [];
        int samples = int'(window_ns / 0.5);
        out_re = new[freq.size()];
        out_im = new[freq.size()];
        port_re = new[freq.size()];
        port_im = new[freq.size()];
        out_mag = new[freq.size()];
        port_mag = new[freq.size()];
        foreach (freq[k]) begin
            out_re[k] = 0.0;
            out_im[k] = 0.0;
            port_re[k] = 0.0;
            port_im[k] = 0.0;
        end
        repeat (samples) begin
            #0.5;
            foreach (freq[k]) begin
                real phase = 2.0 * PI * freq[k] * $realtime * 1e-9;
                out_re[k] += vout * $cos(phase);
                out_im[k] += vout * $sin(phase);
                port_re[k] += vport * $cos(phase);
                port_im[k] += vport * $sin(phase);
            end
        end
        foreach (freq[k]) begin
            out_mag[k] = 2.0 * $sqrt(out_re[k] ** 2 + out_im[k] ** 2) / samples;
            port_mag[k] = 2.0 * $sqrt(port_re[k] ** 2 + port_im[k] ** 2) / samples;
        end
    endtask

    // conversion gain at one tone
    task automatic gain_run();
        real freq [] = '{1e6};
        real out_mag [], port_mag [];
        tone_freq = '{1e6, 0.0};
        tone_amp = '{amplitude(-40.0), 0.0};
        #2000;
        phasor(5000.0, freq, out_mag, port_mag);
        $display("gain_db = %.4f", 20.0 * $log10(out_mag[0] / port_mag[0]));
        $display("port_mv = %.4f", 1e3 * port_mag[0]);
        $display("out_mv = %.4f", 1e3 * out_mag[0]);
    endtask

    // two tones at 1.0 and 1.2 MHz, third-order products at 0.8 and 1.4 MHz, an empty bin at 1.7 MHz
    task automatic two_tone_run(input real level_dbm, input string label);
        real freq [] = '{1.0e6, 1.2e6, 0.8e6, 1.4e6, 1.7e6};
        real out_mag [], port_mag [];
        tone_freq = '{1.0e6, 1.2e6};
        tone_amp = '{amplitude(level_dbm), amplitude(level_dbm)};
        #2000;
        phasor(20000.0, freq, out_mag, port_mag);
        $display("%s_level_dbm = %.2f", label, level_dbm);
        $display("%s_fund_dbv = %.3f", label, 20.0 * $log10(0.5 * (out_mag[0] + out_mag[1])));
        $display("%s_im3_dbv = %.3f", label, 20.0 * $log10(0.5 * (out_mag[2] + out_mag[3])));
        $display("%s_floor_dbv = %.3f", label, 20.0 * $log10(out_mag[4]));
    endtask

    // two tones written out every 5 ns, for a long spectrum
    task automatic record_run(input real level_dbm, input real length_ns, input string path);
        int channel;
        int samples;
        samples = int'(length_ns / 5.0);
        tone_freq = '{1.0e6, 1.2e6};
        tone_amp = '{amplitude(level_dbm), amplitude(level_dbm)};
        #2000;
        channel = $fopen(path, "w");
        $fdisplay(channel, "time_us vout_mv");
        repeat (samples) begin
            #5;
            $fdisplay(channel, "%.4f %.6f", $realtime * 1e-3, 1e3 * vout);
        end
        $fclose(channel);
        $display("record_samples = %0d", samples);
    endtask

    // trace of one calibration, every 5 ns
    int  trace = 0;
    bit  tracing = 1'b0;

    always #5
        if (tracing)
            $fdisplay(trace, "%.4f %0d %.4f %0d %0d %0d", $realtime * 1e-3, trim, 1e3 * vout, cmp, cal_en, cal_done);

    // calibration from reset against one offset at the ota input
    task automatic calibration_run(input real offset, input int index);
        real start, sum, residual;
        int  samples;
        tone_amp = '{0.0, 0.0};
        model.offset = offset;
        rst_n = 1'b0;
        cal_en = 1'b0;
        #(4 * CLOCK_NS);
        @(negedge clk);
        rst_n = 1'b1;
        #500;
        tracing = (index == 0 && trace != 0);
        #500;
        @(negedge clk);
        cal_en = 1'b1;
        start = $realtime;
        fork
            wait (cal_done);
            #20000;
        join_any
        disable fork;
        if (!cal_done) begin
            $display("calibration %0d: cal_done did not rise within 20 us", index);
            $finish(1);
        end
        $display("cal%0d_time_us = %.4f", index, ($realtime - start) * 1e-3);

        // residual averaged over 2 us, 1 us after done
        #1000;
        sum = 0.0;
        samples = 0;
        repeat (4000) begin
            #0.5;
            sum += vout;
            samples++;
        end
        residual = sum / samples / model.noise_gain;
        $display("cal%0d_offset_mv = %.4f", index, 1e3 * offset);
        $display("cal%0d_code = %0d", index, trim);
        $display("cal%0d_sat = %0d", index, cal_sat);
        $display("cal%0d_residual_mv = %.4f", index, 1e3 * residual);
        cal_en = 1'b0;
        tracing = 1'b0;
    endtask

    initial begin
        string mode, trace_path;
        real from_mv, to_mv;
        int count;
        tone_freq = '{1e6, 0.0};
        tone_amp = '{0.0, 0.0};
        if (!$value$plusargs("mode=%s", mode)) begin
            $display("popmix_model_bench: no +mode");
            $finish(1);
        end
        #1;
        if (mode == "gain") begin
            gain_run();
        end else if (mode == "two_tone") begin
            real low, high, r_on;
            if (!$value$plusargs("low_dbm=%f", low) || !$value$plusargs("high_dbm=%f", high)) begin
                $display("popmix_model_bench: two_tone needs +low_dbm and +high_dbm");
                $finish(1);
            end
            // the transistor two-tone that the model is compared with has no noise
            if ($test$plusargs("noiseless"))
                model.noise_density = 0.0;

            // on-state network: the emf behind the source and one switch pair, as in model_two_tone.sp
            if ($value$plusargs("r_on=%f", r_on)) begin
                model.k_mix = 1.0;
                model.r_mix = r_on;
            end
            two_tone_run(low, "low");
            two_tone_run(high, "high");
        end else if (mode == "levels") begin
            real level, last, step;
            if (!$value$plusargs("low_dbm=%f", level) || !$value$plusargs("high_dbm=%f", last)
                    || !$value$plusargs("step_db=%f", step)) begin
                $display("popmix_model_bench: levels needs +low_dbm, +high_dbm and +step_db");
                $finish(1);
            end
            for (int n = 0; level + n * step <= last + 1e-9; n++)
                two_tone_run(level + n * step, $sformatf("level%0d", n));
        end else if (mode == "record") begin
            real level, length_us;
            string path;
            if (!$value$plusargs("level_dbm=%f", level) || !$value$plusargs("length_us=%f", length_us)
                    || !$value$plusargs("record=%s", path)) begin
                $display("popmix_model_bench: record needs +level_dbm, +length_us and +record");
                $finish(1);
            end
            record_run(level, 1e3 * length_us, path);
        end else if (mode == "calibration") begin
            if (!$value$plusargs("from_mv=%f", from_mv) || !$value$plusargs("to_mv=%f", to_mv)
                    || !$value$plusargs("count=%d", count)) begin
                $display("popmix_model_bench: calibration needs +from_mv, +to_mv and +count");
                $finish(1);
            end
            if ($value$plusargs("trace=%s", trace_path)) begin
                trace = $fopen(trace_path, "w");
                $fdisplay(trace, "time_us code vout_mv cmp cal_en cal_done");
            end
            calibration_run(model.offset, 0);
            for (int n = 0; n < count; n++)
                calibration_run(1e-3 * (from_mv + (to_mv - from_mv) * n / (count > 1 ? count - 1 : 1)), n + 1);
        end else begin
            $display("popmix_model_bench: unknown mode %s", mode);
            $finish(1);
        end
        $finish;
    end

endmodule
