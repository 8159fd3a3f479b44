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

# Read wrdata idd v(rfout) v(source) as a dict of columns
proc fit::read_tran {path} {
    set times {}
    set idd {}
    set out {}
    set emf {}
    set last -1e300
    set line 0
    foreach row [read_columns $path 6 "transient"] {
        incr line
        check_scale $path $row {2 4} "transient" $line
        lassign $row time current - output - source
        if {$time < $last} {
            error "transient file $path: row $line: time runs backwards"
        }
        set last $time
        lappend times $time
        lappend idd $current
        lappend out $output
        lappend emf $source
    }
    if {[llength $times] < 2} {
        error "transient file $path holds a single time point"
    }
    dict create time $times idd $idd out $out emf $emf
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

# Time from start until a column enters its band about final and stays
proc fit::settling {times values start stop final band} {
    set points [window $times $values $start $stop]
    set last_outside -1
    set index 0
    foreach point $points {
        if {abs([lindex $point 1] - $final) > $band} {
            set last_outside $index
        }
        incr index
    }
    if {$last_outside < 0} {
        return 0.0
    }
    if {$last_outside == [llength $points] - 1} {
        error "the current is still outside its band at the end of the window"
    }
    lassign [lindex $points $last_outside] ta va
    lassign [lindex $points $last_outside+1] tb vb
    set excess_a [expr {abs($va - $final) - $band}]
    set excess_b [expr {abs($vb - $final) - $band}]
    set entry [expr {$ta + ($tb - $ta) * $excess_a / ($excess_a - $excess_b)}]
    expr {$entry - $start}
}

# SV parameter override list
proc fit::format_real {value} {
    if {![finite $value]} {
        error "parameter value $value is not a finite number"
    }
    set text [format %.17g $value]
    if {[regexp {^-?[0-9]+$} $text]} {
        append text .0
    }
    return $text
}

proc fit::parameter_text {corner parameters} {
    set names {GAIN_RE GAIN_IM CENTRE_HZ HALF_BW_HZ OFF_RE OFF_IM NOISE_V2HZ C3 ENABLE_DELAY_S IDD_ON_MA IDD_OFF_MA}
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "parameter $name has no value"
        }
        set $name [format_real [dict get $parameters $name]]
    }
    set lines [list \
        "// sugarmatch model parameters at $corner" \
        "// generated by model/extract.tcl from the transistors at this corner" \
        ".TS(2.5e-10)," \
        ".GAIN_RE($GAIN_RE), .GAIN_IM($GAIN_IM)," \
        ".CENTRE_HZ($CENTRE_HZ), .HALF_BW_HZ($HALF_BW_HZ)," \
        ".OFF_RE($OFF_RE), .OFF_IM($OFF_IM)," \
        ".NOISE_V2HZ($NOISE_V2HZ)," \
        ".C3($C3)," \
        ".ENABLE_DELAY_S($ENABLE_DELAY_S)," \
        ".IDD_ON_MA($IDD_ON_MA), .IDD_OFF_MA($IDD_OFF_MA)," \
        ".SEED([dict get $parameters SEED])"]
    return "[join $lines \n]\n"
}
