# Gain-step timing from the func bench's waveforms

namespace eval gain_switch {
    variable columns {time cycle rfout source lowgain vcas vdd}
    variable band_db 0.5
    variable least_final_cycles 3
    variable quiet 0
}

# Report a step on stderr
proc gain_switch::note {message} {
    variable quiet
    if {!$quiet} {
        puts stderr "gain_switch: $message"
    }
}

# Read the named wrdata columns into a dict of lists
proc gain_switch::read_columns {path} {
    variable columns

    if {![file isfile $path]} {
        error "$path: no such file"
    }
    if {[file size $path] == 0} {
        error "$path: file is empty"
    }
    set chan [open $path r]
    try {
        read_rows $chan $path
    } finally {
        close $chan
    }
}

# Rows are read one at a time, since a func run holds some 400 000 of them.
proc gain_switch::read_rows {chan path} {
    variable columns

    # header from wr_vecnames
    gets $chan line
    set header [regexp -all -inline {\S+} $line]
    if {[string is double -strict [lindex $header 0]]} {
        error "$path: line 1: no header of column names"
    }
    set indices {}
    foreach name $columns {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "$path: line 1: header has no column $name"
        }
        lappend indices $index
    }
    if {[llength [lsort -unique $header]] != [llength $header]} {
        error "$path: line 1: header repeats a column"
    }
    set width [llength $header]
    set time_index [lsearch -exact $header time]
    set cycle_index [lsearch -exact $header cycle]

    set values [lrepeat [llength $columns] {}]
    set previous {}
    set line_number 1
    while {[gets $chan line] >= 0} {
        incr line_number

        # Allow only digits, signs, points, exponents and blanks before the
        # line is read as a list, since string is double also takes nan, inf
        # and 0x10.
        if {[regexp {[^-+.0-9eE \t\r]} $line]} {
            foreach field [regexp -all -inline {\S+} $line] {
                if {[regexp {[^-+.0-9eE]} $field]} {
                    error "$path: line $line_number: field \"$field\" is not a number"
                }
            }
        }
        set count [llength $line]
        if {$count == 0} {
            continue
        }
        if {$count != $width} {
            error "$path: line $line_number: expected $width fields, found $count"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                error "$path: line $line_number: field \"$field\" is not a number"
            }
        }
        set position 0
        foreach index $indices {
            lset values $position end+1 [expr {double([lindex $line $index])}]
            incr position
        }

        # Let two rows share a time, since wrdata keeps ten digits and
        # ngspice can step closer than that at a breakpoint. A zero-width step
        # adds nothing to a cycle's integral.
        set time [lindex $line $time_index]
        set cycle [lindex $line $cycle_index]
        if {$previous ne ""} {
            lassign $previous previous_time previous_cycle
            if {$time < $previous_time} {
                error "$path: line $line_number: time does not rise ($previous_time then $time)"
            }
            if {$cycle < $previous_cycle} {
                error "$path: line $line_number: cycle does not rise ($previous_cycle then $cycle)"
            }
        }
        set previous [list $time $cycle]
    }

    set rows [llength [lindex $values 0]]
    if {$rows < 2} {
        error "$path: holds $rows data rows, at least 2 are needed"
    }
    set data [dict create]
    foreach name $columns column $values {
        dict set data $name $column
    }
    return $data
}

# Fundamental of rfout and source and mean of vcas over each whole cycle, as
# {start end out source vcas}. The cycle column is the phase in turns, so the
# trapezoid runs over it, split at every whole turn.
proc gain_switch::cycles {data} {
    set two_pi [expr {2 * acos(-1)}]
    set times [dict get $data time]
    set turns [dict get $data cycle]
    set outs [dict get $data rfout]
    set sources [dict get $data source]
    set biases [dict get $data vcas]

    set result {}
    set current [expr {int(ceil([lindex $turns 0]))}]
    set sums {0 0 0 0 0}
    set start {}
    set last [expr {[llength $turns] - 1}]
    for {set index 0} {$index < $last} {incr index} {
        set next [expr {$index + 1}]
        set u0 [lindex $turns $index]
        set u1 [lindex $turns $next]
        set t0 [lindex $times $index]
        set t1 [lindex $times $next]
        set points [list [list $u0 $t0 [lindex $outs $index] [lindex $sources $index] [lindex $biases $index]]]

        # points at every whole turn inside this step
        for {set boundary [expr {int(ceil($u0))}]} {$boundary <= $u1} {incr boundary} {
            if {$boundary <= $u0} {
                continue
            }
            set share [expr {($boundary - $u0) / ($u1 - $u0)}]
            set point [list [expr {double($boundary)}]]
            foreach values [list $times $outs $sources $biases] {
                set a [lindex $values $index]
                set b [lindex $values $next]
                lappend point [expr {$a + $share * ($b - $a)}]
            }
            lappend points $point
        }
        if {[lindex $points end 0] < $u1} {
            lappend points [list $u1 $t1 [lindex $outs $next] [lindex $sources $next] [lindex $biases $next]]
        }

        foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
            lassign $left ua ta va sa ba
            lassign $right ub tb vb sb bb
            if {$ua >= $current && $start eq ""} {
                set start $ta
            }
            if {$start ne ""} {
                set step [expr {($ub - $ua) / 2}]
                set ca [expr {cos($two_pi * $ua)}]
                set cb [expr {cos($two_pi * $ub)}]
                set na [expr {sin($two_pi * $ua)}]
                set nb [expr {sin($two_pi * $ub)}]
                lassign $sums out_cos out_sin source_cos source_sin vcas_sum
                set sums [list \
                    [expr {$out_cos + $step * ($va * $ca + $vb * $cb)}] \
                    [expr {$out_sin + $step * ($va * $na + $vb * $nb)}] \
                    [expr {$source_cos + $step * ($sa * $ca + $sb * $cb)}] \
                    [expr {$source_sin + $step * ($sa * $na + $sb * $nb)}] \
                    [expr {$vcas_sum + $step * ($ba + $bb)}]]
            }

            # close the cycle at a whole turn
            if {$start ne "" && $ub == $current + 1} {
                lassign $sums out_cos out_sin source_cos source_sin vcas_sum
                lappend result [list $start $tb \
                    [expr {2 * hypot($out_cos, $out_sin)}] \
                    [expr {2 * hypot($source_cos, $source_sin)}] \
                    $vcas_sum]
                incr current
                set sums {0 0 0 0 0}
                set start $tb
            }
        }
    }
    return $result
}

# LOWGAIN edges as {direction start crossing}: start where LOWGAIN has moved
# a tenth of VDD, crossing at VDD/2
proc gain_switch::edges {data} {
    set times [dict get $data time]
    set levels [dict get $data lowgain]
    set supplies [dict get $data vdd]

    set result {}
    set last [expr {[llength $times] - 1}]
    for {set index 0} {$index < $last} {incr index} {
        set next [expr {$index + 1}]
        set d0 [expr {[lindex $levels $index] - [lindex $supplies $index] / 2}]
        set d1 [expr {[lindex $levels $next] - [lindex $supplies $next] / 2}]
        if {($d0 < 0) == ($d1 < 0)} {
            continue
        }
        set direction [expr {$d1 >= 0 ? "rising" : "falling"}]
        set t0 [lindex $times $index]
        set t1 [lindex $times $next]
        set crossing [expr {$t0 + (0 - $d0) / ($d1 - $d0) * ($t1 - $t0)}]

        # walk back to the tenth of VDD
        set fraction [expr {$direction eq "rising" ? 0.1 : 0.9}]
        set start {}
        for {set back $index} {$back >= 0} {incr back -1} {
            set ahead [expr {$back + 1}]
            set e0 [expr {[lindex $levels $back] - $fraction * [lindex $supplies $back]}]
            set e1 [expr {[lindex $levels $ahead] - $fraction * [lindex $supplies $ahead]}]
            if {($e0 < 0) != ($e1 < 0) || $e0 == 0} {
                set ta [lindex $times $back]
                set tb [lindex $times $ahead]
                set start [expr {$ta + (0 - $e0) / ($e1 - $e0) * ($tb - $ta)}]
                break
            }
        }
        if {$start eq ""} {
            error [format "the %s edge at %.3f ns starts before the first row" $direction [expr {$crossing * 1e9}]]
        }
        lappend result [list $direction $start $crossing]
    }
    return $result
}

# Settling, final value and VCAS movement of one hold
proc gain_switch::hold {data cycles edge end} {
    variable band_db
    variable least_final_cycles

    lassign $edge direction start crossing
    set label [format "%s edge at %.3f ns" $direction [expr {$crossing * 1e9}]]

    # whole cycles of the hold, and the last third of them as the final value
    set held {}
    set before {}
    foreach cycle $cycles {
        lassign $cycle cycle_start cycle_end
        if {$cycle_end <= $start} {
            set before $cycle
        }
        if {$cycle_start >= $crossing && $cycle_end <= $end} {
            lappend held $cycle
        }
    }
    if {$before eq ""} {
        error "$label: no whole cycle before the edge"
    }
    set final_start [expr {$end - ($end - $crossing) / 3}]
    set final {}
    foreach cycle $held {
        if {[lindex $cycle 0] >= $final_start} {
            lappend final $cycle
        }
    }
    if {[llength $final] < $least_final_cycles} {
        error "$label: [llength $final] whole cycles in the last third of the hold, at least $least_final_cycles are needed"
    }
    set out_sum 0
    set source_sum 0
    foreach cycle $final {
        set out_sum [expr {$out_sum + [lindex $cycle 2]}]
        set source_sum [expr {$source_sum + [lindex $cycle 3]}]
    }
    set out_final [expr {$out_sum / [llength $final]}]
    set source_final [expr {$source_sum / [llength $final]}]
    if {$out_final <= 0 || $source_final <= 0} {
        error "$label: no tone in the last third of the hold"
    }

    # last entry into the band
    set entry [lindex $held 0 0]
    foreach cycle $held {
        lassign $cycle cycle_start cycle_end out
        if {$out <= 0 || abs(20 * log10($out / $out_final)) > $band_db} {
            set entry $cycle_end
        }
    }

    # VCAS against its mean over the last whole cycle before the edge
    set reference [lindex $before 4]
    set movement 0
    foreach time [dict get $data time] vcas [dict get $data vcas] {
        if {$time >= $start && $time <= $end} {
            set movement [expr {max($movement, abs($vcas - $reference))}]
        }
    }

    set result [dict create \
        direction $direction \
        switch_ns [expr {($entry - $crossing) * 1e9}] \
        out_final $out_final \
        gain_db [expr {20 * log10(2 * $out_final / $source_final)}] \
        vcas_mv [expr {1000 * $movement}]]
    note [format "%s: settles in %.3f ns, final %.4g mV, VCAS moves %.3f mV" \
        $label [dict get $result switch_ns] [expr {1000 * $out_final}] [dict get $result vcas_mv]]
    return $result
}

proc gain_switch::analyse {path} {
    set data [read_columns $path]
    set cycles [cycles $data]
    note "$path: [llength [dict get $data time]] rows, [llength $cycles] whole cycles"

    if {[catch {edges $data} edges]} {
        error "$path: $edges"
    }
    set rising [llength [lsearch -all -index 0 $edges rising]]
    set falling [llength [lsearch -all -index 0 $edges falling]]
    if {$rising != 1 || $falling != 1} {
        error "$path: expected one rising and one falling LOWGAIN edge, found $rising rising and $falling falling"
    }

    # each hold ends where the next edge starts
    set holds {}
    set last_time [lindex [dict get $data time] end]
    foreach edge $edges next [lrange $edges 1 end] {
        set end [expr {$next eq "" ? $last_time : [lindex $next 1]}]
        if {[catch {hold $data $cycles $edge $end} result]} {
            error "$path: $result"
        }
        dict set holds [dict get $result direction] $result
    }

    set to_low [dict get $holds rising]
    set to_high [dict get $holds falling]
    dict create \
        lowgain_gain_db [dict get $to_low gain_db] \
        switch_to_low_ns [dict get $to_low switch_ns] \
        switch_to_high_ns [dict get $to_high switch_ns] \
        gain_switch_ns [expr {max([dict get $to_low switch_ns], [dict get $to_high switch_ns])}] \
        tone_step_db [expr {[dict get $to_high gain_db] - [dict get $to_low gain_db]}] \
        vcas_step_mv [expr {max([dict get $to_low vcas_mv], [dict get $to_high vcas_mv])}]
}

proc gain_switch::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh gain_switch.tcl FILE"
        return 1
    }
    if {[catch {analyse [lindex $arguments 0]} result]} {
        puts stderr "gain_switch: $result"
        return 1
    }
    dict for {name value} $result {
        puts [format "%s = %.12g" $name $value]
    }
    return 0
}

if {[info script] eq $::argv0} {
    exit [gain_switch::main $::argv]
}
