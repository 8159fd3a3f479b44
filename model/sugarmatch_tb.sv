// sugarmatch model measurement bench
`timescale 1ps/1fs

module sugarmatch_tb;

    localparam real PI = 3.14159265358979323846;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0 = 290.0;
    localparam real R0 = 50.0;

    // stimulus
    localparam real SMALL_DBM = -70.0;
    localparam real SWEEP_START_DBM = -40.0;
    localparam real SWEEP_STEP_DB = 0.25;
    localparam integer SWEEP_LEVELS = 201;
    localparam real IIP3_BACKOFF_DB = 20.0;
    localparam real IIP3_OFFSET_HZ = 2.5e6;
    localparam real IMPULSE_V = 1.0e-6;
    localparam real TONE_WINDOW_S = 200.0e-9;

    // sample counts
    localparam integer OFF_SAMPLES = 80;
    localparam integer LEVEL_SAMPLES = 16;
    localparam integer NOISE_BATCHES = 50;
    localparam integer BATCH_SAMPLES = 4000;
    localparam integer BLOCK_SAMPLES = 400;
    localparam integer IMPULSE_LIMIT = 1000000;
    localparam integer IDD_EVENT_LIMIT = 64;

    // noise-free instance, with the noise zeroed by defparam because a
    // parameter named twice in one override list is illegal
    logic quiet_en = 1'b0;
    real quiet_in_re = 0.0;
    real quiet_in_im = 0.0;
    real quiet_out_re, quiet_out_im, quiet_idd;

    sugarmatch_rnm #(
`include "sugarmatch_params.svh"
    ) quiet (
        .en(quiet_en),
        .in_re(quiet_in_re),
        .in_im(quiet_in_im),
        .out_re(quiet_out_re),
        .out_im(quiet_out_im),
        .idd_ma(quiet_idd)
    );

    defparam quiet.NOISE_V2HZ = 0.0;

    // instance with the fitted noise and no input
    logic noisy_en = 1'b0;
    real noisy_in_re = 0.0;
    real noisy_in_im = 0.0;
    real noisy_out_re, noisy_out_im, noisy_idd;

    sugarmatch_rnm #(
`include "sugarmatch_params.svh"
    ) noisy (
        .en(noisy_en),
        .in_re(noisy_in_re),
        .in_im(noisy_in_im),
        .out_re(noisy_out_re),
        .out_im(noisy_out_im),
        .idd_ma(noisy_idd)
    );

    real ts;
    real ts_ps;
    integer settle;
    integer enable_samples;
    integer tone_samples;
    integer two_tone_samples;
    integer failures = 0;

    // Drivers change the inputs half a sample before the model samples them.
    // After a step, pair_x and pair_y hold the input and output of the
    // sample before the one just driven.
    integer quiet_sample = 1;
    real quiet_wait_ps;
    real pair_x_re, pair_x_im, pair_y_re, pair_y_im;

    task quiet_step(input real drive_re, input real drive_im);
        #(quiet_wait_ps);
        quiet_wait_ps = ts_ps;
        pair_x_re = quiet_in_re;
        pair_x_im = quiet_in_im;
        pair_y_re = quiet_out_re;
        pair_y_im = quiet_out_im;
        quiet_in_re = drive_re;
        quiet_in_im = drive_im;
        quiet_sample = quiet_sample + 1;
    endtask

    real noisy_wait_ps;
    real noise_re, noise_im;

    task noisy_step;
        #(noisy_wait_ps);
        noisy_wait_ps = ts_ps;
        noise_re = noisy_out_re;
        noise_im = noisy_out_im;
    endtask

    function real amplitude(input real dbm);
        amplitude = $sqrt(2.0 * R0 * 1.0e-3 * 10.0 ** (dbm / 10.0));
    endfunction

    function real db20(input real re, input real im);
        db20 = 10.0 * $log10(re * re + im * im);
    endfunction

    function real degrees(input real re, input real im);
        degrees = $atan2(im, re) * 180.0 / PI;
    endfunction

    function real absolute(input real value);
        absolute = (value < 0.0) ? -value : value;
    endfunction

    // Drive one tone and correlate the output with the input over count
    // samples after settling.
    task quiet_tone(input real level, input real freq_hz, input integer count,
                    output real gain_re, output real gain_im);
        real phase, cross_re, cross_im, power;
        integer i;
        cross_re = 0.0;
        cross_im = 0.0;
        power = 0.0;
        for (i = 0; i <= settle + count; i = i + 1) begin
            phase = 2.0 * PI * freq_hz * ts * quiet_sample;
            quiet_step(level * $cos(phase), level * $sin(phase));
            if (i > settle) begin
                cross_re = cross_re + pair_y_re * pair_x_re + pair_y_im * pair_x_im;
                cross_im = cross_im + pair_y_im * pair_x_re - pair_y_re * pair_x_im;
                power = power + pair_x_re * pair_x_re + pair_x_im * pair_x_im;
            end
        end
        gain_re = cross_re / power;
        gain_im = cross_im / power;
    endtask

    // S21 at nine tones from -40 to +40 MHz
    real s21_re [0:8];
    real s21_im [0:8];
    real s21_min_db;

    task measure_s21;
        integer k;
        for (k = 0; k < 9; k = k + 1) begin
            $display("tb: measuring S21 at %.2f GHz", 2.40 + 0.01 * k);
            quiet_tone(amplitude(SMALL_DBM), (k - 4) * 10.0e6, tone_samples, s21_re[k], s21_im[k]);
            if (k == 0 || db20(s21_re[k], s21_im[k]) < s21_min_db)
                s21_min_db = db20(s21_re[k], s21_im[k]);
        end
    endtask

    // single-tone level sweep at 2.44 GHz
    real p1db_dbm;

    task measure_compression;
        integer file, k, found;
        real pin_dbm, gain_db, drop_db, last_pin_dbm, last_drop_db, gain_re, gain_im;
        $display("tb: sweeping a 2.44 GHz tone from %g dBm in %g dB steps", SWEEP_START_DBM, SWEEP_STEP_DB);
        file = $fopen("model_compression.txt", "w");
        $fdisplay(file, "# pin_dbm gain_db");
        found = 0;
        last_pin_dbm = 0.0;
        last_drop_db = 0.0;
        for (k = 0; k < SWEEP_LEVELS; k = k + 1) begin
            pin_dbm = SWEEP_START_DBM + k * SWEEP_STEP_DB;
            quiet_tone(amplitude(pin_dbm), 0.0, LEVEL_SAMPLES, gain_re, gain_im);
            gain_db = db20(gain_re, gain_im);
            $fdisplay(file, "%.4f %.6f", pin_dbm, gain_db);
            drop_db = db20(s21_re[4], s21_im[4]) - gain_db;
            if (!found && k > 0 && drop_db >= 1.0) begin
                p1db_dbm = last_pin_dbm + (1.0 - last_drop_db) / (drop_db - last_drop_db) * SWEEP_STEP_DB;
                found = 1;
            end
            last_pin_dbm = pin_dbm;
            last_drop_db = drop_db;
        end
        $fclose(file);
        if (!found) begin
            $display("Error: tb: the gain does not fall by 1 dB up to %g dBm", last_pin_dbm);
            failures = failures + 1;
        end
    endtask

    // Two tones 5 MHz apart around 2.44 GHz. Each product is read over
    // whole periods of every tone, so the four lines do not leak.
    real iip3_dbm;

    task measure_iip3;
        real level, pin_dbm, phase, turn;
        real lower_re, lower_im, upper_re, upper_im;
        real low_im3_re, low_im3_im, high_im3_re, high_im3_im;
        integer i;
        pin_dbm = p1db_dbm - IIP3_BACKOFF_DB;
        level = amplitude(pin_dbm);
        $display("tb: two tones at 2.44 GHz -/+ %g MHz, %g dBm each", IIP3_OFFSET_HZ / 1.0e6, pin_dbm);
        lower_re = 0.0;
        lower_im = 0.0;
        upper_re = 0.0;
        upper_im = 0.0;
        low_im3_re = 0.0;
        low_im3_im = 0.0;
        high_im3_re = 0.0;
        high_im3_im = 0.0;
        for (i = 0; i <= settle + two_tone_samples; i = i + 1) begin
            phase = 2.0 * PI * IIP3_OFFSET_HZ * ts * quiet_sample;
            quiet_step(2.0 * level * $cos(phase), 0.0);
            if (i > settle) begin
                turn = 2.0 * PI * IIP3_OFFSET_HZ * ts * (quiet_sample - 2);
                upper_re = upper_re + pair_y_re * $cos(turn) + pair_y_im * $sin(turn);
                upper_im = upper_im + pair_y_im * $cos(turn) - pair_y_re * $sin(turn);
                lower_re = lower_re + pair_y_re * $cos(turn) - pair_y_im * $sin(turn);
                lower_im = lower_im + pair_y_im * $cos(turn) + pair_y_re * $sin(turn);
                high_im3_re = high_im3_re + pair_y_re * $cos(3.0 * turn) + pair_y_im * $sin(3.0 * turn);
                high_im3_im = high_im3_im + pair_y_im * $cos(3.0 * turn) - pair_y_re * $sin(3.0 * turn);
                low_im3_re = low_im3_re + pair_y_re * $cos(3.0 * turn) - pair_y_im * $sin(3.0 * turn);
                low_im3_im = low_im3_im + pair_y_im * $cos(3.0 * turn) + pair_y_re * $sin(3.0 * turn);
            end
        end
        iip3_dbm = pin_dbm + 0.25 * (db20(lower_re, lower_im) - db20(low_im3_re, low_im3_im)
                                     + db20(upper_re, upper_im) - db20(high_im3_re, high_im3_im));
    endtask

    // energy of the impulse response, for the noise
    real impulse_energy;

    task measure_impulse;
        real power;
        integer i;
        $display("tb: measuring the impulse response at 2.44 GHz");
        for (i = 0; i < settle; i = i + 1)
            quiet_step(0.0, 0.0);
        quiet_step(IMPULSE_V, 0.0);
        impulse_energy = 0.0;
        power = 0.0;
        i = 0;
        while (i < 2 || power > 1.0e-15 * impulse_energy) begin
            quiet_step(0.0, 0.0);
            power = (pair_y_re * pair_y_re + pair_y_im * pair_y_im) / (IMPULSE_V * IMPULSE_V);
            impulse_energy = impulse_energy + power;
            i = i + 1;
            if (i > IMPULSE_LIMIT) begin
                $display("Error: tb: the impulse response has not decayed after %0d samples", IMPULSE_LIMIT);
                failures = failures + 1;
                power = 0.0;
            end
        end
        $display("tb: impulse response read over %0d samples", i);
    endtask

    // idd_ma changes of the noise-free instance, for the delay
    real idd_time [0:IDD_EVENT_LIMIT - 1];
    real idd_value [0:IDD_EVENT_LIMIT - 1];
    integer idd_events = 0;
    real rise_ps, idd_off;

    always @(quiet_idd) begin
        if (quiet_en === 1'b1 && idd_events < IDD_EVENT_LIMIT) begin
            idd_time[idd_events] = $realtime;
            idd_value[idd_events] = quiet_idd;
        end
        if (quiet_en === 1'b1)
            idd_events = idd_events + 1;
    end

    // Time from the rise of EN until idd_ma enters its 2 % band of the final
    // value and stays there.
    real delay_ns;

    task measure_delay;
        real final_idd, entered_ps, value;
        integer k, in_band;
        final_idd = quiet_idd;
        if (idd_events > IDD_EVENT_LIMIT) begin
            $display("Error: tb: idd_ma changed %0d times after EN rose", idd_events);
            failures = failures + 1;
        end
        value = idd_off;
        in_band = absolute(value - final_idd) <= 0.02 * absolute(final_idd);
        entered_ps = rise_ps;
        for (k = 0; k < idd_events && k < IDD_EVENT_LIMIT; k = k + 1) begin
            value = idd_value[k];
            if (absolute(value - final_idd) <= 0.02 * absolute(final_idd)) begin
                if (!in_band)
                    entered_ps = idd_time[k];
                in_band = 1;
            end else begin
                in_band = 0;
            end
        end
        delay_ns = (entered_ps - rise_ps) * 1.0e-3;
    endtask

    // Output noise with no input, and a check of its density in a narrow
    // band at df = 0 from Hann-windowed blocks.
    real noise_power;
    real noise_batch [0:NOISE_BATCHES - 1];
    real narrow_density;
    real hann [0:BLOCK_SAMPLES - 1];
    real hann_power;

    task measure_noise;
        integer batch, i, block;
        real batch_power, block_re, block_im, blocks_power;
        hann_power = 0.0;
        for (i = 0; i < BLOCK_SAMPLES; i = i + 1) begin
            hann[i] = $sin(PI * (i + 0.5) / BLOCK_SAMPLES) ** 2;
            hann_power = hann_power + hann[i] * hann[i];
        end
        for (i = 0; i < OFF_SAMPLES; i = i + 1)
            noisy_step;
        noisy_en = 1'b1;
        for (i = 0; i < enable_samples + settle; i = i + 1)
            noisy_step;
        $display("tb: measuring the output noise over %0d samples", NOISE_BATCHES * BATCH_SAMPLES);
        noise_power = 0.0;
        blocks_power = 0.0;
        block = 0;
        block_re = 0.0;
        block_im = 0.0;
        for (batch = 0; batch < NOISE_BATCHES; batch = batch + 1) begin
            batch_power = 0.0;
            for (i = 0; i < BATCH_SAMPLES; i = i + 1) begin
                noisy_step;
                batch_power = batch_power + noise_re * noise_re + noise_im * noise_im;
                block_re = block_re + hann[block] * noise_re;
                block_im = block_im + hann[block] * noise_im;
                block = block + 1;
                if (block == BLOCK_SAMPLES) begin
                    blocks_power = blocks_power + block_re * block_re + block_im * block_im;
                    block = 0;
                    block_re = 0.0;
                    block_im = 0.0;
                end
            end
            noise_batch[batch] = batch_power / BATCH_SAMPLES;
            noise_power = noise_power + noise_batch[batch] / NOISE_BATCHES;
        end
        narrow_density = ts * blocks_power / (NOISE_BATCHES * BATCH_SAMPLES / BLOCK_SAMPLES) / hann_power;
    endtask

    // The source term 2*R0*k*T0 is the density of the incident wave from a
    // 50 ohm source at T0. The output density at df = 0 is the mean output
    // noise power times TS and |S21(2.44 GHz)|^2 over the energy of the
    // measured impulse response, which holds for noise added white at the
    // input. It uses the whole pole bandwidth, because a narrow band at
    // df = 0 would need over a hundred times the samples for the same
    // error. With 200000 samples the one-sigma error on the NF of the
    // example set is 0.007 dB. The narrow-band estimate from 500 Hann blocks
    // of 400 samples (one sigma 4.5 %) checks that the noise is white.
    real nf_db;

    task noise_figure;
        real gain2, density, spread, sigma_db, factor, narrow_sigma;
        integer batch;
        gain2 = s21_re[4] * s21_re[4] + s21_im[4] * s21_im[4];
        density = ts * noise_power / impulse_energy * gain2;
        factor = 1.0 + density / gain2 / (2.0 * R0 * BOLTZMANN * T0);
        nf_db = 10.0 * $log10(factor);

        spread = 0.0;
        for (batch = 0; batch < NOISE_BATCHES; batch = batch + 1)
            spread = spread + (noise_batch[batch] - noise_power) ** 2;
        spread = $sqrt(spread / (NOISE_BATCHES - 1) / NOISE_BATCHES) / noise_power;
        sigma_db = 10.0 / $ln(10.0) * (factor - 1.0) / factor * spread;
        $display("tb: NF one sigma %.4f dB from %0d batches of %0d samples", sigma_db, NOISE_BATCHES, BATCH_SAMPLES);

        narrow_sigma = 1.0 / $sqrt(1.0 * NOISE_BATCHES * BATCH_SAMPLES / BLOCK_SAMPLES);
        $display("tb: density near df 0 from %0d ns Hann blocks is %.4f of the shaped estimate, one sigma %.4f",
                 $rtoi(BLOCK_SAMPLES * ts_ps / 1000.0 + 0.5), narrow_density / density, narrow_sigma);
        if (absolute(narrow_density / density - 1.0) > 6.0 * narrow_sigma) begin
            $display("Error: tb: the output noise near df 0 does not follow the measured response");
            failures = failures + 1;
        end
    endtask

    initial begin
        ts_ps = quiet.TS_PS;
        ts = ts_ps * 1.0e-12;
        quiet_wait_ps = 0.5 * ts_ps;
        noisy_wait_ps = 0.5 * ts_ps;

        // thirty time constants of the pole, at least 64 samples
        settle = $rtoi($ceil(30.0 / (2.0 * PI * quiet.HALF_BW_HZ * ts)));
        if (settle < 64)
            settle = 64;
        enable_samples = $rtoi($ceil(quiet.ENABLE_DELAY_S / ts)) + 2;

        // whole periods of every tone
        tone_samples = $rtoi(TONE_WINDOW_S / ts + 0.5);
        two_tone_samples = $rtoi(1.0 / (IIP3_OFFSET_HZ * ts) + 0.5);

        fork
            begin
                repeat (OFF_SAMPLES)
                    quiet_step(0.0, 0.0);
                idd_off = quiet_idd;
                quiet_en = 1'b1;
                rise_ps = $realtime;
                $display("tb: EN high, waiting %0d samples for the enable delay", enable_samples);
                repeat (enable_samples)
                    quiet_step(0.0, 0.0);
                measure_s21;
                measure_compression;
                measure_iip3;
                measure_impulse;
            end
            measure_noise;
        join

        measure_delay;
        noise_figure;

        $display("model_s21_2400_db = %.6g", db20(s21_re[0], s21_im[0]));
        $display("model_s21_2400_deg = %.6g", degrees(s21_re[0], s21_im[0]));
        $display("model_s21_2440_db = %.6g", db20(s21_re[4], s21_im[4]));
        $display("model_s21_2440_deg = %.6g", degrees(s21_re[4], s21_im[4]));
        $display("model_s21_2480_db = %.6g", db20(s21_re[8], s21_im[8]));
        $display("model_s21_2480_deg = %.6g", degrees(s21_re[8], s21_im[8]));
        $display("model_s21_min_db = %.6g", s21_min_db);
        $display("model_p1db_dbm = %.6g", p1db_dbm);
        $display("model_iip3_dbm = %.6g", iip3_dbm);
        $display("model_nf_db = %.6g", nf_db);
        $display("model_delay_ns = %.6g", delay_ns);
        $display("model_idd_on_ma = %.6g", quiet_idd);
        $display("model_idd_off_ma = %.6g", idd_off);

        if (failures > 0)
            $fatal(1, "tb: %0d measurements failed", failures);
        $finish(0);
    end

endmodule
