# Gain-step timing tests

package require tcltest 2.5
namespace import ::tcltest::test

tcltest::configure -verbose {body pass error}

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] tcl gain_switch.tcl]
set cases [file join $here cases gain_switch]
source $script
set gain_switch::quiet 1

# Synthetic waveforms in tests/cases/gain_switch, 8 rows a cycle
#
# Every file there is written by make_cases.tcl in the same folder. The
# wrdata format leaves no room for a comment line, so the files themselves
# cannot say so. Rerun the script with tclsh after changing the construction
# below.
#
# The tone is 1 GHz from 1 us, over 70 cycles. In cycle k rfout is
# A(k) sin(2 pi u), with u the cycle column, so it is continuous at every
# whole turn and the fundamental of cycle k is exactly A(k). The source is
# 0.1 sin(2 pi u) throughout. LOWGAIN ramps over a quarter cycle centred on
# u = 10.5 and u = 40.5, so it crosses VDD/2 (0.9 V) at 1010.5 ns and
# 1040.5 ns and starts each edge, a tenth of VDD away, at u = 10.4 and 40.4.
#
# to_low_first.txt, LOWGAIN rising first
#   cycles 0 to 10: 1.0
#   cycles 11 to 15: 0.6 0.4 0.26 0.27 0.255, then 0.25
#     0.27 is 0.67 dB over 0.25 and last out of the band, so the envelope
#     enters it at u = 15, 4.5 ns after the crossing
#   cycles 41 to 46: 0.5 0.8 1.1 0.97 1.07 1.03, then 1.0
#     1.07 is 0.59 dB over 1.0 and last out, so 46 - 40.5 = 5.5 ns
#   VCAS is 1.2 V, 1.207 V at u = 20 and 1.197 V at u = 50, so 7 mV
#   low gain is 20 log10(2 * 0.25 / 0.1) = 20 log10(5) dB
#   the tone steps from 0.25 back to 1.0, so 20 log10(4) dB
#
# to_high_first.txt, LOWGAIN falling first, its columns in another order
# and with an extra column vg
#   cycles 0 to 10: 0.25
#   cycles 11 to 16: 0.5 0.8 1.1 0.97 1.07 1.03, then 1.0, so 5.5 ns
#   cycles 41 to 46: 0.6 0.4 0.3 0.26 0.27 0.27, then 0.25, so 6.5 ns
#   VCAS is 1.202 V at u = 20 and 1.191 V at u = 55, so 9 mV
#   the low-gain hold ends at 0.25 and the high-gain one at 1.0, so the
#   same gain and tone step as above
#
# In both, VCAS carries 1 mV of ripple over cycle 9, which its mean over
# that cycle, the reference of the first edge, cancels.
# repeated_time.txt is to_low_first.txt with one row written twice, as
# wrdata prints two steps that lie closer than its digits, and gives the
# same figures.
set known {
    to_low_first.txt  {lowgain_gain_db 13.979400086720377 switch_to_low_ns 4.5 switch_to_high_ns 5.5
                       gain_switch_ns 5.5 tone_step_db 12.041199826559248 vcas_step_mv 7}
    to_high_first.txt {lowgain_gain_db 13.979400086720377 switch_to_low_ns 6.5 switch_to_high_ns 5.5
                       gain_switch_ns 6.5 tone_step_db 12.041199826559248 vcas_step_mv 9}
    repeated_time.txt {lowgain_gain_db 13.979400086720377 switch_to_low_ns 4.5 switch_to_high_ns 5.5
                       gain_switch_ns 5.5 tone_step_db 12.041199826559248 vcas_step_mv 7}
}

# Compare to a tolerance, return a mismatch note or nothing
proc mismatch {label actual expected {tolerance 1e-9}} {
    if {![string is double -strict $actual]
            || abs($actual - $expected) > $tolerance * max(1.0, abs($expected))} {
        return [list "$label: got $actual, expected $expected"]
    }
    return {}
}

# Run the command line, return {status stdout stderr}
proc run_cli {args} {
    set out_chan [file tempfile out_path]
    set err_chan [file tempfile err_path]
    close $out_chan
    close $err_chan

    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args >$out_path 2>$err_path} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            file delete $out_path $err_path
            error "command line did not run: $message"
        }
        set status [lindex $code 2]
    }

    set result [list $status]
    foreach path [list $out_path $err_path] {
        set chan [open $path r]
        lappend result [read $chan]
        close $chan
        file delete $path
    }
    return $result
}

# Parse "name = value" lines into a dict, in order
proc parse_figures {text} {
    set figures {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unexpected output line: $line"
        }
        dict set figures $name $value
    }
    return $figures
}

# Build columns of a steady tone in memory, n rows a cycle from u = first
proc tone {n first count amplitude} {
    set two_pi [expr {2 * acos(-1)}]
    set data [dict create time {} cycle {} rfout {} source {} vcas {}]
    for {set index 0} {$index <= $count * $n} {incr index} {
        set u [expr {$first + double($index) / $n}]
        dict lappend data time [expr {1e-6 + $u * 1e-9}]
        dict lappend data cycle $u
        dict lappend data rfout [expr {$amplitude * sin($two_pi * $u + 0.3)}]
        dict lappend data source [expr {0.1 * sin($two_pi * $u + 0.3)}]
        dict lappend data vcas 1.2
    }
    return $data
}

# Whole cycles

test cycles-aligned {rows on whole turns give each cycle its amplitude exactly} -body {
    set cycles [gain_switch::cycles [tone 8 0 5 0.5]]
    set notes [llength $cycles]
    foreach cycle $cycles expected_start {0 1 2 3 4} {
        lassign $cycle start end out source vcas
        lappend notes {*}[mismatch start $start [expr {1e-6 + $expected_start * 1e-9}] 1e-12] \
            {*}[mismatch end $end [expr {1e-6 + ($expected_start + 1) * 1e-9}] 1e-12] \
            {*}[mismatch out $out 0.5] {*}[mismatch source $source 0.1] {*}[mismatch vcas $vcas 1.2]
    }
    set notes
} -result {5}

# Rows a third of a step off the whole turns leave partial cycles at both
# ends, which are dropped, and split each step that holds a whole turn.
test cycles-offset {rows off the whole turns give whole cycles 1 to 4 within 0.1 %} -body {
    set cycles [gain_switch::cycles [tone 64 [expr {1.0 / 192}] 5 0.5]]
    set notes [llength $cycles]
    foreach cycle $cycles expected_start {1 2 3 4} {
        lassign $cycle start end out
        lappend notes {*}[mismatch start $start [expr {1e-6 + $expected_start * 1e-9}] 1e-12] \
            {*}[mismatch out $out 0.5 1e-3]
    }
    set notes
} -result {4}

# Edges

test edges-to-low-first {rising then falling, start at a tenth of VDD, crossing at VDD/2} -body {
    set data [gain_switch::read_columns [file join $cases to_low_first.txt]]
    set notes {}
    foreach edge [gain_switch::edges $data] expected {{rising 10.4 10.5} {falling 40.4 40.5}} {
        lassign $edge direction start crossing
        lassign $expected expected_direction expected_start expected_crossing
        lappend notes $direction \
            {*}[mismatch start $start [expr {1e-6 + $expected_start * 1e-9}] 1e-12] \
            {*}[mismatch crossing $crossing [expr {1e-6 + $expected_crossing * 1e-9}] 1e-12]
    }
    set notes
} -result {rising falling}

test edges-to-high-first {falling then rising} -body {
    set data [gain_switch::read_columns [file join $cases to_high_first.txt]]
    lmap edge [gain_switch::edges $data] {lindex $edge 0}
} -result {falling rising}

test edges-before-first-row {an edge under way at the first row is an error} -body {
    set data [dict create time {0 1e-9 2e-9} lowgain {0.5 1.2 1.8} vdd {1.8 1.8 1.8}]
    gain_switch::edges $data
} -returnCodes error -result {the rising edge at 0.571 ns starts before the first row}

# Known answers

foreach {name expected} $known {
    test analyse-$name "known switching times, gain, tone step and VCAS step from $name" -body {
        set figures [gain_switch::analyse [file join $cases $name]]
        set notes [dict keys $figures]
        dict for {figure value} $expected {
            lappend notes {*}[mismatch $figure [dict get $figures $figure] $value]
        }
        set notes
    } -result {lowgain_gain_db switch_to_low_ns switch_to_high_ns gain_switch_ns tone_step_db vcas_step_mv}

    test cli-$name "command line prints the known figures of $name" -body {
        lassign [run_cli [file join $cases $name]] status stdout stderr
        set figures [parse_figures $stdout]
        set notes [list $status [dict keys $figures]]
        dict for {figure value} $expected {
            lappend notes {*}[mismatch $figure [dict get $figures $figure] $value]
        }
        set notes
    } -result {0 {lowgain_gain_db switch_to_low_ns switch_to_high_ns gain_switch_ns tone_step_db vcas_step_mv}}
}

# Command line

test cli-usage {command line without a file is an error} -body {
    lassign [run_cli] status stdout stderr
    list $status $stdout [string match usage:* $stderr]
} -result {1 {} 1}

# Each bad input must exit 1 with no figure, its last line naming the file
# and the reason. The waveforms with too few edges or cycles are slices of
# to_low_first.txt, and the others spoil its first half cycle.
set failures {
    missing.txt          {no such file}
    empty.txt            {file is empty}
    header_only.txt      {holds 0 data rows, at least 2 are needed}
    no_header.txt        {line 1: no header of column names}
    missing_column.txt   {line 1: header has no column vcas}
    short_row.txt        {line 3: expected 7 fields, found 6}
    truncated_line.txt   {line 7: expected 7 fields, found 2}
    non_numeric.txt      {line 4: field "1.0000q00000e-01" is not a number}
    nan_field.txt        {line 5: field "nan" is not a number}
    garbled.txt          {line 5: field "Error:" is not a number}
    time_backwards.txt   {line 5: time does not rise}
    one_edge.txt         {expected one rising and one falling LOWGAIN edge, found 1 rising and 0 falling}
    edge_at_start.txt    {expected one rising and one falling LOWGAIN edge, found 0 rising and 1 falling}
    no_cycle_before.txt  {rising edge at 1010.500 ns: no whole cycle before the edge}
    short_hold.txt       {falling edge at 1040.500 ns: 1 whole cycles in the last third of the hold}
}

foreach {name reason} $failures {
    test cli-fail-$name "command line rejects $name" -body {
        set path [file join $cases $name]
        if {$name eq "missing.txt" && [file exists $path]} {
            error "$path must not exist"
        }
        lassign [run_cli $path] status stdout stderr
        set last [lindex [split [string trim $stderr] \n] end]
        list $status $stdout [string first "gain_switch: $path: $reason" $last]
    } -result {1 {} 0}
}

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
