// Compression and clamp of the cubic term
`timescale 1ps/1fs

module cubic_tb;

`include "checks.svh"

    localparam real PI = 3.14159265358979323846;
    localparam real TS_PS = 250.0;
    localparam real PHASE_DEG = 30.0;
    localparam real CLAMP_IN2 = 1.0 / 60.0;
    localparam real CLAMP_OUT = 0.086066296582387;

    logic en = 1'b1;
    logic low_gain = 1'b0;
    real in_re = 0.0;
    real in_im = 0.0;
    real out_re, out_im, idd;
    real expand_re, expand_im, expand_idd;

    // With unity gain and a pole far wider than 1/TS the output is the mean
    // of u over the present and the last sample, so u once the input holds.
    sugarmatch_rnm #(.C3(-20.0)) dut (
        .en(en), .low_gain(low_gain), .in_re(in_re), .in_im(in_im), .out_re(out_re), .out_im(out_im), .idd_ma(idd));
    sugarmatch_rnm #(.C3(20.0)) expand (
        .en(en), .low_gain(low_gain), .in_re(in_re), .in_im(in_im), .out_re(expand_re), .out_im(expand_im), .idd_ma(expand_idd));

    // Hold the input at |x|^2 = power for a few samples, return the output
    task hold(input real power, output real gain, output real magnitude, output real phase_deg,
              output real expand_gain);
        in_re = $sqrt(power) * $cos(PHASE_DEG * PI / 180.0);
        in_im = $sqrt(power) * $sin(PHASE_DEG * PI / 180.0);
        #(4 * TS_PS);
        magnitude = $sqrt(out_re * out_re + out_im * out_im);
        gain = magnitude / $sqrt(power);
        phase_deg = $atan2(out_im, out_re) * 180.0 / PI;
        expand_gain = $sqrt(expand_re * expand_re + expand_im * expand_im) / $sqrt(power);
    endtask

    initial begin
        real gain, magnitude, phase_deg, expand_gain, below, above;
        $display("cubic: C3 -20 1/V^2, clamp at |x|^2 %.6f V^2, peak |u| %.6f V", CLAMP_IN2, CLAMP_OUT);
        #(TS_PS / 2.0);

        hold(0.005, gain, magnitude, phase_deg, expand_gain);
        check("gain_0p005", near(20.0 * $log10(gain), 20.0 * $log10(0.9), 1.0e-6),
              $sformatf("gain %.6f dB at |x|^2 0.005, known %.6f dB", 20.0 * $log10(gain), 20.0 * $log10(0.9)));
        hold(0.010, gain, magnitude, phase_deg, expand_gain);
        check("gain_0p010", near(20.0 * $log10(gain), 20.0 * $log10(0.8), 1.0e-6),
              $sformatf("gain %.6f dB at |x|^2 0.010, known %.6f dB", 20.0 * $log10(gain), 20.0 * $log10(0.8)));
        hold(0.015, gain, magnitude, phase_deg, expand_gain);
        check("gain_0p015", near(20.0 * $log10(gain), 20.0 * $log10(0.7), 1.0e-6),
              $sformatf("gain %.6f dB at |x|^2 0.015, known %.6f dB", 20.0 * $log10(gain), 20.0 * $log10(0.7)));
        check("phase_below", near(phase_deg, PHASE_DEG, 1.0e-9),
              $sformatf("output phase %.6f deg, input %.1f deg", phase_deg, PHASE_DEG));

        hold(0.025, gain, magnitude, phase_deg, expand_gain);
        check("clamp_0p025", near(magnitude, CLAMP_OUT, 1.0e-12),
              $sformatf("|out| %.9f V at |x|^2 0.025, peak %.9f V", magnitude, CLAMP_OUT));
        hold(0.25, gain, magnitude, phase_deg, expand_gain);
        check("clamp_0p25", near(magnitude, CLAMP_OUT, 1.0e-12),
              $sformatf("|out| %.9f V at |x|^2 0.25, peak %.9f V", magnitude, CLAMP_OUT));
        check("phase_above", near(phase_deg, PHASE_DEG, 1.0e-9),
              $sformatf("output phase %.6f deg, input %.1f deg", phase_deg, PHASE_DEG));

        hold(CLAMP_IN2 * (1.0 - 1.0e-6), gain, below, phase_deg, expand_gain);
        hold(CLAMP_IN2 * (1.0 + 1.0e-6), gain, above, phase_deg, expand_gain);
        check("continuous", near(above / below, 1.0, 1.0e-9),
              $sformatf("|out| %.12f V just below the clamp, %.12f V just above", below, above));

        hold(0.05, gain, magnitude, phase_deg, expand_gain);
        check("no_clamp_positive", near(expand_gain, 2.0, 1.0e-12),
              $sformatf("gain %.9f with C3 +20 at |x|^2 0.05, known 2", expand_gain));
        finish_checks("cubic");
    end

endmodule
