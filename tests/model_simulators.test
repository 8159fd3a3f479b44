# The behavioural model in Icarus and Verilator

package require tcltest 2.5
namespace import ::tcltest::test

tcltest::configure -verbose {body pass error}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
set model [file normalize model/sugarmatch_rnm.sv]
set testbench [file normalize model/sugarmatch_tb.sv]
set bench [file normalize tests/model/simulators_tb.sv]
set example [file normalize tests/cases/model/example_params.svh]
set pattern [file normalize tests/cases/model/enable_pattern.txt]
set scratch [file normalize [file join build model_simulators]]

file delete -force $scratch
file mkdir $scratch

# Run a command in a folder, echo its output as it comes, return {status output}
proc run_in {dir args} {
    set home [pwd]
    cd $dir
    set chan [open |[list {*}$args 2>@1] r]
    cd $home
    set output ""
    while {[gets $chan line] >= 0} {
        puts "    $line"
        append output $line \n
    }
    set status 0
    if {[catch {close $chan} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$args did not run: $message"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

proc mismatch {label actual expected tolerance} {
    if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
        return [list "$label: got $actual, expected $expected within $tolerance"]
    }
    return {}
}

proc figures_of {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Verilator is required here; a missing one fails every test that needs it
set verilator [auto_execok verilator]
proc need_verilator {} {
    if {$::verilator eq ""} {
        error "verilator is not installed"
    }
}

# The simulators' own warnings, from a build or lint log
proc warnings_of {text} {
    regexp -all -inline -line {^%(Warning|Error).*$} $text
}

# Build with Verilator from a folder, at most two jobs
proc verilate {dir top output sources} {
    need_verilator
    run_in $dir verilator --binary --timing --no-sched-zero-delay -Wall -j 2 -I$dir \
        --top-module $top -Mdir [file join $dir obj] -o $output {*}$sources
}

# A run folder as extract.tcl writes it
proc run_folder {name} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    file copy -force $::example [file join $dir sugarmatch_params.svh]
    set chan [open $::example r]
    set text [read $chan]
    close $chan
    regsub -all {\.(LOW_)?NOISE_V2HZ\([^)]*\)} $text {.\1NOISE_V2HZ(0.0)} text
    set chan [open [file join $dir sugarmatch_quiet.svh] w]
    puts -nonewline $chan $text
    close $chan
    file copy -force $::pattern [file join $dir enable_pattern.txt]
    return $dir
}

# S21 at df = 0 of the simulators bench: A = 4 - 3j, delta 15 MHz,
# B 120 MHz, TS 0.25 ns. At df = 0 the output mean adds nothing, so
# H_d(0) = A*2*pi*B*(exp(p*TS) - 1)/p / (1 - exp(p*TS)) = -A*2*pi*B/p.
proc expected_s21 {} {
    set pi [expr {acos(-1)}]
    set p_re [expr {-2 * $pi * 120e6}]
    set p_im [expr {2 * $pi * 15e6}]
    set m [expr {$p_re * $p_re + $p_im * $p_im}]
    set k [expr {2 * $pi * 120e6 / $m}]
    set h_re [expr {-$k * (4.0 * $p_re + -3.0 * $p_im)}]
    set h_im [expr {-$k * (-3.0 * $p_re - 4.0 * $p_im)}]
    list [expr {10 * log10($h_re * $h_re + $h_im * $h_im)}] [expr {atan2($h_im, $h_re) * 180 / $pi}]
}

# Lint

test verilator-lint {the model is clean under verilator --lint-only -Wall} -body {
    need_verilator
    puts "simulators: linting the model in Verilator"
    lassign [run_in $scratch verilator --lint-only -Wall $model] status text
    list $status [warnings_of $text]
} -result {0 {}}

# S21 and the noise of two seeds in each simulator

set results {}
set icarus_dir [file join $scratch icarus]
file mkdir $icarus_dir
puts "simulators: compiling tests/model/simulators_tb.sv in Icarus"
lassign [run_in $icarus_dir iverilog -g2012 -Wall -o simulators_tb.vvp $model $bench] status text
if {$status == 0 && $text eq ""} {
    puts "simulators: running it in Icarus"
    lassign [run_in $icarus_dir vvp -n simulators_tb.vvp] status text
}
dict set results icarus [list $status $text]

set verilator_dir [file join $scratch verilator]
file mkdir $verilator_dir
if {$verilator ne ""} {
    puts "simulators: building tests/model/simulators_tb.sv in Verilator"
    lassign [verilate $verilator_dir simulators_tb simulators_tb [list $model $bench]] status text
    if {$status == 0 && [warnings_of $text] eq ""} {
        puts "simulators: running it in Verilator"
        lassign [run_in $verilator_dir [file join $verilator_dir obj simulators_tb]] status text
    }
    dict set results verilator [list $status $text]
} else {
    dict set results verilator [list -1 "verilator is not installed"]
}

foreach simulator {icarus verilator} {
    test s21-$simulator "S21 at 2.44 GHz in [string totitle $simulator] against the discrete response" -body {
        lassign [dict get $results $simulator] status text
        set figures [figures_of $text]
        if {$status != 0 || ![dict exists $figures s21_2440_db]} {
            return "run failed with status $status: [lindex [split [string trim $text] \n] end]"
        }
        lassign [expected_s21] db deg
        concat [mismatch s21_2440_db [dict get $figures s21_2440_db] $db 1e-6] \
            [mismatch s21_2440_deg [dict get $figures s21_2440_deg] $deg 1e-5]
    } -result {}

    # Unity gain, a wide pole and 8.0e-19 V^2/Hz give a mean |out|^2 of
    # 8.0e-10 V^2 at TS 0.25 ns, one sigma about 1 % over 20000 samples
    test noise-$simulator "the noise of two seeds in [string totitle $simulator]" -body {
        lassign [dict get $results $simulator] status text
        set figures [figures_of $text]
        if {$status != 0 || ![dict exists $figures twin_differences]} {
            return "run failed with status $status: [lindex [split [string trim $text] \n] end]"
        }
        concat [mismatch "SEED 7 power" [dict get $figures noise_seed7_power] 8.0e-10 0.05e-10] \
            [mismatch "SEED 8 power" [dict get $figures noise_seed8_power] 8.0e-10 0.05e-10] \
            [dict get $figures twin_differences] [dict get $figures seed_agreements] \
            [dict get $figures instances_on]
    } -result {0 0 4}
}

test s21-agree {Icarus and Verilator give one S21 to nine digits} -body {
    set icarus [figures_of [lindex [dict get $results icarus] 1]]
    set other [figures_of [lindex [dict get $results verilator] 1]]
    if {![dict exists $icarus s21_2440_db] || ![dict exists $other s21_2440_db]} {
        return "a simulator printed no S21"
    }
    concat [mismatch "S21 in dB" [dict get $other s21_2440_db] [dict get $icarus s21_2440_db] 1e-9] \
        [mismatch "S21 in degrees" [dict get $other s21_2440_deg] [dict get $icarus s21_2440_deg] 1e-9]
} -result {}

# The measurement bench in Verilator, against the same bench in Icarus

set tb_dir [run_folder tb]
set tb_build {-1 {}}
set tb_runs {}
if {$verilator ne ""} {
    puts "simulators: building model/sugarmatch_tb.sv in Verilator with the example set"
    set tb_build [verilate $tb_dir sugarmatch_tb model_tb [list $model $testbench]]
    if {[lindex $tb_build 0] == 0} {
        puts "simulators: running the measurement bench in Verilator"
        dict set tb_runs verilator [run_in $tb_dir [file join $tb_dir obj model_tb]]
    }
}
puts "simulators: running the measurement bench in Icarus"
lassign [run_in $tb_dir iverilog -g2012 -Wall -I$tb_dir -o model_tb.vvp $model $testbench] status text
if {$status == 0} {
    dict set tb_runs icarus [run_in $tb_dir vvp -n model_tb.vvp]
}

test tb-verilator-build {model/sugarmatch_tb.sv builds in Verilator with no warning} -body {
    need_verilator
    list [lindex $tb_build 0] [warnings_of [lindex $tb_build 1]]
} -result {0 {}}

test tb-verilator-figures {the bench prints the figures of Icarus in Verilator} -body {
    need_verilator
    if {![dict exists $tb_runs verilator] || ![dict exists $tb_runs icarus]} {
        return "a simulator did not run the bench"
    }
    lassign [dict get $tb_runs verilator] status text
    set other [figures_of $text]
    set icarus [figures_of [lindex [dict get $tb_runs icarus] 1]]
    set notes {}
    foreach {name value} $icarus {
        if {![dict exists $other $name]} {
            lappend notes "$name missing"
        } elseif {[string match *_nf_db $name]} {
            lappend notes {*}[mismatch $name [dict get $other $name] $value 0.05]
        } else {
            lappend notes {*}[mismatch $name [dict get $other $name] $value [expr {1e-6 * max(1.0, abs($value))}]]
        }
    }
    list $status [expr {[dict size $other] == [dict size $icarus]}] $notes
} -result {0 1 {}}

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
