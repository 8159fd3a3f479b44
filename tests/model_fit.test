# Model fit tests

package require tcltest 2.5
namespace import ::tcltest::test

tcltest::configure -verbose {body pass error}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model fit.tcl]
source [file join $root model extract.tcl]
set cases [file join $here cases model_fit]

# Compare to a relative tolerance, return a mismatch note or nothing
proc mismatch {label actual expected {tolerance 1e-9}} {
    if {![string is double -strict $actual]
            || abs($actual - $expected) > $tolerance * abs($expected)} {
        return [list "$label: got $actual, expected $expected"]
    }
    return {}
}

# Check a fitted pole against its typed values
proc pole_mismatch {pole a_re a_im delta half_bw {tolerance 1e-6}} {
    concat [mismatch a_re [dict get $pole a_re] $a_re $tolerance] \
        [mismatch a_im [dict get $pole a_im] $a_im $tolerance] \
        [mismatch delta [dict get $pole delta] $delta $tolerance] \
        [mismatch half_bw [dict get $pole half_bw] $half_bw $tolerance]
}

# {freq s21} pairs from sp rows
proc s21_points {rows} {
    lmap row $rows {list [lindex $row 0] [lindex $row 2]}
}

# The pole
#
# sp_ascending.txt holds S21 = A / (1 + j (df - delta) / B) with
# A = 1.5 + 5.5j, delta = -12 MHz and B = 220 MHz, df from 2.44 GHz, at 2.40
# to 2.48 GHz in 10 MHz steps, written to 11 digits as wrdata writes them.
# At 2.45 GHz df - delta = 22 MHz, so S21 = (1.5 + 5.5j) / (1 + 0.1j)
# = (2.05 + 5.35j) / 1.01 = 2.0297 + 5.2970j, the sixth row.
# sp_descending.txt holds the same rows from 2.48 down to 2.40 GHz.

test pole-response-centre {the pole gives A at df = delta} -body {
    set pole {a_re 1.5 a_im 5.5 delta -12e6 half_bw 220e6}
    lassign [fit::pole_response $pole 2.428e9] re im
    concat [mismatch re $re 1.5] [mismatch im $im 5.5]
} -result {}

# At df = delta + B, H = A / (1 + j) = (1.5 + 5.5j)(1 - j) / 2 = 3.5 + 2j
test pole-response-edge {the pole gives A/(1+j) at df = delta + B} -body {
    set pole {a_re 1.5 a_im 5.5 delta -12e6 half_bw 220e6}
    lassign [fit::pole_response $pole 2.648e9] re im
    concat [mismatch re $re 3.5] [mismatch im $im 2.0]
} -result {}

test pole-row {the hand-worked row at 2.45 GHz is read} -body {
    lassign [fit::at_frequency [fit::read_sp [file join $cases sp_ascending.txt]] 2.45e9] freq s11 s21
    concat [mismatch re [lindex $s21 0] [expr {2.05 / 1.01}] 1e-9] \
        [mismatch im [lindex $s21 1] [expr {5.35 / 1.01}] 1e-9]
} -result {}

test pole-ascending {the pole fit recovers A, delta and B from rising frequencies} -body {
    set pole [fit::pole [s21_points [fit::read_sp [file join $cases sp_ascending.txt]]]]
    pole_mismatch $pole 1.5 5.5 -12e6 220e6
} -result {}

test pole-descending {the pole fit recovers A, delta and B from falling frequencies} -body {
    set pole [fit::pole [s21_points [fit::read_sp [file join $cases sp_descending.txt]]]]
    pole_mismatch $pole 1.5 5.5 -12e6 220e6
} -result {}

test pole-linear {the weighted linear step alone recovers an exact pole} -body {
    set scaled [fit::scaled_points [s21_points [fit::read_sp [file join $cases sp_ascending.txt]]]]
    lassign [fit::pole_linear $scaled] a_re a_im delta width
    set unit $fit::frequency_unit
    pole_mismatch [dict create a_re $a_re a_im $a_im delta [expr {$delta*$unit}] half_bw [expr {$width*$unit}]] \
        1.5 5.5 -12e6 220e6
} -result {}

# With S21 bent away from a single pole, the refined pole must lie at a
# least error: moving any parameter either way raises it, and it is below
# the error of the linear step.
test pole-refine-minimum {Gauss-Newton ends at a least squared error on H} -body {
    set points {}
    set k 0
    foreach point [s21_points [fit::read_sp [file join $cases sp_ascending.txt]]] {
        lassign $point freq h
        lassign $h re im
        lappend points [list $freq [list [expr {$re*(1.0 + 0.03*sin($k))}] [expr {$im + 0.05*cos(2*$k)}]]]
        incr k
    }
    set scaled [fit::scaled_points $points]
    set linear [fit::pole_linear $scaled]
    set refined [fit::pole_refine $scaled $linear]
    set cost [fit::pole_cost $scaled {*}$refined]
    set notes {}
    if {!($cost < [fit::pole_cost $scaled {*}$linear])} {
        lappend notes "refined error $cost is not below the linear step's"
    }
    foreach index {0 1 2 3} {
        foreach sign {-1 1} {
            set moved $refined
            lset moved $index [expr {[lindex $refined $index] * (1.0 + $sign*1e-4)}]
            if {[fit::pole_cost $scaled {*}$moved] < $cost} {
                lappend notes "moving parameter $index by $sign e-4 lowers the error"
            }
        }
    }
    set notes
} -result {}

test pole-order {the fit is the same for both orders and a shuffled one} -body {
    set points [s21_points [fit::read_sp [file join $cases sp_ascending.txt]]]
    set shuffled [lmap index {4 0 8 2 6 1 7 3 5} {lindex $points $index}]
    set ascending [fit::pole $points]
    list [expr {[fit::pole [lreverse $points]] eq $ascending}] \
        [expr {[fit::pole $shuffled] eq $ascending}]
} -result {1 1}

test pole-worst {an exact pole fits within 1e-6 dB} -body {
    set pole [fit::pole [s21_points [fit::read_sp [file join $cases sp_ascending.txt]]]]
    expr {[dict get $pole worst_db] < 1e-6}
} -result 1

test pole-few {two points are refused} -body {
    fit::pole {{2.40e9 {1 0}} {2.48e9 {0 1}}}
} -returnCodes error -result {the pole fit needs at least three points, got 2}

test pole-duplicate {two points at one frequency are refused} -body {
    fit::pole {{2.40e9 {1 0}} {2.44e9 {0 1}} {2.44e9 {0 1}}}
} -returnCodes error -result {the pole fit was given two points at one frequency}

# Compression
#
# |x|^2 = 100 Pin, so -30, -20 and -13.0103 dBm are 1e-4, 1e-3 and 5e-3 V^2.
# With gain = 10 (1 - 12.5 |x|^2) these read 9.9875, 9.875 and 9.375.

test cubic-typed {the cubic fit recovers a typed c3 and gain} -body {
    set levels {}
    foreach {pin x2} {-30 1e-4 -20 1e-3 -13.010299956639812 5e-3} {
        lappend levels [list $pin [expr {20.0*log10(10.0*(1.0 - 12.5*$x2))}]]
    }
    set cubic [fit::cubic $levels]
    concat [mismatch c3 [dict get $cubic c3] -12.5 1e-9] \
        [mismatch gain0 [dict get $cubic gain0] 10.0 1e-9]
} -result {}

test cubic-one {a single level is refused} -body {
    fit::cubic {{-30 20}}
} -returnCodes error -result {the cubic fit needs at least two levels below the 1 dB point, got 1}

# Gain falls by 0, 0.1, 0.5 and 1.5 dB, so 1 dB lies halfway from -12 to
# -10 dBm, at -11 dBm.
test compression-hand {P1dB by interpolation, levels in any order} -body {
    set result {}
    foreach levels {
        {{-30 15.0} {-20 14.9} {-12 14.5} {-10 13.5} {-5 10.0}}
        {{-10 13.5} {-30 15.0} {-5 10.0} {-12 14.5} {-20 14.9}}
    } {
        set compression [fit::compression $levels]
        lappend result {*}[mismatch p1db [dict get $compression p1db] -11.0] \
            [dict get $compression small] [dict get $compression below]
    }
    set result
} -result {15.0 {{-30 15.0} {-20 14.9} {-12 14.5}} 15.0 {{-30 15.0} {-20 14.9} {-12 14.5}}}

test compression-short {a sweep that never compresses by 1 dB is refused} -body {
    fit::compression {{-30 15.0} {-20 14.9} {-12 14.5}}
} -returnCodes error -result {the sweep never compressed by 1 dB (0.50 dB at -12.0 dBm)}

# Noise
#
# noise.txt holds inoise = sqrt(4 k T0 50 ohm), so F = 2 and NF = 3.0103 dB.

test noise-figure {the added noise of a 50 ohm source at T0 is 3.0103 dB} -body {
    lassign [fit::at_frequency [fit::read_noise [file join $cases noise.txt]] 2.44e9] freq inoise
    mismatch nf [fit::noise_figure_db [expr {$inoise*$inoise}]] [expr {10.0*log10(2.0)}] 1e-9
} -result {}

# Readers

test sp-missing {a missing sp file is refused} -body {
    fit::read_sp [file join $cases sp_missing.txt]
} -returnCodes error -match glob -result {sp file */sp_missing.txt is missing}

test sp-truncated {an sp file cut off in a row is refused} -body {
    fit::read_sp [file join $cases sp_truncated.txt]
} -returnCodes error -match glob -result {sp file */sp_truncated.txt: line 5 has 4 fields, expected 6}

test noise-missing {a missing noise file is refused} -body {
    fit::read_noise [file join $cases noise_missing.txt]
} -returnCodes error -match glob -result {noise file */noise_missing.txt is missing}

test noise-nan {a noise file with nan is refused} -body {
    fit::read_noise [file join $cases noise_nan.txt]
} -returnCodes error -match glob -result {noise file */noise_nan.txt: line 1: "nan" is not a number}

test noise-in-sp {a noise file read as sp is refused} -body {
    fit::read_sp [file join $cases noise.txt]
} -returnCodes error -match glob -result {sp file */noise.txt: line 1 has 4 fields, expected 6}

test frequency-absent {a frequency that the file lacks is refused} -body {
    fit::at_frequency [fit::read_noise [file join $cases noise.txt]] 2.4e9
} -returnCodes error -result {no point at 2400.0 MHz}

# Transient reading
#
# 0.1 + 0.3 cos(wt) + 0.4 sin(wt) on an uneven grid of about 200 points a
# cycle, read over ten whole cycles from the reference time.

test fundamental-uneven {cos and sin parts of a tone on an uneven grid} -body {
    set freq 2.44e9
    set w [expr {2.0*acos(-1.0)*$freq}]
    set reference 1e-6
    set step [expr {1.0 / ($freq*200)}]
    set times {}
    set values {}
    for {set k 0} {$k < 2400} {incr k} {
        set t [expr {$reference - 1e-10 + $k*$step + 0.3*$step*sin(0.7*$k)}]
        lappend times $t
        lappend values [expr {0.1 + 0.3*cos($w*($t - $reference)) + 0.4*sin($w*($t - $reference))}]
    }
    lassign [fit::fundamental $times $values $reference [expr {$reference + 10.0/$freq}] $freq $reference] c s
    concat [mismatch cos $c 0.3 1e-3] [mismatch sin $s 0.4 1e-3]
} -result {}

# A current that rises as 1 - exp(-t/tau) from the edge at 1 us enters its
# 2 % band tau ln 50 = 195.60 ns after it, for tau = 50 ns. One that falls
# from 1.5 times its final value as 1 + 0.5 exp(-t/tau) enters it at
# tau ln 25 = 160.94 ns.
proc exponential {start peak} {
    set times {}
    set values {}
    for {set k 0} {$k <= 3000} {incr k} {
        set t [expr {$k*1e-9}]
        lappend times $t
        if {$t < $start} {
            lappend values [expr {$peak < 1.0 ? 0.0 : 5e-3}]
        } else {
            lappend values [expr {5e-3*(1.0 + ($peak - 1.0)*exp(-($t - $start)/50e-9))}]
        }
    }
    list $times $values
}

test settling-rise {a rising current settles tau ln 50 after its edge} -body {
    lassign [exponential 1e-6 0.0] times values
    mismatch delay [fit::settling $times $values 1e-6 2.9e-6 5e-3 1e-4] [expr {50e-9*log(50.0)}] 2e-3
} -result {}

test settling-fall {an overshoot settles tau ln 25 after its edge} -body {
    lassign [exponential 1e-6 1.5] times values
    mismatch delay [fit::settling $times $values 1e-6 2.9e-6 5e-3 1e-4] [expr {50e-9*log(25.0)}] 2e-3
} -result {}

test settling-never {a current still outside its band is refused} -body {
    lassign [exponential 1e-6 0.0] times values
    fit::settling $times $values 1e-6 1.1e-6 5e-3 1e-4
} -returnCodes error -result {the current is still outside its band at the end of the window}

test mean-ramp {the mean of a ramp from 0 to 2 over its middle half is 1} -body {
    mismatch mean [fit::mean {0 1 2 3 4} {0 0.5 1 1.5 2} 1 3] 1.0
} -result {}

# Parameters

test parameter-text {the override list in the agreed form} -body {
    fit::parameter_text tt {
        GAIN_RE 1.5 GAIN_IM -5.5 CENTRE_HZ -12000000 HALF_BW_HZ 2.2e8
        OFF_RE 0.01 OFF_IM -0.02 NOISE_V2HZ 5.5e-19 C3 -12.5
        ENABLE_DELAY_S 3.3e-7 IDD_ON_MA 4.87 IDD_OFF_MA 1.5e-6 SEED 1
    }
} -result {// sugarmatch model parameters at tt
// generated by model/extract.tcl from the transistors at this corner
.TS(2.5e-10),
.GAIN_RE(1.5), .GAIN_IM(-5.5),
.CENTRE_HZ(-12000000.0), .HALF_BW_HZ(220000000.0),
.OFF_RE(0.01), .OFF_IM(-0.02),
.NOISE_V2HZ(5.4999999999999996e-19),
.C3(-12.5),
.ENABLE_DELAY_S(3.3000000000000002e-07),
.IDD_ON_MA(4.8700000000000001), .IDD_OFF_MA(1.5e-06),
.SEED(1)
}

test parameter-round-trip {every written value reads back exactly} -body {
    set values {1.3402646139206484 -0.1 3545607.7351453514 1.571143020451983e-06 5.4836584323747776e-19 -11.998265784376835}
    lmap value $values {expr {[fit::format_real $value] == $value}}
} -result {1 1 1 1 1 1}

test parameter-missing {a missing parameter is refused} -body {
    fit::parameter_text tt {GAIN_RE 1.5}
} -returnCodes error -result {parameter GAIN_IM has no value}

test parameter-nan {a parameter that is not finite is refused} -body {
    fit::format_real NaN
} -returnCodes error -result {parameter value NaN is not a finite number}

# ngspice logs
#
# sp_clean.log is the log of the bench's own sp deck at tt, where the coil
# is defined twice by design. sp_lna_core_redefined.log is the same deck with
# spice/lna_core.spice included after the cells, so that the schematic core
# is ignored with a warning. tran_timestep.log holds the lines that ngspice
# prints when a transient gives up.

proc read_case {name} {
    set chan [open [file join $::cases $name] r]
    set text [read $chan]
    close $chan
    return $text
}

test log-clean {a clean log with the coil defined twice passes} -body {
    extract::log_problems [read_case sp_clean.log]
} -result {}

test log-redefined {a log that redefines lna_core fails} -body {
    extract::log_problems [read_case sp_lna_core_redefined.log]
} -result {{Warning: redefinition of .subckt lna_core, ignored}}

test log-redefined-cells {redefined input_match and tank fail, coil does not} -body {
    extract::log_problems [join {
        {Warning: redefinition of .subckt coil, ignored}
        {Warning: redefinition of .subckt input_match, ignored}
        {Warning: redefinition of .subckt tank, ignored}
        {Warning: redefinition of .subckt tank_spare, ignored}
    } \n]
} -result {{Warning: redefinition of .subckt input_match, ignored} {Warning: redefinition of .subckt tank, ignored}}

test log-timestep {a transient that gives up fails} -body {
    extract::log_problems [read_case tran_timestep.log]
} -match glob -result {{doAnalyses: TRAN:  Timestep too small;*} {tran simulation(s) aborted}}

# Summary
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
tcltest::cleanupTests
if {$skipped > 0} {
    puts "$passed passed, $failed failed, $skipped skipped"
} else {
    puts "$passed passed, $failed failed"
}
exit [expr {$failed > 0 || $skipped > 0 || $passed == 0}]
