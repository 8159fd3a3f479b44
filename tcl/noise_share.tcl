# Share of the kit's 1/f noise in the noise figure

namespace eval noise_share {
    variable boltzmann 1.380649e-23
    variable t0 290.0
    variable r0 50.0
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Read the "name = value" lines that ngspice's print wrote
proc noise_share::read_summary {path} {
    variable number_pattern

    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan

    set values [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path: line $line_number is not \"name = value\""
        }
        if {![regexp $number_pattern $value]} {
            error "$path: line $line_number: \"$value\" is not a number"
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name {frequency inoise_spectrum onoise_spectrum} {
        if {![dict exists $values $name]} {
            error "$path: no $name"
        }
    }
    return $values
}

# Split the added noise into its 1/f part and the rest
proc noise_share::analyse {values frequency} {
    variable boltzmann
    variable t0
    variable r0

    if {abs([dict get $values frequency] - $frequency) > 1e-6 * $frequency} {
        error "summary taken at [dict get $values frequency] Hz, not at $frequency Hz"
    }
    set total [dict get $values onoise_spectrum]
    if {$total <= 0} {
        error "total output noise is $total"
    }

    set flicker 0.0
    set terms 0
    dict for {name value} $values {
        if {[string match onoise.*.1overf $name]} {
            set flicker [expr {$flicker + $value * $value}]
            incr terms
        }
    }
    if {$terms == 0} {
        error "the summary holds no 1/f terms"
    }
    set share [expr {$flicker / ($total * $total)}]
    if {$share > 1.0} {
        error "the 1/f terms exceed the total output noise"
    }

    set inoise [dict get $values inoise_spectrum]
    set excess [expr {$inoise * $inoise / (4.0 * $boltzmann * $t0 * $r0)}]
    set nf [expr {10.0 * log10(1.0 + $excess)}]
    set nf_without [expr {10.0 * log10(1.0 + $excess * (1.0 - $share))}]
    return [dict create flicker_pct [expr {100.0 * $share}] \
        nf_summary_db $nf nf_without_flicker_db $nf_without \
        flicker_db [expr {$nf - $nf_without}] flicker_terms $terms]
}

proc noise_share::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh tcl/noise_share.tcl SUMMARY FREQUENCY_HZ"
    }
    lassign $arguments path frequency
    puts stderr "noise_share: reading $path"
    set result [analyse [read_summary $path] $frequency]
    puts stderr "noise_share: [dict get $result flicker_terms] 1/f terms"
    foreach name {flicker_pct nf_summary_db nf_without_flicker_db flicker_db} {
        puts [format "%s = %.6g" $name [dict get $result $name]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {noise_share::main $::argv} message]} {
        puts stderr "noise_share: $message"
        exit 1
    }
}
