#!/usr/bin/env tclsh
# Gain-switch test cases

# This script writes every .txt file in this folder, and none of them is
# hand-written. Run it with plain tclsh after changing the construction, then
# check the known answers in tests/gain_switch.test. The files cannot say
# that they are generated, because gain_switch.tcl takes the first line as
# the header and rejects any other line that is not numbers.

set here [file dirname [file normalize [info script]]]
set rows_per_cycle 8
set cycle_count 70
set columns {time cycle rfout source lowgain vcas vdd}

# Take the sine from a table, since sin(pi) in floating point is 1.2e-16 and
# would be written as a nonzero sample where the waveform must be zero.
set sine [list 0.0 [expr {sqrt(0.5)}] 1.0 [expr {sqrt(0.5)}] \
    0.0 [expr {-sqrt(0.5)}] -1.0 [expr {-sqrt(0.5)}]]

# Build the envelope of cycles 0 to 69
proc envelope {first to_second second to_first} {
    set result [lrepeat 11 $first]
    lappend result {*}$to_second
    while {[llength $result] < 41} {
        lappend result $second
    }
    lappend result {*}$to_first
    while {[llength $result] < $::cycle_count} {
        lappend result $first
    }
    return $result
}

# Ramp from 0 to 1 over a quarter cycle centred on u
proc ramp {u centre} {
    expr {min(1.0, max(0.0, ($u - $centre) / 0.25 + 0.5))}
}

# Build the rows of one waveform as dicts of column values
proc waveform {amplitudes rising_first spikes} {
    set vdd 1.8
    set rows {}
    for {set index 0} {$index <= $::cycle_count * $::rows_per_cycle} {incr index} {
        set u [expr {double($index) / $::rows_per_cycle}]
        set phase [lindex $::sine [expr {$index % $::rows_per_cycle}]]
        set amplitude [lindex $amplitudes [expr {min(int($u), $::cycle_count - 1)}]]

        set step [expr {[ramp $u 10.5] - [ramp $u 40.5]}]
        set lowgain [expr {$vdd * ($rising_first ? $step : 1.0 - $step)}]

        set vcas 1.2
        if {int($u) == 9} {
            set vcas [expr {1.2 + 0.001 * $phase}]
        }
        foreach {turn level} $spikes {
            if {$index == $turn * $::rows_per_cycle} {
                set vcas $level
            }
        }

        lappend rows [dict create \
            time [expr {1e-6 + $u * 1e-9}] \
            cycle $u \
            rfout [expr {$amplitude * $phase}] \
            source [expr {0.1 * $phase}] \
            lowgain $lowgain \
            vcas $vcas \
            vdd $vdd \
            vg 0.8]
    }
    return $rows
}

# Format as wrdata does with wr_vecnames set
proc header {names} {
    string trimright " [join [lmap name $names {format %-18s $name}] {}]"
}

proc fields {row names} {
    lmap name $names {format %18.10e [dict get $row $name]}
}

proc lines {rows names} {
    lmap row $rows {string cat [join [fields $row $names] {}] " "}
}

proc write_case {name text} {
    set chan [open [file join $::here $name] w]
    fconfigure $chan -translation lf
    puts -nonewline $chan $text
    close $chan
    set count [llength [split [string trimright $text \n] \n]]
    if {$text eq ""} {
        set count 0
    }
    set unit [expr {$count == 1 ? "line" : "lines"}]
    puts "make_cases: wrote $name ($count $unit)"
}

proc write_lines {name lines} {
    write_case $name [string cat [join $lines \n] \n]
}

# Full waveforms
set to_low [waveform \
    [envelope 1.0 {0.6 0.4 0.26 0.27 0.255} 0.25 {0.5 0.8 1.1 0.97 1.07 1.03}] \
    1 {20 1.207 50 1.197}]
set to_high [waveform \
    [envelope 0.25 {0.5 0.8 1.1 0.97 1.07 1.03} 1.0 {0.6 0.4 0.3 0.26 0.27 0.27}] \
    0 {20 1.202 55 1.191}]
set header [header $columns]
set to_low_lines [lines $to_low $columns]
set high_columns {time vdd vg lowgain vcas cycle source rfout}

write_lines to_low_first.txt [list $header {*}$to_low_lines]
write_lines to_high_first.txt [list [header $high_columns] {*}[lines $to_high $high_columns]]

# Repeat one row of the LOWGAIN-rising waveform, as wrdata prints two steps
# closer than its ten digits
write_lines repeated_time.txt [list $header {*}[lrange $to_low_lines 0 100] {*}[lrange $to_low_lines 100 end]]

# Cut the LOWGAIN-rising waveform short at either end
proc span {lines first last} {
    lrange $lines [expr {int($first * $::rows_per_cycle)}] [expr {int($last * $::rows_per_cycle)}]
}
write_lines edge_at_start.txt [list $header {*}[span $to_low_lines 10.5 70]]
write_lines no_cycle_before.txt [list $header {*}[span $to_low_lines 9.5 70]]
write_lines one_edge.txt [list $header {*}[span $to_low_lines 0 38]]
write_lines short_hold.txt [list $header {*}[span $to_low_lines 0 44]]

# Spoil the first half cycle in one way each
set start [lrange $to_low_lines 0 4]
write_case empty.txt ""
write_lines header_only.txt [list $header]
write_lines no_header.txt $start
write_lines missing_column.txt [list [header {time cycle rfout source lowgain vbias vdd}] {*}$start]

set short [string range [lindex $start 1] 0 [expr {6 * 18 - 1}]]
write_lines short_row.txt [list $header {*}[lreplace $start 1 1 $short]]

set cut [string range [lindex $to_low_lines 5] 0 27]
write_case truncated_line.txt [string cat [join [list $header {*}$start] \n] \n $cut]

set row [fields [lindex $to_low 2] $columns]
lset row 3 [format %18s 1.0000q00000e-01]
write_lines non_numeric.txt [list $header {*}[lreplace $start 2 2 "[join $row {}] "]]

set row [fields [lindex $to_low 3] $columns]
lset row 2 [format %18s nan]
write_lines nan_field.txt [list $header {*}[lreplace $start 3 3 "[join $row {}] "]]

write_lines garbled.txt [list $header {*}[lrange $start 0 2] "Error: no such vector vcas"]
write_lines time_backwards.txt [list $header {*}[lrange $start 0 1] [lindex $start 3] [lindex $start 2] [lindex $start 4]]
