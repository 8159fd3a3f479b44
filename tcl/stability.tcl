# Rollett stability from ngspice S-parameters

namespace eval stability {
    variable band_low 1e8
    variable band_high 1e10
    variable columns 12
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Complex arithmetic on {re im} pairs
proc stability::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc stability::sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc stability::magnitude {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

# Read wrdata rows as {line freq s11 s21 s12 s22}
proc stability::read_rows {path} {
    variable columns
    variable number_pattern

    if {![file isfile $path]} {
        error "$path: no such file"
    }
    if {[file size $path] == 0} {
        error "$path: file is empty"
    }
    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan

    set rows {}
    set line_number 0
    foreach line $lines {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }

        # Skip the header that wr_vecnames adds
        if {$line_number == 1 && [lindex $fields 0] eq "frequency"} {
            if {[llength $fields] != $columns} {
                error "$path: line 1: header has [llength $fields] fields, expected $columns"
            }
            continue
        }

        if {[llength $fields] != $columns} {
            error "$path: line $line_number: expected $columns fields, found [llength $fields]"
        }
        foreach field $fields {
            if {![regexp $number_pattern $field]} {
                error "$path: line $line_number: field \"$field\" is not a number"
            }
        }

        # Check that the four frequency columns agree
        set freq [lindex $fields 0]
        foreach index {3 6 9} {
            set other [lindex $fields $index]
            if {abs($other - $freq) > 1e-9 * abs($freq)} {
                error "$path: line $line_number: frequency columns disagree ($freq and $other)"
            }
        }

        set row [list $line_number [expr {double($freq)}]]
        foreach index {1 4 7 10} {
            lappend row [lrange $fields $index [expr {$index + 1}]]
        }
        lappend rows $row
    }

    if {[llength $rows] == 0} {
        error "$path: contains no data rows"
    }
    return $rows
}

# Compute Rollett K and |Delta| at one point
proc stability::point {s11 s21 s12 s22} {
    set feedback [mul $s12 $s21]
    set feedback_magnitude [magnitude $feedback]
    if {$feedback_magnitude == 0} {
        error "|S12*S21| is zero, so K is undefined"
    }
    set delta [magnitude [sub [mul $s11 $s22] $feedback]]
    set k [expr {(1 - [magnitude $s11]**2 - [magnitude $s22]**2 + $delta**2) / (2 * $feedback_magnitude)}]
    list $k $delta
}

# Evaluate every in-band row as {freq k delta}
proc stability::band_points {path} {
    variable band_low
    variable band_high

    set points {}
    foreach row [read_rows $path] {
        lassign $row line_number freq s11 s21 s12 s22
        if {$freq < $band_low || $freq > $band_high} {
            continue
        }
        if {[catch {point $s11 $s21 $s12 $s22} result]} {
            error "$path: line $line_number: $result"
        }
        lappend points [list $freq {*}$result]
    }

    if {[llength $points] == 0} {
        error "$path: no point between 0.1 GHz and 10 GHz"
    }
    return $points
}

# Pick least K and greatest |Delta|
proc stability::worst {points} {
    if {[llength $points] == 0} {
        error "no points to pick from"
    }
    lassign [lindex $points 0] freq k delta
    set result [dict create k_min $k k_min_freq $freq delta_max $delta delta_max_freq $freq]
    foreach point [lrange $points 1 end] {
        lassign $point freq k delta
        if {$k < [dict get $result k_min]} {
            dict set result k_min $k
            dict set result k_min_freq $freq
        }
        if {$delta > [dict get $result delta_max]} {
            dict set result delta_max $delta
            dict set result delta_max_freq $freq
        }
    }
    return $result
}

proc stability::analyse {path} {
    worst [band_points $path]
}

proc stability::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh stability.tcl FILE"
        return 1
    }
    if {[catch {analyse [lindex $arguments 0]} result]} {
        puts stderr "stability: $result"
        return 1
    }
    dict with result {
        puts [format "k_min = %.12g" $k_min]
        puts [format "k_min_freq_ghz = %.12g" [expr {$k_min_freq / 1e9}]]
        puts [format "delta_max = %.12g" $delta_max]
        puts [format "delta_max_freq_ghz = %.12g" [expr {$delta_max_freq / 1e9}]]
    }
    return 0
}

if {[info script] eq $::argv0} {
    exit [stability::main $::argv]
}
