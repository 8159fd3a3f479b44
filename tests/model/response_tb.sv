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
    localparam real C3 = -14.0;
    localparam real COMPRESSION = 1.0 + C3 * LEVEL * LEVEL;
    localparam integer SETTLE = 400;
    localparam integer COUNT = 1600;
    localparam integer TONES = 6;

    logic en = 1'b1;
    logic low_gain = 1'b0;
    real in_re = 0.0;
    real in_im = 0.0;
    real out_re, out_im, idd;

    sugarmatch_rnm #(
        .TS(TS),
        .GAIN_RE(GAIN_RE), .GAIN_IM(GAIN_IM),
        .CENTRE_HZ(CENTRE_HZ), .HALF_BW_HZ(HALF_BW_HZ),
        .C3(C3)
    ) dut (
        .en(en), .low_gain(low_gain), .in_re(in_re), .in_im(in_im), .out_re(out_re), .out_im(out_im), .idd_ma(idd));

    real tone_hz [0:TONES - 1];
    integer sample = 0;

    // Discrete response of the update, with the output taken as the mean of
    // the present and the next state:
    // H_d(df) = (1 + z)/2 * A*2*pi*B*(exp(p*TS) - 1)/p / (z - exp(p*TS)),
    // z = exp(j*2*pi*df*TS). Without the mean it lags by half a sample.
    task discrete_response(input real df, input bit mean, output real h_re, output real h_im);
        real p_re, p_im, e_re, e_im, n_re, n_im, q_re, q_im, d_re, d_im, m, z_re, z_im, a_re, a_im;
        p_re = -2.0 * PI * HALF_BW_HZ;
        p_im = 2.0 * PI * CENTRE_HZ;
        e_re = $exp(p_re * TS) * $cos(p_im * TS);
        e_im = $exp(p_re * TS) * $sin(p_im * TS);
        z_re = $cos(2.0 * PI * df * TS);
        z_im = $sin(2.0 * PI * df * TS);

        // A*2*pi*B*(exp(p*TS) - 1)
        n_re = 2.0 * PI * HALF_BW_HZ * (GAIN_RE * (e_re - 1.0) - GAIN_IM * e_im);
        n_im = 2.0 * PI * HALF_BW_HZ * (GAIN_RE * e_im + GAIN_IM * (e_re - 1.0));

        // p*(z - exp(p*TS))
        d_re = z_re - e_re;
        d_im = z_im - e_im;
        q_re = p_re * d_re - p_im * d_im;
        q_im = p_re * d_im + p_im * d_re;
        m = q_re * q_re + q_im * q_im;
        a_re = (n_re * q_re + n_im * q_im) / m;
        a_im = (n_im * q_re - n_re * q_im) / m;

        // (1 + z)/2
        if (mean) begin
            h_re = 0.5 * COMPRESSION * ((1.0 + z_re) * a_re - z_im * a_im);
            h_im = 0.5 * COMPRESSION * ((1.0 + z_re) * a_im + z_im * a_re);
        end else begin
            h_re = COMPRESSION * a_re;
            h_im = COMPRESSION * a_im;
        end
    endtask

    // continuous H(df) = A/(1 + j*(df - delta)/B)
    task continuous_response(input real df, output real h_re, output real h_im);
        real x, m;
        x = (df - CENTRE_HZ) / HALF_BW_HZ;
        m = 1.0 + x * x;
        h_re = COMPRESSION * (GAIN_RE + GAIN_IM * x) / m;
        h_im = COMPRESSION * (GAIN_IM - GAIN_RE * x) / m;
    endtask

    function real phase_error(input real g_re, input real g_im, input real h_re, input real h_im);
        phase_error = ($atan2(g_im, g_re) - $atan2(h_im, h_re)) * 180.0 / PI;
        if (phase_error > 180.0)
            phase_error = phase_error - 360.0;
        if (phase_error < -180.0)
            phase_error = phase_error + 360.0;
    endfunction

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
        real g_re, g_im, h_re, h_im, lag_re, lag_im, error_db, error_deg, advance_deg;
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
            discrete_response(tone_hz[k], 1'b1, h_re, h_im);
            error_db = 10.0 * $log10((g_re * g_re + g_im * g_im) / (h_re * h_re + h_im * h_im));
            error_deg = phase_error(g_re, g_im, h_re, h_im);
            $display("response: df %g MHz, measured %.4f dB %.3f deg, H_d %.4f dB %.3f deg",
                     tone_hz[k] / 1.0e6,
                     10.0 * $log10(g_re * g_re + g_im * g_im), $atan2(g_im, g_re) * 180.0 / PI,
                     10.0 * $log10(h_re * h_re + h_im * h_im), $atan2(h_im, h_re) * 180.0 / PI);
            check($sformatf("gain_%0dmhz", $rtoi(tone_hz[k] / 1.0e6)), near(error_db, 0.0, 1.0e-6),
                  $sformatf("error %.2e dB, within 1e-6 dB", error_db));
            check($sformatf("phase_%0dmhz", $rtoi(tone_hz[k] / 1.0e6)), near(error_deg, 0.0, 1.0e-5),
                  $sformatf("error %.2e deg, within 1e-5 deg", error_deg));

            // half a sample ahead of the bare update
            discrete_response(tone_hz[k], 1'b0, lag_re, lag_im);
            advance_deg = phase_error(g_re, g_im, lag_re, lag_im);
            check($sformatf("advance_%0dmhz", $rtoi(tone_hz[k] / 1.0e6)),
                  near(advance_deg, 180.0 * tone_hz[k] * TS, 1.0e-5),
                  $sformatf("%.5f deg ahead of the bare update, half a sample is %.5f deg",
                            advance_deg, 180.0 * tone_hz[k] * TS));
        end

        // The band edges against the continuous response, where half a
        // sample of delay would show as 1.8 degrees.
        for (k = 0; k < 4; k = k + 3) begin
            measure(tone_hz[k], g_re, g_im);
            continuous_response(tone_hz[k], h_re, h_im);
            error_db = 10.0 * $log10((g_re * g_re + g_im * g_im) / (h_re * h_re + h_im * h_im));
            error_deg = phase_error(g_re, g_im, h_re, h_im);
            check($sformatf("continuous_%0dmhz", $rtoi(tone_hz[k] / 1.0e6)),
                  near(error_deg, 0.0, 0.15) && near(error_db, 0.0, 0.01),
                  $sformatf("%.3f deg and %.4f dB from A/(1 + j(df - delta)/B), within 0.15 deg and 0.01 dB",
                            error_deg, error_db));
        end
        finish_checks("response");
    end

endmodule
