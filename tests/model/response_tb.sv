// Small-signal response against the discrete update
`timescale 1ps/1fs

module response_tb;

`include "checks.svh"

    localparam real PI = 3.14159265358979323846;
    localparam real TS = 0.25e-9;
    localparam real GAIN_RE = 4.0;
    localparam real GAIN_IM = -3.0;
    localparam real CENTRE_HZ = 15.0e6;
    localparam real HALF_BW_HZ = 120.0e6;
    localparam real LEVEL = 1.0e-4;
    localparam integer SETTLE = 400;
    localparam integer COUNT = 1600;
    localparam integer TONES = 6;

    logic en = 1'b1;
    real in_re = 0.0;
    real in_im = 0.0;
    real out_re, out_im, idd;

    sugarmatch_rnm #(
        .TS(TS),
        .GAIN_RE(GAIN_RE), .GAIN_IM(GAIN_IM),
        .CENTRE_HZ(CENTRE_HZ), .HALF_BW_HZ(HALF_BW_HZ),
        .C3(-14.0)
    ) dut (
        .en(en), .in_re(in_re), .in_im(in_im), .out_re(out_re), .out_im(out_im), .idd_ma(idd));

    real tone_hz [0:TONES - 1];
    integer sample = 0;

    // H_d(df) = A*2*pi*B*(exp(p*TS) - 1)/p / (exp(j*2*pi*df*TS) - exp(p*TS))
    task discrete_response(input real df, output real h_re, output real h_im);
        real p_re, p_im, e_re, e_im, n_re, n_im, q_re, q_im, d_re, d_im, m;
        p_re = -2.0 * PI * HALF_BW_HZ;
        p_im = 2.0 * PI * CENTRE_HZ;
        e_re = $exp(p_re * TS) * $cos(p_im * TS);
        e_im = $exp(p_re * TS) * $sin(p_im * TS);
        // A*2*pi*B*(exp(p*TS) - 1)
        n_re = 2.0 * PI * HALF_BW_HZ * (GAIN_RE * (e_re - 1.0) - GAIN_IM * e_im);
        n_im = 2.0 * PI * HALF_BW_HZ * (GAIN_RE * e_im + GAIN_IM * (e_re - 1.0));
        // p*(exp(j*2*pi*df*TS) - exp(p*TS))
        d_re = $cos(2.0 * PI * df * TS) - e_re;
        d_im = $sin(2.0 * PI * df * TS) - e_im;
        q_re = p_re * d_re - p_im * d_im;
        q_im = p_re * d_im + p_im * d_re;
        m = q_re * q_re + q_im * q_im;
        h_re = (n_re * q_re + n_im * q_im) / m;
        h_im = (n_im * q_re - n_re * q_im) / m;
    endtask

    // Drive a tone half a sample ahead of the model and correlate the output
    // with the input of the same sample.
    task measure(input real df, output real g_re, output real g_im);
        real phase, x_re, x_im, cross_re, cross_im, power;
        integer i;
        cross_re = 0.0;
        cross_im = 0.0;
        power = 0.0;
        for (i = 0; i < SETTLE + COUNT; i = i + 1) begin
            x_re = in_re;
            x_im = in_im;
            if (i > SETTLE) begin
                cross_re = cross_re + out_re * x_re + out_im * x_im;
                cross_im = cross_im + out_im * x_re - out_re * x_im;
                power = power + x_re * x_re + x_im * x_im;
            end
            sample = sample + 1;
            phase = 2.0 * PI * df * TS * sample;
            in_re = LEVEL * $cos(phase);
            in_im = LEVEL * $sin(phase);
            #(TS * 1.0e12);
        end
        g_re = cross_re / power;
        g_im = cross_im / power;
    endtask

    initial begin
        real g_re, g_im, h_re, h_im, error_db, error_deg;
        integer k;
        tone_hz[0] = -40.0e6;
        tone_hz[1] = 0.0;
        tone_hz[2] = CENTRE_HZ;
        tone_hz[3] = 40.0e6;
        tone_hz[4] = -150.0e6;
        tone_hz[5] = 150.0e6;
        $display("response: A %g%+gj, delta %g MHz, B %g MHz, TS %g ns",
                 GAIN_RE, GAIN_IM, CENTRE_HZ / 1.0e6, HALF_BW_HZ / 1.0e6, TS * 1.0e9);

        #(TS * 0.5e12);
        for (k = 0; k < TONES; k = k + 1) begin
            measure(tone_hz[k], g_re, g_im);
            discrete_response(tone_hz[k], h_re, h_im);
            error_db = 10.0 * $log10((g_re * g_re + g_im * g_im) / (h_re * h_re + h_im * h_im));
            error_deg = ($atan2(g_im, g_re) - $atan2(h_im, h_re)) * 180.0 / PI;
            if (error_deg > 180.0)
                error_deg = error_deg - 360.0;
            if (error_deg < -180.0)
                error_deg = error_deg + 360.0;
            $display("response: df %g MHz, measured %.4f dB %.3f deg, H_d %.4f dB %.3f deg",
                     tone_hz[k] / 1.0e6,
                     10.0 * $log10(g_re * g_re + g_im * g_im), $atan2(g_im, g_re) * 180.0 / PI,
                     10.0 * $log10(h_re * h_re + h_im * h_im), $atan2(h_im, h_re) * 180.0 / PI);
            check($sformatf("gain_%0dmhz", $rtoi(tone_hz[k] / 1.0e6)), near(error_db, 0.0, 0.01),
                  $sformatf("error %.2e dB, within 0.01 dB", error_db));
            check($sformatf("phase_%0dmhz", $rtoi(tone_hz[k] / 1.0e6)), near(error_deg, 0.0, 0.1),
                  $sformatf("error %.2e deg, within 0.1 deg", error_deg));
        end
        finish_checks("response");
    end

endmodule
