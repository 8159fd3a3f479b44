# Two-tone intercept from the two_tone bench's waveforms

namespace eval two_tone {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable tones {2.43e9 2.45e9}
    variable resistance 50.0
    variable floor_margin_db 20.0
    variable quiet 0
}

# Report a step on stderr
proc two_tone::note {message} {
    variable quiet
    if {!$quiet} {
        puts stderr "two_tone: $message"
    }
}

# Tones, products and spacing by name
proc two_tone::frequencies {} {
    variable tones
    lassign $tones low high
    dict create tone_low $low tone_high $high im3_low [expr {2 * $low - $high}] \
        im3_high [expr {2 * $high - $low}] spacing [expr {$high - $low}]
}

# Fourier kernel of one linear segment: the weights of its first and last
# values, each a complex pair, phased to the segment's start
proc two_tone::kernel {omega start step} {
    set u [expr {$omega * $step}]
    set c [expr {cos($u)}]
    set s [expr {sin($u)}]

    # 1 - cos(u) as 2 sin^2(u/2), to avoid cancellation at small steps
    set versine [expr {2.0 * sin($u / 2.0) ** 2}]
    set i0_re [expr {$s / $omega}]
    set i0_im [expr {-$versine / $omega}]
    set i1_re [expr {($u * $s - $versine) / ($omega * $omega * $step)}]
    set i1_im [expr {-($s - $u * $c) / ($omega * $omega * $step)}]

    set phase [expr {$omega * $start}]
    set p_re [expr {cos($phase)}]
    set p_im [expr {-sin($phase)}]
    set first_re [expr {$i0_re - $i1_re}]
    set first_im [expr {$i0_im - $i1_im}]
    list [expr {$p_re * $first_re - $p_im * $first_im}] [expr {$p_re * $first_im + $p_im * $first_re}] \
        [expr {$p_re * $i1_re - $p_im * $i1_im}] [expr {$p_re * $i1_im + $p_im * $i1_re}]
}

# Read the wrdata file into windows of {time output source} rows
proc two_tone::read_windows {path} {
    variable number_pattern
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    if {[file size $path] == 0} {
        error "$path: file is empty"
    }
    set chan [open $path r]
    try {
        set header [lmap column [gets $chan] {string map {v( "" ) ""} $column}]
        if {$header ne {time rfout source window}} {
            error "$path: line 1: expected the columns time, v(rfout), v(source), window"
        }
        set windows {}
        set line_number 1
        while {[gets $chan line] >= 0} {
            incr line_number
            if {[string trim $line] eq ""} {
                continue
            }
            if {[llength $line] != 4} {
                error "$path: line $line_number: expected 4 columns, found [llength $line]"
            }
            foreach value $line {
                if {![regexp $number_pattern $value]} {
                    error "$path: line $line_number: \"$value\" is not a number"
                }
            }
            lassign $line time output source window
            if {$window == 0} {
                continue
            }
            if {$window != round($window)} {
                error "$path: line $line_number: window \"$window\" is not a whole number"
            }
            dict lappend windows [expr {int(round($window))}] [list $time $output $source]
        }
    } finally {
        close $chan
    }
    if {[dict size $windows] == 0} {
        error "$path: no rows inside a read window"
    }
    return $windows
}

# Amplitudes of the tones and products of both signals over one window
proc two_tone::amplitudes {rows} {
    set frequencies [frequencies]
    if {[llength $rows] < 3} {
        error "fewer than three points"
    }
    set start [lindex $rows 0 0]
    set span [expr {[lindex $rows end 0] - $start}]

    # A window must hold whole periods of every tone and product
    dict for {name frequency} $frequencies {
        set cycles [expr {$span * $frequency}]
        if {abs($cycles - round($cycles)) > 1e-6 || round($cycles) < 1} {
            error [format "a window of %.6g ns holds %.6f periods of %s at %.4g GHz, not a whole number" \
                [expr {$span * 1e9}] $cycles $name [expr {$frequency / 1e9}]]
        }
    }

    set names {tone_low tone_high im3_low im3_high}
    set omegas [lmap name $names {expr {2.0 * acos(-1) * [dict get $frequencies $name]}}]
    set sums [lrepeat [llength $names] {0.0 0.0 0.0 0.0}]
    set previous ""
    foreach row $rows {
        lassign $row time output source
        if {$previous ne ""} {
            lassign $previous time0 output0 source0
            set step [expr {$time - $time0}]
            if {$step <= 0} {
                error "time does not rise at [format %.15g $time] s"
            }
            set index 0
            foreach omega $omegas {
                lassign [kernel $omega [expr {$time0 - $start}] $step] a_re a_im b_re b_im
                lassign [lindex $sums $index] out_re out_im src_re src_im
                lset sums $index [list \
                    [expr {$out_re + $a_re * $output0 + $b_re * $output}] \
                    [expr {$out_im + $a_im * $output0 + $b_im * $output}] \
                    [expr {$src_re + $a_re * $source0 + $b_re * $source}] \
                    [expr {$src_im + $a_im * $source0 + $b_im * $source}]]
                incr index
            }
        }
        set previous $row
    }

    # A cosine of amplitude A gives A/2 over the span
    set result {}
    foreach name $names sum $sums {
        lassign $sum out_re out_im src_re src_im
        dict set result output $name [expr {2.0 * hypot($out_re, $out_im) / $span}]
        dict set result source $name [expr {2.0 * hypot($src_re, $src_im) / $span}]
    }
    return $result
}

# Power in dBm of an output amplitude, and available power of a source EMF
proc two_tone::output_dbm {amplitude} {
    variable resistance
    expr {10.0 * log10($amplitude ** 2 / (2.0 * $resistance) / 1e-3)}
}

proc two_tone::available_dbm {emf} {
    variable resistance
    expr {10.0 * log10($emf ** 2 / (8.0 * $resistance) / 1e-3)}
}

# Least-squares slope of y over x
proc two_tone::slope {xs ys} {
    set n [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set num 0.0
    set den 0.0
    foreach x $xs y $ys {
        set num [expr {$num + ($x - $mean_x) * ($y - $mean_y)}]
        set den [expr {$den + ($x - $mean_x) ** 2}]
    }
    if {$den == 0} {
        error "all levels have the same input power"
    }
    expr {$num / $den}
}

proc two_tone::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Intercepts at every level, their means and the slopes over the levels
proc two_tone::analyse {windows} {
    variable floor_margin_db
    set levels [lsort -integer [dict keys $windows]]
    if {$levels ne [lmap n $levels {expr {[lsearch $levels $n] + 1}}] || [llength $levels] < 2} {
        error "expected windows 1 to N with N of 2 or more, found [join $levels {, }]"
    }

    set figures {}
    foreach name {pin low_iip3 high_iip3 im3 fund} {
        set $name {}
    }
    foreach level $levels {
        if {[catch {amplitudes [dict get $windows $level]} found]} {
            error "window $level: $found"
        }
        set out [dict get $found output]
        set src [dict get $found source]
        set pin_low [available_dbm [dict get $src tone_low]]
        set pin_high [available_dbm [dict get $src tone_high]]
        set fund_low [output_dbm [dict get $out tone_low]]
        set fund_high [output_dbm [dict get $out tone_high]]
        set im3_low [output_dbm [dict get $out im3_low]]
        set im3_high [output_dbm [dict get $out im3_high]]

        # The source's own products give the numerical floor of the read
        set floor_dbc [expr {20.0 * log10(max([dict get $src im3_low], [dict get $src im3_high], 1e-300)
            / min([dict get $src tone_low], [dict get $src tone_high]))}]
        set im3_dbc [expr {max($im3_low - $fund_low, $im3_high - $fund_high)}]
        if {$im3_dbc - $floor_dbc < $floor_margin_db} {
            error [format "window %d: IM3 at %.1f dBc lies within %g dB of the read's floor at %.1f dBc" \
                $level $im3_dbc $floor_margin_db $floor_dbc]
        }

        set level_low [expr {$pin_low + ($fund_low - $im3_low) / 2.0}]
        set level_high [expr {$pin_high + ($fund_high - $im3_high) / 2.0}]
        lappend pin [expr {($pin_low + $pin_high) / 2.0}]
        lappend low_iip3 $level_low
        lappend high_iip3 $level_high
        lappend im3 [expr {($im3_low + $im3_high) / 2.0}]
        lappend fund [expr {($fund_low + $fund_high) / 2.0}]
        dict set figures level${level}_pin_dbm [lindex $pin end]
        dict set figures level${level}_iip3_dbm [expr {($level_low + $level_high) / 2.0}]
        dict set figures level${level}_floor_dbc $floor_dbc
    }

    set low [mean $low_iip3]
    set high [mean $high_iip3]
    dict set figures iip3_dbm [expr {($low + $high) / 2.0}]
    dict set figures iip3_low_dbm $low
    dict set figures iip3_high_dbm $high
    dict set figures im3_slope [slope $pin $im3]
    dict set figures fund_slope [slope $pin $fund]
    dict set figures gain_db [expr {[lindex $fund 0] - [lindex $pin 0]}]
    dict set figures gain_change_db [expr {[lindex $fund end] - [lindex $pin end] - [lindex $fund 0] + [lindex $pin 0]}]
    return $figures
}

proc two_tone::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh tcl/two_tone.tcl WAVEFORMS"
    }
    set path [lindex $arguments 0]
    note "reading $path"
    set windows [read_windows $path]
    note "[dict size $windows] read windows"
    dict for {name value} [analyse $windows] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {two_tone::main $::argv} message]} {
        puts stderr "two_tone: $message"
        exit 1
    }
}
