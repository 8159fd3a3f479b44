# Behavioural model tests

package require tcltest 2.5
namespace import ::tcltest::test

tcltest::configure -verbose {body pass error}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
set model [file normalize model/sugarmatch_rnm.sv]
set bench_dir [file normalize tests/model]
set example [file normalize tests/cases/model/example_params.svh]
set scratch [file normalize [file join build model_tests]]

file delete -force $scratch
file mkdir $scratch

# Run a command in a folder, echo its output as it comes, return {status output}
proc run_in {dir args} {
    set home [pwd]
    cd $dir
    set chan [open |[list {*}$args 2>@1] r]
    cd $home
    set output ""
    while {[gets $chan line] >= 0} {
        puts "    $line"
        append output $line \n
    }
    set status 0
    if {[catch {close $chan} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$args did not run: $message"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# Compile with every warning, in the run folder so that no other include is found
proc compile {dir vvp sources} {
    run_in $dir iverilog -g2012 -Wall -I $::bench_dir -I $dir -o $vvp {*}$sources
}

# Compare to an absolute tolerance, return a mismatch note or nothing
proc mismatch {label actual expected tolerance} {
    if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
        return [list "$label: got $actual, expected $expected within $tolerance"]
    }
    return {}
}

# Complex numbers as {re im}
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cdiv {a b} {
    lassign $b br bi
    set m [expr {$br * $br + $bi * $bi}]
    cmul $a [list [expr {$br / $m}] [expr {-$bi / $m}]]
}

proc csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc cexp {a} {
    lassign $a ar ai
    list [expr {exp($ar) * cos($ai)}] [expr {exp($ar) * sin($ai)}]
}

# H_d(df) = A*2*pi*B*(exp(p*TS) - 1)/p / (exp(j*2*pi*df*TS) - exp(p*TS))
proc discrete_response {params df} {
    set pi [expr {acos(-1)}]
    set ts [dict get $params TS]
    set b [dict get $params HALF_BW_HZ]
    set gain [list [dict get $params GAIN_RE] [dict get $params GAIN_IM]]
    set pole [list [expr {-2 * $pi * $b}] [expr {2 * $pi * [dict get $params CENTRE_HZ]}]]
    set decay [cexp [list [expr {[lindex $pole 0] * $ts}] [expr {[lindex $pole 1] * $ts}]]]
    set drive [cdiv [cmul $gain [list [expr {2 * $pi * $b * ([lindex $decay 0] - 1)}] \
        [expr {2 * $pi * $b * [lindex $decay 1]}]]] $pole]
    cdiv $drive [csub [cexp [list 0 [expr {2 * $pi * $df * $ts}]]] $decay]
}

proc db20 {h} {
    lassign $h re im
    expr {10 * log10($re * $re + $im * $im)}
}

proc degrees {h} {
    lassign $h re im
    expr {atan2($im, $re) * 180 / acos(-1)}
}

# Unit benches

set benches {
    noise    {noise of a known density at TS 0.25 ns and 1 ns}
    response {complex gain against the discrete response of the update}
    cubic    {compression at three levels, the clamp and its continuity}
    enable   {off state, enable delay from the right edge, fall at once}
}

foreach {bench about} $benches {
    test bench-$bench $about -body {
        set dir [file join $scratch $bench]
        file mkdir $dir
        puts "model: compiling $bench"
        lassign [compile $dir $bench.vvp [list $model [file join $bench_dir ${bench}_tb.sv]]] status text
        if {$status != 0 || $text ne ""} {
            return [list compile $status $text]
        }
        puts "model: running $bench"
        lassign [run_in $dir vvp -n $bench.vvp] status text
        set failed [regexp -all -inline -line {^check \S+: FAIL.*$} $text]
        set passed [regexp -all -line {^check \S+: pass} $text]
        list $status [expr {$passed > 0}] $failed
    } -result {0 1 {}}
}

# Measurement bench on the example set

test no-stray-params {no sugarmatch_params.svh where Icarus could pick it up} -body {
    list [file exists model/sugarmatch_params.svh] [file exists sugarmatch_params.svh]
} -result {0 0}

set tb_dir [file join $scratch tb]
file mkdir $tb_dir
file copy -force $example [file join $tb_dir sugarmatch_params.svh]
set params {}
set chan [open $example r]
foreach {-> name value} [regexp -all -inline {\.(\w+)\(([^)]*)\)} [read $chan]] {
    dict set params $name $value
}
close $chan

puts "model: compiling the measurement bench with tests/cases/model/example_params.svh"
set tb_compile [compile $tb_dir model_tb.vvp [list $model [file normalize model/sugarmatch_tb.sv]]]
set tb_status -1
set tb_text ""
set tb_seconds 0
if {$tb_compile eq {0 {}}} {
    puts "model: running the measurement bench"
    set start [clock milliseconds]
    lassign [run_in $tb_dir vvp -n model_tb.vvp] tb_status tb_text
    set tb_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "model: measurement bench took $tb_seconds s"
}

set figures {}
foreach line [split $tb_text \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        dict lappend figures $name $value
    }
}

proc figure {name} {
    lindex [dict get $::figures $name] 0
}

set figure_names {
    model_s21_2400_db model_s21_2400_deg model_s21_2440_db model_s21_2440_deg
    model_s21_2480_db model_s21_2480_deg model_s21_min_db model_p1db_dbm
    model_iip3_dbm model_nf_db model_delay_ns model_idd_on_ma model_idd_off_ma
}

test tb-compile {measurement bench compiles with no warning} -body {
    set tb_compile
} -result {0 {}}

test tb-run {measurement bench ends cleanly and reports no failure} -body {
    list $tb_status [regexp -all -inline -line {^(Error|ERROR|Fatal|FATAL).*$} $tb_text]
} -result {0 {}}

test tb-figures {every figure once, in order, and no other line with an equals sign} -body {
    set with_equals [regexp -all -inline -line {^.*=.*$} $tb_text]
    list [expr {[dict keys $figures] eq [list {*}$figure_names]}] \
        [expr {[llength [concat {*}[dict values $figures]]] == [llength $figure_names]}] \
        [expr {[llength $with_equals] == [llength $figure_names]}]
} -result {1 1 1}

test tb-s21 {S21 at 2.40, 2.44 and 2.48 GHz against the discrete response} -body {
    set notes {}
    foreach {freq df} {2400 -40e6 2440 0 2480 40e6} {
        set h [discrete_response $params $df]
        lappend notes {*}[mismatch "S21 at $freq MHz" [figure model_s21_${freq}_db] [db20 $h] 0.001] \
            {*}[mismatch "phase at $freq MHz" [figure model_s21_${freq}_deg] [degrees $h] 0.01]
    }
    set notes
} -result {}

test tb-s21-min {least S21 over nine tones against the discrete response} -body {
    set least {}
    foreach k {-4 -3 -2 -1 0 1 2 3 4} {
        set gain [db20 [discrete_response $params [expr {$k * 10e6}]]]
        if {$least eq {} || $gain < $least} {
            set least $gain
        }
    }
    mismatch model_s21_min_db [figure model_s21_min_db] $least 0.001
} -result {}

test tb-nf {NF against 10*log10(1 + Sv/(4*k*T0*50)) within 0.1 dB} -body {
    set source [expr {4 * 1.380649e-23 * 290 * 50}]
    set nf [expr {10 * log10(1 + [dict get $params NOISE_V2HZ] / $source)}]
    mismatch model_nf_db [figure model_nf_db] $nf 0.1
} -result {}

# P1dB where 1 + C3*|x|^2 = 10^(-1/20), IIP3 where |C3|*|x|^2 = 1, with
# Pin = |x|^2/100 in watts. The tones of the IIP3 run 20 dB below P1dB
# read about 0.013 dB low.
test tb-compression {P1dB and IIP3 against the cubic term} -body {
    set c3 [expr {abs([dict get $params C3])}]
    set p1db [expr {10 * log10(10 * (1 - pow(10, -0.05)) / $c3)}]
    set iip3 [expr {10 * log10(10 / $c3)}]
    concat [mismatch model_p1db_dbm [figure model_p1db_dbm] $p1db 0.01] \
        [mismatch model_iip3_dbm [figure model_iip3_dbm] $iip3 0.03]
} -result {}

test tb-compression-file {model_compression.txt holds the sweep} -body {
    set chan [open [file join $tb_dir model_compression.txt] r]
    set rows [lrange [split [string trim [read $chan]] \n] 1 end]
    close $chan
    set numeric 1
    foreach row $rows {
        if {[llength $row] != 2 || ![string is double -strict [lindex $row 0]]
                || ![string is double -strict [lindex $row 1]]} {
            set numeric 0
        }
    }
    concat [llength $rows] $numeric [lindex $rows 0 0] \
        [mismatch "gain at -40 dBm" [lindex $rows 0 1] [figure model_s21_2440_db] 0.01]
} -result {201 1 -40.0000}

# EN rises 0.125 ns before a sample, so the model turns on up to one TS late
test tb-enable {delay and supply currents} -body {
    set delay [expr {[dict get $params ENABLE_DELAY_S] * 1e9}]
    set ts [expr {[dict get $params TS] * 1e9}]
    concat [mismatch model_delay_ns [figure model_delay_ns] [expr {$delay + $ts / 2}] [expr {$ts / 2}]] \
        [mismatch model_idd_on_ma [figure model_idd_on_ma] [dict get $params IDD_ON_MA] 1e-9] \
        [mismatch model_idd_off_ma [figure model_idd_off_ma] [dict get $params IDD_OFF_MA] 1e-12]
} -result {}

# The committed tt set, placed as a user places it
test tt-params {model/sugarmatch_tt.svh compiles with no warning and its S21 is its own} -body {
    set tt_dir [file join $scratch tt]
    file mkdir $tt_dir
    set tt_file [file normalize model/sugarmatch_tt.svh]
    file copy -force $tt_file [file join $tt_dir sugarmatch_params.svh]
    set tt_params {}
    set chan [open $tt_file r]
    foreach {-> name value} [regexp -all -inline {\.(\w+)\(([^)]*)\)} [read $chan]] {
        dict set tt_params $name $value
    }
    close $chan

    puts "model: compiling the measurement bench with model/sugarmatch_tt.svh"
    set compiled [compile $tt_dir model_tb.vvp [list $model [file normalize model/sugarmatch_tb.sv]]]
    if {$compiled ne {0 {}}} {
        return "compile: $compiled"
    }
    lassign [run_in $tt_dir vvp -n model_tb.vvp] status text
    if {$status != 0 || ![regexp -line {^model_s21_2440_db = (\S+)$} $text -> gain]} {
        return "run failed with status $status"
    }
    mismatch "S21 at 2440 MHz" $gain [db20 [discrete_response $tt_params 0]] 0.001
} -result {}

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
