// sugarmatch behavioural model
`timescale 1ps/1fs

module sugarmatch_rnm #(
    parameter real TS = 0.25e-9,
    parameter real GAIN_RE = 1.0,
    parameter real GAIN_IM = 0.0,
    parameter real CENTRE_HZ = 0.0,
    parameter real HALF_BW_HZ = 1.0e15,
    parameter real OFF_RE = 0.0,
    parameter real OFF_IM = 0.0,
    parameter real NOISE_V2HZ = 0.0,
    parameter real C3 = 0.0,
    parameter real ENABLE_DELAY_S = 0.0,
    parameter real IDD_ON_MA = 0.0,
    parameter real IDD_OFF_MA = 0.0,
    parameter integer SEED = 1
) (
    input logic en,
    input real in_re,
    input real in_im,
    output real out_re,
    output real out_im,
    output real idd_ma
);

    localparam real PI = 3.14159265358979323846;

    // The sample clock steps by TS rounded to a whole femtosecond, so that
    // the grid does not drift with the rounding of each delay. Every term
    // uses the rounded period.
    localparam real TS_PS = $floor(TS * 1.0e15 + 0.5) * 1.0e-3;
    localparam real PERIOD = TS_PS * 1.0e-12;

    // pole p = -2*pi*B + j*2*pi*delta and its step-invariant update
    localparam real P_RE = -2.0 * PI * HALF_BW_HZ;
    localparam real P_IM = 2.0 * PI * CENTRE_HZ;
    localparam real DECAY_RE = $exp(P_RE * PERIOD) * $cos(P_IM * PERIOD);
    localparam real DECAY_IM = $exp(P_RE * PERIOD) * $sin(P_IM * PERIOD);
    localparam real STEP_NUM_RE = 2.0 * PI * HALF_BW_HZ * (DECAY_RE - 1.0);
    localparam real STEP_NUM_IM = 2.0 * PI * HALF_BW_HZ * DECAY_IM;
    localparam real P_MAG2 = P_RE * P_RE + P_IM * P_IM;
    localparam real STEP_RE = (STEP_NUM_RE * P_RE + STEP_NUM_IM * P_IM) / P_MAG2;
    localparam real STEP_IM = (STEP_NUM_IM * P_RE - STEP_NUM_RE * P_IM) / P_MAG2;
    localparam real DRIVE_RE = GAIN_RE * STEP_RE - GAIN_IM * STEP_IM;
    localparam real DRIVE_IM = GAIN_RE * STEP_IM + GAIN_IM * STEP_RE;

    // compression clamp at the peak of |x|*(1 + C3*|x|^2)
    localparam real CLAMP_IN2 = (C3 < 0.0) ? -1.0 / (3.0 * C3) : 0.0;
    localparam real CLAMP_OUT = (C3 < 0.0) ? $sqrt(CLAMP_IN2) * 2.0 / 3.0 : 0.0;

    // noise per component, E|n|^2 = Sv/(2*TS)
    localparam real NOISE_SIGMA = $sqrt(NOISE_V2HZ / (4.0 * PERIOD));

    integer seed = SEED;
    logic on = 1'b0;
    real on_at_ps = ENABLE_DELAY_S * 1.0e12;
    real x_re = 0.0;
    real x_im = 0.0;
    real y_re = 0.0;
    real y_im = 0.0;
    real v_re, v_im, u_re, u_im, next_re, next_im, mag2, scale;

    initial begin
        out_re = 0.0;
        out_im = 0.0;
        idd_ma = IDD_OFF_MA;
    end

    // The enable delay runs from the last rising edge of EN, or from t = 0
    // if EN is high from the start. A falling edge turns the model off at
    // once, between samples, so that an EN-low pulse shorter than TS still
    // restarts the delay.
    always @(posedge en) on_at_ps = $realtime + ENABLE_DELAY_S * 1.0e12;

    always @(negedge en) begin
        on = 1'b0;
        out_re = OFF_RE * x_re - OFF_IM * x_im;
        out_im = OFF_RE * x_im + OFF_IM * x_re;
        idd_ma = IDD_OFF_MA;
    end

    // Inputs are sampled and outputs change at t = k*TS, k = 0, 1, 2 ...
    // Drivers must change the inputs away from that grid to avoid a race.
    // When on, out at sample k is the pole's state, which holds the input
    // up to sample k-1. The pole starts from zero state at the first sample
    // at or after the end of the enable delay.
    initial forever begin
        x_re = in_re;
        x_im = in_im;

        if (en !== 1'b1) begin
            on = 1'b0;
        end else if (!on && $realtime >= on_at_ps) begin
            on = 1'b1;
            y_re = 0.0;
            y_im = 0.0;
        end

        if (!on) begin
            out_re = OFF_RE * x_re - OFF_IM * x_im;
            out_im = OFF_RE * x_im + OFF_IM * x_re;
            idd_ma = IDD_OFF_MA;
        end else begin
            out_re = y_re;
            out_im = y_im;
            idd_ma = IDD_ON_MA;

            // added noise
            v_re = x_re;
            v_im = x_im;
            if (NOISE_V2HZ > 0.0) begin
                v_re = v_re + NOISE_SIGMA * 1.0e-6 * $dist_normal(seed, 0, 1000000);
                v_im = v_im + NOISE_SIGMA * 1.0e-6 * $dist_normal(seed, 0, 1000000);
            end

            // cubic, held at its peak above the clamp
            mag2 = v_re * v_re + v_im * v_im;
            if (C3 < 0.0 && mag2 > CLAMP_IN2)
                scale = CLAMP_OUT / $sqrt(mag2);
            else
                scale = 1.0 + C3 * mag2;
            u_re = scale * v_re;
            u_im = scale * v_im;

            // pole update
            next_re = DECAY_RE * y_re - DECAY_IM * y_im + DRIVE_RE * u_re - DRIVE_IM * u_im;
            next_im = DECAY_RE * y_im + DECAY_IM * y_re + DRIVE_RE * u_im + DRIVE_IM * u_re;
            y_re = next_re;
            y_im = next_im;
        end

        #(TS_PS);
    end

endmodule
