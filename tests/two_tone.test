# Two-tone intercept tests

package require tcltest 2.5
namespace import ::tcltest::test

tcltest::configure -verbose {body pass error}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root tcl two_tone.tcl]
source $script
set two_tone::quiet 1

cd $root
set cases tests/cases/two_tone
set scratch [file join build tests two_tone]
file delete -force $scratch
file mkdir $scratch

# Run the command line, return {status stdout stderr}
proc run_cli {args} {
    set out_chan [file tempfile out_path]
    set err_chan [file tempfile err_path]
    close $out_chan
    close $err_chan

    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args >$out_path 2>$err_path} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            file delete $out_path $err_path
            error "command line did not run: $message"
        }
        set status [lindex $code 2]
    }

    set result [list $status]
    foreach path [list $out_path $err_path] {
        set chan [open $path r]
        lappend result [read $chan]
        close $chan
        file delete $path
    }
    return $result
}

# Cubic coefficient that puts the intercept at the given available power,
# with linear gain a1 on the EMF
proc cubic_for {iip3_dbm a1} {
    set emf_squared [expr {8.0 * 50.0 * 1e-3 * 10 ** ($iip3_dbm / 10.0)}]
    expr {-4.0 * $a1 / (3.0 * $emf_squared)}
}

# Write a two-tone waveform through y = a1 x + a3 x^3 (plus an optional
# lone tone at 2.41 GHz of extra * a3 x^3's own product) as the bench's
# wrdata file. Steps jitter by a fixed-seed generator, and every window
# starts and ends on its exact time.
proc synthesise {path a1 a3 args} {
    set options [dict merge {levels {-40 -35 -30} read 100e-9 step 6.25e-12 extra 0.0} $args]
    dict with options {}
    set pi [expr {acos(-1)}]
    set w_low [expr {2 * $pi * 2.43e9}]
    set w_high [expr {2 * $pi * 2.45e9}]
    set w_product [expr {2 * $pi * 2.41e9}]
    set seed 12345

    set chan [open $path w]
    puts $chan " time                   v(rfout)               v(source)              window"
    set level 0
    foreach p_dbm $levels {
        incr level
        set emf [expr {20.0 * sqrt(1e-3 * 10 ** ($p_dbm / 10.0))}]
        set start [expr {11.8e-6 + ($level - 1) * 300e-9}]
        set count [expr {int(round($read / $step))}]

        # a few points between the windows, then the window itself
        foreach {offset window} [list -20e-12 0 -10e-12 0] {
            lappend points [list [expr {$start + $offset}] 0]
        }
        for {set i 0} {$i <= $count} {incr i} {
            set jitter 0.0
            if {$i > 0 && $i < $count} {
                set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
                set jitter [expr {($seed / 2147483648.0 - 0.5) * $step / 4.0}]
            }
            lappend points [list [expr {$start + $i * $read / $count + $jitter}] $level]
        }
        foreach {time window} [join $points] {
            set x [expr {$emf * (cos($w_low * $time) + cos($w_high * $time))}]
            set y [expr {$a1 * $x + $a3 * $x ** 3 + $extra * $a3 * 0.75 * $emf ** 3 * cos($w_product * $time)}]
            puts $chan [format "% .15e % .15e % .15e % .15e" $time $y $x $window]
        }
        set points {}
    }
    close $chan
    return $path
}

# Analyse a file and round the figures that the tests compare
proc figures {path} {
    set found [two_tone::analyse [two_tone::read_windows $path]]
    dict map {name value} $found {format %.2f $value}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set a1 2.5

# Known answers

test cubic-known {a chosen cubic gives its intercept within 0.1 dB} -body {
    set found [figures [synthesise [file join $scratch known.txt] $a1 [cubic_for -5.0 $a1]]]
    list [near [dict get $found iip3_dbm] -5.0 0.1] [near [dict get $found iip3_low_dbm] -5.0 0.1] \
        [near [dict get $found iip3_high_dbm] -5.0 0.1] [near [dict get $found im3_slope] 3.0 0.05] \
        [near [dict get $found fund_slope] 1.0 0.05] [near [dict get $found gain_db] 13.98 0.02] \
        [lmap level {1 2 3} {near [dict get $found level${level}_pin_dbm] [expr {-45.0 + 5 * $level}] 0.02}]
} -result {1 1 1 1 1 1 {1 1 1}}

test cubic-other {a second intercept, 10 dB higher, reads as such} -body {
    set found [figures [synthesise [file join $scratch other.txt] $a1 [cubic_for 5.0 $a1]]]
    near [dict get $found iip3_dbm] 5.0 0.1
} -result 1

test cubic-halved {half the cubic moves the intercept up by 3 dB} -body {
    set found [figures [synthesise [file join $scratch halved.txt] $a1 [expr {[cubic_for -5.0 $a1] / 2}]]]
    near [dict get $found iip3_dbm] [expr {-5.0 + 10 * log10(2)}] 0.1
} -result 1

test cubic-sign {an expanding cubic has the same intercept and a rising gain} -body {
    set compressing [figures [synthesise [file join $scratch compressing.txt] $a1 [cubic_for -5.0 $a1]]]
    set expanding [figures [synthesise [file join $scratch expanding.txt] $a1 [expr {-[cubic_for -5.0 $a1]}]]]
    list [near [dict get $expanding iip3_dbm] -5.0 0.1] \
        [expr {[dict get $compressing gain_change_db] < -0.05}] [expr {[dict get $expanding gain_change_db] > 0.05}]
} -result {1 1 1}

test products-apart {a lower product doubled moves only the lower intercept, by 3 dB} -body {
    set found [figures [synthesise [file join $scratch apart.txt] $a1 [cubic_for -5.0 $a1] extra 1.0]]
    list [near [dict get $found iip3_low_dbm] [expr {-5.0 - 10 * log10(2)}] 0.1] \
        [near [dict get $found iip3_high_dbm] -5.0 0.1]
} -result {1 1}

test cli-figures {the command line prints each figure as name = number} -body {
    lassign [run_cli [file join $scratch known.txt]] status stdout stderr
    list $status [regexp -all -line {^\w+ = \S+$} $stdout] [regexp -line {^iip3_dbm = -5\.0} $stdout] \
        [regexp {two_tone: reading } $stderr] [regexp {3 read windows} $stderr]
} -result {0 16 1 1 1}

# Reads that must fail

test window-50ns {a 50 ns window is not whole periods of the products} -body {
    two_tone::analyse [two_tone::read_windows [synthesise [file join $scratch short.txt] $a1 [cubic_for -5.0 $a1] read 50e-9]]
} -returnCodes error -result {window 1: a window of 50 ns holds 121.500000 periods of tone_low at 2.43 GHz, not a whole number}

test linear-floor {a linear waveform has no products above the floor} -body {
    two_tone::analyse [two_tone::read_windows [synthesise [file join $scratch linear.txt] $a1 0.0]]
} -returnCodes error -match glob -result {window 1: IM3 at * dBc lies within 20 dB of the read's floor at * dBc}

test one-level {a single level gives no slope} -body {
    two_tone::analyse [two_tone::read_windows [synthesise [file join $scratch one.txt] $a1 [cubic_for -5.0 $a1] levels -30]]
} -returnCodes error -result {expected windows 1 to N with N of 2 or more, found 1}

set failures {
    absent.txt      {no such file}
    empty.txt       {file is empty}
    bad_header.txt  {line 1: expected the columns time, v(rfout), v(source), window}
    short_row.txt   {line 3: expected 4 columns, found 3}
    non_numeric.txt {line 3: "nan" is not a number}
    no_window.txt   {no rows inside a read window}
}

foreach {name reason} $failures {
    test garbled-$name "a garbled file ($name) fails on the command line" -body {
        set path [file join $cases $name]
        lassign [run_cli $path] status stdout stderr
        list $status $stdout [lindex [split [string trim $stderr] \n] end]
    } -result [list 1 {} "two_tone: [file join $cases $name]: $reason"]
}

test cli-usage {the command line takes exactly one file} -body {
    lassign [run_cli] status stdout stderr
    list $status $stdout [string trim $stderr]
} -result {1 {} {two_tone: usage: tclsh tcl/two_tone.tcl WAVEFORMS}}

file delete -force $scratch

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
