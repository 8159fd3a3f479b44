// S21 at 2.44 GHz and seeded noise, for each simulator
`timescale 1ps/1fs

module simulators_tb;

    localparam real PI = 3.14159265358979323846;
    localparam real LEVEL = 1.0e-4;
    localparam real SV = 8.0e-19;
    localparam integer SETTLE = 400;
    localparam integer COUNT = 1600;
    localparam integer NOISE_SAMPLES = 20000;

    logic en, low_gain;
    real in_re, in_im, silence;
    real out_re, out_im, idd;
    real seven_re, seven_im, seven_idd;
    real twin_re, twin_im, twin_idd;
    real eight_re, eight_im, eight_idd;

    sugarmatch_rnm #(
        .GAIN_RE(4.0), .GAIN_IM(-3.0), .CENTRE_HZ(15.0e6), .HALF_BW_HZ(120.0e6), .IDD_ON_MA(4.9)
    ) dut (
        .en(en), .low_gain(low_gain), .in_re(in_re), .in_im(in_im),
        .out_re(out_re), .out_im(out_im), .idd_ma(idd));

    // two instances with one seed and one with another
    sugarmatch_rnm #(.NOISE_V2HZ(SV), .SEED(7), .IDD_ON_MA(1.0)) seven (
        .en(en), .low_gain(low_gain), .in_re(silence), .in_im(silence),
        .out_re(seven_re), .out_im(seven_im), .idd_ma(seven_idd));
    sugarmatch_rnm #(.NOISE_V2HZ(SV), .SEED(7), .IDD_ON_MA(1.0)) twin (
        .en(en), .low_gain(low_gain), .in_re(silence), .in_im(silence),
        .out_re(twin_re), .out_im(twin_im), .idd_ma(twin_idd));
    sugarmatch_rnm #(.NOISE_V2HZ(SV), .SEED(8), .IDD_ON_MA(1.0)) eight (
        .en(en), .low_gain(low_gain), .in_re(silence), .in_im(silence),
        .out_re(eight_re), .out_im(eight_im), .idd_ma(eight_idd));

    initial begin
        real cross_re, cross_im, power, x_re, x_im, seven_power, eight_power, first;
        integer i, twin_differences, seed_agreements, instances_on;
        en = 1'b0;
        low_gain = 1'b0;
        in_re = 0.0;
        in_im = 0.0;
        silence = 0.0;

        // A steady tone at df = 0, read half a sample after each sample
        // against the input of the same sample
        $display("simulators: S21 at 2.44 GHz over %0d samples", COUNT);
        cross_re = 0.0;
        cross_im = 0.0;
        power = 0.0;
        #125;
        en = 1'b1;
        for (i = 0; i < SETTLE + COUNT; i = i + 1) begin
            x_re = in_re;
            x_im = in_im;
            if (i > SETTLE) begin
                cross_re = cross_re + out_re * x_re + out_im * x_im;
                cross_im = cross_im + out_im * x_re - out_re * x_im;
                power = power + x_re * x_re + x_im * x_im;
            end
            in_re = LEVEL;
            #250;
        end

        // the noise of two seeds over the same samples
        $display("simulators: noise of SEED 7 twice and SEED 8 over %0d samples", NOISE_SAMPLES);
        seven_power = 0.0;
        eight_power = 0.0;
        twin_differences = 0;
        seed_agreements = 0;
        first = seven_re;
        for (i = 0; i < NOISE_SAMPLES; i = i + 1) begin
            seven_power = seven_power + seven_re * seven_re + seven_im * seven_im;
            eight_power = eight_power + eight_re * eight_re + eight_im * eight_im;
            if (twin_re != seven_re || twin_im != seven_im)
                twin_differences = twin_differences + 1;
            if (eight_re == seven_re)
                seed_agreements = seed_agreements + 1;
            #250;
        end
        instances_on = 0;
        if (idd == 4.9)
            instances_on = instances_on + 1;
        if (seven_idd == 1.0)
            instances_on = instances_on + 1;
        if (twin_idd == 1.0)
            instances_on = instances_on + 1;
        if (eight_idd == 1.0)
            instances_on = instances_on + 1;

        $display("s21_2440_db = %.12g", 10.0 * $log10((cross_re * cross_re + cross_im * cross_im) / (power * power)));
        $display("s21_2440_deg = %.12g", $atan2(cross_im, cross_re) * 180.0 / PI);
        $display("noise_seed7_power = %.6g", seven_power / NOISE_SAMPLES);
        $display("noise_seed8_power = %.6g", eight_power / NOISE_SAMPLES);
        $display("noise_seed7_first = %.17g", first);
        $display("twin_differences = %0d", twin_differences);
        $display("seed_agreements = %0d", seed_agreements);
        $display("instances_on = %0d", instances_on);
        $finish(0);
    end

endmodule
