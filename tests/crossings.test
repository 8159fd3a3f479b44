# Crossings table tests

package require tcltest 2.5
namespace import ::tcltest::test

tcltest::configure -verbose {body pass error}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root tcl crossings.tcl]
source $script
set crossings::quiet 1

cd $root
set cases tests/cases/crossings
set scratch [file join build tests crossings]
set benches {sp lowgain noise_lowgain}
set crossing_names {cold mid hot}
set locked_names {tt ss}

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

# Run the table over a folder of runs with the usual corners and benches
proc run_table {runs} {
    run_cli --crossings $::crossing_names --locked $::locked_names $runs {*}$::benches
}

proc last_line {text} {
    lindex [split [string trim $text] \n] end
}

# Copy the good runs to a scratch folder
proc fresh_runs {} {
    file delete -force $::scratch
    file mkdir [file dirname $::scratch]
    file copy [file join $::cases runs] $::scratch
    return $::scratch
}

# Pick {worst where margin verdict} of one figure out of a summary
proc picked {summary figure} {
    set item [dict get $summary $figure]
    list [dict get $item worst] [dict get $item where] \
        [expr {round([dict get $item margin] * 1000) / 1000.0}] [dict get $item verdict]
}

# Drop the lines of a file that hold a pattern
proc drop_lines {path pattern} {
    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan
    set chan [open $path w]
    puts -nonewline $chan [join [lsearch -all -inline -not -regexp $lines $pattern] \n]
    close $chan
}

proc write_file {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

# Worst-case pick

test worst-max-ascending {greatest of a max figure, rising order} -body {
    crossings::worst max {{a -12.5} {b -9.5}}
} -result {b -9.5}

test worst-max-descending {greatest of a max figure, falling order} -body {
    crossings::worst max {{b -9.5} {a -12.5}}
} -result {b -9.5}

test worst-min-ascending {least of a min figure, rising order} -body {
    crossings::worst min {{a 9.5} {b 12.25}}
} -result {a 9.5}

test worst-min-descending {least of a min figure, falling order} -body {
    crossings::worst min {{b 12.25} {a 9.5}}
} -result {a 9.5}

# "10.5" sorts before "9.5" as a string
test worst-numeric {values are compared as numbers, not as strings} -body {
    list [crossings::worst min {{a 10.5} {b 9.5}}] [crossings::worst max {{a 10.5} {b 9.5}}]
} -result {{b 9.5} {a 10.5}}

test worst-tie {equal values give the first corner} -body {
    crossings::worst max {{a 2} {b 2.0} {c 1}}
} -result {a 2}

test worst-empty {no corners is an error} -body {
    crossings::worst max {}
} -returnCodes error -result {no corners to pick from}

test worst-sense {an unknown sense is an error} -body {
    crossings::worst most {{a 1}}
} -returnCodes error -result {unknown sense "most"}

# Margin to the limit

test margin-max {headroom under a max limit, negative past it} -body {
    list [crossings::margin max -10 -12.5] [crossings::margin max -10 -9.5] [crossings::margin max 100 3]
} -result {2.5 -0.5 97.0}

test margin-min {headroom over a min limit, negative below it} -body {
    list [crossings::margin min 11 13.25] [crossings::margin min 11 9.5]
} -result {2.25 -1.5}

test margin-two-sided {a two-sided row takes the nearer bound} -body {
    set bounds {min 10 max 14}
    list [crossings::row_margin $bounds 13.5] [crossings::row_margin $bounds 9.5] [crossings::row_margin {} 3]
} -result {0.5 -0.5 0.0}

# Reading signoff's files

test limit-forms {every limit that signoff writes reads back} -body {
    lmap text {{at least 10, at most 14} {at most -10} {at least 1e-3} {no limit}} {
        crossings::parse_limit $text test
    }
} -result {{min 10 max 14} {max -10} {min 1e-3} {}}

test limit-garbled {a limit in other words is an error} -body {
    crossings::parse_limit "below -10" test
} -returnCodes error -result {test: cannot read the limit "below -10"}

test table-cells {an escaped bar stays inside its cell} -body {
    crossings::table_cells {| Rollett K \| least | at least 1 | 4 |  | hot |}
} -result {{Rollett K | least} {at least 1} 4 {} hot}

test values-quoted {a quoted comma stays inside its field} -body {
    set rows [crossings::read_values [file join $cases runs mid sp values.csv] mid mid/sp]
    list [dict keys $rows] [dict get $rows settle unit] [dict get $rows power values]
} -result {{s11 s21 s11_fixed power settle} {%, of final} {11.5 11.75}}

test run-pairs {a run pairs each table row with its values} -body {
    set run [crossings::read_run [file join $cases runs hot lowgain] hot lowgain]
    dict map {name row} [dict get $run rows] {
        list [dict get $row bounds] [dict get $row values] [dict get $row stretch]
    }
} -result {gain_step {{min 10 max 14} 14.5 0} k {{min 1} 4.0 0}}

test run-printed {a bench with no row gives its printed figures} -body {
    set run [crossings::read_run [file join $cases runs cold noise_lowgain] cold noise_lowgain]
    list [dict get $run rows] [dict get $run printed]
} -result {{} {nf_freq_ghz 2.4 nf_db 3.1}}

# Whole tables, with the crossings fed in both orders

foreach {order names} {forward {cold mid hot} reversed {hot mid cold}} {
    test table-crossings-$order "worst over the crossings, $order order" -body {
        set table [crossings::tabulate [file join $cases runs] $names {} $benches]
        set summary [dict get $table crossing_summary]
        set notes {}
        foreach figure {sp.s11 sp.s21 sp.s11_fixed sp.power sp.settle
                {lowgain.gain_step (max)} {lowgain.gain_step (min)} lowgain.k} {
            lappend notes [list $figure {*}[picked $summary $figure]]
        }
        join $notes \n
    } -result {sp.s11 -9.5 hot -0.5 {missed at 1 of 3}
sp.s21 9.5 cold -1.5 {missed at 1 of 3}
sp.s11_fixed -9.0 mid -1.0 {printed only}
sp.power 11.75 mid 0.25 met
sp.settle 1.25 mid 0.75 met
{lowgain.gain_step (max)} 14.5 hot -0.5 {missed at 1 of 3}
{lowgain.gain_step (min)} 9.5 cold -0.5 {missed at 1 of 3}
lowgain.k 2.0 mid 1.0 met}

    test table-every-$order "worst over every corner run, $order order" -body {
        set table [crossings::tabulate [file join $cases runs] $names $locked_names $benches]
        set summary [dict get $table summary]
        set printed [dict get $table printed noise_lowgain.nf_db]
        list [dict get $table corners] [picked $summary sp.s11] [picked $summary sp.power] \
            [lmap name {cold mid hot tt} {dict get $printed $name}]
    } -result [list [list {*}$names tt] {-9.5 hot -0.5 {missed at 1 of 4}} {12.0 tt 0.0 met} {3.1 2.85 3.4 2.7}]
}

test table-limits {limit texts of one-sided, two-sided and stretch rows} -body {
    set table [crossings::tabulate [file join $cases runs] $crossing_names {} $benches]
    dict map {figure item} [dict get $table crossing_summary] {dict get $item limit_text}
} -result {sp.s11 {at most -10} sp.s21 {at least 11} sp.s11_fixed {at most -10 (printed)} sp.power {at most 12} sp.settle {at most 2} {lowgain.gain_step (max)} {at most 14} {lowgain.gain_step (min)} {at least 10} lowgain.k {at least 1}}

test table-marks {a missed value is marked where it misses, a stretch row nowhere} -body {
    lassign [run_table [file join $cases runs]] status stdout stderr
    list $status [regexp -all -inline {\S+\*} $stdout] \
        [regexp {missed: sp.s11 at hot} $stderr] [regexp {missed: lowgain.gain_step \(min\) at cold} $stderr]
} -result {0 {9.5* -9.5* 9.5* 14.5*} 1 1}

test table-layout {the report holds each bench's table and every summary} -body {
    lassign [run_table [file join $cases runs]] status stdout stderr
    list $status [regexp -all -line {^Corner } $stdout] \
        [regexp {Worst over the crossings} $stdout] [regexp {Worst over every corner run} $stdout] \
        [regexp -line {^noise_lowgain.nf_db +2.7 +tt +3.4 +hot$} $stdout] \
        [regexp {\(schematic netlists\)} $stdout]
} -result {0 3 1 1 1 1}

test table-progress {the command line reports each run as it reads it} -body {
    lassign [run_table [file join $cases runs]] status stdout stderr
    list $status [regexp -all {crossings: reading \S+/\S+} $stderr] [regexp {corner ss has no runs, left out} $stderr] \
        [regexp {3 figures met, 4 missed, 1 printed only, 2 without a limit} $stderr]
} -result {0 12 1 1}

test cli-usage {the command line without crossings or runs is an error} -body {
    set results {}
    foreach arguments {{} {build/crossings sp} {--crossings hot} {--crossing hot build/crossings sp}} {
        lassign [run_cli {*}$arguments] status stdout stderr
        lappend results [list $status $stdout [string match usage:* $stderr]]
    }
    set results
} -result {{2 {} 1} {2 {} 1} {2 {} 1} {2 {} 1}}

test cli-overlap {a corner named both as crossing and locked fails} -body {
    lassign [run_cli --crossings {cold mid hot} --locked {tt hot} [file join $cases runs] sp] status stdout stderr
    list $status $stdout [last_line $stderr]
} -result {1 {} {crossings: corner hot is named both as a crossing and as locked}}

# Missing, garbled and contradictory runs: each must exit 1, print no
# table, and name the file
set failures {
    hot/sp/table.md             table_no_header.md    {line 1: expected the header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"}
    hot/sp/table.md             table_no_rule.md      {line 2: expected the rule under the header}
    hot/sp/table.md             table_short_line.md   {line 3: expected 8 cells}
    hot/sp/table.md             table_bad_limit.md    {line 4: limit: value "eleven" is not a number}
    hot/sp/table.md             table_bad_status.md   {line 3: cannot read the status "passed"}
    hot/sp/table.md             table_not_measured.md {line 4: row "Gain S21 at 2.4 GHz" was not measured at hot}
    hot/sp/table.md             table_missed_row.md   {4 rows, but build/tests/crossings/hot/sp/values.csv holds 5}
    hot/sp/table.md             table_wrong_worst.md  {row s21: worst, least and greatest are 13.5 13.5 13.5, but values.csv gives 13 13 13}
    hot/sp/table.md             table_wrong_status.md {row s11: called met, but its worst value -9.5 is outside its limit}
    hot/sp/table.md             table_wrong_corner.md {line 4: row "Gain S21 at 2.4 GHz" is worst at "mid", not at hot}
    hot/sp/table.md             table_unit.md         {row s21: unit "dBm" differs from "dB" in values.csv}
    hot/sp/table.md             empty.md              {file is empty}
    hot/sp/values.csv           values_no_header.csv  {line 1: expected the header "row,where,value,unit,netlist"}
    hot/sp/values.csv           values_short_row.csv  {line 3: expected 5 fields, found 4}
    hot/sp/values.csv           values_nan.csv        {line 3: row s21: value "nan" is not a number}
    hot/sp/values.csv           values_overflow.csv   {line 3: row s21: value "1e999" is out of range}
    hot/sp/values.csv           values_blank_value.csv {line 3: row s21: value "" is not a number}
    hot/sp/values.csv           values_wrong_corner.csv {line 3: row s21 was run at "mid", not at hot}
    hot/sp/values.csv           values_no_netlist.csv {line 3: row s21: no netlist named}
    hot/sp/values.csv           values_quote.csv      {line 6: unbalanced quotes}
    hot/sp/values.csv           values_blank_line.csv {line 3: blank line}
    hot/sp/values.csv           empty.csv             {file is empty}
    hot/sp/status               status_word.txt       {"killed" is not an exit status}
    hot/noise_lowgain/sim.log   sim_cut.log           {the summary of noise_lowgain is cut short}
    hot/noise_lowgain/sim.log   sim_none.log          {nf_db: value "none" is not a number}
    hot/noise_lowgain/sim.log   sim_failed.log        {cannot read "ngspice: Error: no such vector inoise_spectrum; see x/run.log" in the summary of noise_lowgain}
    hot/noise_lowgain/sim.log   sim_other.log         {no line "noise_lowgain hot: ..."}
}

foreach {target name reason} $failures {
    test garbled-$name "a garbled file ($name) fails" -body {
        set runs [fresh_runs]
        set path [file join $runs $target]
        file copy -force [file join $cases garbled $name] $path
        lassign [run_table $runs] status stdout stderr
        list $status $stdout [last_line $stderr]
    } -result [list 1 {} "crossings: [file join $scratch $target]: $reason"]
}

test values-missed-row {values.csv that lacks a row fails against table.md} -body {
    set runs [fresh_runs]
    file copy -force [file join $cases garbled values_missed_row.csv] [file join $runs hot sp values.csv]
    lassign [run_table $runs] status stdout stderr
    list $status $stdout [last_line $stderr]
} -result {1 {} {crossings: build/tests/crossings/hot/sp/table.md: 5 rows, but build/tests/crossings/hot/sp/values.csv holds 4}}

foreach file {table.md values.csv status} {
    test missing-$file "a run without its $file fails" -body {
        set runs [fresh_runs]
        file delete [file join $runs hot sp $file]
        lassign [run_table $runs] status stdout stderr
        list $status $stdout [last_line $stderr]
    } -result [list 1 {} "crossings: build/tests/crossings/hot/sp/$file: no such file (run hot/sp is missing)"]
}

test missing-sim-log {a bench with no row and no printed log fails} -body {
    set runs [fresh_runs]
    file delete [file join $runs mid noise_lowgain sim.log]
    lassign [run_table $runs] status stdout stderr
    list $status $stdout [last_line $stderr]
} -result {1 {} {crossings: build/tests/crossings/mid/noise_lowgain/sim.log: no such file (run mid/noise_lowgain is missing)}}

test missing-run {a crossing without one bench's run fails} -body {
    set runs [fresh_runs]
    file delete -force [file join $runs hot lowgain]
    lassign [run_table $runs] status stdout stderr
    list $status $stdout [last_line $stderr]
} -result {1 {} {crossings: build/tests/crossings/hot/lowgain: no such folder (run hot/lowgain is missing)}}

test missing-crossing {a crossing with no runs at all fails} -body {
    set runs [fresh_runs]
    file delete -force [file join $runs mid]
    lassign [run_table $runs] status stdout stderr
    list $status $stdout [last_line $stderr]
} -result {1 {} {crossings: build/tests/crossings/mid/sp: no such folder (run mid/sp is missing)}}

test missing-locked-bench {a locked corner that was run in part fails} -body {
    set runs [fresh_runs]
    file delete -force [file join $runs tt lowgain]
    lassign [run_table $runs] status stdout stderr
    list $status $stdout [last_line $stderr]
} -result {1 {} {crossings: build/tests/crossings/tt/lowgain: no such folder (run tt/lowgain is missing)}}

test missing-locked-corner {a locked corner with no runs is left out} -body {
    set runs [fresh_runs]
    file delete -force [file join $runs tt]
    set table [crossings::tabulate $runs $crossing_names $locked_names $benches]
    list [dict get $table corners] [picked [dict get $table summary] sp.power]
} -result {{cold mid hot} {11.75 mid 0.25 met}}

test status-zero-with-miss {a run that exited 0 with a missed row fails} -body {
    set runs [fresh_runs]
    write_file [file join $runs hot sp status] "0\n"
    lassign [run_table $runs] status stdout stderr
    list $status $stdout [last_line $stderr]
} -result {1 {} {crossings: build/tests/crossings/hot/sp: run hot/sp exited 0 though a row is missed}}

test status-failed-all-met {a failed run with every row met fails} -body {
    set runs [fresh_runs]
    write_file [file join $runs mid sp status] "1\n"
    lassign [run_table $runs] status stdout stderr
    list $status $stdout [last_line $stderr]
} -result {1 {} {crossings: build/tests/crossings/mid/sp: run mid/sp exited 1 though every row is met, see sim.log}}

test status-printed-failed {a failed run of a bench with no row fails} -body {
    set runs [fresh_runs]
    write_file [file join $runs hot noise_lowgain status] "1\n"
    lassign [run_table $runs] status stdout stderr
    list $status $stdout [last_line $stderr]
} -result {1 {} {crossings: build/tests/crossings/hot/noise_lowgain: run hot/noise_lowgain exited 1, see sim.log}}

test rows-differ {a row left out of one corner's files fails} -body {
    set runs [fresh_runs]
    drop_lines [file join $runs hot lowgain table.md] {Rollett}
    drop_lines [file join $runs hot lowgain values.csv] {^k,}
    lassign [run_table $runs] status stdout stderr
    list $status $stdout [last_line $stderr]
} -result {1 {} {crossings: run hot/lowgain: rows, limits or figures differ from those of cold/lowgain}}

test limits-differ {a limit that moved between corners fails} -body {
    set runs [fresh_runs]
    set path [file join $runs mid sp table.md]
    set chan [open $path r]
    set text [read $chan]
    close $chan
    write_file $path [string map {{| at most -10 | -11 |} {| at most -10.5 | -11 |}} $text]
    lassign [run_table $runs] status stdout stderr
    list $status $stdout [last_line $stderr]
} -result {1 {} {crossings: run mid/sp: rows, limits or figures differ from those of cold/sp}}

test rows-vanish {a bench with rows at one corner and none at another fails} -body {
    set runs [fresh_runs]
    foreach file {table.md values.csv status sim.log} {
        file copy -force [file join $runs hot noise_lowgain $file] [file join $runs hot lowgain $file]
    }
    write_file [file join $runs hot lowgain sim.log] "lowgain hot: gain_step_db=14.5\n"
    lassign [run_table $runs] status stdout stderr
    list $status $stdout [last_line $stderr]
} -result {1 {} {crossings: run hot/lowgain: rows, limits or figures differ from those of cold/lowgain}}

test printed-differ {a printed figure missing at one corner fails} -body {
    set runs [fresh_runs]
    write_file [file join $runs hot noise_lowgain sim.log] "noise_lowgain hot: nf_db=3.4\n"
    lassign [run_table $runs] status stdout stderr
    list $status $stdout [last_line $stderr]
} -result {1 {} {crossings: run hot/noise_lowgain: rows, limits or figures differ from those of cold/noise_lowgain}}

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
