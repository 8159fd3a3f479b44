// Gain modes and their switching
`timescale 1ps/1fs

module gain_switch_tb;

`include "checks.svh"

    localparam real HIGH_RE = 5.0;
    localparam real HIGH_IM = 1.0;
    localparam real LOW_RE = 1.25;
    localparam real LOW_IM = -0.5;
    localparam real HIGH_C3 = -20.0;
    localparam real LOW_C3 = -5.0;
    localparam real TO_LOW_NS = 40.0;
    localparam real TO_HIGH_NS = 25.0;
    localparam real SV = 8.0e-19;
    localparam integer NOISE_SAMPLES = 2000;

    // With poles far wider than 1/TS the output is the mean of gain*u over
    // the present and the last sample.
    logic en = 1'b1;
    logic low_gain = 1'b0;
    logic start_low = 1'b1;
    real in_re = 1.0e-3;
    real in_im = 0.0;
    real silence = 0.0;
    real out_re, out_im, idd;
    real start_re, start_im, start_idd;
    real high_noise_re, high_noise_im, high_noise_idd;
    real low_noise_re, low_noise_im, low_noise_idd;

    sugarmatch_rnm #(
        .GAIN_RE(HIGH_RE), .GAIN_IM(HIGH_IM), .C3(HIGH_C3),
        .LOW_GAIN_RE(LOW_RE), .LOW_GAIN_IM(LOW_IM), .LOW_C3(LOW_C3),
        .TO_LOW_S(TO_LOW_NS * 1.0e-9), .TO_HIGH_S(TO_HIGH_NS * 1.0e-9)
    ) dut (
        .en(en), .low_gain(low_gain), .in_re(in_re), .in_im(in_im),
        .out_re(out_re), .out_im(out_im), .idd_ma(idd));

    // low_gain high from the start
    sugarmatch_rnm #(
        .GAIN_RE(HIGH_RE), .GAIN_IM(HIGH_IM), .C3(HIGH_C3),
        .LOW_GAIN_RE(LOW_RE), .LOW_GAIN_IM(LOW_IM), .LOW_C3(LOW_C3),
        .TO_LOW_S(TO_LOW_NS * 1.0e-9), .TO_HIGH_S(TO_HIGH_NS * 1.0e-9)
    ) early (
        .en(en), .low_gain(start_low), .in_re(in_re), .in_im(in_im),
        .out_re(start_re), .out_im(start_im), .idd_ma(start_idd));

    // noise in one mode only
    sugarmatch_rnm #(.NOISE_V2HZ(SV), .TO_LOW_S(TO_LOW_NS * 1.0e-9), .TO_HIGH_S(TO_HIGH_NS * 1.0e-9)) high_noise (
        .en(en), .low_gain(low_gain), .in_re(silence), .in_im(silence),
        .out_re(high_noise_re), .out_im(high_noise_im), .idd_ma(high_noise_idd));
    sugarmatch_rnm #(.LOW_NOISE_V2HZ(SV), .TO_LOW_S(TO_LOW_NS * 1.0e-9), .TO_HIGH_S(TO_HIGH_NS * 1.0e-9)) low_noise (
        .en(en), .low_gain(low_gain), .in_re(silence), .in_im(silence),
        .out_re(low_noise_re), .out_im(low_noise_im), .idd_ma(low_noise_idd));

    task at(input real ns);
        if (ns * 1000.0 < $realtime)
            $fatal(1, "gain_switch: %.3f ns lies in the past", ns);
        #(ns * 1000.0 - $realtime);
    endtask

    // gain*x*(1 + c3*|x|^2) of one mode
    task expected(input bit low, output real re, output real im);
        real scale;
        scale = 1.0 + (low ? LOW_C3 : HIGH_C3) * (in_re * in_re + in_im * in_im);
        re = scale * ((low ? LOW_RE : HIGH_RE) * in_re - (low ? LOW_IM : HIGH_IM) * in_im);
        im = scale * ((low ? LOW_RE : HIGH_RE) * in_im + (low ? LOW_IM : HIGH_IM) * in_re);
    endtask

    // output against a mix of the two modes, weight 0 high and 1 low
    task expect_mix(input string name, input real weight, input real actual_re, input real actual_im);
        real high_re, high_im, low_re, low_im, want_re, want_im;
        expected(1'b0, high_re, high_im);
        expected(1'b1, low_re, low_im);
        want_re = (1.0 - weight) * high_re + weight * low_re;
        want_im = (1.0 - weight) * high_im + weight * low_im;
        check(name, near(actual_re, want_re, 1.0e-12 * HIGH_RE) && near(actual_im, want_im, 1.0e-12 * HIGH_RE),
              $sformatf("at %.3f ns out %.9g%+.9gj V, expected %.9g%+.9gj V", $realtime / 1000.0,
                        actual_re, actual_im, want_re, want_im));
    endtask

    task noise_power(output real high_power, output real low_power);
        integer i;
        high_power = 0.0;
        low_power = 0.0;
        for (i = 0; i < NOISE_SAMPLES; i = i + 1) begin
            high_power = high_power + high_noise_re * high_noise_re + high_noise_im * high_noise_im;
            low_power = low_power + low_noise_re * low_noise_re + low_noise_im * low_noise_im;
            #250;
        end
        high_power = high_power / NOISE_SAMPLES;
        low_power = low_power / NOISE_SAMPLES;
    endtask

    initial begin
        real high_power, low_power;
        $display("gain_switch: high %g%+gj, low %g%+gj, to low %g ns, to high %g ns, samples every 0.25 ns",
                 HIGH_RE, HIGH_IM, LOW_RE, LOW_IM, TO_LOW_NS, TO_HIGH_NS);

        // each mode from the start, after the zero-state sample
        at(0.375);
        expect_mix("start_high", 0.0, out_re, out_im);
        expect_mix("start_low", 1.0, start_re, start_im);

        // to low gain, taken at the first sample at or after 60.125 ns
        $display("gain_switch: low_gain rises at 20.125 ns");
        at(20.125);
        low_gain = 1'b1;
        at(60.125);
        expect_mix("to_low_before", 0.0, out_re, out_im);
        at(60.375);
        expect_mix("to_low_state_kept", 0.5, out_re, out_im);
        at(60.625);
        expect_mix("to_low_gain", 1.0, out_re, out_im);

        // back to high gain at the first sample at or after 125.125 ns
        $display("gain_switch: low_gain falls at 100.125 ns");
        at(100.125);
        low_gain = 1'b0;
        at(125.125);
        expect_mix("to_high_before", 1.0, out_re, out_im);
        at(125.375);
        expect_mix("to_high_state_kept", 0.5, out_re, out_im);
        at(125.625);
        expect_mix("to_high_gain", 0.0, out_re, out_im);

        // an edge back within TO_LOW_S cancels the change
        $display("gain_switch: low_gain high from 150.125 to 170.125 ns");
        at(150.125);
        low_gain = 1'b1;
        at(170.125);
        low_gain = 1'b0;
        at(190.375);
        expect_mix("cancelled", 0.0, out_re, out_im);
        at(215.375);
        expect_mix("cancelled_later", 0.0, out_re, out_im);

        // the cubic of each mode
        $display("gain_switch: |x|^2 0.01 from 250.125 ns");
        at(250.125);
        in_re = 0.06;
        in_im = 0.08;
        at(251.125);
        expect_mix("cubic_high", 0.0, out_re, out_im);
        at(260.125);
        low_gain = 1'b1;
        at(310.125);
        expect_mix("cubic_low", 1.0, out_re, out_im);

        // The noise of each mode, 8.0e-19 V^2/Hz gives a mean |out|^2 of
        // 8.0e-10 V^2 with the wide pole.
        at(400.125);
        low_gain = 1'b0;
        at(500.125);
        noise_power(high_power, low_power);
        check("noise_high", near(high_power, 8.0e-10, 0.15 * 8.0e-10) && low_power == 0.0,
              $sformatf("in high gain mean |out|^2 %.4g V^2 with NOISE_V2HZ, %.4g V^2 with LOW_NOISE_V2HZ",
                        high_power, low_power));
        low_gain = 1'b1;
        #(50000);
        noise_power(high_power, low_power);
        check("noise_low", near(low_power, 8.0e-10, 0.15 * 8.0e-10) && high_power == 0.0,
              $sformatf("in low gain mean |out|^2 %.4g V^2 with NOISE_V2HZ, %.4g V^2 with LOW_NOISE_V2HZ",
                        high_power, low_power));
        finish_checks("gain_switch");
    end

endmodule
