# Model fits and readers

package require Tcl 8.6
package require math::linearalgebra

namespace eval fit {
    variable centre 2.44e9
    variable boltzmann 1.380649e-23
    variable t0 290.0
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Frequencies are taken in units of 100 MHz inside the pole fit, so that
    # the four unknowns are all near 1 and the normal equations stay well
    # conditioned.
    variable frequency_unit 1e8
    variable newton_steps 20

    # comment on a parameter that a bench writes at the model's default
    variable default_note "not fitted by this bench, model default"
}

# Complex arithmetic on {re im} pairs
proc fit::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc fit::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br*$br + $bi*$bi}]
    if {$denominator == 0} {
        error "division by a complex zero"
    }
    list [expr {($ar*$br + $ai*$bi) / $denominator}] [expr {($ai*$br - $ar*$bi) / $denominator}]
}

proc fit::cabs {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

proc fit::db {a} {
    expr {20.0 * log10([cabs $a])}
}

proc fit::degrees {a} {
    lassign $a re im
    expr {atan2($im, $re) * 180.0 / acos(-1.0)}
}

proc fit::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) <= 1e300}
}

# Read whitespace columns of numbers, one row a line, skipping # comments
proc fit::read_columns {path count what} {
    variable number_pattern

    if {![file isfile $path]} {
        error "$what file $path is missing"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan

    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {[llength $fields] != $count} {
            error "$what file $path: line $line_number has [llength $fields] fields, expected $count"
        }
        foreach field $fields {
            if {![regexp $number_pattern $field]} {
                error "$what file $path: line $line_number: \"$field\" is not a number"
            }
        }
        lappend rows [lmap field $fields {expr {double($field)}}]
    }
    if {[llength $rows] == 0} {
        error "$what file $path holds no data"
    }
    return $rows
}

# Check that the scale columns of a wrdata row agree
proc fit::check_scale {path row columns what line} {
    set scale [lindex $row 0]
    foreach index $columns {
        set other [lindex $row $index]
        if {abs($other - $scale) > 1e-9 * abs($scale)} {
            error "$what file $path: row $line: scale columns disagree ($scale and $other)"
        }
    }
}

# Read wrdata S_1_1 S_2_1 as {freq s11 s21}
proc fit::read_sp {path} {
    set points {}
    set line 0
    foreach row [read_columns $path 6 "sp"] {
        incr line
        check_scale $path $row {3} "sp" $line
        lassign $row freq s11_re s11_im - s21_re s21_im
        if {$freq <= 0} {
            error "sp file $path: row $line: frequency $freq is not positive"
        }
        lappend points [list $freq [list $s11_re $s11_im] [list $s21_re $s21_im]]
    }
    return $points
}

# Read wrdata inoise_spectrum onoise_spectrum as {freq inoise onoise}
proc fit::read_noise {path} {
    set points {}
    set line 0
    foreach row [read_columns $path 4 "noise"] {
        incr line
        check_scale $path $row {2} "noise" $line
        lassign $row freq inoise - onoise
        if {$freq <= 0} {
            error "noise file $path: row $line: frequency $freq is not positive"
        }
        if {$inoise <= 0 || $onoise <= 0} {
            error "noise file $path: row $line: noise density is not positive"
        }
        lappend points [list $freq $inoise $onoise]
    }
    return $points
}


# Read wrdata of vectors against one time scale as a dict of columns
proc fit::read_waveform {path names what} {
    set count [llength $names]
    set scales {}
    for {set index 1} {$index < $count} {incr index} {
        lappend scales [expr {2*$index}]
    }
    set times {}
    set columns [lrepeat $count {}]
    set last -1e300
    set line 0
    foreach row [read_columns $path [expr {2*$count}] $what] {
        incr line
        check_scale $path $row $scales $what $line
        set time [lindex $row 0]
        if {$time < $last} {
            error "$what file $path: row $line: time runs backwards"
        }
        set last $time
        lappend times $time
        for {set index 0} {$index < $count} {incr index} {
            lset columns $index end+1 [lindex $row [expr {2*$index + 1}]]
        }
    }
    if {[llength $times] < 2} {
        error "$what file $path holds a single time point"
    }
    set data [dict create time $times]
    foreach name $names column $columns {
        dict set data $name $column
    }
    return $data
}

# Read the staircase's wrdata v(rfout) v(source) gate_offset
proc fit::read_staircase {path} {
    read_waveform $path {out emf offset} "staircase"
}

# Read the startup bench's wrdata idd en_v
proc fit::read_current {path} {
    read_waveform $path {idd en} "supply current"
}

# Pick the point at one frequency
proc fit::at_frequency {points freq} {
    foreach point $points {
        if {abs([lindex $point 0] - $freq) <= 1e-6 * $freq} {
            return $point
        }
    }
    error "no point at [expr {$freq / 1e6}] MHz"
}

# Noise figure from the added EMF-referred density
proc fit::noise_figure_db {sv} {
    variable boltzmann
    variable t0
    expr {10.0 * log10(1.0 + $sv / (4.0 * $boltzmann * $t0 * 50.0))}
}

# Evaluate H(f) = A / (1 + j (df - delta) / B)
proc fit::pole_response {pole freq} {
    variable centre
    set df [expr {$freq - $centre}]
    set denominator [list 1.0 [expr {($df - [dict get $pole delta]) / [dict get $pole half_bw]}]]
    cdiv [list [dict get $pole a_re] [dict get $pole a_im]] $denominator
}

# Sum of squared errors of the pole in scaled units
proc fit::pole_cost {points a_re a_im delta width} {
    set cost 0.0
    foreach point $points {
        lassign $point df h_re h_im
        lassign [cdiv [list $a_re $a_im] [list 1.0 [expr {($df - $delta) / $width}]]] m_re m_im
        set cost [expr {$cost + ($h_re - $m_re)**2 + ($h_im - $m_im)**2}]
    }
    return $cost
}

# Sorted points {df re im}, with df from the centre in scaled units
proc fit::scaled_points {points} {
    variable centre
    variable frequency_unit

    if {[llength $points] < 3} {
        error "the pole fit needs at least three points, got [llength $points]"
    }

    # Sort the points so that the sums do not depend on their order
    set scaled {}
    foreach point [lsort -real -index 0 $points] {
        lassign $point freq h
        lassign $h h_re h_im
        if {![finite $freq] || ![finite $h_re] || ![finite $h_im]} {
            error "the pole fit was given a point that is not a finite number"
        }
        lappend scaled [list [expr {($freq - $centre) / $frequency_unit}] $h_re $h_im]
    }
    for {set index 1} {$index < [llength $scaled]} {incr index} {
        if {[lindex $scaled $index 0] == [lindex $scaled $index-1 0]} {
            error "the pole fit was given two points at one frequency"
        }
    }
    return $scaled
}

# Solve 1/H = alpha + beta*df, weighted by |H|^2, for {a_re a_im delta width}
# The normal matrix is real, so the real and imaginary parts of alpha and
# beta come apart.
proc fit::pole_linear {scaled} {
    set s0 0.0
    set s1 0.0
    set s2 0.0
    set r0 {0.0 0.0}
    set r1 {0.0 0.0}
    foreach point $scaled {
        lassign $point df h_re h_im
        set weight [expr {$h_re*$h_re + $h_im*$h_im}]
        set s0 [expr {$s0 + $weight}]
        set s1 [expr {$s1 + $weight*$df}]
        set s2 [expr {$s2 + $weight*$df*$df}]
        lassign $r0 re im
        set r0 [list [expr {$re + $h_re}] [expr {$im - $h_im}]]
        lassign $r1 re im
        set r1 [list [expr {$re + $h_re*$df}] [expr {$im - $h_im*$df}]]
    }
    set determinant [expr {$s0*$s2 - $s1*$s1}]
    if {$determinant <= 0} {
        error "the pole fit is singular"
    }
    set alpha {}
    set beta {}
    foreach part {0 1} {
        lappend alpha [expr {($s2*[lindex $r0 $part] - $s1*[lindex $r1 $part]) / $determinant}]
        lappend beta [expr {($s0*[lindex $r1 $part] - $s1*[lindex $r0 $part]) / $determinant}]
    }
    if {[cabs $beta] == 0} {
        error "the pole fit found no frequency dependence"
    }

    # alpha/beta = -delta - jB and A = j/(beta B)
    lassign [cdiv $alpha $beta] ratio_re ratio_im
    set delta [expr {-$ratio_re}]
    set width [expr {-$ratio_im}]
    if {$width <= 0} {
        error "the pole fit found a half-bandwidth that is not positive"
    }
    lassign [cdiv {0.0 1.0} [cmul $beta [list $width 0.0]]] a_re a_im
    list $a_re $a_im $delta $width
}

# Refine {a_re a_im delta width} on H itself by damped Gauss-Newton steps
proc fit::pole_refine {scaled start} {
    variable newton_steps

    lassign $start a_re a_im delta width
    set cost [pole_cost $scaled $a_re $a_im $delta $width]
    for {set step 0} {$step < $newton_steps} {incr step} {
        set normal [math::linearalgebra::mkMatrix 4 4 0.0]
        set gradient [math::linearalgebra::mkVector 4 0.0]
        foreach point $scaled {
            lassign $point df h_re h_im
            set denominator [list 1.0 [expr {($df - $delta) / $width}]]
            set inverse [cdiv {1.0 0.0} $denominator]
            set model [cmul [list $a_re $a_im] $inverse]
            set model2 [cmul [list $a_re $a_im] [cmul $inverse $inverse]]
            set columns [list \
                $inverse \
                [cmul {0.0 1.0} $inverse] \
                [cmul $model2 [list 0.0 [expr {1.0 / $width}]]] \
                [cmul $model2 [list 0.0 [expr {($df - $delta) / ($width*$width)}]]]]
            set residual [list [expr {$h_re - [lindex $model 0]}] [expr {$h_im - [lindex $model 1]}]]
            for {set row 0} {$row < 4} {incr row} {
                set jr [lindex $columns $row]
                set value [expr {[lindex $gradient $row] + [lindex $jr 0]*[lindex $residual 0] + [lindex $jr 1]*[lindex $residual 1]}]
                lset gradient $row $value
                for {set column 0} {$column < 4} {incr column} {
                    set jc [lindex $columns $column]
                    set value [expr {[lindex $normal $row $column] + [lindex $jr 0]*[lindex $jc 0] + [lindex $jr 1]*[lindex $jc 1]}]
                    lset normal $row $column $value
                }
            }
        }
        if {[catch {math::linearalgebra::solvePGauss $normal $gradient} change]} {
            break
        }

        # Halve the step until the error falls
        set scale 1.0
        set improved 0
        for {set halving 0} {$halving < 20} {incr halving} {
            lassign [lmap value $change {expr {$scale*$value}}] d_re d_im d_delta d_width
            set trial [list [expr {$a_re + $d_re}] [expr {$a_im + $d_im}] \
                [expr {$delta + $d_delta}] [expr {$width + $d_width}]]
            if {[lindex $trial 3] > 0} {
                set trial_cost [pole_cost $scaled {*}$trial]
                if {$trial_cost < $cost} {
                    set improved 1
                    break
                }
            }
            set scale [expr {$scale / 2.0}]
        }
        if {!$improved} {
            break
        }
        lassign $trial a_re a_im delta width
        set relative [expr {($cost - $trial_cost) / max($cost, 1e-300)}]
        set cost $trial_cost
        if {$relative < 1e-12} {
            break
        }
    }
    list $a_re $a_im $delta $width
}

# Fit the single pole to {freq {re im}} points
proc fit::pole {points} {
    variable frequency_unit

    set scaled [scaled_points $points]
    lassign [pole_refine $scaled [pole_linear $scaled]] a_re a_im delta width
    set pole [dict create a_re $a_re a_im $a_im \
        delta [expr {$delta * $frequency_unit}] half_bw [expr {$width * $frequency_unit}]]
    dict set pole rms [expr {sqrt([pole_cost $scaled $a_re $a_im $delta $width] / [llength $scaled])}]

    # Largest magnitude error in dB at the points
    set worst 0.0
    foreach point $points {
        lassign $point freq h
        set error_db [expr {abs([db [pole_response $pole $freq]] - [db $h])}]
        set worst [expr {max($worst, $error_db)}]
    }
    dict set pole worst_db $worst
    return $pole
}

# Gain against available input power: P1dB and the levels below it
proc fit::compression {levels} {
    if {[llength $levels] < 3} {
        error "the compression sweep needs at least three levels, got [llength $levels]"
    }
    set levels [lsort -real -index 0 $levels]
    set small [lindex $levels 0 1]

    set below {}
    set previous {}
    foreach level $levels {
        lassign $level pin gain
        set drop [expr {$small - $gain}]
        if {$drop >= 1.0} {
            lassign $previous pin_low gain_low
            set drop_low [expr {$small - $gain_low}]
            set p1db [expr {$pin_low + ($pin - $pin_low) * (1.0 - $drop_low) / ($drop - $drop_low)}]
            return [dict create p1db $p1db small $small below $below]
        }
        lappend below $level
        set previous $level
    }
    lassign [lindex $levels end] pin gain
    error [format "the sweep never compressed by 1 dB (%.2f dB at %.1f dBm)" [expr {$small - $gain}] $pin]
}

# Fit gain = g0*(1 + c3*|x|^2) to {pin_dbm gain_db} levels
proc fit::cubic {levels} {
    if {[llength $levels] < 2} {
        error "the cubic fit needs at least two levels below the 1 dB point, got [llength $levels]"
    }
    set count 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach level $levels {
        lassign $level pin gain

        # Take |x|^2 = 100 Pin, which is 0.1 V^2 at 0 dBm
        set x2 [expr {0.1 * 10.0**($pin / 10.0)}]
        set magnitude [expr {10.0**($gain / 20.0)}]
        incr count
        set sx [expr {$sx + $x2}]
        set sy [expr {$sy + $magnitude}]
        set sxx [expr {$sxx + $x2*$x2}]
        set sxy [expr {$sxy + $x2*$magnitude}]
    }
    set determinant [expr {$count*$sxx - $sx*$sx}]
    if {$determinant <= 1e-12 * $count * $sxx} {
        error "the cubic fit needs levels at two input powers or more"
    }
    set slope [expr {($count*$sxy - $sx*$sy) / $determinant}]
    set gain0 [expr {($sy - $slope*$sx) / $count}]
    if {$gain0 <= 0} {
        error "the cubic fit found no small-signal gain"
    }
    dict create gain0 $gain0 c3 [expr {$slope / $gain0}]
}

# Index of the first time at or after t
proc fit::first_index {times t} {
    set index [lsearch -sorted -real -bisect $times $t]
    if {$index < 0} {
        return 0
    }
    if {[lindex $times $index] < $t} {
        incr index
    }
    return $index
}

# Linear interpolation of a column at time t
proc fit::value_at {times values t} {
    set count [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the run"
    }
    set index [first_index $times $t]
    if {$index >= $count} {
        set index [expr {$count - 1}]
    }
    set t1 [lindex $times $index]
    if {$t1 == $t || $index == 0} {
        return [lindex $values $index]
    }
    set t0 [lindex $times $index-1]
    set v0 [lindex $values $index-1]
    set v1 [lindex $values $index]
    expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}
}

# Piecewise-linear samples of a column over [start, stop]
proc fit::window {times values start stop} {
    if {$stop <= $start} {
        error "empty window from $start to $stop"
    }
    set end [lindex $times end]
    if {$stop > $end && $stop - $end > 1e-6 * ($stop - $start)} {
        error "window to $stop ends after the run ($end)"
    }
    set stop [expr {min($stop, $end)}]
    set points [list [list $start [value_at $times $values $start]]]
    set index [first_index $times $start]
    set count [llength $times]
    while {$index < $count && [lindex $times $index] < $stop} {
        set t [lindex $times $index]
        if {$t > $start} {
            lappend points [list $t [lindex $values $index]]
        }
        incr index
    }
    lappend points [list $stop [value_at $times $values $stop]]
    return $points
}

# Time average of a column over [start, stop]
proc fit::mean {times values start stop} {
    set sum 0.0
    set previous {}
    foreach point [window $times $values $start $stop] {
        if {[llength $previous]} {
            lassign $previous ta va
            lassign $point tb vb
            set sum [expr {$sum + 0.5*($va + $vb)*($tb - $ta)}]
        }
        set previous $point
    }
    expr {$sum / ($stop - $start)}
}

# Fundamental {cos sin} of a column over [start, stop], phase from reference
# The samples are joined by straight lines and each piece is integrated
# exactly, so the result does not depend on the step of the simulation.
proc fit::fundamental {times values start stop freq reference} {
    set w [expr {2.0 * acos(-1.0) * $freq}]
    set sum_cos 0.0
    set sum_sin 0.0
    set previous {}
    foreach point [window $times $values $start $stop] {
        if {[llength $previous]} {
            lassign $previous ta va
            lassign $point tb vb
            if {$tb > $ta} {
                set slope [expr {($vb - $va) / ($tb - $ta)}]
                set angle_a [expr {$w * ($ta - $reference)}]
                set angle_b [expr {$w * ($tb - $reference)}]
                set sum_cos [expr {$sum_cos + ($vb*sin($angle_b) - $va*sin($angle_a)) / $w
                    + $slope*(cos($angle_b) - cos($angle_a)) / ($w*$w)}]
                set sum_sin [expr {$sum_sin - ($vb*cos($angle_b) - $va*cos($angle_a)) / $w
                    + $slope*(sin($angle_b) - sin($angle_a)) / ($w*$w)}]
            }
        }
        set previous $point
    }
    set length [expr {$stop - $start}]
    list [expr {2.0*$sum_cos/$length}] [expr {2.0*$sum_sin/$length}]
}


# SV parameter override list
proc fit::format_real {value} {
    if {![finite $value]} {
        error "parameter value $value is not a finite number"
    }
    # the shortest text that reads back exactly, always with a point or an exponent
    expr {double($value)}
}

# Largest magnitude in a list
proc fit::largest {values} {
    if {[llength $values] == 0} {
        error "no values to take the largest of"
    }
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# Values printed as "name = number" in an ngspice log
proc fit::log_values {text names what} {
    variable number_pattern

    set printed [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict lappend printed $name $value
        }
    }
    set values [dict create]
    foreach name $names {
        if {![dict exists $printed $name]} {
            error "$what printed no $name"
        }
        set found [lsort -unique [dict get $printed $name]]
        if {[llength $found] > 1} {
            error "$what printed $name more than once ([join $found {, }])"
        }
        if {![regexp $number_pattern $found] || ![finite $found]} {
            error "$what printed $name = $found, not a finite number"
        }
        dict set values $name [expr {double($found)}]
    }
    return $values
}

# Enable pattern
#
# An edge is {time level judged}: the time its ramp starts, the EN level
# after it, and 1 on a judged rising edge.

# Edges of the startup bench from its printed times
proc fit::startup_edges {times} {
    foreach name {en1 off1 en2 off3 en3 off4 en4 off5 en5 off6 en6 train pulse period pulses en7} {
        if {![dict exists $times $name]} {
            error "the startup times lack $name"
        }
        set $name [dict get $times $name]
    }
    if {$pulses != round($pulses) || $pulses < 1} {
        error "the startup train has $pulses pulses"
    }

    set edges [list [list $en1 1 1] [list $off1 0 0] [list $en2 1 1]]
    foreach n {3 4 5 6} {
        lappend edges [list [set off$n] 0 0] [list [set en$n] 1 1]
    }
    set last [expr {int(round($pulses)) - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        set fall [expr {$train + $k*$period}]
        lappend edges [list $fall 0 0] [list [expr {$fall + $pulse}] 1 [expr {$k == $last}]]
    }
    if {abs([lindex $edges end 0] - $en7) > 1e-12} {
        error [format "the last pulse of the train ends at %.6g s, not at the seventh enable (%.6g s)" \
            [lindex $edges end 0] $en7]
    }
    check_edges $edges "the startup times"
    return $edges
}

# Check that edges rise first, alternate, run forward and judge rising edges
proc fit::check_edges {edges what} {
    set previous -1e300
    set level 0
    set judged 0
    set line 0
    foreach edge $edges {
        incr line
        lassign $edge time next mark
        if {$time <= $previous} {
            error "$what: edge $line does not come after the one before"
        }
        if {$next != 1 - $level} {
            error "$what: edge $line does not change EN"
        }
        if {$mark != 0 && $mark != 1} {
            error "$what: edge $line is marked $mark, not 0 or 1"
        }
        if {$mark == 1 && $next != 1} {
            error "$what: edge $line is judged but falls"
        }
        incr judged $mark
        set previous $time
        set level $next
    }
    if {$judged == 0} {
        error "$what: no judged enable"
    }
    if {[lindex $edges 0 2] != 1} {
        error "$what: the first enable is not judged"
    }
}

proc fit::enable_pattern_text {edges} {
    set lines [list "# EN edges of the startup bench: time_s level judged"]
    foreach edge $edges {
        lassign $edge time level judged
        lappend lines [format "%.12g %d %d" $time $level $judged]
    }
    return "[join $lines \n]\n"
}

proc fit::read_enable_pattern {path} {
    set edges {}
    set line 0
    foreach row [read_columns $path 3 "enable pattern"] {
        incr line
        lassign $row time level judged
        foreach value [list $level $judged] {
            if {$value != 0 && $value != 1} {
                error "enable pattern file $path: row $line: $value is not 0 or 1"
            }
        }
        lappend edges [list $time [expr {int($level)}] [expr {int($judged)}]]
    }
    check_edges $edges "enable pattern file $path"
    return $edges
}

# EN-low time T at each rising edge, as {time T judged}. T grows at rate 1
# while EN is low and decays with time constant recover while EN is high.
proc fit::equivalent_times {edges recover} {
    set t 0.0
    set level 0
    set equivalent 0.0
    set result {}
    foreach edge $edges {
        lassign $edge time next judged
        set span [expr {$time - $t}]
        if {$level == 0} {
            set equivalent [expr {$equivalent + $span}]
        } elseif {$recover > 0} {
            set equivalent [expr {$equivalent * exp(-$span / $recover)}]
        } else {
            set equivalent 0.0
        }
        if {$next == 1} {
            lappend result [list $time $equivalent $judged]
        }
        set level $next
        set t $time
    }
    return $result
}

# Weights of the five table delays in D(T)
proc fit::table_weights {offs equivalent} {
    set count [llength $offs]
    set weights [lrepeat $count 0.0]
    if {$equivalent <= [lindex $offs 0]} {
        lset weights 0 [expr {max($equivalent, 0.0) / [lindex $offs 0]}]
        return $weights
    }
    for {set j 1} {$j < $count} {incr j} {
        set low [lindex $offs $j-1]
        set high [lindex $offs $j]
        if {$equivalent <= $high} {
            set share [expr {log($equivalent / $low) / log($high / $low)}]
            lset weights $j-1 [expr {1.0 - $share}]
            lset weights $j $share
            return $weights
        }
    }
    lset weights end 1.0
    return $weights
}

proc fit::table_delay {offs delays equivalent} {
    set delay 0.0
    foreach weight [table_weights $offs $equivalent] value $delays {
        set delay [expr {$delay + $weight*$value}]
    }
    return $delay
}

# Gaussian elimination with partial pivoting
proc fit::solve {matrix rhs} {
    set count [llength $rhs]
    for {set column 0} {$column < $count} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $count} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-9} {
            error "singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $rhs $pivot]
            lset rhs $pivot [lindex $rhs $column]
            lset rhs $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $count} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $count} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor*[lindex $matrix $column $k]}]
            }
            lset rhs $row [expr {[lindex $rhs $row] - $factor*[lindex $rhs $column]}]
        }
    }
    set solution [lrepeat $count 0.0]
    for {set row [expr {$count - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rhs $row]
        for {set k [expr {$row + 1}]} {$k < $count} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k]*[lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Table delays that put D(T) on the measured delays of the table enables
proc fit::table_for {edges offs table recover} {
    set at [dict create]
    foreach rising [equivalent_times $edges $recover] {
        dict set at [lindex $rising 0] [lindex $rising 1]
    }
    set matrix {}
    set rhs {}
    foreach point $table {
        lassign $point time delay
        lappend matrix [table_weights $offs [dict get $at $time]]
        lappend rhs $delay
    }
    solve $matrix $rhs
}

# Model delay of each judged enable, in order
proc fit::predicted_delays {edges fit} {
    set delays {}
    set first 1
    foreach rising [equivalent_times $edges [dict get $fit recover]] {
        lassign $rising time equivalent judged
        if {$first} {
            set delay [dict get $fit powerup]
            set first 0
        } else {
            set delay [table_delay [dict get $fit offs] [dict get $fit delays] $equivalent]
        }
        if {$judged} {
            lappend delays $delay
        }
    }
    return $delays
}

# Fit the powerup delay, the five-point table and the recovery time
# constant to the delays of the judged enables. The first judged enable
# gives the power-up delay, the last one the recovery, and those between
# give the table, each at its own EN-low time.
proc fit::enable_fit {edges measured} {
    set judged {}
    set previous {}
    foreach edge $edges {
        lassign $edge time level mark
        if {$mark} {
            set span [expr {$previous eq "" ? 0.0 : double([format %.9g [expr {$time - $previous}]])}]
            lappend judged [list $time $span]
        }
        set previous $time
    }
    if {[llength $judged] != 7} {
        error "the enable fit needs seven judged enables, got [llength $judged]"
    }
    if {[llength $measured] != 7} {
        error "the enable fit needs seven measured delays, got [llength $measured]"
    }
    foreach delay $measured {
        if {![finite $delay] || $delay <= 0} {
            error "the enable fit was given a delay that is not positive ($delay)"
        }
    }

    # table points by EN-low time
    set table {}
    foreach point [lrange $judged 1 end-1] delay [lrange $measured 1 end-1] {
        lappend table [list [lindex $point 0] $delay [lindex $point 1]]
    }
    set table [lsort -real -index 2 $table]
    set offs [lmap point $table {lindex $point 2}]
    for {set j 1} {$j < [llength $offs]} {incr j} {
        if {[lindex $offs $j] <= [lindex $offs $j-1]} {
            error "two table enables follow the same EN-low time"
        }
    }
    set last_time [lindex $judged end 0]
    set last_delay [lindex $measured end]
    set arguments [list $edges $offs $table $last_time $last_delay]

    lassign [recover_miss {*}$arguments 0.0] miss delays
    set recover 0.0
    set reached 1
    if {$miss < 0} {

        # Bracket the root by doubling, then bisect. A table that cannot be
        # solved means that the recovery reaches from one judged enable into
        # the next, which caps the search.
        set low 0.0
        set high 1e-9
        set bracket 0
        for {set step 0} {$step < 40} {incr step} {
            if {[catch {recover_miss {*}$arguments $high} result]} {
                break
            }
            if {[lindex $result 0] >= 0} {
                set bracket 1
                break
            }
            set low $high
            set delays [lindex $result 1]
            set high [expr {2.0*$high}]
        }
        if {$bracket} {
            for {set step 0} {$step < 60} {incr step} {
                set middle [expr {0.5*($low + $high)}]
                if {[lindex [recover_miss {*}$arguments $middle] 0] < 0} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            set recover [expr {0.5*($low + $high)}]
            set delays [lindex [recover_miss {*}$arguments $recover] 1]
        } else {
            set recover $low
            set reached 0
        }
    }
    set fit [dict create powerup [lindex $measured 0] offs $offs delays $delays \
        recover $recover reached $reached]
    dict set fit predicted [predicted_delays $edges $fit]
    return $fit
}

# Model delay at the last judged enable less the measured one, and the
# table solved for that recovery time constant
proc fit::recover_miss {edges offs table last_time last_delay recover} {
    set delays [table_for $edges $offs $table $recover]
    foreach rising [equivalent_times $edges $recover] {
        if {[lindex $rising 0] == $last_time} {
            set equivalent [lindex $rising 1]
        }
    }
    list [expr {[table_delay $offs $delays $equivalent] - $last_delay}] $delays
}

# Supply current time constants

proc fit::charge {times values start stop} {
    expr {[mean $times $values $start $stop] * ($stop - $start)}
}

# Rise time constant that gives the model the transistors' charge from the
# edge to the end of the enable delay. The model's current holds i0 until
# delay - tau*L and then rises as 1 - exp(-t/tau), so that it enters its
# 2 % band at the delay; its charge over the delay is linear in tau.
proc fit::rise_time_constant {charge i0 i_on delay} {
    if {$i_on <= 0 || $i_on <= $i0} {
        error "the supply current does not rise at the enable"
    }
    set entry [expr {log(($i_on - $i0) / (0.02*$i_on))}]
    if {$entry <= 1.0} {
        error "the supply current starts too close to its final value for a rise"
    }
    set tau [expr {($charge - $i0*$delay) / (($i_on - $i0)*($entry - 1.0) + 0.02*$i_on)}]
    if {$tau <= 0} {
        error "the supply current holds no more charge over the enable delay than it had at the edge"
    }
    set clamped 0
    if {$tau*$entry > $delay} {
        set tau [expr {$delay / $entry}]
        set clamped 1
    }
    dict create tau $tau clamped $clamped
}

# Fall time constant of the same charge as the transistors' above their off
# current after the edge
proc fit::fall_time_constant {charge i_start i_off} {
    if {$i_start <= $i_off} {
        error "the supply current does not fall at the disable"
    }
    if {$charge <= 0} {
        error "the supply current after the disable holds no charge above its off value"
    }
    expr {$charge / ($i_start - $i_off)}
}

# Compression staircase
#
# A level is {pin cycles settle}: available power, hold in whole tone
# cycles and 1 where the hold is long enough for an early window as well.
# Every level is read over its last read_cycles, a long one also over
# read_cycles starting read_cycles after its step.

proc fit::staircase_plan {levels t_tone freq read_cycles} {
    set plan {}
    set cycle 0
    foreach level $levels {
        lassign $level pin cycles settle
        if {$cycles != round($cycles) || $cycles < $read_cycles + 1} {
            error "a level of $cycles cycles is too short for its reading"
        }
        if {$settle && $cycles < 3*$read_cycles} {
            error "a level of $cycles cycles is too short for two windows"
        }
        set start [expr {$t_tone + $cycle/$freq}]
        incr cycle [expr {int($cycles)}]
        set stop [expr {$t_tone + $cycle/$freq}]
        set read [list [expr {$stop - $read_cycles/$freq}] $stop]
        set early {}
        if {$settle} {
            set early [list [expr {$start + $read_cycles/$freq}] [expr {$start + 2*$read_cycles/$freq}]]
        }
        lappend plan [dict create pin $pin start $start stop $stop read $read early $early]
    }
    return $plan
}

# Gain of one window, x being half the EMF, as {pin_dbm gain_db}
proc fit::window_gain {data window freq reference} {
    lassign $window start stop
    set times [dict get $data time]
    set out [fundamental $times [dict get $data out] $start $stop $freq $reference]
    set emf [fundamental $times [dict get $data emf] $start $stop $freq $reference]
    set x [expr {[cabs $emf] / 2.0}]
    if {$x <= 0 || [cabs $out] <= 0} {
        error "no tone in the window from $start s"
    }
    list [expr {10.0*log10($x*$x / 100.0 / 1e-3)}] [expr {20.0*log10([cabs $out] / $x)}]
}

# Gain, gate offset and settling of each level
proc fit::staircase_levels {data plan freq reference} {
    set times [dict get $data time]
    set levels {}
    foreach level $plan {
        lassign [window_gain $data [dict get $level read] $freq $reference] pin gain
        lassign [dict get $level read] start stop
        set gate [expr {1e3*[mean $times [dict get $data offset] $start $stop]}]
        set change {}
        if {[llength [dict get $level early]]} {
            set early [lindex [window_gain $data [dict get $level early] $freq $reference] 1]
            set change [expr {$gain - $early}]
        }
        lappend levels [dict create nominal [dict get $level pin] pin $pin gain $gain \
            gate_mv $gate change_db $change]
    }
    return $levels
}

# Largest change between the two windows of the long levels
proc fit::window_change {levels} {
    set changes {}
    foreach level $levels {
        if {[dict get $level change_db] ne ""} {
            lappend changes [dict get $level change_db]
        }
    }
    if {[llength $changes] == 0} {
        error "the staircase has no level with two windows"
    }
    largest $changes
}

# Gain step timing

# Time for the model's output to come within the band after it changes
# from one set to the other, with the pole of the new set. The departure
# from the final value decays as |H_from/H_to - 1| exp(-2 pi B t).
proc fit::switch_settling {from to half_bw {band_db 0.5}} {
    lassign [cdiv $from $to] ratio_re ratio_im
    set departure [expr {hypot($ratio_re - 1.0, $ratio_im)}]
    set bound [expr {1.0 - 10.0**(-$band_db/20.0)}]
    if {$departure <= $bound} {
        return 0.0
    }
    expr {log($departure / $bound) / (2.0*acos(-1.0)*$half_bw)}
}

# TO_LOW_S and TO_HIGH_S from the transistors' switching times, less the
# model's own settling
proc fit::switch_delays {to_low to_high high low} {
    variable centre
    foreach value [list $to_low $to_high] {
        if {![finite $value] || $value < 0} {
            error "a switching time of $value s is not a time"
        }
    }
    set h_high [pole_response $high $centre]
    set h_low [pole_response $low $centre]
    set settle_low [switch_settling $h_high $h_low [dict get $low half_bw]]
    set settle_high [switch_settling $h_low $h_high [dict get $high half_bw]]
    dict create \
        to_low [expr {max($to_low - $settle_low, 0.0)}] \
        to_high [expr {max($to_high - $settle_high, 0.0)}] \
        settle_low $settle_low settle_high $settle_high
}

# Parameters
#
# The model's parameter list gives the order, the type and the default of
# every parameter. A bench writes every parameter, those it does not fit at
# the model's default with a comment that says so.

proc fit::model_parameters {path} {
    variable number_pattern

    if {![file isfile $path]} {
        error "model source $path is missing"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan

    set parameters {}
    foreach {- type name default} [regexp -all -inline \
            {\mparameter\s+(real|integer)\s+([A-Za-z_]\w*)\s*=\s*([^,\s)]+)} $text] {
        if {![regexp $number_pattern $default]} {
            error "model parameter $name has a default that is not a number ($default)"
        }
        if {[lsearch -exact -index 0 $parameters $name] >= 0} {
            error "model parameter $name is declared twice"
        }
        lappend parameters [list $name $type [expr {$type eq "integer" ? int($default) : double($default)}]]
    }
    if {[llength $parameters] == 0} {
        error "model source $path declares no parameters"
    }
    return $parameters
}

proc fit::parameter_value {type value} {
    if {$type eq "integer"} {
        if {![string is integer -strict $value]} {
            error "parameter value $value is not an integer"
        }
        return $value
    }
    format_real $value
}

# Entries {name value comment} as the lines of an override list
proc fit::parameter_lines {entries} {
    set lines {}
    set last [expr {[llength $entries] - 1}]
    set index 0
    foreach entry $entries {
        lassign $entry name value comment
        set line ".$name\($value\)[expr {$index < $last ? "," : ""}]"
        if {$comment ne ""} {
            append line "  // $comment"
        }
        lappend lines $line
        incr index
    }
    return $lines
}

proc fit::parameter_text {title model values} {
    variable default_note

    foreach name [dict keys $values] {
        if {[lsearch -exact -index 0 $model $name] < 0} {
            error "$name is not a parameter of the model"
        }
    }
    set entries {}
    foreach parameter $model {
        lassign $parameter name type default
        if {[dict exists $values $name]} {
            lappend entries [list $name [parameter_value $type [dict get $values $name]] ""]
        } else {
            lappend entries [list $name [parameter_value $type $default] $default_note]
        }
    }
    set lines [lmap line $title {string cat "// " $line}]
    return "[join [concat $lines [parameter_lines $entries]] \n]\n"
}

# Read an override list as {name value fitted}
proc fit::read_parameters {path} {
    variable number_pattern
    variable default_note

    if {![file isfile $path]} {
        error "parameter file $path is missing"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan

    set entries {}
    set commas {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string match //* $line]} {
            continue
        }
        if {![regexp {^\.([A-Za-z_]\w*)\(([^()]*)\)(,?)\s*(//.*)?$} $line -> name value comma comment]} {
            error "parameter file $path: line $line_number is not of the form .NAME(value),"
        }
        if {![regexp $number_pattern $value]} {
            error "parameter file $path: line $line_number: \"$value\" is not a number"
        }
        if {[lsearch -exact -index 0 $entries $name] >= 0} {
            error "parameter file $path: $name is set twice"
        }
        lappend entries [list $name $value [expr {[string first $default_note $comment] < 0}]]
        lappend commas $comma
    }
    if {[llength $entries] == 0} {
        error "parameter file $path sets no parameter"
    }
    if {[lindex $commas end] ne "" || [lsearch -exact [lrange $commas 0 end-1] ""] >= 0} {
        error "parameter file $path: every line but the last must end in a comma"
    }
    return $entries
}

# Merge the benches' lists: each PATH NAMES pair after the first list gives
# the terms taken from PATH, and the rest come from the first. Each term must
# have been fitted where it is taken from.
proc fit::merge_parameters {first_path args} {
    if {[llength $args] == 0 || [llength $args] % 2} {
        error "merge_parameters takes a first list and PATH NAMES pairs"
    }
    set first [read_parameters $first_path]
    set order [lmap entry $first {lindex $entry 0}]
    set sources [dict create]
    set lists [dict create $first_path $first]
    foreach {path names} $args {
        set other [read_parameters $path]
        if {[lmap entry $other {lindex $entry 0}] ne $order} {
            error "$first_path and $path do not list the same parameters"
        }
        dict set lists $path $other
        foreach name $names {
            if {$name ni $order} {
                error "no list sets $name"
            }
            if {[dict exists $sources $name]} {
                error "$name is taken from two lists"
            }
            dict set sources $name $path
        }
    }

    set entries {}
    foreach name $order index [lsearch -all $order *] {
        set source [expr {[dict exists $sources $name] ? [dict get $sources $name] : $first_path}]
        lassign [lindex [dict get $lists $source] $index] - value fitted
        if {!$fitted} {
            error "$name is not fitted in $source"
        }
        lappend entries [list $name $value ""]
    }
    return $entries
}
