# Crossings table tests

package require tcltest 2.5
namespace import ::tcltest::test

tcltest::configure -verbose {body pass error}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root tcl crossings.tcl]
source $script
set crossings::quiet 1

# Includes are named from the project root
cd $root
set cases tests/cases/crossings
set scratch [file join build tests crossings]
set benches {sp startup}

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

test worst-first {worst at the first of three corners} -body {
    list [crossings::worst max {{a 3} {b 1} {c 2}}] [crossings::worst min {{a -3} {b 1} {c 2}}]
} -result {{a 3} {a -3}}

test worst-last {worst at the last of three corners} -body {
    list [crossings::worst max {{a 1} {b 2} {c 3}}] [crossings::worst min {{a 1} {b 2} {c -3}}]
} -result {{c 3} {c -3}}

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

test margin-equal {a figure exactly on its limit is met with zero margin} -body {
    list [crossings::margin max 2 2] [crossings::margin min 11 11]
} -result {0.0 0.0}

# Reading the configuration

test config-corners {own corners follow the included ones in file order} -body {
    set config [crossings::read_config [file join $cases config.toml]]
    lmap corner [dict get $config corners] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]
    }
} -result {{tt tt 1.8 27} {ss ss 1.62 -40} {cold ss 1.62 -40} {mid tt 1.8 27} {hot ff 1.62 85}}

test config-rules {limits, senses and scopes read from both files} -body {
    set config [crossings::read_config [file join $cases config.toml]]
    set rules [crossings::figure_rules [dict get $config specs] $benches]
    set notes {}
    dict for {figure rule} $rules {
        lappend notes $figure [dict get $rule sense] \
            [crossings::limit_at $rule cold] [crossings::limit_at $rule tt]
    }
    set notes
} -result {sp.s11_db max -10 -10 sp.s21_db min 11 11 startup.settle_pct max 2 2 startup.power_mw max {} 12 startup.startup_gate_mv max 100 100}

test config-stretch {a stretch row and a mismatch row bind nothing} -body {
    set config [crossings::read_config [file join $cases config.toml]]
    set rules [crossings::figure_rules [dict get $config specs] $benches]
    list [llength [dict get $rules sp.s11_db rows]] [crossings::limit_text [dict get $rules sp.s21_db]] \
        [crossings::limit_text [dict get $rules startup.power_mw]]
} -result {1 {at least 11} {at most 12 (tt only)}}

test config-project {the project's own rows and corners read as the lock's} -body {
    set config [crossings::read_config crossings/crossings.toml]
    set rules [crossings::figure_rules [dict get $config specs] {sp noise startup func fixed}]
    set notes {}
    foreach figure {sp.s11_db sp.s21_db sp.s12_db sp.k_min sp.delta_max noise.nf_db
            startup.settle_pct func.gain_db startup.startup_gate_mv} {
        set rule [dict get $rules $figure]
        lappend notes "$figure [dict get $rule sense] [crossings::limit_at $rule ss_hot]"
    }
    set power [dict get $rules startup.power_mw]
    lappend notes "power [crossings::limit_at $power tt] [crossings::limit_at $power tt_1v98]"
    lappend notes "fixed [crossings::limit_text [dict get $rules fixed.s11_db]]"
    lappend notes [llength [dict get $config corners]]
    join $notes \n
} -result {sp.s11_db max -10
sp.s21_db min 11
sp.s12_db max -25
sp.k_min min 1
sp.delta_max max 1
noise.nf_db max 4.0
startup.settle_pct max 2
func.gain_db min 11
startup.startup_gate_mv max 100
power 12 
fixed at most -10 (printed)
13}

test config-bad-line {a line that is not TOML is an error} -body {
    crossings::read_config [file join $cases bad_line.toml]
} -returnCodes error -result {tests/cases/crossings/bad_line.toml: line 6: cannot read "process: "ss""}

test config-missing-include {a missing include is an error} -body {
    crossings::read_config [file join $cases missing_include.toml]
} -returnCodes error -result {tests/cases/crossings/absent.toml: no such configuration}

# Whole tables, with the corners fed in both orders

test config-two-sided {a row with both bounds is judged as two figures} -body {
    set config [crossings::read_config crossings/crossings.toml]
    set rules [crossings::figure_rules [dict get $config specs] {sp_lowgain}]
    set notes {}
    foreach figure {{sp_lowgain.gain_step_db (max)} {sp_lowgain.gain_step_db (min)}} {
        set rule [dict get $rules $figure]
        lappend notes [list [dict get $rule sense] [crossings::limit_at $rule tt] [crossings::limit_text $rule]]
    }
    set notes
} -result {{max 14 {at most 14}} {min 10 {at least 10}}}

test read-two-sided {one value of a two-sided row lands on both of its figures} -body {
    set config [crossings::read_config crossings/crossings.toml]
    set rules [crossings::figure_rules [dict get $config specs] {sp_lowgain}]
    set directory [file join $scratch two_sided]
    file delete -force $directory
    file mkdir $directory
    set chan [open [file join $directory values.csv] w]
    puts $chan "row,where,value,unit,netlist"
    foreach {row value} {gain_step 14.5 lowgain_s11_2400 -12 lowgain_s11_2480 -15 lowgain_k 3 lowgain_delta 0.99} {
        puts $chan "$row,tt,$value,,extracted"
    }
    close $chan
    set run [crossings::read_run $directory tt sp_lowgain $rules]
    set summary [crossings::summarise $rules [dict map {figure pair} $run {dict create tt [lindex $pair 0]}] tt]
    list [picked $summary {sp_lowgain.gain_step_db (max)}] [picked $summary {sp_lowgain.gain_step_db (min)}]
} -result {{14.5 tt -0.5 {missed at 1 of 1}} {14.5 tt 4.5 met}}

foreach {name config} {forward config.toml reversed config_reversed.toml} {
    test table-crossings-$name "worst over the crossings, $name order" -body {
        set table [crossings::tabulate [file join $cases $config] [file join $cases runs] $benches]
        set summary [dict get $table crossing_summary]
        set notes [list [dict get $table own]]
        foreach figure {sp.s11_db sp.s21_db startup.settle_pct startup.power_mw startup.startup_gate_mv} {
            lappend notes [picked $summary $figure]
        }
        join $notes \n
    } -result [string map [list ORDER [expr {$name eq "forward" ? "cold mid hot" : "hot mid cold"}]] \
{ORDER
-9.5 hot -0.5 {missed at 1 of 3}
9.5 cold -1.5 {missed at 1 of 3}
1.25 mid 0.75 met
13 cold -1.0 {printed only}
3 cold 97.0 met}]

    test table-every-$name "worst over every corner run, $name order" -body {
        set table [crossings::tabulate [file join $cases $config] [file join $cases runs] $benches]
        set summary [dict get $table summary]
        list [lmap corner [dict get $table corners] {dict get $corner name}] \
            [picked $summary sp.s11_db] [picked $summary startup.power_mw] \
            [picked $summary startup.startup_gate_mv]
    } -result [list [expr {$name eq "forward" ? {tt cold mid hot} : {tt hot mid cold}}] \
        {-9.5 hot -0.5 {missed at 1 of 4}} {11.5 tt 0.5 met} {100 tt 0.0 met}]
}

test table-marks {a missed value is marked where it misses} -body {
    lassign [run_cli [file join $cases config.toml] [file join $cases runs] {*}$benches] status stdout stderr
    set marked [regexp -all -inline {\S+\*} $stdout]
    list $status $marked [regexp {missed: sp.s11_db at hot} $stderr] [regexp {missed: sp.s21_db at cold} $stderr]
} -result {0 {9.5* -9.5*} 1 1}

test table-progress {the command line reports each run as it reads it} -body {
    lassign [run_cli [file join $cases config.toml] [file join $cases runs] {*}$benches] status stdout stderr
    list $status [regexp -all {crossings: reading \S+/\S+} $stderr] [regexp {corner ss has no runs, left out} $stderr]
} -result {0 8 1}

test cli-usage {the command line without arguments is an error} -body {
    lassign [run_cli] status stdout stderr
    list $status $stdout [string match usage:* $stderr]
} -result {2 {} 1}

# Missing and garbled runs: each must exit 1, print no table and name the file
set failures {
    missing_figure.csv sp      {figure sp.s21_db is missing}
    missing_gate.csv   startup {figure startup.startup_gate_mv is missing}
    no_header.csv      sp      {line 1: expected the header "row,where,value,unit,netlist"}
    empty.csv          sp      {file is empty}
    non_numeric.csv    sp      {line 3: row s21: value "12.2x5" is not a number}
    nan_value.csv      sp      {line 2: row s11: value "nan" is not a number}
    blank_value.csv    sp      {line 3: row s21: value "" is not a number}
    overflow.csv       sp      {line 3: row s21: value "1e999" is out of range}
    short_row.csv      sp      {line 2: expected 5 fields, found 4}
    wrong_corner.csv   sp      {line 2: row s11 was run at "mid", not at hot}
    disagree.csv       sp      {line 4: row s21_typical: 12.5 disagrees with 12.25 for the same figure sp.s21_db}
    no_netlist.csv     sp      {line 2: row s11: no netlist named}
}

foreach {name bench reason} $failures {
    test garbled-$name "a garbled run ($name) fails" -body {
        set runs [fresh_runs]
        set target [file join $runs hot $bench values.csv]
        file copy -force [file join $cases garbled $name] $target
        lassign [run_cli [file join $cases config.toml] $runs {*}$benches] status stdout stderr
        list $status $stdout [expr {[last_line $stderr] eq "crossings: $target: $reason"}]
    } -result {1 {} 1}
}

test missing-crossing {a crossing with no run fails} -body {
    set runs [fresh_runs]
    file delete -force [file join $runs hot sp]
    lassign [run_cli [file join $cases config.toml] $runs {*}$benches] status stdout stderr
    list $status $stdout [last_line $stderr]
} -result {1 {} {crossings: build/tests/crossings/hot/sp/values.csv: no such file (run hot/sp is missing)}}

test missing-locked-bench {a locked corner that was run in part fails} -body {
    set runs [fresh_runs]
    file delete -force [file join $runs tt startup]
    lassign [run_cli [file join $cases config.toml] $runs {*}$benches] status stdout stderr
    list $status $stdout [regexp {tt/startup/values.csv: no such file} $stderr]
} -result {1 {} 1}

test missing-locked-corner {a locked corner with no runs is left out} -body {
    set runs [fresh_runs]
    file delete -force [file join $runs tt]
    set table [crossings::tabulate [file join $cases config.toml] $runs $benches]
    list [lmap corner [dict get $table corners] {dict get $corner name}] \
        [picked [dict get $table summary] startup.power_mw]
} -result {{cold mid hot} {13 cold -1.0 {printed only}}}

test missing-bench-rows {a bench that no row names fails} -body {
    crossings::tabulate [file join $cases config.toml] [file join $cases runs] {sp noise}
} -returnCodes error -result {bench noise: no row names one of its figures}

test missing-config {a missing configuration fails} -body {
    lassign [run_cli [file join $cases absent.toml] [file join $cases runs] sp] status stdout stderr
    list $status $stdout [string trim $stderr]
} -result {1 {} {crossings: tests/cases/crossings/absent.toml: no such configuration}}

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
