# Datasheet table tests

package require tcltest 2.5
namespace import ::tcltest::test

tcltest::configure -verbose {body pass error}

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases datasheet]
source [file join [file dirname $here] tcl datasheet.tcl]

proc near {actual expected {tolerance 1e-9}} {
    expr {abs($actual - $expected) <= $tolerance * max(1.0, abs($expected))}
}

# Reading figures

test read-last {the last value of a name wins, other lines are skipped} -body {
    set figures [datasheet::read_figures [file join $cases figures.log]]
    list [dict get $figures idd_ma] [dict get $figures s11_db] [dict size $figures]
} -result {4.9 -30.33063 2}

test read-garbled {a figure that is no number fails} -body {
    datasheet::read_figures [file join $cases garbled.log]
} -returnCodes error -match glob -result {*s11_db reads "-3.0q3e+01", not a number}

test read-empty {a log without figures fails} -body {
    datasheet::read_figures [file join $cases empty.log]
} -returnCodes error -match glob -result {*holds no figure}

test read-missing {a missing log fails} -body {
    datasheet::read_figures [file join $cases missing.log]
} -returnCodes error -match glob -result {*no such file}

test point-merged {a deck's figures and its post step's figures together} -body {
    set figures [datasheet::point_figures [file join $cases runs] sp tt]
    lmap name {idd_ma s11_db k_min delta_max} {dict get $figures $name}
} -result {4.868 -27.8 1.658 0.9914}

test point-missing {a point that was not run fails} -body {
    datasheet::point_figures [file join $cases runs] sp ss_cold
} -returnCodes error -match glob -result {*no run.log or command.log}

test figure-missing {a figure that a bench did not print fails} -body {
    datasheet::figure {idd_ma 4.9} nf_db
} -returnCodes error -result {no figure nf_db}

# Statistics

# 1, 2, 3, 4: mean 2.5, squares 5, sample sigma sqrt(5/3)
test spread-known {least, mean, greatest and sample sigma} -body {
    lassign [datasheet::spread {3 1 4 2}] least mean greatest sigma
    list $least $mean $greatest [near $sigma [expr {sqrt(5.0/3.0)}]]
} -result {1 2.5 4 1}

test spread-one {one value has no spread} -body {
    datasheet::spread {4.9}
} -returnCodes error -match glob -result {a spread needs two values*}

test least-forward {least value in one order} -body {
    datasheet::least_index {5.1 3.6 4.4}
} -result 1

test least-reverse {least value in the other order} -body {
    datasheet::least_index {4.4 3.6 5.1}
} -result 1

test least-first {least value first} -body {
    datasheet::least_index {3.6 5.1 4.4}
} -result 0

# 1.62 V to 1.98 V and 4.6 to 5.2 mA: (0.6/4.9) / (0.36/1.8) = 0.6122449
test sensitivity-known {percent per percent between two supplies} -body {
    near [datasheet::sensitivity 1.62 4.6 1.98 5.2] [expr {(0.6/4.9)/0.2}]
} -result 1

test sensitivity-sign {a current that falls with supply reads negative} -body {
    expr {[datasheet::sensitivity 1.62 5.2 1.98 4.6] < 0}
} -result 1

test sensitivity-order {the two points in either order agree} -body {
    near [datasheet::sensitivity 1.98 5.2 1.62 4.6] [datasheet::sensitivity 1.62 4.6 1.98 5.2]
} -result 1

# Tables and markers

test table-form {a header, its rule and one line a row} -body {
    datasheet::table {A B} {{1 2} {3 4}}
} -result "| A | B |\n|---|---|\n| 1 | 2 |\n| 3 | 4 |"

# Unequal values at each corner, so that swapped columns show
set all {
    sp {tt {s11_db -27.8} ss_cold {s11_db -32.5} ss_hot {s11_db -26.5} ff_cold {s11_db -16.7}}
}

test corner-table {one column a corner, in the order tt, ss_cold, ss_hot, ff_cold} -body {
    datasheet::corner_table $all Figure {{S11 (dB)} sp s11_db %.1f}
} -result "| Figure | tt | ss_cold | ss_hot | ff_cold |\n|---|---|---|---|---|\n| S11 (dB) | -27.8 | -32.5 | -26.5 | -16.7 |"

test corner-table-missing {a figure missing at one corner fails} -body {
    datasheet::corner_table $all Figure {{S21 (dB)} sp s21_db %.2f}
} -returnCodes error -result {no figure s21_db}

test fill-markers {the text between the markers is replaced, the rest kept} -body {
    set chan [open [file join $cases sheet.md] r]
    set text [read $chan]
    close $chan
    set filled [datasheet::fill $text {demo "new table"}]
    list [string match "*old table*" $filled] [string match "*-->\nnew table\n<!-- end*" $filled] \
        [string match "*Text after.*" $filled]
} -result {0 1 1}

test fill-missing {a table without markers fails} -body {
    datasheet::fill "no markers here" {demo "new table"}
} -returnCodes error -result {the datasheet has no markers for table demo}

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
