# Touchstone file from the sp bench

source [file join [file dirname [file normalize [info script]]] stability.tcl]

namespace eval touchstone {}

# Write the rows of a wrdata file as Touchstone 1.1 text
proc touchstone::text {path title} {
    set lines [list "! $title" "! written by tcl/touchstone.tcl from [file tail $path]" "# Hz S RI R 50"]
    foreach row [stability::read_rows $path] {
        lassign $row line_number freq s11 s21 s12 s22
        set fields [list [format %.10e $freq]]
        foreach pair [list $s11 $s21 $s12 $s22] {
            foreach part $pair {
                lappend fields [format %.10e $part]
            }
        }
        lappend lines [join $fields " "]
    }
    return [join $lines \n]\n
}

proc touchstone::main {arguments} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh touchstone.tcl SPARAMS_TXT OUTPUT_S2P TITLE"
        return 1
    }
    lassign $arguments source target title
    if {[catch {text $source $title} result]} {
        puts stderr "touchstone: $result"
        return 1
    }
    set chan [open $target w]
    puts -nonewline $chan $result
    close $chan
    puts "touchstone: wrote $target"
    return 0
}

if {[info script] eq $::argv0} {
    exit [touchstone::main $::argv]
}
