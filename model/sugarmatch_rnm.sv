// sugarmatch behavioural model
`timescale 1ps/1fs

module sugarmatch_rnm #(
    parameter real TS = 0.25e-9,

    // The noise densities default to 0.0*TS, not 0.0. Verilator 5.046 takes
    // two real values within 2.2e-16 of each other as one parameter set when
    // the default is a literal, so an instance with a fitted density would
    // share the module of a noise-free one.

    // high gain
    parameter real GAIN_RE = 1.0,
    parameter real GAIN_IM = 0.0,
    parameter real CENTRE_HZ = 0.0,
    parameter real HALF_BW_HZ = 1.0e15,
    parameter real NOISE_V2HZ = 0.0 * TS,
    parameter real C3 = 0.0,

    // low gain
    parameter real LOW_GAIN_RE = 1.0,
    parameter real LOW_GAIN_IM = 0.0,
    parameter real LOW_CENTRE_HZ = 0.0,
    parameter real LOW_HALF_BW_HZ = 1.0e15,
    parameter real LOW_NOISE_V2HZ = 0.0 * TS,
    parameter real LOW_C3 = 0.0,

    // EN low or not yet ready
    parameter real OFF_RE = 0.0,
    parameter real OFF_IM = 0.0,

    // gain switching
    parameter real TO_LOW_S = 0.0,
    parameter real TO_HIGH_S = 0.0,

    // enable delay
    parameter real POWERUP_DELAY_S = 0.0,
    parameter real OFF1_S = 1.0e-9,
    parameter real OFF2_S = 1.0e-8,
    parameter real OFF3_S = 1.0e-7,
    parameter real OFF4_S = 1.0e-6,
    parameter real OFF5_S = 1.0e-5,
    parameter real DELAY1_S = 0.0,
    parameter real DELAY2_S = 0.0,
    parameter real DELAY3_S = 0.0,
    parameter real DELAY4_S = 0.0,
    parameter real DELAY5_S = 0.0,
    parameter real RECOVER_S = 0.0,

    // supply current
    parameter real IDD_ON_MA = 0.0,
    parameter real IDD_OFF_MA = 0.0,
    parameter real IDD_RISE_S = 0.0,
    parameter real IDD_FALL_S = 0.0,

    parameter integer SEED = 1
) (
    input logic en,
    input logic low_gain,
    input real in_re,
    input real in_im,
    // out follows in with no sampling delay beyond 2*pi*B*TS^2/12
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

    // A change due at a sample time takes effect at that sample whatever
    // the rounding, so due times are compared with half the 1 fs time
    // precision to spare.
    localparam real SLACK = 0.5e-15;

    // update terms of each gain mode, index 0 high and 1 low
    real decay_re [0:1];
    real decay_im [0:1];
    real drive_re [0:1];
    real drive_im [0:1];
    real sigma [0:1];
    real cubic [0:1];
    real clamp_in2 [0:1];
    real clamp_out [0:1];

    // sampled state
    logic low;
    logic on;
    real x_re, x_im;
    real y_re, y_im;
    real y_out_re, y_out_im;

    // enable and supply state, times in seconds
    logic enabled;
    logic powered;
    real edge_at, off_at_edge, ready_at;
    real fall_at, fall_excess;
    real rise_at, rise_excess, rise_tau;

    // edge times between samples
    real rose_at, fell_at, gain_edge_at;

    always @(posedge en) rose_at <= $realtime * 1.0e-12;
    always @(negedge en) fell_at <= $realtime * 1.0e-12;
    always @(posedge low_gain or negedge low_gain) gain_edge_at <= $realtime * 1.0e-12;

    // H_off*x while EN is low, from the falling edge on
    assign out_re = (en === 1'b1 && on) ? y_out_re : OFF_RE * x_re - OFF_IM * x_im;
    assign out_im = (en === 1'b1 && on) ? y_out_im : OFF_RE * x_im + OFF_IM * x_re;

    // Pole p = -2*pi*B + j*2*pi*delta, its step-invariant update
    // y[n+1] = exp(p*TS)*y[n] + A*2*pi*B*(exp(p*TS) - 1)/p*u[n], the noise
    // per component for E|n|^2 = Sv/(2*TS), and the compression clamp at
    // the peak of |x|*(1 + c3*|x|^2).
    task automatic set_mode(input logic mode, input real gain_re, input real gain_im,
                            input real centre_hz, input real half_bw_hz,
                            input real noise_v2hz, input real c3);
        real p_re, p_im, step_re, step_im, p_mag2;
        p_re = -2.0 * PI * half_bw_hz;
        p_im = 2.0 * PI * centre_hz;
        p_mag2 = p_re * p_re + p_im * p_im;
        decay_re[mode] = $exp(p_re * PERIOD) * $cos(p_im * PERIOD);
        decay_im[mode] = $exp(p_re * PERIOD) * $sin(p_im * PERIOD);
        step_re = -p_re * ((decay_re[mode] - 1.0) * p_re + decay_im[mode] * p_im) / p_mag2;
        step_im = -p_re * (decay_im[mode] * p_re - (decay_re[mode] - 1.0) * p_im) / p_mag2;
        drive_re[mode] = gain_re * step_re - gain_im * step_im;
        drive_im[mode] = gain_re * step_im + gain_im * step_re;
        sigma[mode] = $sqrt(noise_v2hz / (4.0 * PERIOD));
        cubic[mode] = c3;
        clamp_in2[mode] = (c3 < 0.0) ? -1.0 / (3.0 * c3) : 0.0;
        clamp_out[mode] = (c3 < 0.0) ? $sqrt(clamp_in2[mode]) * 2.0 / 3.0 : 0.0;
    endtask

    // Equivalent EN-low time T, which grows at rate 1 while EN is low and
    // decays with RECOVER_S while it is high
    function real off_time(input real at);
        if (!enabled)
            off_time = off_at_edge + (at - edge_at);
        else if (RECOVER_S > 0.0)
            off_time = off_at_edge * $exp(-(at - edge_at) / RECOVER_S);
        else
            off_time = 0.0;
    endfunction

    // enable delay after T, linear in ln(T) between the table points
    function real log_step(input real off, input real off_a, input real off_b,
                           input real delay_a, input real delay_b);
        log_step = delay_a + (delay_b - delay_a) * $ln(off / off_a) / $ln(off_b / off_a);
    endfunction

    function real enable_delay(input real off);
        if (off >= OFF5_S)
            enable_delay = DELAY5_S;
        else if (off >= OFF4_S)
            enable_delay = log_step(off, OFF4_S, OFF5_S, DELAY4_S, DELAY5_S);
        else if (off >= OFF3_S)
            enable_delay = log_step(off, OFF3_S, OFF4_S, DELAY3_S, DELAY4_S);
        else if (off >= OFF2_S)
            enable_delay = log_step(off, OFF2_S, OFF3_S, DELAY2_S, DELAY3_S);
        else if (off >= OFF1_S)
            enable_delay = log_step(off, OFF1_S, OFF2_S, DELAY1_S, DELAY2_S);
        else
            enable_delay = DELAY1_S * off / OFF1_S;
    endfunction

    // first-order settling, a zero time constant settles at once
    function real relax(input real elapsed, input real tau);
        relax = (tau > 0.0) ? $exp(-elapsed / tau) : 0.0;
    endfunction

    // supply current, falling from the last EN fall towards IDD_OFF_MA
    // and, while EN is high, rising from rise_at towards IDD_ON_MA
    function real idd_falling(input real at);
        idd_falling = IDD_OFF_MA + fall_excess * relax(at - fall_at, IDD_FALL_S);
    endfunction

    function real idd_at(input real at);
        if (enabled && at >= rise_at)
            idd_at = IDD_ON_MA + rise_excess * relax(at - rise_at, rise_tau);
        else
            idd_at = idd_falling(at);
    endfunction

    // A pair of unit normals. The seed is advanced through a copy, since
    // the lint of Verilator takes the seed of $dist_normal as written only
    // and would report it unused.
    integer seed;
    real normal_re, normal_im;

    task draw_normals;
        integer state;
        state = seed;
        normal_re = 1.0e-6 * $dist_normal(state, 0, 1000000);
        normal_im = 1.0e-6 * $dist_normal(state, 0, 1000000);
        seed = state;
    endtask

    function real absolute(input real value);
        absolute = (value < 0.0) ? -value : value;
    endfunction

    // Place the rise so that idd_ma enters its 2 % band of IDD_ON_MA when
    // the enable delay ends: it starts IDD_RISE_S*L before, with
    // L = ln(|IDD_ON_MA - i0|/band) for i0 at the edge, or at the edge with
    // time constant delay/L if that is earlier. Until it starts, idd_ma keeps
    // falling, so its time constant is shortened by the distance it fell.
    task place_rise(input real at, input real delay);
        real band, gap, span;
        band = 0.02 * absolute(IDD_ON_MA);
        gap = absolute(IDD_ON_MA - idd_falling(at));
        if (band == 0.0 || gap <= band) begin
            rise_at = at;
            rise_tau = IDD_RISE_S;
        end else begin
            span = $ln(gap / band);
            rise_at = at + delay - IDD_RISE_S * span;
            if (rise_at <= at) begin
                rise_at = at;
                rise_tau = delay / span;
            end else begin
                gap = absolute(IDD_ON_MA - idd_falling(rise_at));
                rise_tau = (at + delay - rise_at) / $ln(gap / band);
            end
        end
        rise_excess = idd_falling(rise_at) - IDD_ON_MA;
    endtask

    // Rising EN. The first rise after time zero takes POWERUP_DELAY_S, every
    // later one the table at T. With RECOVER_S = 0 the next off interval
    // starts from T = 0.
    task enable_rise(input real at);
        real off, delay;
        off = off_time(at);
        delay = powered ? enable_delay(off) : POWERUP_DELAY_S;
        powered = 1'b1;
        ready_at = at + delay;
        off_at_edge = off;
        edge_at = at;
        place_rise(at, delay);
        enabled = 1'b1;
    endtask

    // falling EN, from the supply current reached so far
    task enable_fall(input real at);
        fall_excess = idd_at(at) - IDD_OFF_MA;
        fall_at = at;
        off_at_edge = off_time(at);
        edge_at = at;
        enabled = 1'b0;
        on = 1'b0;
    endtask

    // Inputs are sampled and outputs change at t = k*TS, k = 0, 1, 2 ...
    // Drivers must change the inputs away from that grid to avoid a race.
    // The pole starts from zero state at the first sample at or after the
    // end of the enable delay.
    initial begin
        real now, previous, v_re, v_im, u_re, u_im, next_re, next_im, mag2, scale;
        logic high;

        set_mode(1'b0, GAIN_RE, GAIN_IM, CENTRE_HZ, HALF_BW_HZ, NOISE_V2HZ, C3);
        set_mode(1'b1, LOW_GAIN_RE, LOW_GAIN_IM, LOW_CENTRE_HZ, LOW_HALF_BW_HZ, LOW_NOISE_V2HZ, LOW_C3);
        seed = SEED;
        low = 1'b0;
        on = 1'b0;
        enabled = 1'b0;
        powered = 1'b0;
        edge_at = 0.0;
        off_at_edge = 0.0;
        ready_at = 0.0;
        fall_at = 0.0;
        fall_excess = 0.0;
        rise_at = 0.0;
        rise_excess = 0.0;
        rise_tau = 0.0;
        x_re = 0.0;
        x_im = 0.0;
        y_re = 0.0;
        y_im = 0.0;
        y_out_re = 0.0;
        y_out_im = 0.0;
        previous = -PERIOD;

        forever begin
            now = $realtime * 1.0e-12;
            high = (en === 1'b1);

            // EN edges since the last sample, in time order; a pulse
            // shorter than a sample counts once
            if (enabled && !high) begin
                enable_fall(fell_at);
            end else if (!enabled && high) begin
                enable_rise(rose_at);
            end else if (enabled && fell_at > previous) begin
                enable_fall(fell_at);
                enable_rise(rose_at);
            end else if (!enabled && rose_at > previous && fell_at > rose_at) begin
                enable_rise(rose_at);
                enable_fall(fell_at);
            end

            // gain mode, from the pin at the first sample and TO_LOW_S or
            // TO_HIGH_S after an edge later; an edge back cancels the change
            if (previous < 0.0)
                low = (low_gain === 1'b1);
            else if ((low_gain === 1'b1) != low && now + SLACK >= gain_edge_at + (low ? TO_HIGH_S : TO_LOW_S))
                low = !low;

            // ready after the enable delay
            if (enabled && !on && now + SLACK >= ready_at) begin
                on = 1'b1;
                y_re = 0.0;
                y_im = 0.0;
            end

            x_re = in_re;
            x_im = in_im;
            if (on) begin
                // added noise
                v_re = x_re;
                v_im = x_im;
                if (sigma[low] > 0.0) begin
                    draw_normals;
                    v_re = v_re + sigma[low] * normal_re;
                    v_im = v_im + sigma[low] * normal_im;
                end

                // cubic, held at its peak above the clamp
                mag2 = v_re * v_re + v_im * v_im;
                if (cubic[low] < 0.0 && mag2 > clamp_in2[low])
                    scale = clamp_out[low] / $sqrt(mag2);
                else
                    scale = 1.0 + cubic[low] * mag2;
                u_re = scale * v_re;
                u_im = scale * v_im;

                // The state y[n] holds the input up to sample n-1 and lags
                // the continuous response by half a sample. The output, the
                // mean of y[n] and y[n+1], takes that lag out and leaves
                // 2*pi*B*TS^2/12 (8 ps at B = 250 MHz, 0.12 degree at
                // 40 MHz), and it scales the gain by cos(pi*df*TS), 0.004 dB
                // at 40 MHz.
                next_re = decay_re[low] * y_re - decay_im[low] * y_im + drive_re[low] * u_re - drive_im[low] * u_im;
                next_im = decay_re[low] * y_im + decay_im[low] * y_re + drive_re[low] * u_im + drive_im[low] * u_re;
                y_out_re = 0.5 * (y_re + next_re);
                y_out_im = 0.5 * (y_im + next_im);
                y_re = next_re;
                y_im = next_im;
            end

            idd_ma = idd_at(now);
            previous = now;
            #(TS_PS);
        end
    end

endmodule
