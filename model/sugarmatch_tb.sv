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
    localparam real SWITCH_BAND_DB = 0.5;
    localparam real IDD_BAND = 0.02;
    localparam real CHARGE_WINDOW_S = 1.0e-6;
    localparam real PATTERN_TAIL_S = 2.0e-6;

    // sample counts
    localparam integer OFF_SAMPLES = 80;
    localparam integer LEVEL_SAMPLES = 16;
    localparam integer NOISE_BATCHES = 50;
    localparam integer BATCH_SAMPLES = 2000;
    localparam integer BLOCK_SAMPLES = 400;
    localparam integer IMPULSE_LIMIT = 1000000;
    localparam integer EDGE_LIMIT = 256;
    localparam integer ENABLE_LIMIT = 32;

    // noise-free instance for the gain, compression and two-tone runs
    logic quiet_en, quiet_low;
    real quiet_in_re, quiet_in_im;
    real quiet_out_re, quiet_out_im, quiet_idd;

    sugarmatch_rnm #(
`include "sugarmatch_quiet.svh"
    ) quiet (
        .en(quiet_en),
        .low_gain(quiet_low),
        .in_re(quiet_in_re),
        .in_im(quiet_in_im),
        .out_re(quiet_out_re),
        .out_im(quiet_out_im),
        .idd_ma(quiet_idd)
    );

    // instance with the fitted noise and no input
    logic noisy_en, noisy_low;
    real silence;
    real noisy_out_re, noisy_out_im, noisy_idd;

    sugarmatch_rnm #(
`include "sugarmatch_params.svh"
    ) noisy (
        .en(noisy_en),
        .low_gain(noisy_low),
        .in_re(silence),
        .in_im(silence),
        .out_re(noisy_out_re),
        .out_im(noisy_out_im),
        .idd_ma(noisy_idd)
    );

    // noise-free instance for the enable pattern, with a small steady input
    logic pattern_en;
    real pattern_in;
    real pattern_out_re, pattern_out_im, pattern_idd;

    sugarmatch_rnm #(
`include "sugarmatch_quiet.svh"
    ) pattern (
        .en(pattern_en),
        .low_gain(1'b0),
        .in_re(pattern_in),
        .in_im(silence),
        .out_re(pattern_out_re),
        .out_im(pattern_out_im),
        .idd_ma(pattern_idd)
    );

    real ts;
    real ts_ps;
    integer settle;
    integer tone_samples;
    integer two_tone_samples;
    integer failures;
    // A failed self-check voids the figures that it bears on, which are then
    // not printed; the others are, and model_failures counts the failures.
    bit not_ready;
    bit bad_p1db [0:1];
    bit bad_nf [0:1];
    bit bad_enable;
    bit measure_high, measure_low, measure_switching;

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

    function bit idd_in_band(input real idd);
        idd_in_band = absolute(idd - quiet.IDD_ON_MA) <= IDD_BAND * absolute(quiet.IDD_ON_MA);
    endfunction

    task fail(input string message);
        $display("Error: tb: %s", message);
        failures = failures + 1;
    endtask

    task stop(input string message);
        $display("Error: tb: %s", message);
        $fatal(1, "tb: stopped");
    endtask

    // Drivers change the inputs half a sample before the model samples them.
    // After a step, pair_x and pair_y hold the input and output of the
    // sample before the one just driven.
    integer quiet_sample;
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

    task noisy_step;
        #(noisy_wait_ps);
        noisy_wait_ps = ts_ps;
    endtask

    // wait for an enable, then check that the supply current is in its band
    task automatic await_ready(input string name, input real wait_s, input bit quiet_side);
        integer i;
        for (i = 0; i < $rtoi($ceil(wait_s / ts)) + 2; i = i + 1) begin
            if (quiet_side)
                quiet_step(0.0, 0.0);
            else
                noisy_step;
        end
        if (!idd_in_band(quiet_side ? quiet_idd : noisy_idd)) begin
            fail($sformatf("%s instance draws %g mA after %g ns, not yet on", name,
                           quiet_side ? quiet_idd : noisy_idd, wait_s * 1.0e9));
            not_ready = 1'b1;
        end
    endtask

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

    // Figures of each gain mode, index 0 high and 1 low. S21 is held at
    // nine tones from -40 to +40 MHz, at index 9*mode + k.
    real s21_re [0:17];
    real s21_im [0:17];
    real s21_min_db [0:1];
    real p1db_dbm [0:1];
    real iip3_dbm [0:1];
    real impulse_energy [0:1];
    real noise_power [0:1];
    real noise_spread [0:1];
    real narrow_density [0:1];
    real nf_db [0:1];

    function string mode_name(input integer mode);
        mode_name = (mode == 0) ? "high" : "low";
    endfunction

    task measure_s21(input integer mode);
        integer k;
        real gain_db;
        for (k = 0; k < 9; k = k + 1) begin
            $display("tb: measuring S21 at %.2f GHz in %s gain", 2.40 + 0.01 * k, mode_name(mode));
            quiet_tone(amplitude(SMALL_DBM), (k - 4) * 10.0e6, tone_samples, s21_re[9 * mode + k], s21_im[9 * mode + k]);
            gain_db = db20(s21_re[9 * mode + k], s21_im[9 * mode + k]);
            if (k == 0 || gain_db < s21_min_db[mode])
                s21_min_db[mode] = gain_db;
        end
    endtask

    // single-tone level sweep at 2.44 GHz
    task measure_compression(input integer mode, input string path);
        integer file, k;
        bit found;
        real pin_dbm, gain_db, drop_db, last_pin_dbm, last_drop_db, gain_re, gain_im;
        $display("tb: sweeping a 2.44 GHz tone from %g dBm in %g dB steps in %s gain",
                 SWEEP_START_DBM, SWEEP_STEP_DB, mode_name(mode));
        file = $fopen(path, "w");
        if (file == 0)
            stop($sformatf("cannot write %s", path));
        $fdisplay(file, "# pin_dbm gain_db");
        found = 1'b0;
        last_pin_dbm = 0.0;
        last_drop_db = 0.0;
        p1db_dbm[mode] = 0.0;
        for (k = 0; k < SWEEP_LEVELS; k = k + 1) begin
            pin_dbm = SWEEP_START_DBM + k * SWEEP_STEP_DB;
            quiet_tone(amplitude(pin_dbm), 0.0, LEVEL_SAMPLES, gain_re, gain_im);
            gain_db = db20(gain_re, gain_im);
            $fdisplay(file, "%.4f %.6f", pin_dbm, gain_db);
            drop_db = db20(s21_re[9 * mode + 4], s21_im[9 * mode + 4]) - gain_db;
            if (!found && k > 0 && drop_db >= 1.0) begin
                p1db_dbm[mode] = last_pin_dbm + (1.0 - last_drop_db) / (drop_db - last_drop_db) * SWEEP_STEP_DB;
                found = 1'b1;
            end
            last_pin_dbm = pin_dbm;
            last_drop_db = drop_db;
        end
        $fclose(file);
        if (!found) begin
            fail($sformatf("the %s-gain gain does not fall by 1 dB up to %g dBm", mode_name(mode), last_pin_dbm));
            bad_p1db[mode] = 1'b1;
        end
    endtask

    // Two tones 5 MHz apart around 2.44 GHz. Each product is read over
    // whole periods of every tone, so the four lines do not leak.
    task measure_iip3(input integer mode);
        real level, pin_dbm, phase, turn;
        real lower_re, lower_im, upper_re, upper_im;
        real low_im3_re, low_im3_im, high_im3_re, high_im3_im;
        integer i;
        pin_dbm = p1db_dbm[mode] - IIP3_BACKOFF_DB;
        level = amplitude(pin_dbm);
        $display("tb: two tones at 2.44 GHz -/+ %g MHz, %g dBm each, in %s gain",
                 IIP3_OFFSET_HZ / 1.0e6, pin_dbm, mode_name(mode));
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
        iip3_dbm[mode] = pin_dbm + 0.25 * (db20(lower_re, lower_im) - db20(low_im3_re, low_im3_im)
                                           + db20(upper_re, upper_im) - db20(high_im3_re, high_im3_im));
    endtask

    // energy of the impulse response, for the noise
    task measure_impulse(input integer mode);
        real power, energy;
        integer i;
        $display("tb: measuring the impulse response at 2.44 GHz in %s gain", mode_name(mode));
        for (i = 0; i < settle; i = i + 1)
            quiet_step(0.0, 0.0);
        quiet_step(IMPULSE_V, 0.0);
        energy = 0.0;
        power = 0.0;
        i = 0;
        while (i < 2 || power > 1.0e-15 * energy) begin
            quiet_step(0.0, 0.0);
            power = (pair_y_re * pair_y_re + pair_y_im * pair_y_im) / (IMPULSE_V * IMPULSE_V);
            energy = energy + power;
            i = i + 1;
            if (i > IMPULSE_LIMIT) begin
                fail($sformatf("the impulse response has not decayed after %0d samples", IMPULSE_LIMIT));
                bad_nf[mode] = 1'b1;
                power = 0.0;
            end
        end
        impulse_energy[mode] = energy;
        $display("tb: impulse response read over %0d samples", i);
    endtask

    // Time from a low_gain edge, half a sample before a sample, until the
    // magnitude of a steady 2.44 GHz tone enters its band around the final
    // value and stays there.
    real to_low_ns, to_high_ns;

    task measure_switch(input bit to_low, output real switch_ns);
        real trace [];
        real level, edge_ps, final_mag, entry_ps;
        integer count, i;
        level = amplitude(SMALL_DBM);
        count = $rtoi($ceil((to_low ? quiet.TO_LOW_S : quiet.TO_HIGH_S) / ts)) + settle + 4;
        trace = new[count];
        $display("tb: low_gain %s with a %g dBm tone at 2.44 GHz", to_low ? "rises" : "falls", SMALL_DBM);
        for (i = 0; i < settle; i = i + 1)
            quiet_step(level, 0.0);
        quiet_low = to_low;
        edge_ps = $realtime;
        for (i = 0; i < count; i = i + 1) begin
            quiet_step(level, 0.0);
            trace[i] = $sqrt(pair_y_re * pair_y_re + pair_y_im * pair_y_im);
        end
        final_mag = trace[count - 1];
        entry_ps = edge_ps + 0.5 * ts_ps;
        for (i = 0; i < count; i = i + 1)
            if (absolute(20.0 * $log10(trace[i] / final_mag)) > SWITCH_BAND_DB)
                entry_ps = edge_ps + (i + 1.5) * ts_ps;
        switch_ns = (entry_ps - edge_ps) * 1.0e-3;
        trace.delete();
    endtask

    // change of gain set on the noise-free instance, held until it has settled
    task change_mode(input bit to_low);
        quiet_low = to_low;
        repeat ($rtoi($ceil((to_low ? quiet.TO_LOW_S : quiet.TO_HIGH_S) / ts)) + settle)
            quiet_step(0.0, 0.0);
    endtask

    // Output noise with no input, and a check of its density in a narrow
    // band at df = 0 from Hann-windowed blocks.
    real hann [0:BLOCK_SAMPLES - 1];
    real hann_power;

    task measure_noise(input integer mode);
        integer batch, i, block, blocks;
        real sample_power, batch_power, batch_sum, block_re, block_im, blocks_power, total, spread;
        real batch_mean [0:NOISE_BATCHES - 1];
        $display("tb: measuring the output noise over %0d samples in %s gain",
                 NOISE_BATCHES * BATCH_SAMPLES, mode_name(mode));
        total = 0.0;
        blocks_power = 0.0;
        blocks = 0;
        block = 0;
        block_re = 0.0;
        block_im = 0.0;
        for (batch = 0; batch < NOISE_BATCHES; batch = batch + 1) begin
            batch_sum = 0.0;
            for (i = 0; i < BATCH_SAMPLES; i = i + 1) begin
                noisy_step;
                sample_power = noisy_out_re * noisy_out_re + noisy_out_im * noisy_out_im;
                batch_sum = batch_sum + sample_power;
                block_re = block_re + hann[block] * noisy_out_re;
                block_im = block_im + hann[block] * noisy_out_im;
                block = block + 1;
                if (block == BLOCK_SAMPLES) begin
                    blocks_power = blocks_power + block_re * block_re + block_im * block_im;
                    blocks = blocks + 1;
                    block = 0;
                    block_re = 0.0;
                    block_im = 0.0;
                end
            end
            batch_power = batch_sum / BATCH_SAMPLES;
            batch_mean[batch] = batch_power;
            total = total + batch_power / NOISE_BATCHES;
        end
        spread = 0.0;
        for (batch = 0; batch < NOISE_BATCHES; batch = batch + 1)
            spread = spread + (batch_mean[batch] - total) ** 2;
        noise_power[mode] = total;
        noise_spread[mode] = $sqrt(spread / (NOISE_BATCHES - 1) / NOISE_BATCHES) / total;
        narrow_density[mode] = ts * blocks_power / blocks / hann_power;
    endtask

    // The source term 2*R0*k*T0 is the density of the incident wave from a
    // 50 ohm source at T0. The output density at df = 0 is the mean output
    // noise power times TS and |S21(2.44 GHz)|^2 over the energy of the
    // measured impulse response, which holds for noise added white at the
    // input. It uses the whole pole bandwidth, because a narrow band at
    // df = 0 would need over a hundred times the samples for the same
    // error. With 100000 samples the one-sigma error on the NF of the
    // example set is 0.01 dB. The narrow-band estimate from 250 Hann blocks
    // of 400 samples (one sigma 6.3 %) checks that the noise is white.
    task noise_figure(input integer mode);
        real gain2, density, sigma_db, factor, narrow_sigma;
        gain2 = s21_re[9 * mode + 4] * s21_re[9 * mode + 4] + s21_im[9 * mode + 4] * s21_im[9 * mode + 4];
        density = ts * noise_power[mode] / impulse_energy[mode] * gain2;
        factor = 1.0 + density / gain2 / (2.0 * R0 * BOLTZMANN * T0);
        nf_db[mode] = 10.0 * $log10(factor);

        sigma_db = 10.0 / $ln(10.0) * (factor - 1.0) / factor * noise_spread[mode];
        $display("tb: NF in %s gain, one sigma %.4f dB from %0d batches of %0d samples",
                 mode_name(mode), sigma_db, NOISE_BATCHES, BATCH_SAMPLES);

        narrow_sigma = 1.0 / $sqrt(1.0 * NOISE_BATCHES * BATCH_SAMPLES / BLOCK_SAMPLES);
        $display("tb: density near df 0 from %0d ns Hann blocks is %.4f of the shaped estimate, one sigma %.4f",
                 $rtoi(BLOCK_SAMPLES * ts_ps / 1000.0 + 0.5), narrow_density[mode] / density, narrow_sigma);
        if (!(absolute(narrow_density[mode] / density - 1.0) <= 6.0 * narrow_sigma)) begin
            fail($sformatf("the output noise near df 0 in %s gain does not follow the measured response",
                           mode_name(mode)));
            bad_nf[mode] = 1'b1;
        end
    endtask

    // Edges of enable_pattern.txt, one a line as time_s level judged, with
    // # comments. EN starts low and every line must change it.
    real edge_s [0:EDGE_LIMIT - 1];
    bit edge_level [0:EDGE_LIMIT - 1];
    bit edge_judged [0:EDGE_LIMIT - 1];
    integer edges;

    task read_pattern(input string path);
        string line, field;
        integer file, number, start, i, fields, count;
        real value;
        bit level;
        file = $fopen(path, "r");
        if (file == 0)
            stop($sformatf("%s is missing", path));
        edges = 0;
        number = 0;
        level = 1'b0;
        while ($fgets(line, file) > 0) begin
            number = number + 1;
            fields = 0;
            start = -1;
            for (i = 0; i <= line.len(); i = i + 1) begin
                if (i == line.len() || line[i] == " " || line[i] == "\t" || line[i] == "\n"
                        || line[i] == "\r" || line[i] == "#") begin
                    if (start >= 0) begin
                        field = line.substr(start, i - 1);
                        if (fields == 0) begin
                            count = $sscanf(field, "%g", value);
                            if (count != 1 || !numeric(field))
                                fields = 9;
                            else if (edges < EDGE_LIMIT)
                                edge_s[edges] = value;
                        end else if (fields == 1 && (field == "0" || field == "1")) begin
                            if (edges < EDGE_LIMIT)
                                edge_level[edges] = (field == "1");
                        end else if (fields == 2 && (field == "0" || field == "1")) begin
                            if (edges < EDGE_LIMIT)
                                edge_judged[edges] = (field == "1");
                        end else begin
                            fields = 9;
                        end
                        fields = fields + 1;
                    end
                    start = -1;
                    if (i < line.len() && line[i] == "#")
                        i = line.len();
                end else if (start < 0) begin
                    start = i;
                end
            end
            if (fields != 0) begin
                if (fields != 3)
                    stop($sformatf("%s line %0d is not 'time_s level judged': %s", path, number, line));
                if (edges >= EDGE_LIMIT)
                    stop($sformatf("%s holds more than %0d edges", path, EDGE_LIMIT));
                if (edge_s[edges] < 0.0 || (edges > 0 && edge_s[edges] <= edge_s[edges - 1]))
                    stop($sformatf("%s line %0d is not later than the edge before", path, number));
                if (edge_level[edges] == level)
                    stop($sformatf("%s line %0d does not change EN", path, number));
                if (edge_judged[edges] && !edge_level[edges])
                    stop($sformatf("%s line %0d judges a falling edge", path, number));
                level = edge_level[edges];
                edges = edges + 1;
            end
        end
        $fclose(file);
        if (edges == 0)
            stop($sformatf("%s lists no edge", path));
    endtask

    function bit numeric(input string field);
        integer i;
        numeric = 1'b1;
        for (i = 0; i < field.len(); i = i + 1)
            if (!((field[i] >= "0" && field[i] <= "9") || field[i] == "." || field[i] == "e"
                    || field[i] == "E" || field[i] == "+" || field[i] == "-"))
                numeric = 1'b0;
    endfunction

    // Run the pattern on its instance. Each edge is applied half a sample
    // after the sample nearest its listed time, and every sample is read.
    // An enable is timed from the listed edge time to the sample at which
    // idd_ma enters its band and stays there until EN falls; the output
    // must leave H_off*x within one sample of it. The on and off currents
    // are read at the end of the first judged on interval and of the off
    // interval after it.
    real delay_ns [0:ENABLE_LIMIT - 1];
    integer enables;
    real idd_on_ma, idd_off_ma, charge_nc;

    task run_pattern;
        real listed_s, entry_ps, rf_ps, window_ps, tail_s, off_re, off_im, sample_ps, overlap_ps, limit;
        integer k, steps, i, stage;
        bit tracking, in_band;
        tail_s = quiet.POWERUP_DELAY_S;
        if (quiet.DELAY1_S > tail_s) tail_s = quiet.DELAY1_S;
        if (quiet.DELAY2_S > tail_s) tail_s = quiet.DELAY2_S;
        if (quiet.DELAY3_S > tail_s) tail_s = quiet.DELAY3_S;
        if (quiet.DELAY4_S > tail_s) tail_s = quiet.DELAY4_S;
        if (quiet.DELAY5_S > tail_s) tail_s = quiet.DELAY5_S;
        tail_s = tail_s + PATTERN_TAIL_S;
        window_ps = -1.0;
        for (k = edges - 1; k >= 0; k = k - 1)
            if (edge_judged[k])
                window_ps = edge_s[k] * 1.0e12;

        $display("tb: running %0d EN edges of the enable pattern up to %.3f us", edges,
                 (edge_s[edges - 1] + tail_s) * 1.0e6);
        pattern_in = amplitude(SMALL_DBM);
        off_re = quiet.OFF_RE * pattern_in;
        off_im = quiet.OFF_IM * pattern_in;
        limit = 1.0e-9 * pattern_in;
        enables = 0;
        tracking = 1'b0;
        in_band = 1'b0;
        stage = 0;
        entry_ps = 0.0;
        rf_ps = -1.0;
        listed_s = 0.0;
        charge_nc = 0.0;
        idd_on_ma = 0.0;
        idd_off_ma = 0.0;
        #(0.5 * ts_ps);
        for (k = 0; k <= edges; k = k + 1) begin
            if (k < edges)
                steps = $rtoi($floor(edge_s[k] * 1.0e12 / ts_ps + 0.5) + 1.0 - $realtime / ts_ps);
            else
                steps = $rtoi($ceil(tail_s / ts));

            // every sample up to the edge
            for (i = 0; i < steps; i = i + 1) begin
                #(ts_ps);
                sample_ps = $realtime - 0.5 * ts_ps;
                if (window_ps >= 0.0) begin
                    overlap_ps = ts_ps;
                    if (sample_ps < window_ps)
                        overlap_ps = sample_ps + ts_ps - window_ps;
                    if (sample_ps + ts_ps > window_ps + CHARGE_WINDOW_S * 1.0e12)
                        overlap_ps = window_ps + CHARGE_WINDOW_S * 1.0e12 - sample_ps;
                    if (overlap_ps > 0.0)
                        charge_nc = charge_nc + pattern_idd * overlap_ps * 1.0e-6;
                end
                if (tracking) begin
                    if (idd_in_band(pattern_idd)) begin
                        if (!in_band)
                            entry_ps = sample_ps;
                        in_band = 1'b1;
                    end else begin
                        in_band = 1'b0;
                    end
                    if (rf_ps < 0.0 && (absolute(pattern_out_re - off_re) > limit
                                        || absolute(pattern_out_im - off_im) > limit))
                        rf_ps = sample_ps;
                end
            end

            // end of a judged enable
            if (tracking) begin
                if (!in_band) begin
                    fail($sformatf("enable %0d: idd_ma %g mA is not in its band when EN falls",
                                   enables, pattern_idd));
                    bad_enable = 1'b1;
                end else if (rf_ps < 0.0 || absolute(rf_ps - entry_ps) > 1.5 * ts_ps) begin
                    fail($sformatf("enable %0d: the output turns on at %.3f ns, idd_ma enters its band at %.3f ns",
                                   enables, rf_ps * 1.0e-3, entry_ps * 1.0e-3));
                    bad_enable = 1'b1;
                end
                delay_ns[enables - 1] = entry_ps * 1.0e-3 - listed_s * 1.0e9;
                tracking = 1'b0;
            end
            if (k == edges)
                break;

            // on and off currents
            if (stage == 1 && !edge_level[k]) begin
                idd_on_ma = pattern_idd;
                stage = 2;
            end else if (stage == 2 && edge_level[k]) begin
                idd_off_ma = pattern_idd;
                stage = 3;
            end

            // the edge
            pattern_en = edge_level[k];
            if (edge_judged[k]) begin
                if (enables == ENABLE_LIMIT)
                    stop($sformatf("more than %0d judged enables", ENABLE_LIMIT));
                enables = enables + 1;
                tracking = 1'b1;
                in_band = 1'b0;
                rf_ps = -1.0;
                listed_s = edge_s[k];
                if (stage == 0)
                    stage = 1;
            end
        end
        if (enables == 0) begin
            fail("the enable pattern judges no enable");
            bad_enable = 1'b1;
        end
        if (stage != 3) begin
            fail("the enable pattern has no off interval after the first judged enable");
            bad_enable = 1'b1;
        end
    endtask

    string measure;

    initial begin
        integer i;

        quiet_en = 1'b0;
        quiet_low = 1'b0;
        quiet_in_re = 0.0;
        quiet_in_im = 0.0;
        noisy_en = 1'b0;
        noisy_low = 1'b0;
        silence = 0.0;
        pattern_en = 1'b0;
        pattern_in = 0.0;
        failures = 0;
        not_ready = 1'b0;
        bad_p1db[0] = 1'b0;
        bad_p1db[1] = 1'b0;
        bad_nf[0] = 1'b0;
        bad_nf[1] = 1'b0;
        bad_enable = 1'b0;
        quiet_sample = 1;

        ts_ps = quiet.TS_PS;
        ts = ts_ps * 1.0e-12;
        quiet_wait_ps = 0.5 * ts_ps;
        noisy_wait_ps = 0.5 * ts_ps;

        if (!$value$plusargs("measure=%s", measure))
            measure = "both";
        measure_high = (measure == "high" || measure == "both");
        measure_low = (measure == "low" || measure == "both");
        measure_switching = (measure == "switch" || measure == "both");
        if (!measure_high && !measure_low && !measure_switching)
            stop($sformatf("+measure=%s, expected high, low, switch or both", measure));
        if (measure_high)
            read_pattern("enable_pattern.txt");

        // thirty time constants of the narrower pole, at least 64 samples
        settle = $rtoi($ceil(30.0 / (2.0 * PI * ((quiet.HALF_BW_HZ < quiet.LOW_HALF_BW_HZ)
                                                  ? quiet.HALF_BW_HZ : quiet.LOW_HALF_BW_HZ) * ts)));
        if (settle < 64)
            settle = 64;

        // whole periods of every tone
        tone_samples = $rtoi(TONE_WINDOW_S / ts + 0.5);
        two_tone_samples = $rtoi(1.0 / (IIP3_OFFSET_HZ * ts) + 0.5);

        hann_power = 0.0;
        for (i = 0; i < BLOCK_SAMPLES; i = i + 1) begin
            hann[i] = $sin(PI * (i + 0.5) / BLOCK_SAMPLES) ** 2;
            hann_power = hann_power + hann[i] * hann[i];
        end

        fork
            begin
                repeat (OFF_SAMPLES)
                    quiet_step(0.0, 0.0);
                quiet_en = 1'b1;
                $display("tb: EN high, waiting %g ns for the enable delay", quiet.POWERUP_DELAY_S * 1.0e9);
                await_ready("noise-free", quiet.POWERUP_DELAY_S, 1'b1);
                if (measure_high) begin
                    measure_s21(0);
                    measure_compression(0, "model_compression.txt");
                    measure_iip3(0);
                    measure_impulse(0);
                end
                if (measure_low) begin
                    change_mode(1'b1);
                    measure_s21(1);
                    measure_compression(1, "model_compression_lowgain.txt");
                    measure_iip3(1);
                    measure_impulse(1);
                    change_mode(1'b0);
                end
                if (measure_switching) begin
                    measure_switch(1'b1, to_low_ns);
                    measure_switch(1'b0, to_high_ns);
                end
            end
            begin
                repeat (OFF_SAMPLES)
                    noisy_step;
                noisy_en = 1'b1;
                await_ready("noisy", quiet.POWERUP_DELAY_S + settle * ts, 1'b0);
                if (measure_high)
                    measure_noise(0);
                if (measure_low) begin
                    noisy_low = 1'b1;
                    repeat ($rtoi($ceil(quiet.TO_LOW_S / ts)) + settle)
                        noisy_step;
                    measure_noise(1);
                end
            end
            if (measure_high)
                run_pattern;
        join

        if (measure_high && !not_ready) begin
            noise_figure(0);
            $display("model_s21_2400_db = %.6g", db20(s21_re[0], s21_im[0]));
            $display("model_s21_2400_deg = %.6g", degrees(s21_re[0], s21_im[0]));
            $display("model_s21_2440_db = %.6g", db20(s21_re[4], s21_im[4]));
            $display("model_s21_2440_deg = %.6g", degrees(s21_re[4], s21_im[4]));
            $display("model_s21_2480_db = %.6g", db20(s21_re[8], s21_im[8]));
            $display("model_s21_2480_deg = %.6g", degrees(s21_re[8], s21_im[8]));
            $display("model_s21_min_db = %.6g", s21_min_db[0]);
            if (!bad_p1db[0])
                $display("model_p1db_dbm = %.6g", p1db_dbm[0]);
            $display("model_iip3_dbm = %.6g", iip3_dbm[0]);
            if (!bad_nf[0])
                $display("model_nf_db = %.6g", nf_db[0]);
            if (!bad_enable) begin
                for (i = 0; i < enables; i = i + 1)
                    $display("model_delay_en%0d_ns = %.6g", i + 1, delay_ns[i]);
                $display("model_delay_ns = %.6g", delay_ns[0]);
                $display("model_idd_on_ma = %.6g", idd_on_ma);
                $display("model_idd_off_ma = %.6g", idd_off_ma);
                $display("model_charge_1us_nc = %.6g", charge_nc);
            end
        end
        if (measure_low && !not_ready) begin
            noise_figure(1);
            $display("model_lowgain_s21_2400_db = %.6g", db20(s21_re[9], s21_im[9]));
            $display("model_lowgain_s21_2400_deg = %.6g", degrees(s21_re[9], s21_im[9]));
            $display("model_lowgain_s21_2440_db = %.6g", db20(s21_re[13], s21_im[13]));
            $display("model_lowgain_s21_2440_deg = %.6g", degrees(s21_re[13], s21_im[13]));
            $display("model_lowgain_s21_2480_db = %.6g", db20(s21_re[17], s21_im[17]));
            $display("model_lowgain_s21_2480_deg = %.6g", degrees(s21_re[17], s21_im[17]));
            $display("model_lowgain_s21_min_db = %.6g", s21_min_db[1]);
            if (!bad_p1db[1])
                $display("model_lowgain_p1db_dbm = %.6g", p1db_dbm[1]);
            $display("model_lowgain_iip3_dbm = %.6g", iip3_dbm[1]);
            if (!bad_nf[1])
                $display("model_lowgain_nf_db = %.6g", nf_db[1]);
        end
        if (measure_switching && !not_ready) begin
            $display("model_to_low_ns = %.6g", to_low_ns);
            $display("model_to_high_ns = %.6g", to_high_ns);
        end

        // a failed self-check is counted, not fatal, so that the figures it
        // does not touch still reach their rows; model/extract.tcl prints
        // the count as a figure, which has a row of its own
        $display("model_failures = %0d", failures);
        $finish(0);
    end

endmodule
