# Rollett stability tests

package require tcltest 2.5
namespace import ::tcltest::test

tcltest::configure -verbose {body pass error}

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] tcl stability.tcl]
set cases [file join $here cases]
source $script

# Hand-worked points, {freq s11 s21 s12 s22 k delta}
#
# A at 1 GHz: S11 = 0.5, S21 = 2j, S12 = 0.1, S22 = 0.3-0.4j
#   S11*S22 = 0.15-0.2j, S12*S21 = 0.2j, Delta = 0.15-0.4j
#   |Delta|^2 = 0.0225+0.16 = 0.1825, |Delta| = sqrt(0.1825)
#   K = (1-0.25-0.25+0.1825)/(2*0.2) = 0.6825/0.4 = 1.70625
#
# B at 2.4 GHz: S11 = 0.6, S21 = 4, S12 = 0.1j, S22 = 0.5j
#   S11*S22 = 0.3j, S12*S21 = 0.4j, Delta = -0.1j, |Delta| = 0.1
#   K = (1-0.36-0.25+0.01)/(2*0.4) = 0.4/0.8 = 0.5
#
# C at 5 GHz: S11 = -0.8, S21 = 2, S12 = 0.1j, S22 = 0.6
#   S11*S22 = -0.48, S12*S21 = 0.2j, Delta = -0.48-0.2j
#   |Delta|^2 = 0.2304+0.04 = 0.2704, |Delta| = 0.52
#   K = (1-0.64-0.36+0.2704)/(2*0.2) = 0.2704/0.4 = 0.676
set hand {
    A {1e9   {0.5 0} {0 2} {0.1 0} {0.3 -0.4} 1.70625 0.42720018726587655}
    B {2.4e9 {0.6 0} {4 0} {0 0.1} {0 0.5}    0.5     0.1}
    C {5e9   {-0.8 0} {2 0} {0 0.1} {0.6 0}   0.676   0.52}
}

# Out-of-band point X in band_edges.txt: S11 = 0.9, S21 = 5, S12 = 0.1, S22 = 0.9j
#   Delta = 0.81j-0.5, |Delta| = sqrt(0.9061) = 0.951893...
#   K = (1-0.81-0.81+0.9061)/(2*0.5) = 0.2861

# Compare to a relative tolerance, return a mismatch note or nothing
proc mismatch {label actual expected {tolerance 1e-9}} {
    if {![string is double -strict $actual]
            || abs($actual - $expected) > $tolerance * abs($expected)} {
        return [list "$label: got $actual, expected $expected"]
    }
    return {}
}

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

# Parse "name = value" lines into a dict, in order
proc parse_figures {text} {
    set figures {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unexpected output line: $line"
        }
        dict set figures $name $value
    }
    return $figures
}

# Pick the named figures out of a worst-case dict
proc picked {pick names} {
    lmap name $names {dict get $pick $name}
}

# Reading

test read-hand-rows {three rows with frequencies and complex S values} -body {
    set rows [stability::read_rows [file join $cases twoport_hand.txt]]
    set notes {}
    lappend notes [llength $rows]
    foreach row $rows {
        lassign $row line freq s11 s21 s12 s22
        lappend notes $line $freq
    }
    lappend notes [lrange [lindex $rows 0] 2 end]
} -result {3 1 1000000000.0 2 2400000000.0 3 5000000000.0 {{5.00000000e-01 0.00000000e+00} {0.00000000e+00 2.00000000e+00} {1.00000000e-01 0.00000000e+00} {3.00000000e-01 -4.00000000e-01}}}

test read-header {ngspice output with wr_vecnames header is read} -body {
    set rows [stability::read_rows [file join $cases attenuator_6db.txt]]
    list [llength $rows] [lindex $rows 0 0] [lindex $rows end 1]
} -result {20 2 10000000000.0}

# Single points

foreach {name values} $hand {
    test point-hand-$name "hand-worked K and |Delta| at point $name" -body {
        lassign $values freq s11 s21 s12 s22 k delta
        lassign [stability::point $s11 $s21 $s12 $s22] k_actual delta_actual
        concat [mismatch K $k_actual $k] [mismatch |Delta| $delta_actual $delta]
    } -result {}
}

# Conjugating S21 at A gives Delta = 0.15-0.2j+0.2j = 0.15 and
# K = (0.5+0.0225)/0.4 = 1.30625, so a lost sign or conjugate shows up.
test point-conjugate {conjugated S21 changes K and |Delta| as worked by hand} -body {
    lassign [stability::point {0.5 0} {0 -2} {0.1 0} {0.3 -0.4}] k delta
    concat [mismatch K $k 1.30625] [mismatch |Delta| $delta 0.15]
} -result {}

test point-swap {swapping S12 and S21 leaves K and |Delta| unchanged} -body {
    set forward [stability::point {0.5 0} {0 2} {0.1 0} {0.3 -0.4}]
    set reverse [stability::point {0.5 0} {0.1 0} {0 2} {0.3 -0.4}]
    concat [mismatch K [lindex $reverse 0] [lindex $forward 0]] \
        [mismatch |Delta| [lindex $reverse 1] [lindex $forward 1]]
} -result {}

# A matched pad with |S21| = a has K = (1+a^4)/(2a^2) and |Delta| = a^2.
# For a = 0.5 this is 1.0625/0.5 = 2.125, half or double of it means a lost factor of 2.
test point-attenuator {matched 6 dB pad with phase gives K = 2.125} -body {
    set s21 [list [expr {0.5 * cos(0.7)}] [expr {-0.5 * sin(0.7)}]]
    lassign [stability::point {0 0} $s21 $s21 {0 0}] k delta
    concat [mismatch K $k 2.125] [mismatch |Delta| $delta 0.25]
} -result {}

test point-zero-feedback {zero S12 is an error} -body {
    stability::point {0.5 0} {2 0} {0 0} {0.3 0}
} -returnCodes error -result {|S12*S21| is zero, so K is undefined}

# Worst-case pick

test worst-k-first {least K in the first point} -body {
    picked [stability::worst {{1e9 0.4 0.1} {2e9 0.9 0.2} {3e9 1.5 0.3}}] {k_min k_min_freq}
} -result {0.4 1e9}

test worst-k-last {least K in the last point} -body {
    picked [stability::worst {{1e9 1.5 0.3} {2e9 0.9 0.2} {3e9 0.4 0.1}}] {k_min k_min_freq}
} -result {0.4 3e9}

test worst-delta-first {greatest |Delta| in the first point} -body {
    picked [stability::worst {{1e9 1.5 0.7} {2e9 0.9 0.2} {3e9 0.4 0.1}}] {delta_max delta_max_freq}
} -result {0.7 1e9}

test worst-delta-last {greatest |Delta| in the last point} -body {
    picked [stability::worst {{1e9 0.4 0.1} {2e9 0.9 0.2} {3e9 1.5 0.7}}] {delta_max delta_max_freq}
} -result {0.7 3e9}

test worst-split {least K and greatest |Delta| at different points} -body {
    set pick [stability::worst {{1e9 1.2 0.3} {2e9 0.6 0.2} {3e9 0.9 0.8}}]
    picked $pick {k_min k_min_freq delta_max delta_max_freq}
} -result {0.6 2e9 0.8 3e9}

test worst-empty {empty list is an error} -body {
    stability::worst {}
} -returnCodes error -result {no points to pick from}

# Whole files

test analyse-hand {K least at B and |Delta| greatest at C} -body {
    set pick [stability::analyse [file join $cases twoport_hand.txt]]
    concat [mismatch k_min [dict get $pick k_min] 0.5] \
        [mismatch k_min_freq [dict get $pick k_min_freq] 2.4e9] \
        [mismatch delta_max [dict get $pick delta_max] 0.52] \
        [mismatch delta_max_freq [dict get $pick delta_max_freq] 5e9]
} -result {}

test analyse-band-points {every hand point evaluated in file order} -body {
    set notes {}
    foreach point [stability::band_points [file join $cases twoport_hand.txt]] {name values} $hand {
        lassign $point freq k delta
        lappend notes {*}[mismatch "$name freq" $freq [lindex $values 0]] \
            {*}[mismatch "$name K" $k [lindex $values 5]] \
            {*}[mismatch "$name |Delta|" $delta [lindex $values 6]]
    }
    set notes
} -result {}

test band-edges {points at 0.05 and 12 GHz are ignored, 0.1 and 10 GHz are kept} -body {
    set points [stability::band_points [file join $cases band_edges.txt]]
    set pick [stability::worst $points]
    concat [llength $points] \
        [mismatch k_min [dict get $pick k_min] 0.5] \
        [mismatch k_min_freq [dict get $pick k_min_freq] 1e8] \
        [mismatch delta_max [dict get $pick delta_max] 0.52] \
        [mismatch delta_max_freq [dict get $pick delta_max_freq] 1e10]
} -result {3}

test attenuator-file {ngspice 6 dB pad gives K = 2.125 at every point} -body {
    set notes {}
    foreach point [stability::band_points [file join $cases attenuator_6db.txt]] {
        lassign $point freq k delta
        lappend notes {*}[mismatch "K at $freq" $k 2.125 1e-6] \
            {*}[mismatch "|Delta| at $freq" $delta 0.25 1e-6]
    }
    set notes
} -result {}

# Command line

test cli-hand {command line prints the hand-worked figures} -body {
    lassign [run_cli [file join $cases twoport_hand.txt]] status stdout stderr
    set figures [parse_figures $stdout]
    concat $status [dict keys $figures] [list $stderr] \
        [mismatch k_min [dict get $figures k_min] 0.5] \
        [mismatch k_min_freq_ghz [dict get $figures k_min_freq_ghz] 2.4] \
        [mismatch delta_max [dict get $figures delta_max] 0.52] \
        [mismatch delta_max_freq_ghz [dict get $figures delta_max_freq_ghz] 5]
} -result {0 k_min k_min_freq_ghz delta_max delta_max_freq_ghz {}}

test cli-band-edges {command line ignores out-of-band points} -body {
    lassign [run_cli [file join $cases band_edges.txt]] status stdout stderr
    set figures [parse_figures $stdout]
    concat $status \
        [mismatch k_min [dict get $figures k_min] 0.5] \
        [mismatch delta_max [dict get $figures delta_max] 0.52]
} -result {0}

test cli-attenuator {command line on ngspice output with header} -body {
    lassign [run_cli [file join $cases attenuator_6db.txt]] status stdout stderr
    set figures [parse_figures $stdout]
    concat $status \
        [mismatch k_min [dict get $figures k_min] 2.125 1e-6] \
        [mismatch delta_max [dict get $figures delta_max] 0.25 1e-6]
} -result {0}

test cli-usage {command line without a file is an error} -body {
    lassign [run_cli] status stdout stderr
    list $status $stdout [string match usage:* $stderr]
} -result {1 {} 1}

# Each bad input must exit 1 with no figure and name the file and line
set failures {
    missing.txt       {}  {no such file}
    empty.txt         {}  {file is empty}
    header_only.txt   {}  {contains no data rows}
    short_row.txt     2   {expected 12 fields, found 11}
    non_numeric.txt   2   {field "4.0000q000e+00" is not a number}
    nan_field.txt     3   {field "nan" is not a number}
    header_late.txt   2   {field "frequency" is not a number}
    freq_mismatch.txt 2   {frequency columns disagree}
    zero_feedback.txt 2   {|S12*S21| is zero}
    out_of_band.txt   {}  {no point between 0.1 GHz and 10 GHz}
}

foreach {name line reason} $failures {
    test cli-fail-$name "command line rejects $name" -body {
        set path [file join $cases $name]
        if {$name eq "missing.txt" && [file exists $path]} {
            error "$path must not exist"
        }
        lassign [run_cli $path] status stdout stderr
        set expected "stability: $path: "
        if {$line ne ""} {
            append expected "line $line: "
        }
        append expected $reason
        list $status $stdout [string first $expected $stderr]
    } -result {1 {} 0}
}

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
