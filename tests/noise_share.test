# 1/f share tests

package require tcltest 2.5
namespace import ::tcltest::test

tcltest::configure -verbose {body pass error}

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] tcl noise_share.tcl]
set cases [file join $here cases noise_share]
source $script

proc share_of {name {frequency 2.4e9}} {
    noise_share::analyse [noise_share::read_summary [file join $::cases $name]] $frequency
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# known case: F - 1 = 1, 1/f terms 1.2 and 1.6 nV against 4 nV, so a quarter
test known-share {the 1/f terms are summed in power} -body {
    near [dict get [share_of known.txt] flicker_pct] 25.0 1e-9
} -result 1

test known-figures {NF with and without the 1/f terms} -body {
    set result [share_of known.txt]
    list [near [dict get $result nf_summary_db] 3.0103 1e-4] \
        [near [dict get $result nf_without_flicker_db] 2.4304 1e-4] \
        [near [dict get $result flicker_db] 0.5799 1e-4] \
        [dict get $result flicker_terms]
} -result {1 1 1 2}

test wrong-frequency {a summary at another frequency fails} -body {
    share_of wrong_frequency.txt
} -returnCodes error -match glob -result {*2440000000.0 Hz, not at 2.4e9 Hz*}

test no-flicker {a summary without 1/f terms fails} -body {
    share_of no_flicker.txt
} -returnCodes error -match glob -result {*no 1/f terms*}

test no-total {a summary without the total fails} -body {
    share_of no_total.txt
} -returnCodes error -match glob -result {*no onoise_spectrum*}

test garbled {a line with an extra field fails} -body {
    share_of garbled.txt
} -returnCodes error -match glob -result {*line 4 is not*}

test not-number {a value that is no number fails} -body {
    share_of not_number.txt
} -returnCodes error -match glob -result {*"nan" is not a number*}

test empty {an empty summary fails} -body {
    share_of empty.txt
} -returnCodes error -match glob -result {*no frequency*}

test missing {a missing summary fails} -body {
    share_of absent.txt
} -returnCodes error -match glob -result {*no such file*}

test command-line {the command prints the figures} -body {
    exec [info nameofexecutable] $script [file join $cases known.txt] 2.4e9 2>@1
} -match glob -result {*flicker_pct = 25*flicker_db = 0.57991*}

# Summary
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
