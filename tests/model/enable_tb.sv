// Off state and enable delay
`timescale 1ps/1fs

module enable_tb;

`include "checks.svh"

    localparam real GAIN = 5.0;
    localparam real OFF_RE = 0.02;
    localparam real OFF_IM = 0.01;
    localparam real IDD_ON = 4.9;
    localparam real IDD_OFF = 0.001;
    localparam integer EDGES = 5;

    logic en = 1'b0;
    real in_re = 0.01;
    real in_im = 0.004;
    real out_re, out_im, idd;

    sugarmatch_rnm #(
        .GAIN_RE(GAIN),
        .OFF_RE(OFF_RE), .OFF_IM(OFF_IM),
        .ENABLE_DELAY_S(100.0e-9),
        .IDD_ON_MA(IDD_ON), .IDD_OFF_MA(IDD_OFF)
    ) dut (
        .en(en), .in_re(in_re), .in_im(in_im), .out_re(out_re), .out_im(out_im), .idd_ma(idd));

    // EN high from the start
    logic early_en = 1'b1;
    real early_re, early_im, early_idd;

    sugarmatch_rnm #(
        .GAIN_RE(GAIN),
        .ENABLE_DELAY_S(100.0e-9),
        .IDD_ON_MA(IDD_ON), .IDD_OFF_MA(IDD_OFF)
    ) early (
        .en(early_en), .in_re(in_re), .in_im(in_im), .out_re(early_re), .out_im(early_im), .idd_ma(early_idd));

    // changes of idd_ma after start-up
    real change_ps [0:15];
    real change_ma [0:15];
    integer changes = 0;

    always @(idd) begin
        if ($realtime > 1000.0 && changes < 16) begin
            change_ps[changes] = $realtime;
            change_ma[changes] = idd;
        end
        if ($realtime > 1000.0)
            changes = changes + 1;
    end

    task at(input real ns);
        #(ns * 1000.0 - $realtime);
    endtask

    task expect_off(input string name);
        check(name, idd == IDD_OFF && near(out_re, OFF_RE * in_re - OFF_IM * in_im, 1.0e-15)
                    && near(out_im, OFF_RE * in_im + OFF_IM * in_re, 1.0e-15),
              $sformatf("at %.3f ns idd %g mA, out %.6g%+.6gj V, H_off*x %.6g%+.6gj V", $realtime / 1000.0,
                        idd, out_re, out_im, OFF_RE * in_re - OFF_IM * in_im, OFF_RE * in_im + OFF_IM * in_re));
    endtask

    task expect_on(input string name, input real scale);
        check(name, idd == IDD_ON && near(out_re, scale * in_re, 1.0e-15) && near(out_im, scale * in_im, 1.0e-15),
              $sformatf("at %.3f ns idd %g mA, out %.6g%+.6gj V, expected %.6g%+.6gj V", $realtime / 1000.0,
                        idd, out_re, out_im, scale * in_re, scale * in_im));
    endtask

    initial begin
        real expected_ps [0:EDGES - 1];
        real expected_ma [0:EDGES - 1];
        integer k;
        $display("enable: t_en 100 ns, samples every 0.25 ns, EN moves 0.125 ns off the grid");

        // off, output follows the input without delay
        at(10.125);
        expect_off("off_at_start");
        in_re = -0.006;
        in_im = 0.012;
        at(10.375);
        expect_off("off_follows_input");

        // An EN pulse shorter than t_en, then the rise that counts. Timed
        // from the first rise the model would turn on at 120.25 ns, from the
        // fall at 170.25 ns.
        $display("enable: EN high at 20.125 ns, low at 70.125 ns, high at 120.125 ns");
        at(20.125);
        en = 1'b1;
        at(70.125);
        en = 1'b0;

        // the second instance, with EN high from the start
        at(99.875);
        check("early_off", early_idd == IDD_OFF,
              $sformatf("idd %g mA at 99.875 ns with EN high from the start", early_idd));
        at(100.375);
        check("early_on", early_idd == IDD_ON,
              $sformatf("idd %g mA at 100.375 ns with EN high from the start", early_idd));

        at(120.125);
        en = 1'b1;
        at(120.375);
        expect_off("off_after_rise");
        at(170.375);
        expect_off("off_after_fall_plus_delay");
        at(220.125);
        expect_off("off_before_delay_end");
        at(220.375);
        expect_on("on_from_zero_state", 0.0);
        at(220.625);
        expect_on("on_gain", GAIN);

        // off at once on the falling edge, before the next sample
        $display("enable: EN low at 300.125 ns, high at 310.125 ns");
        at(300.125);
        en = 1'b0;
        at(300.126);
        expect_off("off_at_once");
        at(310.125);
        en = 1'b1;
        at(410.125);
        expect_off("off_before_second_delay_end");
        at(410.375);
        expect_on("second_on_from_zero_state", 0.0);
        at(410.625);
        expect_on("second_on_gain", GAIN);

        // EN low for 75 ps, between two samples
        $display("enable: EN low from 500.125 ns to 500.2 ns");
        at(500.125);
        en = 1'b0;
        at(500.15);
        expect_off("off_in_short_low");
        at(500.2);
        en = 1'b1;
        at(550.125);
        expect_off("off_after_short_low");
        at(600.125);
        expect_off("off_before_third_delay_end");
        at(600.375);
        expect_on("third_on_from_zero_state", 0.0);
        at(600.625);
        expect_on("third_on_gain", GAIN);

        // every change of idd_ma, in time order
        expected_ps[0] = 220250.0;
        expected_ps[1] = 300125.0;
        expected_ps[2] = 410250.0;
        expected_ps[3] = 500125.0;
        expected_ps[4] = 600250.0;
        expected_ma[0] = IDD_ON;
        expected_ma[1] = IDD_OFF;
        expected_ma[2] = IDD_ON;
        expected_ma[3] = IDD_OFF;
        expected_ma[4] = IDD_ON;
        check("idd_change_count", changes == EDGES,
              $sformatf("%0d changes of idd_ma, expected %0d", changes, EDGES));
        for (k = 0; k < EDGES && k < changes; k = k + 1)
            check($sformatf("idd_change_%0d", k),
                  change_ps[k] == expected_ps[k] && change_ma[k] == expected_ma[k],
                  $sformatf("idd_ma to %g mA at %.3f ns, expected %g mA at %.3f ns",
                            change_ma[k], change_ps[k] / 1000.0, expected_ma[k], expected_ps[k] / 1000.0));
        finish_checks("enable");
    end

endmodule
