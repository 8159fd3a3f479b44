// Supply current around the enables
`timescale 1ps/1fs

module supply_tb;

`include "checks.svh"

    localparam real IDD_ON = 4.9;
    localparam real IDD_OFF = 0.001;
    localparam real RISE_NS = 50.0;
    localparam real FALL_NS = 10.0;
    localparam real POWERUP_NS = 400.0;
    localparam real QUICK_POWERUP_NS = 100.0;
    localparam real BAND = 0.02 * IDD_ON;

    logic en = 1'b0;
    logic low_gain = 1'b0;
    real silence = 0.0;
    real out_re, out_im, idd;
    real quick_re, quick_im, quick_idd;

    sugarmatch_rnm #(
        .POWERUP_DELAY_S(POWERUP_NS * 1.0e-9),
        .OFF1_S(5.0e-9), .OFF2_S(20.0e-9), .OFF3_S(100.0e-9), .OFF4_S(1.0e-6), .OFF5_S(3.0e-6),
        .DELAY1_S(300.0e-9), .DELAY2_S(250.0e-9), .DELAY3_S(270.0e-9), .DELAY4_S(420.0e-9), .DELAY5_S(400.0e-9),
        .IDD_ON_MA(IDD_ON), .IDD_OFF_MA(IDD_OFF),
        .IDD_RISE_S(RISE_NS * 1.0e-9), .IDD_FALL_S(FALL_NS * 1.0e-9)
    ) dut (
        .en(en), .low_gain(low_gain), .in_re(silence), .in_im(silence),
        .out_re(out_re), .out_im(out_im), .idd_ma(idd));

    // a power-up delay shorter than IDD_RISE_S*L
    sugarmatch_rnm #(
        .POWERUP_DELAY_S(QUICK_POWERUP_NS * 1.0e-9),
        .IDD_ON_MA(IDD_ON), .IDD_OFF_MA(IDD_OFF),
        .IDD_RISE_S(RISE_NS * 1.0e-9), .IDD_FALL_S(FALL_NS * 1.0e-9)
    ) quick (
        .en(en), .low_gain(low_gain), .in_re(silence), .in_im(silence),
        .out_re(quick_re), .out_im(quick_im), .idd_ma(quick_idd));

    task at(input real ns);
        if (ns * 1000.0 < $realtime)
            $fatal(1, "supply: %.3f ns lies in the past", ns);
        #(ns * 1000.0 - $realtime);
    endtask

    function real absolute(input real value);
        absolute = (value < 0.0) ? -value : value;
    endfunction

    function bit in_band(input real value);
        in_band = absolute(value - IDD_ON) <= BAND;
    endfunction

    // idd_ma at the samples on either side of the end of a delay
    task expect_entry(input string name, input real ready_ns, input bit quick_side);
        real previous, entered, sample_ns;
        sample_ns = $ceil(ready_ns * 4.0) / 4.0;
        at(sample_ns - 0.125);
        previous = quick_side ? quick_idd : idd;
        at(sample_ns + 0.125);
        entered = quick_side ? quick_idd : idd;
        check(name, !in_band(previous) && in_band(entered),
              $sformatf("idd_ma %.6f mA at %.3f ns and %.6f mA at %.3f ns, band %.3f to %.3f mA from %.3f ns",
                        previous, sample_ns - 0.25, entered, sample_ns, IDD_ON - BAND, IDD_ON + BAND, ready_ns));
    endtask

    task expect_value(input string name, input real actual, input real expected, input string about);
        check(name, near(actual, expected, 1.0e-9 * IDD_ON),
              $sformatf("idd_ma %.9f mA at %.3f ns, %s %.9f mA", actual, $realtime / 1000.0 - 0.125, about, expected));
    endtask

    initial begin
        real rise_ns, fall_ns, start_ns, expected;
        $display("supply: on %g mA, off %g mA, rise %g ns, fall %g ns, band %g mA", IDD_ON, IDD_OFF, RISE_NS, FALL_NS, BAND);

        at(10.125);
        expect_value("off_before_enable", idd, IDD_OFF, "IDD_OFF_MA");

        // Power-up. The rise starts RISE_NS*ln((IDD_ON - IDD_OFF)/BAND)
        // before the delay ends, and one time constant before the entry the
        // distance from IDD_ON is BAND*e.
        rise_ns = 20.125;
        at(rise_ns);
        en = 1'b1;
        start_ns = rise_ns + POWERUP_NS - RISE_NS * $ln((IDD_ON - IDD_OFF) / BAND);
        $display("supply: EN rises at %.3f ns, idd_ma rises from %.3f ns", rise_ns, start_ns);
        at(20.375);
        check("clamped_rises_at_edge", quick_idd > IDD_OFF,
              $sformatf("idd_ma %.9f mA at 20.25 ns with a power-up delay of %g ns", quick_idd, QUICK_POWERUP_NS));
        expect_entry("clamped_enters_band_at_delay", rise_ns + QUICK_POWERUP_NS, 1'b1);
        at(200.125);
        expect_value("hold_before_rise", idd, IDD_OFF, "IDD_OFF_MA");
        at(370.125);
        expect_value("rise_tau", idd, IDD_ON - BAND * $exp((rise_ns + POWERUP_NS - 370.0) / RISE_NS),
                     "IDD_ON_MA - band*exp((t_ready - t)/IDD_RISE_S)");
        expect_entry("enters_band_at_delay", rise_ns + POWERUP_NS, 1'b0);
        at(600.125);
        check("stays_in_band", in_band(idd), $sformatf("idd_ma %.6f mA at 600 ns", idd));

        // fall after a long on interval
        fall_ns = 2000.125;
        at(fall_ns);
        en = 1'b0;
        at(2010.125);
        expect_value("fall_tau", idd, IDD_OFF + (IDD_ON - IDD_OFF) * $exp(-(2010.0 - fall_ns) / FALL_NS),
                     "IDD_OFF_MA + (IDD_ON_MA - IDD_OFF_MA)*exp(-(t - t_fall)/IDD_FALL_S)");
        at(5000.125);
        expect_value("off_after_on", idd, IDD_OFF, "IDD_OFF_MA");

        // Re-enable after a 5 ns pulse, with the delay 300 ns of the table's
        // first point. idd_ma keeps falling until the rise starts and still
        // enters its band when the delay ends.
        at(6000.125);
        en = 1'b1;
        at(8000.125);
        fall_ns = 8000.125;
        en = 1'b0;
        at(8005.125);
        rise_ns = 8005.125;
        en = 1'b1;
        at(8105.125);
        expect_value("keeps_falling", idd, IDD_OFF + (IDD_ON - IDD_OFF) * $exp(-(8105.0 - fall_ns) / FALL_NS),
                     "the fall from the last EN fall");
        expect_entry("short_low_enters_band_at_delay", rise_ns + 300.0, 1'b0);
        at(8600.125);
        check("short_low_stays_in_band", in_band(idd), $sformatf("idd_ma %.6f mA at 8600 ns", idd));
        finish_checks("supply");
    end

endmodule
