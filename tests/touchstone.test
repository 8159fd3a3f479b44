# Touchstone writer tests

package require tcltest 2.5
namespace import ::tcltest::test

tcltest::configure -verbose {body pass error}

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] tcl touchstone.tcl]
set cases [file join $here cases]
source $script

# Data lines of the written text, as lists of numbers
proc data_lines {text} {
    set rows {}
    foreach line [split [string trim $text] \n] {
        if {[string match {[!#]*} $line]} {
            continue
        }
        lappend rows [lmap field $line {expr {double($field)}}]
    }
    return $rows
}

# Run the command line, return {status stderr}
proc run_cli {args} {
    set status 0
    set stderr ""
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@1} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "command line did not run: $message"
        }
        set status [lindex $code 2]
        set stderr $message
    }
    list $status $stderr
}

# Option line and order of the two-port columns

test option-line {hertz, S, real and imaginary, 50 ohm} -body {
    set text [touchstone::text [file join $cases twoport_hand.txt] "hand case"]
    lsearch -inline [split $text \n] "#*"
} -result {# Hz S RI R 50}

# In twoport_hand.txt S21 at 2.4 GHz is 4 and S12 is 0.1j, so swapped
# columns or parts move the 4 away from the third and fourth numbers.
test column-order {S11, S21, S12, S22 in real and imaginary parts} -body {
    set rows [data_lines [touchstone::text [file join $cases twoport_hand.txt] "hand case"]]
    lindex $rows 1
} -result {2400000000.0 0.6 0.0 4.0 0.0 0.0 0.1 0.0 0.5}

test row-count {one data line a frequency, in file order} -body {
    set rows [data_lines [touchstone::text [file join $cases twoport_hand.txt] "hand case"]]
    lmap row $rows {lindex $row 0}
} -result {1000000000.0 2400000000.0 5000000000.0}

test header-skipped {the wr_vecnames header is not a data line} -body {
    set rows [data_lines [touchstone::text [file join $cases attenuator_6db.txt] "attenuator"]]
    llength $rows
} -result 20

# Bad input

test cli-missing {a missing file fails} -body {
    set target [file join [tcltest::temporaryDirectory] missing.s2p]
    lassign [run_cli [file join $cases missing.txt] $target title] status message
    list $status [string match "*no such file*" $message] [file exists $target]
} -result {1 1 0}

test cli-garbled {a garbled number fails} -body {
    set target [file join [tcltest::temporaryDirectory] garbled.s2p]
    lassign [run_cli [file join $cases non_numeric.txt] $target title] status message
    list $status [string match "*is not a number*" $message] [file exists $target]
} -result {1 1 0}

test cli-short-row {a short row fails} -body {
    set target [file join [tcltest::temporaryDirectory] short.s2p]
    lassign [run_cli [file join $cases short_row.txt] $target title] status message
    list $status [string match "*expected 12 fields*" $message] [file exists $target]
} -result {1 1 0}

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
