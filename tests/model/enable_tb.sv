// Off state and enable delay
`timescale 1ps/1fs

module enable_tb;

`include "checks.svh"

    localparam real GAIN = 5.0;
    localparam real OFF_RE = 0.02;
    localparam real OFF_IM = 0.01;
    localparam real POWERUP_NS = 100.0;
    localparam real RECOVER_NS = 100.0;
    localparam integer ON_LIMIT = 4000;

    // delay table, deliberately not monotonic
    localparam real OFF1_NS = 10.0;
    localparam real OFF2_NS = 30.0;
    localparam real OFF3_NS = 100.0;
    localparam real OFF4_NS = 300.0;
    localparam real OFF5_NS = 1000.0;
    localparam real DELAY1_NS = 50.0;
    localparam real DELAY2_NS = 80.0;
    localparam real DELAY3_NS = 60.0;
    localparam real DELAY4_NS = 120.0;
    localparam real DELAY5_NS = 200.0;

    logic en = 1'b0;
    logic recover_en = 1'b0;
    logic low_gain = 1'b0;
    real in_re = 0.01;
    real in_im = 0.004;
    real out_re, out_im, idd;
    real recover_re, recover_im, recover_idd;

    // every off interval starts from T = 0
    sugarmatch_rnm #(
        .GAIN_RE(GAIN),
        .OFF_RE(OFF_RE), .OFF_IM(OFF_IM),
        .POWERUP_DELAY_S(POWERUP_NS * 1.0e-9),
        .OFF1_S(OFF1_NS * 1.0e-9), .OFF2_S(OFF2_NS * 1.0e-9), .OFF3_S(OFF3_NS * 1.0e-9),
        .OFF4_S(OFF4_NS * 1.0e-9), .OFF5_S(OFF5_NS * 1.0e-9),
        .DELAY1_S(DELAY1_NS * 1.0e-9), .DELAY2_S(DELAY2_NS * 1.0e-9), .DELAY3_S(DELAY3_NS * 1.0e-9),
        .DELAY4_S(DELAY4_NS * 1.0e-9), .DELAY5_S(DELAY5_NS * 1.0e-9)
    ) dut (
        .en(en), .low_gain(low_gain), .in_re(in_re), .in_im(in_im), .out_re(out_re), .out_im(out_im), .idd_ma(idd));

    // T decays with RECOVER_S while EN is high
    sugarmatch_rnm #(
        .GAIN_RE(GAIN),
        .OFF_RE(OFF_RE), .OFF_IM(OFF_IM),
        .POWERUP_DELAY_S(POWERUP_NS * 1.0e-9),
        .OFF1_S(OFF1_NS * 1.0e-9), .OFF2_S(OFF2_NS * 1.0e-9), .OFF3_S(OFF3_NS * 1.0e-9),
        .OFF4_S(OFF4_NS * 1.0e-9), .OFF5_S(OFF5_NS * 1.0e-9),
        .DELAY1_S(DELAY1_NS * 1.0e-9), .DELAY2_S(DELAY2_NS * 1.0e-9), .DELAY3_S(DELAY3_NS * 1.0e-9),
        .DELAY4_S(DELAY4_NS * 1.0e-9), .DELAY5_S(DELAY5_NS * 1.0e-9),
        .RECOVER_S(RECOVER_NS * 1.0e-9)
    ) recover (
        .en(recover_en), .low_gain(low_gain), .in_re(in_re), .in_im(in_im),
        .out_re(recover_re), .out_im(recover_im), .idd_ma(recover_idd));

    // EN high from the start
    logic early_en = 1'b1;
    real early_re, early_im, early_idd;

    sugarmatch_rnm #(
        .GAIN_RE(GAIN),
        .POWERUP_DELAY_S(POWERUP_NS * 1.0e-9)
    ) early (
        .en(early_en), .low_gain(low_gain), .in_re(in_re), .in_im(in_im),
        .out_re(early_re), .out_im(early_im), .idd_ma(early_idd));

    task at(input real ns);
        if (ns * 1000.0 < $realtime)
            $fatal(1, "enable: %.3f ns lies in the past", ns);
        #(ns * 1000.0 - $realtime);
    endtask

    function bit is_off(input real actual_re, input real actual_im);
        is_off = near(actual_re, OFF_RE * in_re - OFF_IM * in_im, 1.0e-15)
                 && near(actual_im, OFF_RE * in_im + OFF_IM * in_re, 1.0e-15);
    endfunction

    task expect_off(input string name);
        check(name, is_off(out_re, out_im),
              $sformatf("at %.3f ns out %.6g%+.6gj V, H_off*x %.6g%+.6gj V", $realtime / 1000.0,
                        out_re, out_im, OFF_RE * in_re - OFF_IM * in_im, OFF_RE * in_im + OFF_IM * in_re));
    endtask

    task expect_on(input string name, input real scale);
        check(name, near(out_re, scale * in_re, 1.0e-15) && near(out_im, scale * in_im, 1.0e-15),
              $sformatf("at %.3f ns out %.6g%+.6gj V, expected %.6g%+.6gj V", $realtime / 1000.0,
                        out_re, out_im, scale * in_re, scale * in_im));
    endtask

    // The delay table, linear in ln(T) between the points
    function real table_ns(input real off_ns);
        if (off_ns >= OFF5_NS)
            table_ns = DELAY5_NS;
        else if (off_ns >= OFF4_NS)
            table_ns = DELAY4_NS + (DELAY5_NS - DELAY4_NS) * $ln(off_ns / OFF4_NS) / $ln(OFF5_NS / OFF4_NS);
        else if (off_ns >= OFF3_NS)
            table_ns = DELAY3_NS + (DELAY4_NS - DELAY3_NS) * $ln(off_ns / OFF3_NS) / $ln(OFF4_NS / OFF3_NS);
        else if (off_ns >= OFF2_NS)
            table_ns = DELAY2_NS + (DELAY3_NS - DELAY2_NS) * $ln(off_ns / OFF2_NS) / $ln(OFF3_NS / OFF2_NS);
        else if (off_ns >= OFF1_NS)
            table_ns = DELAY1_NS + (DELAY2_NS - DELAY1_NS) * $ln(off_ns / OFF1_NS) / $ln(OFF2_NS / OFF1_NS);
        else
            table_ns = DELAY1_NS * off_ns / OFF1_NS;
    endfunction

    // the first sample at or after the end of a delay
    function real first_sample_ns(input real from_ns, input real delay_ns);
        first_sample_ns = $ceil((from_ns + delay_ns) * 4.0 - 1.0e-6) / 4.0;
    endfunction

    // Time of the sample at which an output leaves H_off*x, read between
    // samples, bounded by ON_LIMIT samples
    task time_on(input bit recovering, output real on_ns);
        integer i;
        on_ns = -1.0;
        #(125.0 + 250.0 * $ceil(($realtime - 125.0) / 250.0) - $realtime);
        for (i = 0; i < ON_LIMIT && on_ns < 0.0; i = i + 1) begin
            if (recovering ? !is_off(recover_re, recover_im) : !is_off(out_re, out_im))
                on_ns = ($realtime - 125.0) / 1000.0;
            else
                #250;
        end
    endtask

    // EN low for off_ns, then high, with the delay timed on dut
    task off_interval(input string name, input real off_ns, input real delay_ns);
        real rise_ns, on_ns, expected_ns;
        #(20000.0);
        en = 1'b0;
        #(off_ns * 1000.0);
        en = 1'b1;
        rise_ns = $realtime / 1000.0;
        time_on(1'b0, on_ns);
        expected_ns = first_sample_ns(rise_ns, delay_ns);
        check(name, on_ns == expected_ns,
              $sformatf("after %.6g ns low on at %.3f ns, %.3f ns after the rise, expected %.3f ns (delay %.6g ns)",
                        off_ns, on_ns, on_ns - rise_ns, expected_ns, delay_ns));
    endtask

    // a train of EN-low pulses on one instance, timing the last rise
    task train(input string name, input bit recovering, input integer pulses, input real low_ns,
               input real high_ns, input real delay_ns);
        real rise_ns, on_ns, expected_ns;
        integer k;
        for (k = 0; k < pulses; k = k + 1) begin
            if (recovering)
                recover_en = 1'b0;
            else
                en = 1'b0;
            #(low_ns * 1000.0);
            if (recovering)
                recover_en = 1'b1;
            else
                en = 1'b1;
            if (k < pulses - 1)
                #(high_ns * 1000.0);
        end
        rise_ns = $realtime / 1000.0;
        time_on(recovering, on_ns);
        expected_ns = first_sample_ns(rise_ns, delay_ns);
        check(name, on_ns == expected_ns,
              $sformatf("after %0d pulses of %g ns low, %g ns high, on %.3f ns after the rise, expected %.3f ns (delay %.6g ns)",
                        pulses, low_ns, high_ns, on_ns - rise_ns, expected_ns - rise_ns, delay_ns));
    endtask

    // EN high from time zero counts as the first rise
    initial begin
        #99875;
        check("early_off", early_idd == 0.0 && !near(early_re, GAIN * in_re, 1.0e-15),
              $sformatf("out %.6g V at 99.875 ns with EN high from the start", early_re));
        #500;
        check("early_on", near(early_re, GAIN * in_re, 1.0e-15),
              $sformatf("out %.6g V at 100.375 ns with EN high from the start, expected %.6g V", early_re, GAIN * in_re));
    end

    initial begin
        real on_ns, q, off_ns, high_ns, rise_ns;
        $display("enable: power-up %g ns, table %g/%g %g/%g %g/%g %g/%g %g/%g ns, samples every 0.25 ns",
                 POWERUP_NS, OFF1_NS, DELAY1_NS, OFF2_NS, DELAY2_NS, OFF3_NS, DELAY3_NS,
                 OFF4_NS, DELAY4_NS, OFF5_NS, DELAY5_NS);

        // off, output follows the input without delay
        at(10.125);
        expect_off("off_at_start");
        in_re = -0.006;
        in_im = 0.012;
        at(10.375);
        expect_off("off_follows_input");

        // the first rise takes POWERUP_DELAY_S
        at(20.125);
        en = 1'b1;
        recover_en = 1'b1;
        time_on(1'b0, on_ns);
        check("powerup_delay", on_ns == 120.25,
              $sformatf("on at %.3f ns after EN rose at 20.125 ns, expected 120.250 ns", on_ns));
        expect_on("on_from_zero_state", 0.5 * GAIN);
        at(120.625);
        expect_on("on_gain", GAIN);

        // off at once on the falling edge, before the next sample
        at(300.125);
        en = 1'b0;
        at(300.126);
        expect_off("off_at_once");
        at(310.125);
        en = 1'b1;

        // the table at each point, between points, below and above
        at(600.125);
        off_interval("table_point_1", OFF1_NS, DELAY1_NS);
        off_interval("table_point_2", OFF2_NS, DELAY2_NS);
        off_interval("table_point_3", OFF3_NS, DELAY3_NS);
        off_interval("table_point_4", OFF4_NS, DELAY4_NS);
        off_interval("table_point_5", OFF5_NS, DELAY5_NS);
        off_interval("table_above_5", 2.0 * OFF5_NS, DELAY5_NS);
        off_interval("table_below_1", 0.5 * OFF1_NS, 0.5 * DELAY1_NS);
        off_interval("table_between_1_2", 17.320508, 0.5 * (DELAY1_NS + DELAY2_NS));
        off_interval("table_between_3_4", 173.20508, 0.5 * (DELAY3_NS + DELAY4_NS));
        off_interval("table_between_4_5", 547.72256, 0.5 * (DELAY4_NS + DELAY5_NS));

        // EN low for 75 ps, between two samples: off during the pulse and
        // for the table's delay after it
        #(20000.0);
        en = 1'b0;
        #(25.0);
        expect_off("off_in_short_low");
        #(50.0);
        en = 1'b1;
        rise_ns = $realtime / 1000.0;
        time_on(1'b0, on_ns);
        check("short_low", on_ns == first_sample_ns(rise_ns, DELAY1_NS * 0.075 / OFF1_NS),
              $sformatf("on at %.3f ns after 75 ps low ending at %.3f ns, expected %.3f ns", on_ns, rise_ns,
                        first_sample_ns(rise_ns, DELAY1_NS * 0.075 / OFF1_NS)));

        // Ten 20 ns pulses with RECOVER_S = 0: every pulse starts from T = 0
        #(1000000.0);
        train("train_no_recover", 1'b0, 10, 20.0, 180.0, table_ns(20.0));

        // Ten 20 ns pulses with RECOVER_S 100 ns and 100*ln(3) ns high. T at
        // the last rise is 20*(1 - q^10)/(1 - q) with q = exp(-high/RECOVER_S),
        // about 30 ns, not the 20 ns of one pulse.
        #(3000000.0);
        high_ns = RECOVER_NS * $ln(3.0);
        q = $exp(-high_ns / RECOVER_NS);
        off_ns = 20.0 * (1.0 - q ** 10) / (1.0 - q);
        $display("enable: RECOVER_S %g ns, T after ten pulses %.6f ns from the closed form", RECOVER_NS, off_ns);
        train("train_recover", 1'b1, 10, 20.0, high_ns, table_ns(off_ns));

        // After 3 us low and 150 ns high, T is 3000*exp(-1.5) + 10 ns for a
        // 10 ns pulse
        #(1000000.0);
        recover_en = 1'b0;
        #(3000000.0);
        recover_en = 1'b1;
        #(150000.0);
        off_ns = 3000.0 * $exp(-150.0 / RECOVER_NS) + 10.0;
        train("recover_after_long_off", 1'b1, 1, 10.0, 0.0, table_ns(off_ns));
        finish_checks("enable");
    end

endmodule
