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

test read-strict-notes {a script's log may hold notes beside its figures} -body {
    datasheet::read_figures [file join $cases notes.log] 1
} -result {flicker_pct 3.5 flicker_db 0.064}

test read-strict-garbled {a script's log with a line that is neither fails} -body {
    datasheet::read_figures [file join $cases notes_garbled.log] 1
} -returnCodes error -match glob -result {*notes_garbled.log: line 3 is neither a figure nor a note}

test read-loose {an ngspice log may hold any other line} -body {
    dict size [datasheet::read_figures [file join $cases notes_garbled.log]]
} -result 2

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

test number-zero {a figure that rounds to zero carries no minus sign} -body {
    list [datasheet::number %.1f -0.04] [datasheet::number %.2f -0.004] [datasheet::number %.1f -0.06] \
        [datasheet::number %.2g -1e-9] [datasheet::signed %.2f -0.001]
} -result {0.0 0.00 -0.1 -1e-09 +0.00}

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

test corner-table-missing {a figure missing at one corner fails, naming bench and corner} -body {
    datasheet::corner_table $all Figure {{S21 (dB)} sp s21_db %.2f}
} -returnCodes error -result {sp at tt: no figure s21_db}

test corner-table-no-run {a bench that did not run fails} -body {
    datasheet::corner_table $all Figure {{NF (dB)} noise nf_db %.2f}
} -returnCodes error -result {no run of noise at tt}

test bench-table {a last column names the bench of each row} -body {
    datasheet::bench_table $all Figure {{S11 (dB)} sp s11_db %.1f}
} -result "| Figure | tt | ss_cold | ss_hot | ff_cold | Bench |\n|---|---|---|---|---|---|\n| S11 (dB) | -27.8 | -32.5 | -26.5 | -16.7 | sp |"

# Noise and its 1/f share, read from the deck's log and the post step's

test noise-share {NF from the deck, the 1/f share from the post step} -setup {
    set datasheet::corners {tt}
} -body {
    set noise [datasheet::corner_figures [file join $cases runs] noise]
    lmap name {nf_db flicker_pct nf_without_flicker_db flicker_db} {
        datasheet::corner_figure $noise noise tt $name
    }
} -cleanup {
    set datasheet::corners {tt ss_cold ss_hot ff_cold}
} -result {2.34335 3.50217 2.27946 0.063893}

test noise-share-missing {a noise run without its post step fails the noise table} -setup {
    set datasheet::corners {tt}
} -body {
    datasheet::noise_table [datasheet::corner_figures [file join $cases runs] {noise noise_lowgain}]
} -cleanup {
    set datasheet::corners {tt ss_cold ss_hot ff_cold}
} -returnCodes error -result {noise_lowgain at tt: no figure flicker_pct}

# Commits

test commit-read {the commit of a set of runs} -body {
    datasheet::read_commit [file join $cases commit]
} -result 274a3a5

test commit-missing {a missing commit file fails} -body {
    datasheet::read_commit [file join $cases no_commit]
} -returnCodes error -match glob -result {*no_commit: no such file}

test commit-empty {an empty commit file fails} -body {
    datasheet::read_commit [file join $cases commit_empty]
} -returnCodes error -match glob -result {*commit_empty: holds no commit}

test commit-words {a commit file holding words fails} -body {
    datasheet::read_commit [file join $cases commit_words]
} -returnCodes error -match glob -result {*commit_words: holds no commit}

# Compression curves

test curve-read {comments and blank lines are skipped, levels kept in order} -body {
    datasheet::read_curve [file join $cases curve.txt]
} -result {{-35.0 15.0} {-12.0 14.5} {-10.0 14.0} {-8.0 13.0} {-4.0 10.0}}

test curve-missing {a missing curve fails} -body {
    datasheet::read_curve [file join $cases no_curve.txt]
} -returnCodes error -match glob -result {*no_curve.txt: no such file}

test curve-garbled {a line of three fields fails} -body {
    datasheet::read_curve [file join $cases curve_garbled.txt]
} -returnCodes error -match glob -result {*curve_garbled.txt: line 3 holds 3 fields, expected 2}

test curve-not-number {a gain that is no number fails} -body {
    datasheet::read_curve [file join $cases curve_not_number.txt]
} -returnCodes error -match glob -result {*curve_not_number.txt: line 4: "nan" is not a number}

test curve-falling {an input power that falls fails} -body {
    datasheet::read_curve [file join $cases curve_falling.txt]
} -returnCodes error -match glob -result {*curve_falling.txt: line 4: the input power does not rise}

test curve-short {two levels are too few} -body {
    datasheet::read_curve [file join $cases curve_short.txt]
} -returnCodes error -match glob -result {*curve_short.txt: holds 2 levels, expected 3 or more}

# -10 dBm to -8 dBm runs from 14.0 to 13.0 dB
test interpolate-between {linear between two levels} -body {
    near [datasheet::interpolate {{-10.0 14.0} {-8.0 13.0} {-4.0 10.0}} -9.5] 13.75
} -result 1

test interpolate-ends {both ends are on the curve} -body {
    list [datasheet::interpolate {{-10.0 14.0} {-8.0 13.0}} -10.0] \
        [datasheet::interpolate {{-10.0 14.0} {-8.0 13.0}} -8.0]
} -result {14.0 13.0}

test interpolate-outside {a level beyond the curve fails} -body {
    datasheet::interpolate {{-10.0 14.0} {-8.0 13.0}} -7.9
} -returnCodes error -result {-7.90 dBm lies outside the curve's -10.00 to -8.00 dBm}

# Transistors 15.0 dB at -35 dBm and 13.0 dB at -8 dBm, a 2.0 dB drop.
# Model 15.2 dB at -35 dBm and 14.2 dB at -8 dBm, a 1.0 dB drop.
test drops-known {each drop against its own gain at the lowest level} -body {
    set transistors [datasheet::read_curve [file join $cases curve.txt]]
    set model {{-40.0 15.2} {-35.0 15.2} {-10.0 14.6} {-8.0 14.2} {-4.0 12.2}}
    lassign [datasheet::drops $transistors $model -8.0] transistor model_drop gap
    list [near $transistor 2.0] [near $model_drop 1.0] [near $gap 1.0]
} -result {1 1 1}

# High gain: P1dB -10 dBm, so P1dB + 2 dB at -8 dBm: drops 2.0 and 1.0 dB,
# and at -4 dBm 5.0 and 3.0 dB. Low gain: P1dB -9 dBm, drops 1.0 and 0.7 dB
# at -7 dBm, and 2.0 and 2.6 dB at -4 dBm.
test compression-table {drops and gaps of both modes, and the sign of each gap} -setup {
    set datasheet::corners {tt}
} -body {
    set folder [file join $cases compression]
    set figures [datasheet::corner_figures $folder {model model_lowgain}]
    set text [datasheet::compression_table $folder $figures]
    set rows [lmap line [split $text \n] {
        if {![string match |* $line]} continue
        lindex [split $line |] 2
    }]
    list [lrange $rows 2 end] [lindex [split $text \n] end]
} -cleanup {
    set datasheet::corners {tt ss_cold ss_hot ff_cold}
} -result [list {{ -8.0 } { 2.00 } { 1.00 } { 1.00 } { 5.00 } { 3.00 } { 2.00 } { -7.0 } { 1.00 } { 0.70 } { 0.30 } { 2.00 } { 2.60 } { -0.60 }} \
    {At -4 dBm in high gain the model holds more gain than the transistors at tt (+2.00 dB), so it reads strong signals optimistically there. At -4 dBm in low gain the model holds less gain than the transistors at tt (-0.60 dB), so it reads strong signals pessimistically there.}]

test compression-short {a model sweep that stops below the staircase's top fails} -setup {
    set datasheet::corners {tt}
} -body {
    set folder [file join $cases compression_short]
    datasheet::compression_table $folder [datasheet::corner_figures $folder {model model_lowgain}]
} -cleanup {
    set datasheet::corners {tt ss_cold ss_hot ff_cold}
} -returnCodes error -result {model at tt: -4.00 dBm lies outside the curve's -40.00 to -6.00 dBm}

test compression-missing {a run folder without the model's curve fails} -setup {
    set datasheet::corners {tt}
} -body {
    set folder [file join $cases runs]
    datasheet::compression_table $folder {model {tt {p1db_dbm -10.0}} model_lowgain {tt {p1db_dbm -9.0}}}
} -cleanup {
    set datasheet::corners {tt ss_cold ss_hot ff_cold}
} -returnCodes error -match glob -result {*model/tt/compression.txt: no such file}

test gap-sentence-mixed {corners sorted by the sign of the gap} -body {
    datasheet::gap_sentence {high gain} -4 {0.93 -0.2 0.01 0.4}
} -result {At -4 dBm in high gain the model holds more gain than the transistors at tt (+0.93 dB) and ff_cold (+0.40 dB), so it reads strong signals optimistically there, and holds less gain than the transistors at ss_cold (-0.20 dB), so it reads strong signals pessimistically there, and agrees with them within 0.05 dB at ss_hot (+0.01 dB).}

test series-three {three items take commas and a last and} -body {
    datasheet::series {a b c}
} -result {a, b and c}

# Model parameter sets

test parameters-read {parameters with their comments, comment lines skipped} -body {
    datasheet::read_parameters [file join $cases params.svh]
} -result {TS 2.5e-10 C3 -10.8 LOW_C3 0.0 OFF1_S 5e-9 SEED 1.0}

test parameters-garbled {a line that is no parameter fails} -body {
    datasheet::read_parameters [file join $cases params_garbled.svh]
} -returnCodes error -match glob -result {*params_garbled.svh: line 3 is no parameter}

test parameters-not-number {a value that is no number fails} -body {
    datasheet::read_parameters [file join $cases params_not_number.svh]
} -returnCodes error -match glob -result {*params_not_number.svh: OFF1_S reads "5e-9s", not a number}

test parameters-missing {a missing parameter set fails} -body {
    datasheet::read_parameters [file join $cases no_params.svh]
} -returnCodes error -match glob -result {*no_params.svh: no such file}

test parameter-absent {a parameter that the set lacks fails} -body {
    datasheet::parameter {TS 2.5e-10} OFF1_S params.svh
} -returnCodes error -result {params.svh: no parameter OFF1_S}

test duration-units {times below 1 us in ns, from 1 us in us} -body {
    lmap seconds {5e-9 2e-8 1e-7 1e-6 3e-6} {datasheet::duration $seconds}
} -result {{5 ns} {20 ns} {100 ns} {1 us} {3 us}}

set delay_figures {powerup_delay_ns 360.5 table_delay1_ns 270.6 table_delay2_ns 321.1
    table_delay3_ns 385.4 table_delay4_ns 416.9 table_delay5_ns 420.6 recover_ns 74.8}

test delay-table {rows labelled by the EN-low times of the parameter set} -setup {
    set datasheet::corners {tt}
} -body {
    set text [datasheet::model_delay_table [file join $cases delays] [list model [list tt $delay_figures]]]
    lmap line [lrange [split $text \n] 2 end] {string trim [lindex [split $line |] 1]}
} -cleanup {
    set datasheet::corners {tt ss_cold ss_hot ff_cold}
} -result {{Power-up delay, POWERUP_DELAY_S (ns)} {Delay after 5 ns off, DELAY1_S (ns)} {Delay after 20 ns off, DELAY2_S (ns)} {Delay after 100 ns off, DELAY3_S (ns)} {Delay after 1 us off, DELAY4_S (ns)} {Delay after 3 us off, DELAY5_S (ns)} {Recovery time constant, RECOVER_S (ns)}}

test delay-table-differs {EN-low times that differ between corners fail} -setup {
    set datasheet::corners {tt ss_cold}
} -body {
    datasheet::model_delay_table [file join $cases delays] [list model [list tt $delay_figures ss_cold $delay_figures]]
} -cleanup {
    set datasheet::corners {tt ss_cold ss_hot ff_cold}
} -returnCodes error -match glob -result {*ss_cold/sugarmatch_params.svh: OFF3_S is 200 ns at ss_cold but 100 ns at tt}

# Enables of the startup bench beside the model bench

proc enable_figures {offset} {
    set startup {}
    set model {}
    for {set n 1} {$n <= 7} {incr n} {
        set time [expr {300.0 + 10*$n}]
        dict set startup settle_en${n}_ns $time
        dict set startup settle_en${n}_half_ns [expr {$time - 0.5}]
        dict set model delay_en${n}_ns [expr {$time + $offset}]
        dict set model model_delay_en${n}_ns [expr {$time + 0.25}]
    }
    list startup [list tt $startup] model [list tt $model]
}

test model-enable {three times an enable and the largest difference} -setup {
    set datasheet::corners {tt}
} -body {
    set lines [split [datasheet::model_enable_table [enable_figures 0.125]] \n]
    list [lindex $lines 2] [lindex $lines end]
} -cleanup {
    set datasheet::corners {tt ss_cold ss_hot ff_cold}
} -result {{| First enable after power-up (ns) | 309.5 / 310.1 / 310.2 |} {| Startup bench from the start of the EN edge against the model bench, largest difference (ns) | 0.125 |}}

test model-enable-missing {a missing model delay fails} -setup {
    set datasheet::corners {tt}
} -body {
    set figures [enable_figures 0.0]
    dict unset figures model tt model_delay_en4_ns
    datasheet::model_enable_table $figures
} -cleanup {
    set datasheet::corners {tt ss_cold ss_hot ff_cold}
} -returnCodes error -result {model at tt: no figure model_delay_en4_ns}

# Two-tone runs

test two-tone-table {the transistors' intercept beside the model's, with the commit} -setup {
    set datasheet::corners {tt}
} -body {
    set figures {model {tt {model_iip3_dbm -0.36 model_p1db_dbm -9.98}}}
    set lines [split [datasheet::two_tone_table [file join $cases two_tone] $figures] \n]
    list [lindex $lines 0] [lindex $lines 4] [lindex $lines 8] [lindex $lines 9] [lindex $lines 10]
} -cleanup {
    set datasheet::corners {tt ss_cold ss_hot ff_cold}
} -result [list \
    "The transistors' figures come from `make two-tone` on commit 3c41f0e (extracted, two_tone bench, high gain, 3 levels from -40 to -30 dBm per tone)." \
    {| IIP3, two tones, transistors (dBm) | 1.1 | two_tone |} \
    {| IIP3, model (dBm) | -0.4 | model |} \
    {| Model IIP3 less model P1dB (dB) | 9.62 | model |} \
    {| Transistors' IIP3 less the model's (dB) | 1.5 | two_tone, model |}]

test two-tone-no-commit {two-tone runs without a commit file fail} -setup {
    set datasheet::corners {tt}
} -body {
    datasheet::two_tone_table [file join $cases two_tone_no_commit] {model {tt {model_iip3_dbm -0.36 model_p1db_dbm -9.98}}}
} -cleanup {
    set datasheet::corners {tt ss_cold ss_hot ff_cold}
} -returnCodes error -match glob -result {*two_tone_no_commit/commit: no such file}

test two-tone-missing {a corner without its post step's log fails} -setup {
    set datasheet::corners {tt ss_cold}
} -body {
    datasheet::two_tone_table [file join $cases two_tone] {model {tt {model_iip3_dbm -0.36 model_p1db_dbm -9.98}}}
} -cleanup {
    set datasheet::corners {tt ss_cold ss_hot ff_cold}
} -returnCodes error -match glob -result {*two_tone/ss_cold/post.log: no such file}

test two-tone-one-level {a post step's log with one level fails} -setup {
    set datasheet::corners {tt}
} -body {
    datasheet::two_tone_table [file join $cases two_tone_one_level] {model {tt {model_iip3_dbm -0.36 model_p1db_dbm -9.98}}}
} -returnCodes error -cleanup {
    set datasheet::corners {tt ss_cold ss_hot ff_cold}
} -match glob -result {*post.log: fewer than two levels*}

# Command line

test main-usage {four arguments are refused} -body {
    datasheet::main {a b c d}
} -result 1

test main-no-runs {a missing runs folder stops the datasheet} -body {
    datasheet::main [list [file join $cases no_runs] [file join $cases sheet.md]]
} -result 1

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
