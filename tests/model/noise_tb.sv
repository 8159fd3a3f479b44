// Noise density of the model
`timescale 1ps/1fs

module noise_tb;

`include "checks.svh"

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0 = 290.0;
    localparam real SOURCE_V2HZ = 4.0 * BOLTZMANN * T0 * 50.0;
    localparam integer FAST_SAMPLES = 40000;
    localparam integer SLOW_SAMPLES = 20000;
    localparam integer SKIP = 8;

    logic en = 1'b1;
    logic low_gain = 1'b0;
    real in_re = 0.0;
    real in_im = 0.0;
    real fast_re, fast_im, fast_idd;
    real twin_re, twin_im, twin_idd;
    real other_re, other_im, other_idd;
    real slow_re, slow_im, slow_idd;
    real quiet_re, quiet_im, quiet_idd;

    sugarmatch_rnm #(.TS(0.25e-9), .NOISE_V2HZ(SOURCE_V2HZ), .SEED(7)) fast (
        .en(en), .low_gain(low_gain), .in_re(in_re), .in_im(in_im), .out_re(fast_re), .out_im(fast_im), .idd_ma(fast_idd));
    sugarmatch_rnm #(.TS(0.25e-9), .NOISE_V2HZ(SOURCE_V2HZ), .SEED(7)) twin (
        .en(en), .low_gain(low_gain), .in_re(in_re), .in_im(in_im), .out_re(twin_re), .out_im(twin_im), .idd_ma(twin_idd));
    sugarmatch_rnm #(.TS(0.25e-9), .NOISE_V2HZ(SOURCE_V2HZ), .SEED(8)) other (
        .en(en), .low_gain(low_gain), .in_re(in_re), .in_im(in_im), .out_re(other_re), .out_im(other_im), .idd_ma(other_idd));
    sugarmatch_rnm #(.TS(1.0e-9), .NOISE_V2HZ(SOURCE_V2HZ), .SEED(7)) slow (
        .en(en), .low_gain(low_gain), .in_re(in_re), .in_im(in_im), .out_re(slow_re), .out_im(slow_im), .idd_ma(slow_idd));
    sugarmatch_rnm #(.TS(0.25e-9)) quiet (
        .en(en), .low_gain(low_gain), .in_re(in_re), .in_im(in_im), .out_re(quiet_re), .out_im(quiet_im), .idd_ma(quiet_idd));

    real fast_power = 0.0;
    real fast_power_re = 0.0;
    real fast_mean_re = 0.0;
    real fast_lag = 0.0;
    real last_re = 0.0;
    real last_im = 0.0;
    real slow_power = 0.0;
    real quiet_peak = 0.0;
    integer twin_differs = 0;
    integer other_same = 0;

    // read at the middle of each sample
    task read_fast;
        integer i;
        #125;
        for (i = 0; i < SKIP + FAST_SAMPLES; i = i + 1) begin
            if (i >= SKIP) begin
                fast_power = fast_power + fast_re * fast_re + fast_im * fast_im;
                fast_power_re = fast_power_re + fast_re * fast_re;
                fast_mean_re = fast_mean_re + fast_re;
                fast_lag = fast_lag + fast_re * last_re + fast_im * last_im;
                if (twin_re != fast_re || twin_im != fast_im)
                    twin_differs = twin_differs + 1;
                if (other_re == fast_re)
                    other_same = other_same + 1;
                if (quiet_re * quiet_re + quiet_im * quiet_im > quiet_peak)
                    quiet_peak = quiet_re * quiet_re + quiet_im * quiet_im;
            end
            last_re = fast_re;
            last_im = fast_im;
            #250;
        end
        fast_power_re = fast_power_re / fast_power;
        fast_lag = fast_lag / fast_power;
        fast_power = fast_power / FAST_SAMPLES;
        fast_mean_re = fast_mean_re / FAST_SAMPLES;
    endtask

    task read_slow;
        integer i;
        #500;
        for (i = 0; i < SKIP + SLOW_SAMPLES; i = i + 1) begin
            if (i >= SKIP)
                slow_power = slow_power + slow_re * slow_re + slow_im * slow_im;
            #1000;
        end
        slow_power = slow_power / SLOW_SAMPLES;
    endtask

    initial begin
        $display("noise: unity gain, wide pole, no input, Sv %.4g V^2/Hz", SOURCE_V2HZ);
        fork
            read_fast;
            read_slow;
        join

        // E|n|^2 = Sv/(2*TS), 1.60e-9 V^2 at 0.25 ns and 4.00e-10 at 1 ns.
        // The output is the mean of the noise of two samples, so it carries
        // half that power and agrees with its neighbour by half.
        $display("noise: mean |out|^2 over %0d samples at TS 0.25 ns, %0d at TS 1 ns", FAST_SAMPLES, SLOW_SAMPLES);
        check("power_ts_0p25ns", near(fast_power, 8.01e-10, 0.05 * 8.01e-10),
              $sformatf("mean |out|^2 %.4g V^2, known 8.01e-10 within 5 %%", fast_power));
        check("power_ts_1ns", near(slow_power, 2.00e-10, 0.05 * 2.00e-10),
              $sformatf("mean |out|^2 %.4g V^2, known 2.00e-10 within 5 %%", slow_power));
        check("neighbour", near(fast_lag, 0.5, 0.03),
              $sformatf("correlation with the sample before %.4f, known 0.5 within 0.03", fast_lag));
        check("half_in_re", near(fast_power_re, 0.5, 0.025),
              $sformatf("share of the power in re %.4f, half within 0.025", fast_power_re));
        check("zero_mean", near(fast_mean_re * fast_mean_re, 0.0, 25.0 * 0.5 * 1.60e-9 / FAST_SAMPLES),
              $sformatf("mean of re %.3g V, within five sigma of zero", fast_mean_re));
        check("same_seed", twin_differs == 0,
              $sformatf("%0d samples differ between two instances with SEED 7", twin_differs));
        check("other_seed", other_same == 0,
              $sformatf("%0d samples agree between SEED 7 and SEED 8", other_same));
        check("noise_free", quiet_peak == 0.0,
              $sformatf("peak |out|^2 %.3g V^2 with NOISE_V2HZ 0 and no input", quiet_peak));
        finish_checks("noise");
    end

endmodule
