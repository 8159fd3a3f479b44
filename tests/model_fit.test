# Model fit tests

package require tcltest 2.5
namespace import ::tcltest::test

tcltest::configure -verbose {body pass error}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model fit.tcl]
source [file join $root model extract.tcl]
set cases [file join $here cases model_fit]

# Write generated inputs to a folder of this run's own
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_fit.[pid]]
file mkdir $scratch
tcltest::configure -tmpdir $scratch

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

test mean-ramp {the mean of a ramp from 0 to 2 over its middle half is 1} -body {
    mismatch mean [fit::mean {0 1 2 3 4} {0 0.5 1 1.5 2} 1 3] 1.0
} -result {}

# Parameters
#
# model_header.sv declares TS, GAIN_RE, C3, LOW_C3, TO_LOW_S and SEED in the
# model's form, and a localparam that is no parameter.

test model-parameters {the model's parameters in order, with types and defaults} -body {
    fit::model_parameters [file join $cases model_header.sv]
} -result {{TS real 2.5e-10} {GAIN_RE real 1.0} {C3 real 0.0} {LOW_C3 real 0.0} {TO_LOW_S real 0.0} {SEED integer 1}}

test model-parameters-expression {a default that is an expression is refused} -body {
    fit::model_parameters [file join $cases model_expression.sv]
} -returnCodes error -result {model parameter HALF_TS has a default that is not a number (TS)}

test model-parameters-none {a model without parameters is refused} -body {
    fit::model_parameters [file join $cases model_none.sv]
} -returnCodes error -match glob -result {model source */model_none.sv declares no parameters}

test model-parameters-missing {a missing model source is refused} -body {
    fit::model_parameters [file join $cases model_missing.sv]
} -returnCodes error -match glob -result {model source */model_missing.sv is missing}

test parameter-text {fitted terms as given, the others at their default with a note} -body {
    fit::parameter_text {{parameters at tt} {second line}} \
        [fit::model_parameters [file join $cases model_header.sv]] \
        {SEED 3 TS 2.5e-10 C3 -12.5 GAIN_RE 1.5}
} -result {// parameters at tt
// second line
.TS(2.5e-10),
.GAIN_RE(1.5),
.C3(-12.5),
.LOW_C3(0.0),  // not fitted by this bench, model default
.TO_LOW_S(0.0),  // not fitted by this bench, model default
.SEED(3)
}

test parameter-unknown {a value for no parameter of the model is refused} -body {
    fit::parameter_text {} [fit::model_parameters [file join $cases model_header.sv]] {ENABLE_DELAY_S 3e-7}
} -returnCodes error -result {ENABLE_DELAY_S is not a parameter of the model}

test parameter-integer {a fraction for an integer parameter is refused} -body {
    fit::parameter_text {} [fit::model_parameters [file join $cases model_header.sv]] {SEED 1.5}
} -returnCodes error -result {parameter value 1.5 is not an integer}

test parameter-round-trip {every written value reads back exactly} -body {
    set values {1.3402646139206484 -0.1 3545607.7351453514 1.571143020451983e-06 5.4836584323747776e-19 -11.998265784376835}
    lmap value $values {expr {[fit::format_real $value] == $value}}
} -result {1 1 1 1 1 1}

test parameter-nan {a parameter that is not finite is refused} -body {
    fit::format_real NaN
} -returnCodes error -result {parameter value NaN is not a finite number}

test parameter-read {a written list reads back with its fitted marks} -body {
    set text [fit::parameter_text {title} [fit::model_parameters [file join $cases model_header.sv]] \
        {SEED 1 TS 2.5e-10 C3 -12.5 GAIN_RE 1.5}]
    set path [tcltest::makeFile $text written_params.svh]
    fit::read_parameters $path
} -result {{TS 2.5e-10 1} {GAIN_RE 1.5 1} {C3 -12.5 1} {LOW_C3 0.0 0} {TO_LOW_S 0.0 0} {SEED 1 1}}

foreach {name file message} {
    no-comma params_no_comma.svh {*: every line but the last must end in a comma}
    last-comma params_last_comma.svh {*: every line but the last must end in a comma}
    garbled params_garbled.svh {*: line 2: "nan" is not a number}
    twice params_twice.svh {*: TS is set twice}
    two-per-line params_two_per_line.svh {*: line 1 is not of the form .NAME(value),}
    empty params_empty.svh {parameter file * sets no parameter}
    missing params_missing.svh {parameter file * is missing}
} {
    test parameter-read-$name "a parameter file ($file) that is not a list is refused" -body {
        fit::read_parameters [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

# params_model.svh fits GAIN_RE and C3, params_lowgain.svh LOW_C3 and
# params_switch.svh the two switching times. Their GAIN_RE differ, so the
# merge shows which list each term came from.
set model_list [file join $cases params_model.svh]
set lowgain_list [file join $cases params_lowgain.svh]
set switch_list [file join $cases params_switch.svh]

test merge {each bench's own terms from its list, the rest from the first} -body {
    fit::parameter_lines [fit::merge_parameters $model_list \
        $lowgain_list LOW_C3 $switch_list {TO_LOW_S TO_HIGH_S}]
} -result {.TS(2.5e-10), .GAIN_RE(1.98), .C3(-10.7), .LOW_C3(-9.4), .TO_LOW_S(5.5e-08), .TO_HIGH_S(4.5e-08), .SEED(1)}

test merge-swapped {lists in the wrong places are refused} -body {
    fit::merge_parameters $lowgain_list $model_list LOW_C3 $switch_list {TO_LOW_S TO_HIGH_S}
} -returnCodes error -match glob -result {C3 is not fitted in */params_lowgain.svh}

test merge-unfitted {a term taken from a list that does not fit it is refused} -body {
    fit::merge_parameters $model_list $switch_list LOW_C3 $lowgain_list {TO_LOW_S TO_HIGH_S}
} -returnCodes error -match glob -result {LOW_C3 is not fitted in */params_switch.svh}

test merge-names {lists of different parameters are refused} -body {
    fit::merge_parameters $model_list [file join $cases params_other_names.svh] LOW_C3
} -returnCodes error -match glob -result {*/params_model.svh and */params_other_names.svh do not list the same parameters}

test merge-unknown {a merged term that no list sets is refused} -body {
    fit::merge_parameters $model_list $lowgain_list {LOW_C3 LOW_GAIN_RE}
} -returnCodes error -result {no list sets LOW_GAIN_RE}

test merge-twice {a term taken from two lists is refused} -body {
    fit::merge_parameters $model_list $lowgain_list LOW_C3 $switch_list {LOW_C3 TO_LOW_S}
} -returnCodes error -result {LOW_C3 is taken from two lists}

test merge-pairs {a list without its names is refused} -body {
    fit::merge_parameters $model_list $lowgain_list
} -returnCodes error -result {merge_parameters takes a first list and PATH NAMES pairs}

test merge-command {the merge command prints the merged list} -body {
    exec tclsh [file join $root model extract.tcl] merge $model_list $lowgain_list $switch_list
} -result {.TS(2.5e-10),
.GAIN_RE(1.98),
.C3(-10.7),
.LOW_C3(-9.4),
.TO_LOW_S(5.5e-08),
.TO_HIGH_S(4.5e-08),
.SEED(1)}

test merge-command-swapped {the merge command fails on lists in the wrong order} -body {
    exec tclsh [file join $root model extract.tcl] merge $model_list $switch_list $lowgain_list
} -returnCodes error -match glob -result {model: LOW_C3 is not fitted in *}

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

# Largest magnitude
#
# The worst enable error and the largest window change are taken this way,
# so the largest must win whichever its place and sign.

test largest-orders {the largest magnitude wins in either order and sign} -body {
    list [fit::largest {0.2 -1.5 0.9}] [fit::largest {0.9 -1.5 0.2}] \
        [fit::largest {1.5 -0.2}] [fit::largest {-0.2 1.5}]
} -result {1.5 1.5 1.5 1.5}

test largest-empty {an empty list has no largest value} -body {
    fit::largest {}
} -returnCodes error -result {no values to take the largest of}

# Values printed in a log
#
# startup_run.log holds lines of the startup bench's log at tt: a meas result
# padded with blanks, echoed figures with an upper-case exponent, and vg_end,
# printed twice with two values but not asked for.

test log-values {figures and meas results are read by name} -body {
    fit::log_values [read_case startup_run.log] {i_ref settle_en1_pct settle_en2_ns off_ua} "the startup run"
} -result {i_ref 0.005051616 settle_en1_pct 6.18815e-5 settle_en2_ns 420.551 off_ua 0.00816611}

test log-values-missing {a figure that the log lacks is refused} -body {
    fit::log_values [read_case startup_run.log] {settle_en3_ns} "the startup run"
} -returnCodes error -result {the startup run printed no settle_en3_ns}

test log-values-nan {a figure printed as nan is refused} -body {
    fit::log_values [read_case startup_run_nan.log] {i_ref off_ua} "the startup run"
} -returnCodes error -result {the startup run printed off_ua = nan, not a finite number}

test log-values-twice {a figure printed twice with two values is refused} -body {
    fit::log_values [read_case startup_run_twice.log] {settle_en1_ns} "the startup run"
} -returnCodes error -result {the startup run printed settle_en1_ns more than once (360.474, 361.002)}

# Enable pattern
#
# The startup bench at its own times: EN rises at 10.5 us, is low for 3 us
# from 13.5 us, then for 5 ns, 20 ns, 100 ns and 1 us, each after 2 us on,
# and then ten 20 ns pulses 200 ns apart from 27.625 us end in the seventh
# enable at 29.445 us.
set startup_times {
    en1 10.5e-6 off1 13.5e-6 en2 16.5e-6 off3 18.5e-6 en3 18.505e-6
    off4 20.505e-6 en4 20.525e-6 off5 22.525e-6 en5 22.625e-6 off6 24.625e-6
    en6 25.625e-6 train 27.625e-6 pulse 20e-9 period 200e-9 pulses 10 en7 29.445e-6
}

test startup-edges {31 edges, seven of them judged, the last at the seventh enable} -body {
    set edges [fit::startup_edges $startup_times]
    set judged [lmap edge $edges {if {[lindex $edge 2]} {format %.6g [lindex $edge 0]} else continue}]
    list [llength $edges] [lrange $edges 0 4] $judged \
        [format "%.6g %d %d" {*}[lindex $edges end-1]] [format "%.6g %d %d" {*}[lindex $edges end]]
} -result {31 {{10.5e-6 1 1} {13.5e-6 0 0} {16.5e-6 1 1} {18.5e-6 0 0} {18.505e-6 1 1}} {1.05e-05 1.65e-05 1.8505e-05 2.0525e-05 2.2625e-05 2.5625e-05 2.9445e-05} {2.9425e-05 0 0} {2.9445e-05 1 1}}

test startup-edges-inconsistent {a train that does not end at the seventh enable is refused} -body {
    fit::startup_edges [dict replace $startup_times en7 29.5e-6]
} -returnCodes error -result {the last pulse of the train ends at 2.9445e-05 s, not at the seventh enable (2.95e-05 s)}

test startup-edges-missing {times without the train's period are refused} -body {
    fit::startup_edges [dict remove $startup_times period]
} -returnCodes error -result {the startup times lack period}

test pattern-round-trip {the written pattern reads back as the edges} -body {
    set edges [fit::startup_edges $startup_times]
    set path [tcltest::makeFile [fit::enable_pattern_text $edges] written_pattern.txt]
    set back [fit::read_enable_pattern $path]
    set worst 0.0
    foreach a $edges b $back {
        set worst [expr {max($worst, abs([lindex $a 0] - [lindex $b 0]))}]
    }
    list [expr {$worst < 1e-18}] [lmap edge $back {lrange $edge 1 2}] \
        [expr {[lmap edge $edges {lrange $edge 1 2}] eq [lmap edge $back {lrange $edge 1 2}]}]
} -match glob -result {1 * 1}

test pattern-read {a hand-written pattern is read} -body {
    lmap edge [fit::read_enable_pattern [file join $cases pattern_good.txt]] {
        format "%.3g %d %d" {*}$edge
    }
} -result {{1e-06 1 1} {2e-06 0 0} {2.1e-06 1 1} {3e-06 0 0} {3.02e-06 1 0}}

foreach {name file message} {
    falls-first pattern_falls_first.txt {*: edge 1 does not change EN}
    judged-fall pattern_judged_fall.txt {*: edge 2 is judged but falls}
    backwards pattern_backwards.txt {*: edge 3 does not come after the one before}
    level-two pattern_level_two.txt {*: row 2: 2.0 is not 0 or 1}
    short-row pattern_short_row.txt {*: line 2 has 2 fields, expected 3}
    none-judged pattern_none_judged.txt {*: no judged enable}
    first-unjudged pattern_first_unjudged.txt {*: the first enable is not judged}
    repeated-level pattern_repeated_level.txt {*: edge 2 does not change EN}
    missing pattern_missing.txt {enable pattern file * is missing}
} {
    test pattern-$name "a garbled pattern ($file) is refused" -body {
        fit::read_enable_pattern [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

# EN-low time
#
# pattern_good.txt rises at 1 us, falls at 2 us, rises at 2.1 us, falls at
# 3 us and rises at 3.02 us. With a recovery of 0.5 us, T is 1 us at the
# first rise, 1 us e^-2 + 100 ns = 235.335 ns at the second and
# 235.335 ns e^-1.8 + 20 ns = 58.901 ns at the third. With none, T is the
# EN-low time itself.

test equivalent-times {T at each rising edge with and without recovery} -body {
    set edges [fit::read_enable_pattern [file join $cases pattern_good.txt]]
    set notes {}
    foreach recover {0.5e-6 0.0} expected {{1e-6 235.3352832e-9 58.900661e-9} {1e-6 100e-9 20e-9}} {
        foreach rising [fit::equivalent_times $edges $recover] value $expected {
            lappend notes {*}[mismatch "T at [lindex $rising 0] s, recovery $recover" [lindex $rising 1] $value 1e-6]
        }
    }
    set notes
} -result {}

# The table, 270, 321, 385, 417 and 420 ns at 5 ns, 20 ns, 100 ns, 1 us and
# 3 us, gives 135 ns at 2.5 ns, (321 + 385)/2 = 353 ns at sqrt(20 ns 100 ns),
# and 420 ns above 3 us.
set offs {5e-9 20e-9 100e-9 1e-6 3e-6}
set table_ns {270 321 385 417 420}

test table-delay {D(T) below, between and above the points} -body {
    set delays [lmap value $table_ns {expr {$value*1e-9}}]
    set notes {}
    foreach t [list 2.5e-9 5e-9 [expr {sqrt(20e-9*100e-9)}] 1e-6 10e-6] expected {135 270 353 417 420} {
        lappend notes {*}[mismatch "D($t)" [expr {1e9*[fit::table_delay $offs $delays $t]}] $expected 1e-9]
    }
    set notes
} -result {}

# Enable fit
#
# With the seventh enable no slower than the fourth, the recovery is zero
# and the table is the delays of the third, fourth, fifth, sixth and second
# enables, in the order of their EN-low times. The delays are all different,
# so a table taken in the enables' order would show.

test enable-fit-no-recovery {a fast seventh enable gives no recovery and the bare table} -body {
    set edges [fit::startup_edges $startup_times]
    set fit [fit::enable_fit $edges [lmap ns {360 420 270 321 385 417 318} {expr {$ns*1e-9}}]]
    list [dict get $fit recover] [dict get $fit reached] \
        [lmap value [dict get $fit offs] {format %.4g $value}] \
        [lmap value [dict get $fit delays] {format %.6g [expr {1e9*$value}]}] \
        [lmap value [dict get $fit predicted] {format %.6g [expr {1e9*$value}]}]
} -result {0.0 1 {5e-09 2e-08 1e-07 1e-06 3e-06} {270 321 385 417 420} {360 420 270 321 385 417 321}}

# A model with a recovery of 75 ns and the table above gives each enable
# its delay; the fit must find both again from those delays. Before the
# seventh enable, T takes 20 ns from each pulse and keeps q = e^-2.4 of it
# over each 180 ns on, so T = 20 ns (1 - q^10)/(1 - q) = 21.9954 ns and
# D = 321 + 64 ln(1.09977)/ln(5) = 324.782 ns.
test enable-fit-recovery {the recovery and the table of a known model are found again} -body {
    set edges [fit::startup_edges $startup_times]
    set truth [dict create powerup 360e-9 offs $offs \
        delays [lmap value $table_ns {expr {$value*1e-9}}] recover 75e-9]
    set measured [fit::predicted_delays $edges $truth]
    set fit [fit::enable_fit $edges $measured]
    set notes [mismatch seventh [expr {1e9*[lindex $measured end]}] 324.7817 1e-5]
    lappend notes {*}[mismatch recover [dict get $fit recover] 75e-9 1e-6]
    foreach value [dict get $fit delays] expected $table_ns {
        lappend notes {*}[mismatch table [expr {1e9*$value}] $expected 1e-6]
    }
    foreach value [dict get $fit predicted] expected $measured {
        lappend notes {*}[mismatch predicted $value $expected 1e-6]
    }
    set notes
} -result {}

test enable-fit-count {six delays for seven enables are refused} -body {
    fit::enable_fit [fit::startup_edges $startup_times] {360e-9 420e-9 270e-9 321e-9 385e-9 417e-9}
} -returnCodes error -result {the enable fit needs seven measured delays, got 6}

test enable-fit-negative {a delay that is not positive is refused} -body {
    fit::enable_fit [fit::startup_edges $startup_times] {360e-9 420e-9 -270e-9 321e-9 385e-9 417e-9 330e-9}
} -returnCodes error -result {the enable fit was given a delay that is not positive (-270e-9)}

test enable-fit-judged {a pattern of two judged enables is refused} -body {
    fit::enable_fit [fit::read_enable_pattern [file join $cases pattern_good.txt]] {360e-9 420e-9}
} -returnCodes error -result {the enable fit needs seven judged enables, got 2}

# Supply current time constants
#
# The model's own rise: i0 = 0.01 mA until delay - tau L, then a first-order
# rise to 5 mA that enters its 2 % band at the delay of 360 ns. From that
# waveform's charge the fit must give tau again: 60 ns and 30 ns, and for
# 120 ns, which would start the rise before the edge, the model's own
# limit delay/L = 360 ns/ln(49.9) = 92.07 ns. A current at its final value
# from the edge on holds more charge than any such rise, so the fit holds
# tau at that limit and says so.
proc model_rise {i0 i_on delay tau} {
    set entry [expr {log(($i_on - $i0)/(0.02*$i_on))}]
    set start [expr {$delay - $tau*$entry}]
    if {$start < 0} {
        set start 0.0
        set tau [expr {$delay/$entry}]
    }
    set times {}
    set values {}
    for {set k 0} {$k <= 7200} {incr k} {
        set t [expr {$k*$delay/7200.0}]
        lappend times $t
        lappend values [expr {$t < $start ? $i0 : $i_on - ($i_on - $i0)*exp(-($t - $start)/$tau)}]
    }
    list $times $values
}

test rise-time-constant {the rise's time constant from its charge} -body {
    set notes {}
    foreach tau {60e-9 30e-9 120e-9} expected {60e-9 30e-9 92.072e-9} {
        lassign [model_rise 1e-5 5e-3 360e-9 $tau] times values
        set rise [fit::rise_time_constant [fit::charge $times $values 0 360e-9] 1e-5 5e-3 360e-9]
        lappend notes {*}[mismatch "tau $tau" [dict get $rise tau] $expected 1e-4] [dict get $rise clamped]
    }
    set notes
} -result {0 0 0}

test rise-time-constant-clamped {a current at its final value from the edge holds tau at delay/L} -body {
    set rise [fit::rise_time_constant [expr {5e-3*360e-9}] 1e-5 5e-3 360e-9]
    concat [mismatch tau [dict get $rise tau] 92.072e-9 1e-4] [dict get $rise clamped]
} -result {1}

test rise-time-constant-none {a current that does not rise is refused} -body {
    fit::rise_time_constant 1e-9 5e-3 4e-3 360e-9
} -returnCodes error -result {the supply current does not rise at the enable}

test rise-time-constant-empty {a charge below the current at the edge is refused} -body {
    fit::rise_time_constant 1e-12 1e-5 5e-3 360e-9
} -returnCodes error -result {the supply current holds no more charge over the enable delay than it had at the edge}

# A fall from 5 mA to 8 nA with a time constant of 4 ns, read over 3 us
test fall-time-constant {the fall's time constant from its charge above the off current} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 10000} {incr k} {
        lappend times [expr {$k*1e-11}]
    }
    for {set k 1} {$k <= 290} {incr k} {
        lappend times [expr {100e-9 + $k*10e-9}]
    }
    foreach t $times {
        lappend values [expr {8e-9 + (5e-3 - 8e-9)*exp(-$t/4e-9)}]
    }
    set charge [expr {[fit::charge $times $values 0 3e-6] - 8e-9*3e-6}]
    mismatch tau [fit::fall_time_constant $charge 5e-3 8e-9] 4e-9 1e-4
} -result {}

test fall-time-constant-none {a current that does not fall is refused} -body {
    fit::fall_time_constant 1e-12 8e-9 5e-3
} -returnCodes error -result {the supply current does not fall at the disable}

# Staircase
#
# A 1 GHz tone from 1 us in three levels, 64 rows a cycle: -30 dBm for 16
# cycles at 15 dB, -12 dBm for 36 cycles at 14.0 dB up to cycle 20 of the
# level and 14.1 dB after it, and -10 dBm for 20 cycles at 13.0 dB up to
# cycle 13 and 12.95 dB after it. x is half the EMF and x^2 = 0.1 P/mW. The
# gate sits 0.2 mV below VG in the first level. In each later one it keeps
# its last value for two cycles, so that no reading window meets a jump.
# In the second level it is then 0.5 mV below VG, and 0.7 mV below from
# cycle 29; in the last it runs from 0.2 to 0.4 mV above VG over its last
# six cycles. A
# sine joined by straight lines at 64 points a cycle reads 0.007 dB low, the
# same for the output and the EMF, so the power is held to 0.1 %.
set staircase_levels {{-30 16 0} {-12 36 1} {-10 20 1}}

proc staircase_data {late_second late_third} {
    set plan [fit::staircase_plan $::staircase_levels 1e-6 1e9 6]
    set shapes [list \
        [list 15.0 0 15.0] [list 14.0 20 $late_second] [list 13.0 13 $late_third]]
    set times {}
    set out {}
    set emf {}
    set offset {}
    set two_pi [expr {2.0*acos(-1.0)}]
    foreach level $plan shape $shapes {
        lassign $shape early change late
        set x [expr {sqrt(0.1*10.0**([dict get $level pin]/10.0))}]
        set cycles [expr {int(round(([dict get $level stop] - [dict get $level start])*1e9))}]
        for {set row 0} {$row < $cycles*64} {incr row} {
            set u [expr {$row/64.0}]
            set t [expr {[dict get $level start] + $u*1e-9}]
            set gain [expr {$u < $change ? $early : $late}]
            set phase [expr {sin($two_pi*$u)}]
            lappend times $t
            lappend emf [expr {2.0*$x*$phase}]
            lappend out [expr {10.0**($gain/20.0)*$x*$phase}]
            if {[dict get $level pin] == -30 || $u < 2} {
                lappend offset [lindex [concat -0.2e-3 $offset] end]
            } elseif {[dict get $level pin] == -12} {
                lappend offset [expr {$u < 29 ? -0.5e-3 : -0.7e-3}]
            } else {
                lappend offset [expr {$u < 14 ? 0.2e-3 : (0.2 + 0.2*($u - 14)/6.0)*1e-3}]
            }
        }
    }
    lappend times [expr {[lindex $times end] + 1e-9/64}]
    lappend out 0.0
    lappend emf 0.0
    lappend offset 0.4e-3
    list [dict create time $times out $out emf $emf offset $offset] $plan
}

test staircase-plan {levels follow one another and read their windows} -body {
    lmap level [fit::staircase_plan $staircase_levels 1e-6 1e9 6] {
        list [dict get $level pin] \
            [format %.4g [expr {([dict get $level start] - 1e-6)*1e9}]] \
            [lmap t [dict get $level read] {format %.4g [expr {($t - 1e-6)*1e9}]}] \
            [lmap t [dict get $level early] {format %.4g [expr {($t - 1e-6)*1e9}]}]
    }
} -result {{-30 0 {10 16} {}} {-12 16 {46 52} {22 28}} {-10 52 {66 72} {58 64}}}

test staircase-plan-short {a long level too short for two windows is refused} -body {
    fit::staircase_plan {{-12 17 1}} 1e-6 1e9 6
} -returnCodes error -result {a level of 17 cycles is too short for two windows}

test staircase-levels {power, gain, gate offset and window change of each level} -body {
    lassign [staircase_data 14.1 12.95] data plan
    set notes {}
    foreach level [fit::staircase_levels $data $plan 1e9 1e-6] \
            expected {{-30 15.0 -0.2 {}} {-12 14.1 -0.7 0.1} {-10 12.95 0.3 -0.05}} {
        lassign $expected pin gain gate change
        lappend notes {*}[mismatch pin [dict get $level pin] $pin 1e-3] \
            {*}[mismatch gain [dict get $level gain] $gain 1e-6] \
            {*}[mismatch gate [dict get $level gate_mv] $gate 1e-6]
        if {$change eq ""} {
            if {[dict get $level change_db] ne ""} {
                lappend notes "a short level has a change"
            }
        } else {
            lappend notes {*}[mismatch change [dict get $level change_db] $change 1e-4]
        }
    }
    set notes
} -result {}

test window-change-orders {the largest change wins in either level} -body {
    list [format %.4f [fit::window_change [fit::staircase_levels {*}[staircase_data 14.1 12.95] 1e9 1e-6]]] \
        [format %.4f [fit::window_change [fit::staircase_levels {*}[staircase_data 14.05 12.8] 1e9 1e-6]]]
} -result {0.1000 0.2000}

test window-change-none {a staircase of short levels alone is refused} -body {
    fit::window_change [list [dict create pin -30 gain 15 gate_mv 0 change_db {}]]
} -returnCodes error -result {the staircase has no level with two windows}

test staircase-read {a staircase file whose scales disagree is refused} -body {
    set path [tcltest::makeFile [join {
        { 1.0e-6  0.1  1.0e-6  0.2  1.0e-6  1e-4}
        { 1.1e-6  0.1  1.1e-6  0.2  1.2e-6  1e-4}
    } \n] bad_staircase.txt]
    fit::read_staircase $path
} -returnCodes error -match glob -result {staircase file *: row 2: scale columns disagree *}

test staircase-read-short {a staircase file without its gate column is refused} -body {
    set path [tcltest::makeFile " 1.0e-6  0.1  1.0e-6  0.2\n" short_staircase.txt]
    fit::read_staircase $path
} -returnCodes error -match glob -result {staircase file *: line 1 has 4 fields, expected 6}

# Gain step timing
#
# envelope.txt is written here in the func bench's form: a 1 GHz tone over
# 70 cycles, 8 rows a cycle, with LOWGAIN crossing VDD/2 at cycles 10.5 and
# 40.5. After the rise the output's cycles are 0.5, 0.3, 0.27 and 0.26, then
# 0.25; 0.27 is 0.67 dB above 0.25 and last out of the band, which it
# enters at cycle 14, 3.5 ns after the crossing. After the fall they are
# 0.5, 0.8, 0.9 and 1.08, then 1.0; 1.08 is last out, so 4.5 ns.
proc envelope_case {name} {
    set rows [list "time cycle rfout source lowgain vcas vdd"]
    set sine [list 0.0 [expr {sqrt(0.5)}] 1.0 [expr {sqrt(0.5)}] 0.0 [expr {-sqrt(0.5)}] -1.0 [expr {-sqrt(0.5)}]]
    set after_rise {0.5 0.3 0.27 0.26}
    set after_fall {0.5 0.8 0.9 1.08}
    for {set index 0} {$index <= 560} {incr index} {
        set u [expr {$index/8.0}]
        set cycle [expr {min(int($u), 69)}]
        if {$cycle <= 10 || $cycle > 44} {
            set amplitude 1.0
        } elseif {$cycle <= 14} {
            set amplitude [lindex $after_rise [expr {$cycle - 11}]]
        } elseif {$cycle <= 40} {
            set amplitude 0.25
        } else {
            set amplitude [lindex $after_fall [expr {$cycle - 41}]]
        }
        set step [expr {min(1.0, max(0.0, ($u - 10.5)/0.25 + 0.5)) - min(1.0, max(0.0, ($u - 40.5)/0.25 + 0.5))}]
        set phase [lindex $sine [expr {$index % 8}]]
        lappend rows [format "%.10e %.10e %.10e %.10e %.10e %.10e %.10e" \
            [expr {1e-6 + $u*1e-9}] $u [expr {$amplitude*$phase}] [expr {0.1*$phase}] \
            [expr {1.8*$step}] 1.2 1.8]
    }
    tcltest::makeFile [join $rows \n] $name
}

set gain_switch::quiet 1

test switching {the transistors' switching times from the envelope} -body {
    set result [extract::switching [envelope_case envelope.txt]]
    list [format %.4f [dict get $result switch_to_low_ns]] [format %.4f [dict get $result switch_to_high_ns]]
} -result {3.5000 4.5000}

test switching-missing {a missing envelope is refused} -body {
    extract::switching [file join $cases envelope_missing.txt]
} -returnCodes error -match glob -result {*envelope_missing.txt: no such file}

test switching-one-edge {an envelope without its falling edge is refused} -body {
    set path [envelope_case envelope_cut.txt]
    set chan [open $path r]
    set lines [lrange [split [read $chan] \n] 0 300]
    close $chan
    extract::switching [tcltest::makeFile [join $lines \n] envelope_cut.txt]
} -returnCodes error -match glob -result {*expected one rising and one falling LOWGAIN edge, found 1 rising and 0 falling}

# The model's own settling after a change of set: from a gain four times
# the new one, the departure of 3 decays as e^(-2 pi B t) into the 0.5 dB
# band, 1 - 10^(-0.025) = 0.05594, so t = ln(3/0.05594)/(2 pi 200 MHz)
# = 3.1689 ns. From a quarter of the new gain the departure is 0.75, so
# 2.0657 ns.
test switch-settling {the model's settling after a change of set, both ways} -body {
    list [format %.4f [expr {1e9*[fit::switch_settling {4.0 0.0} {1.0 0.0} 200e6]}]] \
        [format %.4f [expr {1e9*[fit::switch_settling {0.25 0.0} {1.0 0.0} 200e6]}]] \
        [fit::switch_settling {1.02 0.0} {1.0 0.0} 200e6]
} -result {3.1689 2.0657 0.0}

# Poles with A = 4 and A = 1 at delta = 0 and B = 200 MHz: TO_LOW_S is the
# transistors' 60 ns less 3.1689 ns, TO_HIGH_S their 40 ns less 2.0657 ns,
# and a switching time shorter than the model's settling gives zero.
test switch-delays {the model's set changes from the transistors' times} -body {
    set high {a_re 4.0 a_im 0.0 delta 0.0 half_bw 200e6}
    set low {a_re 1.0 a_im 0.0 delta 0.0 half_bw 200e6}
    set delays [fit::switch_delays 60e-9 40e-9 $high $low]
    set short [fit::switch_delays 1e-9 40e-9 $high $low]
    list [format %.4f [expr {1e9*[dict get $delays to_low]}]] \
        [format %.4f [expr {1e9*[dict get $delays to_high]}]] [dict get $short to_low]
} -result {56.8311 37.9343 0.0}

test switch-delays-negative {a negative switching time is refused} -body {
    fit::switch_delays -1e-9 40e-9 {a_re 4.0 a_im 0.0 delta 0.0 half_bw 200e6} \
        {a_re 1.0 a_im 0.0 delta 0.0 half_bw 200e6}
} -returnCodes error -result {a switching time of -1e-9 s is not a time}

# Bench decks
#
# deck_ok.spice is a bench in the project's form. The model benches run it
# without its title, its include of the cells and its .end.

test bench-body {a bench deck loses its title, include and end} -body {
    extract::bench_body [file join $cases deck_ok.spice]
} -result {
Vdd vdd 0 {vdd}
Xdut rfin rfout en lowgain vdd 0 sugarmatch
.control
set num_threads=1
tran 1n 10n
.endc}

foreach {name file message} {
    no-include deck_no_include.spice {* holds 0 includes of sugarmatch.spice, expected one}
    two-includes deck_two_includes.spice {* holds 2 includes of sugarmatch.spice, expected one}
    no-end deck_no_end.spice {* does not end in .end}
} {
    test bench-body-$name "a deck ($file) that cannot be wrapped is refused" -body {
        extract::bench_body [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

test startup-body {the startup deck prints its edge times inside its control section} -body {
    set body [extract::startup_body]
    set close [string last "\n.endc" $body]
    list [regexp {sugarmatch\.spice} $body] \
        [expr {[string first {echo "edge_en7 = $&t_en7"} $body] < $close}] \
        [expr {[string first {echo "edge_pulses = $&edge_pulses"} $body] > 0}] \
        [regexp {\n\.csparam edge_pulse=\{t_pulse\} edge_period=\{t_period\} edge_pulses=\{pulses\}\n$} $body]
} -result {0 1 1 1}

test staircase-body {the staircase starts from the operating point, its step capped by tran, with no guide} -body {
    set body [extract::staircase_body high staircase.txt]
    set period [expr {1.0 / $extract::centre}]
    set stop [dict get [lindex [extract::staircase_plan high] end] stop]
    regexp -line {^tran 5p (\S+) (\S+) (\S+)$} $body -> t_stop t_start t_max
    list [regexp -line {^Vdd vdd 0 \{vdd\}$} $body] [regexp -line {^Ven en_source 0 \{vdd\}$} $body] \
        [regexp {pwl|pulse|Vguide} $body] [regexp -line {^Vlg lowgain_source 0 0$} $body] \
        [expr {abs($t_stop - $stop) < 1e-15}] $t_start [expr {abs($t_max - $period/64) < 1e-16}] \
        [regexp -line {^\.options reltol=1e-4 vntol=10n$} $body] \
        [regexp -line {^echo "idd_op_ma = \$&idd_op_ma"$} $body] \
        [regexp -line {^Vlg lowgain_source 0 \{vdd\}$} [extract::staircase_body low staircase_lowgain.txt]]
} -result {1 1 0 1 1 0 1 1 1 1}

test staircase-idd {the supply current at the staircase's operating point, and its absence} -body {
    list [extract::staircase_idd "x\nidd_op_ma = 5.05162\ny"] \
        [catch {extract::staircase_idd "idd_op_ma = nan"}] [catch {extract::staircase_idd "idd_op_ma = -1"}] \
        [catch {extract::staircase_idd "no current here"} message] $message
} -result {5.05162 1 1 1 {the staircase printed no supply current at its operating point}}

# Two folders that hold the same circuit under other paths, as a planted
# fault's copy of the project does
proc kept_case {name top_text {comment ""}} {
    set dir [file join $::scratch kept $name]
    file mkdir [file join $dir spice]
    foreach {file text} [list spice/part.spice "R1 a b 1k\n" spice/top.spice $top_text] {
        set chan [open [file join $dir $file] w]
        puts -nonewline $chan $text
        close $chan
    }
    set deck [file join $dir run.spice]
    set chan [open $deck w]
    puts $chan "* run in $dir$comment"
    puts $chan ".include \"[file join $dir spice top.spice]\""
    puts $chan ".include \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_fet.spice\""
    puts $chan "V1 a 0 1\n.op\n.end"
    close $chan
    return $deck
}

test run-key {a kept run's key follows what the deck reads, not where it lies or its comments} -setup {
    set saved_pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
    set env(PDK_ROOT) [file join $scratch kit]
} -body {
    set top ".include part.spice\nX1 a 0 part\n"
    set one [extract::run_key [kept_case one $top]]
    set two [extract::run_key [kept_case two $top " with another comment"]]
    set three [extract::run_key [kept_case three ".include part.spice\nX1 a 0 part m=2\n"]]
    set dir [file join $scratch kept four]
    kept_case four $top
    set chan [open [file join $dir spice part.spice] w]
    puts $chan "R1 a b 2k"
    close $chan
    set four [extract::run_key [file join $dir run.spice]]
    set missing [kept_case five ".include nothing.spice\n"]
    list [string length $one] [expr {$one eq $two}] [expr {$one ne $three}] [expr {$one ne $four}] \
        [catch {extract::run_key $missing} message] [string match "*nothing.spice, which is missing" $message]
} -cleanup {
    if {$saved_pdk eq ""} {unset env(PDK_ROOT)} else {set env(PDK_ROOT) $saved_pdk}
    file delete -force [file join $scratch kept]
} -result {64 1 1 1 1 1}

test kept-runs {a finished run is kept and read back; a kept run without its mark is not} -setup {
    set saved $extract::kept_runs
    set extract::kept_runs [file join $scratch kept_runs]
    set extract::directory [file join $scratch run_folder]
    file mkdir $extract::directory
} -body {
    foreach {file text} {deck.log "log of deck\n" deck.txt "1 2\n"} {
        set chan [open [file join $extract::directory $file] w]
        puts -nonewline $chan $text
        close $chan
    }
    extract::keep abc deck deck.txt
    file delete [file join $extract::directory deck.log] [file join $extract::directory deck.txt]
    set back [extract::take_kept abc deck deck.txt]
    set text [extract::read_file [file join $extract::directory deck.txt]]
    file delete [file join $extract::kept_runs abc done]
    list $back $text [extract::take_kept abc deck deck.txt] [extract::take_kept other deck deck.txt]
} -cleanup {
    set extract::kept_runs $saved
    unset extract::directory
    file delete -force [file join $scratch kept_runs] [file join $scratch run_folder]
} -result {1 {1 2
} 0 0}

# Summary
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
tcltest::cleanupTests
file delete -force $scratch
if {$skipped > 0} {
    puts "$passed passed, $failed failed, $skipped skipped"
} else {
    puts "$passed passed, $failed failed"
}
exit [expr {$failed > 0 || $skipped > 0 || $passed == 0}]
