# sugarmatch model benches

package require Tcl 8.6
package require sha256
source [file join [file dirname [file normalize [info script]]] fit.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl gain_switch.tcl]

namespace eval extract {
    variable root [pwd]
    variable top [file join $root spice sugarmatch_top.spice]
    variable model_source model/sugarmatch_rnm.sv
    variable testbench model/sugarmatch_tb.sv
    variable startup_deck benches/startup.spice
    variable func_deck benches/func.spice
    variable centre 2.44e9
    variable edges {2.40e9 2.44e9 2.48e9}
    variable sample_period 2.5e-10
    variable seed 1

    # at most this many ngspice runs at once, each on one thread
    variable parallel 2

    # Finished transistor runs are kept under build/model_runs by the digest
    # of all that they read, so that a second run of the same deck (another
    # bench at the corner, or a planted fault in the model alone) reads them
    # back instead of running ngspice again.
    variable kept_runs [file join $root build model_runs]

    # The staircase starts from the operating point with the supply up and
    # EN high, which is where the sp decks stand, and the tone 2 ns later.
    # The power-up and the enable are the startup bench's.
    variable t_tone 2e-9

    # Staircase of available input power, {dBm cycles settle}. Every level
    # is read over its last six cycles. The short levels are held 12 cycles,
    # so they are read 6 to 12 cycles after their step. The levels about
    # each mode's 1 dB point at tt are held 61 cycles and read twice, 6 to
    # 12 cycles and 55 to 61 cycles after the step, so the two readings
    # show whether a short level's reading has settled.
    variable read_cycles 6
    variable levels_high {
        {-35 16 0} {-19 12 0} {-15 12 0} {-13 12 0}
        {-12 61 1} {-11 61 1} {-10 61 1} {-9 61 1}
        {-8 12 0} {-6 12 0} {-4 12 0}
    }
    variable levels_low {
        {-35 16 0} {-19 12 0} {-15 12 0} {-13 12 0} {-11 12 0}
        {-10 61 1} {-9 61 1} {-8 61 1} {-7 61 1}
        {-6 12 0} {-4 12 0}
    }

    # terms that only the low-gain and the switching bench fit
    variable lowgain_terms {LOW_C3}
    variable switch_terms {TO_LOW_S TO_HIGH_S}

    variable figures {}
    variable running {}
    variable finished {}
}

proc extract::say {text} {
    puts "model: $text"
    flush stdout
}

proc extract::figure {name value} {
    variable figures
    if {![fit::finite $value]} {
        error "figure $name is not a finite number ($value)"
    }
    lappend figures $name $value
}

proc extract::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench under signoff"
    }
    return $::env($name)
}

proc extract::read_file {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc extract::write_file {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

# Find the lines of an ngspice log that void its results
proc extract::log_problems {text} {
    set patterns {
        {^\s*(Error|ERROR|Fatal|FATAL)\M}
        {error:}
        {Timestep too small}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {no such vector}
        {(?i)meas\w*\s.*failed}
        {(?i)unable to open}
        {(?i)could not find}
        {(?i)undefined parameter}
        {(?i)unknown subckt}
        {is not a valid}
        {no such command}
        {^Too (few|many) parameters}
        {(?i)redefinition of \.subckt (lna_core|input_match|tank)\M}
    }
    set problems {}
    foreach line [split $text \n] {
        foreach pattern $patterns {
            if {[regexp -- $pattern $line]} {
                lappend problems [string trim $line]
                break
            }
        }
    }
    return $problems
}

# A bench deck without its title, its include of the cells and its .end.
# The include must go, since ngspice keeps the first definition of a cell
# and the deck's own would then hide the corner's.
proc extract::bench_body {path} {
    variable root

    set lines [split [string trimright [read_file [file join $root $path]]] \n]
    set includes [lsearch -all -regexp $lines {^\s*\.include\s+\S*sugarmatch\.spice\s*$}]
    if {[llength $includes] != 1} {
        error "$path holds [llength $includes] includes of sugarmatch.spice, expected one"
    }
    if {![regexp -nocase {^\s*\.end\s*$} [lindex $lines end]]} {
        error "$path does not end in .end"
    }
    set lines [lreplace $lines [lindex $includes 0] [lindex $includes 0]]
    join [lrange $lines 1 end-1] \n
}

# Write a deck around the corner's header and cells
proc extract::write_deck {name body} {
    variable directory
    variable header
    variable netlist
    variable top
    variable corner

    set deck [file join $directory $name.spice]
    write_file $deck [join [list \
        "* model $name at $corner" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"$top\"" \
        "" \
        [string trim $body] \
        ".end" ""] \n]
    return $deck
}

# Check a finished run's log and output
proc extract::check_run {name text output} {
    variable directory

    set log [file join $directory $name.log]
    set problems [log_problems $text]
    if {[llength $problems]} {
        error "ngspice log of $name: [lindex $problems 0]; see $log"
    }
    set temperatures [regexp -all -inline {Doing analysis at TEMP = (\S+)} $text]
    if {[llength $temperatures] == 0} {
        error "ngspice ran no analysis on $name; see $log"
    }
    if {[info exists ::env(SIGNOFF_TEMP)]} {
        foreach {- temperature} $temperatures {
            if {abs($temperature - $::env(SIGNOFF_TEMP)) > 0.01} {
                error "$name ran at $temperature C, not at the corner's $::env(SIGNOFF_TEMP) C"
            }
        }
    }
    if {[regexp {^noise} $name] && [regexp {Using KLU} $text]} {
        error "$name used KLU, which breaks .noise"
    }
    if {![file isfile [file join $directory $output]]} {
        error "$name wrote no $output; see $log"
    }
    if {[regexp {Transient op finished} $text]} {
        say "note: the operating point of $name converged only by the transient fallback"
    }
}

proc extract::collect {chan} {
    variable running
    variable finished

    set entry [dict get $running $chan]
    puts -nonewline [dict get $entry log] [read $chan]
    if {![eof $chan]} {
        return
    }
    fconfigure $chan -blocking 1
    set status [catch {close $chan} message options]
    close [dict get $entry log]
    dict unset running $chan
    dict set entry status $status
    dict set entry message $message
    dict set entry code [expr {$status ? [dict get $options -errorcode] : {}}]
    lappend finished $entry
}

# Text of a deck with each include replaced by the digest of what it
# includes and its comment lines left out, so that the same circuit read from
# another folder, or for another bench, gives the same text. The kit's files
# are named by their path under PDK_ROOT, and are not read.
proc extract::expanded {path {depth 0}} {
    if {$depth > 8} {
        error "$path: includes nest more than eight deep"
    }
    set kit [file normalize [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]]
    set lines {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\s*\*} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.(include|inc|lib)\s+"?([^"\s]+)"?(.*)$} $line -> - file rest]} {
            set file [file normalize [file join [file dirname $path] $file]]
            if {[string first $kit/ $file] == 0} {
                set line "kit [string range $file [string length $kit] end]$rest"
            } elseif {![file isfile $file]} {
                error "$path includes $file, which is missing"
            } else {
                set line "digest [sha2::sha256 -hex [expanded $file [expr {$depth + 1}]]]$rest"
            }
        }
        lappend lines $line
    }
    join $lines \n
}

# Digest of a deck, its includes, the ngspice start-up file and the
# simulator's version: the name of its kept run
proc extract::run_key {deck} {
    variable ngspice_version
    if {![info exists ngspice_version]} {
        if {[catch {exec ngspice --version} text] && ![regexp {ngspice-\d+} $text]} {
            error "ngspice --version failed: $text"
        }
        set ngspice_version [lindex [regexp -inline {ngspice-\S+} $text] 0]
        if {$ngspice_version eq ""} {
            error "ngspice --version printed no version"
        }
    }
    set init ""
    if {[info exists ::env(SPICE_USERINIT_DIR)]} {
        set spiceinit [file join $::env(SPICE_USERINIT_DIR) .spiceinit]
        if {[file isfile $spiceinit]} {
            # it names the project's folder, which a copy moves
            variable root
            set init [string map [list $root ROOT] [read_file $spiceinit]]
        }
    }
    sha2::sha256 -hex [join [list $ngspice_version $init [expanded $deck]] \n----\n]
}

# Put a kept run's log and output in the run folder; 1 if there was one
proc extract::take_kept {key name output} {
    variable kept_runs
    variable directory
    set kept [file join $kept_runs $key]
    foreach file [list $name.log $output done] {
        if {![file isfile [file join $kept $file]]} {
            return 0
        }
    }
    file copy -force [file join $kept $name.log] [file join $directory $name.log]
    file copy -force [file join $kept $output] [file join $directory $output]
    return 1
}

# Keep a finished, checked run under its key
proc extract::keep {key name output} {
    variable kept_runs
    variable directory
    set kept [file join $kept_runs $key]
    if {[file isdirectory $kept]} {
        return
    }
    set partial $kept.[pid].partial
    file delete -force $partial
    file mkdir $partial
    file copy [file join $directory $name.log] [file join $directory $output] $partial
    write_file [file join $partial done] "$name\n"
    if {[catch {file rename $partial $kept}]} {
        file delete -force $partial
    }
}

# Run decks {name body output}, at most $parallel at once, the first
# listed first, and return the text of each log by name. A deck whose kept
# run exists is read from it and checked as a fresh run is.
proc extract::run_decks {decks} {
    variable directory
    variable parallel
    variable running
    variable finished

    set queue {}
    set logs [dict create]
    set keys [dict create]
    foreach deck $decks {
        lassign $deck name body output
        file delete -force [file join $directory $name.log] [file join $directory $output]
        set path [write_deck $name $body]
        set key [run_key $path]
        dict set keys $name $key
        if {[take_kept $key $name $output]} {
            set text [read_file [file join $directory $name.log]]
            check_run $name $text $output
            dict set logs $name $text
            say "$name read from its kept run [string range $key 0 11], the same deck and inputs"
            continue
        }
        lappend queue [list $name $path $output]
    }

    set here [pwd]
    cd $directory
    set running [dict create]
    set finished {}
    set failure ""
    while {[llength $queue] || [dict size $running]} {
        while {$failure eq "" && [llength $queue] && [dict size $running] < $parallel} {
            set queue [lassign $queue next]
            lassign $next name deck output
            set chan [open |[list ngspice -b $deck 2>@1] r]
            fconfigure $chan -blocking 0
            set log [open [file join $directory $name.log] w]
            dict set running $chan [dict create name $name output $output log $log \
                started [clock milliseconds] pid [pid $chan]]
            fileevent $chan readable [list [namespace current]::collect $chan]
            say "$name started"
        }
        if {[llength $finished] == 0} {
            vwait [namespace current]::finished
        }
        set done $finished
        set finished {}
        foreach entry $done {
            set name [dict get $entry name]
            set seconds [expr {([clock milliseconds] - [dict get $entry started]) / 1000.0}]
            set log [file join $directory $name.log]
            set text [read_file $log]
            if {[dict get $entry status]} {
                set code [dict get $entry code]
                if {[lindex $code 0] eq "CHILDSTATUS"} {
                    set problem "ngspice exited [lindex $code 2] on $name; see $log"
                } else {
                    set problem "ngspice did not run for $name: [dict get $entry message]"
                }
            } else {
                set problem ""
                if {[catch {check_run $name $text [dict get $entry output]} message]} {
                    set problem $message
                }
            }
            if {$problem ne ""} {
                if {$failure eq ""} {
                    set failure $problem
                }

                # stop the others, which this bench started
                dict for {chan other} $running {
                    catch {exec kill [dict get $other pid]}
                }
                continue
            }
            dict set logs $name $text
            keep [dict get $keys $name] $name [dict get $entry output]
            say [format "%s ran in %.0f s" $name $seconds]
        }
    }
    cd $here
    if {$failure ne ""} {
        error $failure
    }
    return $logs
}

# Supply, enable, mode and the device between two 50 ohm ports
proc extract::sp_body {enable lowgain file} {
    string map [list @EN@ $enable @LG@ $lowgain @FILE@ $file] {
Vdd vdd 0 {vdd}
Ven en_source 0 @EN@
Ren en_source en 1k
Vlg lowgain_source 0 @LG@
Rlg lowgain_source lowgain 1k

Xdut rfin rfout en lowgain vdd 0 sugarmatch

V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
sp lin 9 2.40e9 2.48e9
wrdata @FILE@ S_1_1 S_2_1
.endc
}
}

# Noiseless 50 ohm ports, so that inoise holds the added noise alone
proc extract::noise_body {lowgain file} {
    string map [list @LG@ $lowgain @FILE@ $file] {
Vdd vdd 0 {vdd}
Ven en_source 0 {vdd}
Ren en_source en 1k
Vlg lowgain_source 0 @LG@
Rlg lowgain_source lowgain 1k

Vs source 0 dc 0 ac 1
Rs source rfin 50 noisy=0
Xdut rfin rfout en lowgain vdd 0 sugarmatch
Rl rfout 0 50 noisy=0

.control
set num_threads=1
noise v(rfout) Vs lin 1 2.44e9 2.44e9
setplot noise1
wrdata @FILE@ inoise_spectrum onoise_spectrum
.endc
}
}

proc extract::staircase_plan {mode} {
    variable t_tone
    variable centre
    variable read_cycles
    variable levels_high
    variable levels_low

    fit::staircase_plan [expr {$mode eq "low" ? $levels_low : $levels_high}] \
        $t_tone $centre $read_cycles
}

# The staircase in one transient from the operating point
proc extract::staircase_body {mode file} {
    variable t_tone
    variable centre

    set plan [staircase_plan $mode]
    set lines {}
    lappend lines "* tight tolerances, without which a strong tone pumps M1's gate off VG"
    lappend lines ".options reltol=1e-4 vntol=10n"
    lappend lines ""
    lappend lines "Vdd vdd 0 {vdd}"
    lappend lines "Ven en_source 0 {vdd}"
    lappend lines "Ren en_source en 1k"
    lappend lines "Vlg lowgain_source 0 [expr {$mode eq "low" ? "{vdd}" : 0}]"
    lappend lines "Rlg lowgain_source lowgain 1k"
    lappend lines ""

    # Stack one sine a level in series, each adding its step of EMF
    lappend lines "* staircase of the EMF, 50 ohm source and load"
    set node 0
    set previous 0.0
    set last [expr {[llength $plan] - 1}]
    set index 0
    foreach level $plan {
        set emf [expr {20.0 * sqrt(1e-3 * 10.0**([dict get $level pin] / 10.0))}]
        set next [expr {$index == $last ? "source" : "step$index"}]
        lappend lines [format "Vstep%d %s %s dc 0 sin(0 %.15g %.15g %.15g)" \
            $index $next $node [expr {$emf - $previous}] $centre [dict get $level start]]
        set node $next
        set previous $emf
        incr index
    }
    lappend lines "Rs source rfin 50"
    lappend lines "Xdut rfin rfout en lowgain vdd 0 sugarmatch"
    lappend lines "Rl rfout 0 50"
    lappend lines ""

    # With no power-up to cross, a maximum step of 1/64 of the tone period
    # holds the whole run. A step guide of pulse edges would cap it as well,
    # but at these tolerances each edge cuts the step and costs several more,
    # about 285 points a cycle against about 68.
    set t_stop [dict get [lindex $plan end] stop]
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "save rfout source xdut.gate xdut.xcore.vg i(vdd)"
    lappend lines [format "tran 5p %.15g 0 %.15g" $t_stop [expr {1.0 / (64.0*$centre)}]]
    lappend lines "let idd_op_ma = -1000*i(vdd)\[0\]"
    lappend lines "echo \"idd_op_ma = \$&idd_op_ma\""
    lappend lines "let offset = v(xdut.gate) - v(xdut.xcore.vg)"
    lappend lines "wrdata $file v(rfout) v(source) offset"
    lappend lines ".endc"
    return [join $lines \n]
}

# Supply current at the staircase's operating point, in mA
proc extract::staircase_idd {text} {
    if {![regexp -line {^idd_op_ma = (\S+)$} $text -> value] || ![fit::finite $value] || $value <= 0} {
        error "the staircase printed no supply current at its operating point"
    }
    return $value
}

# The startup bench's own deck, which also prints its EN edge times
proc extract::startup_body {} {
    variable startup_deck

    set body [bench_body $startup_deck]
    set close [string last "\n.endc" $body]
    if {$close < 0} {
        error "$startup_deck has no .endc"
    }
    set echoes [list "" "* EN edges for the model's enable pattern"]
    foreach {name parameter} {
        en1 t_en1 off1 t_off1 en2 t_en2 off3 t_off3 en3 t_en3 off4 t_off4 en4 t_en4
        off5 t_off5 en5 t_en5 off6 t_off6 en6 t_en6 train t_train en7 t_en7
        pulse edge_pulse period edge_period pulses edge_pulses
    } {
        lappend echoes "echo \"edge_$name = \$&$parameter\""
    }
    set body [string cat [string range $body 0 $close-1] [join $echoes \n] [string range $body $close end]]
    string cat $body "\n.csparam edge_pulse={t_pulse} edge_period={t_period} edge_pulses={pulses}\n"
}

# Compile and run the model on its testbench
proc extract::run_model {measure} {
    variable directory
    variable root
    variable model_source
    variable testbench

    set sources {}
    foreach source [list $model_source $testbench] {
        if {![file isfile [file join $root $source]]} {
            error "$source is missing"
        }
        lappend sources [file join $root $source]
    }
    if {[string first +measure [read_file [file join $root $testbench]]] < 0} {
        error "$testbench takes no +measure, so it cannot measure the $measure set"
    }
    set compile_log [file join $directory iverilog.log]
    set status [catch {
        exec iverilog -g2012 -Wall -I $directory -o [file join $directory model_tb.vvp] \
            {*}$sources >& $compile_log
    } message options]
    set text [string trim [read_file $compile_log]]
    if {$status} {
        error "iverilog failed: [lindex [split $text \n] 0]; see $compile_log"
    }
    if {$text ne ""} {
        error "iverilog warned: [lindex [split $text \n] 0]; see $compile_log"
    }

    set run_log [file join $directory model_tb_$measure.log]
    set here [pwd]
    cd $directory
    set status [catch {exec vvp -n model_tb.vvp +measure=$measure >& $run_log} message options]
    cd $here
    set text [read_file $run_log]
    if {$status} {
        error "vvp failed on the model testbench; see $run_log"
    }

    # A failed self-check (Error: tb:) is said here and counted by the
    # testbench in model_failures; anything else that complains stops the run.
    set results {}
    foreach line [split $text \n] {
        if {[regexp {^Error: tb: (.*)$} $line -> complaint]} {
            say "model testbench self-check failed: $complaint"
            continue
        }
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL|error:|Warning|WARNING)} $line]} {
            error "model testbench: [string trim $line]; see $run_log"
        }
        if {[regexp {=} $line]} {
            if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
                error "model testbench printed a line that is no figure: [string trim $line]"
            }
            if {![fit::finite $value]} {
                error "model testbench printed $name = $value, not a finite number"
            }
            dict set results $name $value
        }
    }
    return $results
}

# Check the two-column compression curve that the testbench wrote
proc extract::check_curve {path} {
    set rows [fit::read_columns $path 2 "model compression"]
    if {[llength $rows] < 3} {
        error "model compression file $path holds [llength $rows] levels"
    }
}

# Switching times of the transistors from the func bench's envelope
proc extract::switching {path} {
    set result [gain_switch::analyse $path]
    foreach name {switch_to_low_ns switch_to_high_ns} {
        set value [dict get $result $name]
        if {![fit::finite $value] || $value < 0} {
            error "$path: $name = $value is not a time"
        }
    }
    return $result
}

# S21 points, the pole and the added noise of one mode
proc extract::small_signal {sp_file noise_file} {
    variable directory
    variable centre

    set points [fit::read_sp [file join $directory $sp_file]]
    if {[llength $points] != 9} {
        error "$sp_file holds [llength $points] points, expected 9"
    }
    set s21 [lmap point $points {list [lindex $point 0] [lindex $point 2]}]
    set inoise [lindex [fit::at_frequency [fit::read_noise [file join $directory $noise_file]] $centre] 1]
    dict create points $points pole [fit::pole $s21] sv [expr {$inoise * $inoise}]
}

# Read the staircase, write its curve and fit the cubic
proc extract::compression {mode file} {
    variable directory
    variable centre
    variable t_tone

    set data [fit::read_staircase [file join $directory $file]]
    set levels [fit::staircase_levels $data [staircase_plan $mode] $centre $t_tone]
    set curve [lmap level $levels {list [dict get $level pin] [dict get $level gain]}]

    set chan [open [file join $directory compression.txt] w]
    puts $chan "# input_dbm gain_db"
    foreach level $curve {
        puts $chan [format "%.6f %.6f" {*}$level]
    }
    close $chan

    set compression [fit::compression $curve]
    set cubic [fit::cubic [dict get $compression below]]
    if {[dict get $cubic c3] >= 0} {
        error "the fitted c3 is [dict get $cubic c3], so the staircase shows no compression below its 1 dB point"
    }
    dict create levels $levels compression $compression c3 [dict get $cubic c3]
}

# Figure name of a level, m12 for -12 dBm
proc extract::level_name {pin} {
    string map {- m . p} [format %g $pin]
}

# Print the staircase's own figures
proc extract::staircase_figures {result} {
    set gates {}
    foreach level [dict get $result levels] {
        set name [level_name [dict get $level nominal]]
        figure gate_${name}_mv [dict get $level gate_mv]
        if {[dict get $level change_db] ne ""} {
            figure change_${name}_db [dict get $level change_db]
        }
        lappend gates [dict get $level gate_mv]
    }
    figure gate_max_mv [fit::largest $gates]
    figure window_change_db [fit::window_change [dict get $result levels]]
    figure p1db_dbm [dict get $result compression p1db]
    figure tone_gain_db [dict get $result compression small]
    figure c3 [dict get $result c3]
}

# Print a mode's transistor figures and its fitted pole
proc extract::pole_figures {signal} {
    variable edges
    variable centre

    foreach freq $edges {
        set point [fit::at_frequency [dict get $signal points] $freq]
        set mhz [expr {round($freq / 1e6)}]
        figure s21_${mhz}_db [fit::db [lindex $point 2]]
        figure s21_${mhz}_deg [fit::degrees [lindex $point 2]]
        figure s11_${mhz}_db [fit::db [lindex $point 1]]
    }
    figure nf_db [fit::noise_figure_db [dict get $signal sv]]
    set pole [dict get $signal pole]
    set gain [list [dict get $pole a_re] [dict get $pole a_im]]
    figure gain_db [fit::db $gain]
    figure gain_deg [fit::degrees $gain]
    figure centre_mhz [expr {($centre + [dict get $pole delta]) / 1e6}]
    figure half_bw_mhz [expr {[dict get $pole half_bw] / 1e6}]
    figure pole_err_db [dict get $pole worst_db]
    figure noise_nv [expr {1e9*sqrt([dict get $signal sv])}]
}

# Print the model's agreement with one mode's transistors. A model figure
# that the testbench left out after a failed self-check leaves out what it
# gives.
proc extract::agreement_figures {signal model prefix} {
    set points [dict get $signal points]
    foreach mhz {2400 2480} {
        set s21 [lindex [fit::at_frequency $points [expr {$mhz*1e6}]] 2]
        if {[dict exists $model ${prefix}_s21_${mhz}_db]} {
            figure s21_err_${mhz}_db [expr {abs([dict get $model ${prefix}_s21_${mhz}_db] - [fit::db $s21])}]
            set phase [expr {[dict get $model ${prefix}_s21_${mhz}_deg] - [fit::degrees $s21]}]
            figure s21_phase_err_${mhz}_deg [expr {$phase - 360.0*round($phase / 360.0)}]
        }
    }
    if {[dict exists $model ${prefix}_nf_db]} {
        figure nf_err_db [expr {abs([dict get $model ${prefix}_nf_db] - [fit::noise_figure_db [dict get $signal sv]])}]
    }
    foreach name {iip3_dbm s21_min_db} {
        if {[dict exists $model ${prefix}_$name]} {
            figure $name [dict get $model ${prefix}_$name]
        }
    }
}

proc extract::pole_parameters {pole sv prefix} {
    dict create \
        ${prefix}GAIN_RE [dict get $pole a_re] ${prefix}GAIN_IM [dict get $pole a_im] \
        ${prefix}CENTRE_HZ [dict get $pole delta] ${prefix}HALF_BW_HZ [dict get $pole half_bw] \
        ${prefix}NOISE_V2HZ $sv
}

# Enable delays, table and supply current from the startup bench's run
proc extract::enable {text} {
    variable directory

    set names {i_ref off_ua}
    for {set n 1} {$n <= 7} {incr n} {
        lappend names settle_en${n}_ns
    }
    set values [fit::log_values $text $names "the startup run"]
    set times [dict create]
    foreach name {en1 off1 en2 off3 en3 off4 en4 off5 en5 off6 en6 train en7 pulse period pulses} {
        dict set times $name [dict get [fit::log_values $text edge_$name "the startup run"] edge_$name]
    }

    # Write the pattern and take it back as the testbench will
    set pattern [file join $directory enable_pattern.txt]
    write_file $pattern [fit::enable_pattern_text [fit::startup_edges $times]]
    set edges [fit::read_enable_pattern $pattern]

    set delays {}
    for {set n 1} {$n <= 7} {incr n} {
        lappend delays [expr {1e-9*[dict get $values settle_en${n}_ns]}]
    }
    set table [fit::enable_fit $edges $delays]
    if {![dict get $table reached]} {
        say [format "note: the seventh enable is slower than any recovery time constant gives; RECOVER_S held at %.3g s" \
            [dict get $table recover]]
    }

    # Supply current: on from the bench's reference, off after an on interval
    set i_on [dict get $values i_ref]
    set i_off [expr {1e-6*[dict get $values off_ua]}]
    if {$i_on <= 0} {
        error "the startup run's reference current is not positive ($i_on A)"
    }
    set current [fit::read_current [file join $directory startup_current.txt]]
    set times_column [dict get $current time]
    set idd [dict get $current idd]
    set en1 [dict get $times en1]
    set delay [lindex $delays 0]
    set i0 [fit::value_at $times_column $idd $en1]
    set rise [fit::rise_time_constant [fit::charge $times_column $idd $en1 [expr {$en1 + $delay}]] \
        $i0 $i_on $delay]
    if {[dict get $rise clamped]} {
        say "note: the current's rise is slower than a first-order rise can be and still enter its band at the delay"
    }

    # the fall after the first on interval, read until 10 ns before the next enable
    set off1 [dict get $times off1]
    set span [expr {[dict get $times en2] - 10e-9 - $off1}]
    set fall_charge [expr {[fit::charge $times_column $idd $off1 [expr {$off1 + $span}]] - $i_off*$span}]
    set fall [fit::fall_time_constant $fall_charge $i_on $i_off]

    dict create delays $delays table $table i_on $i_on i_off $i_off \
        rise [dict get $rise tau] fall $fall \
        charge [fit::charge $times_column $idd $en1 [expr {$en1 + 1e-6}]]
}

proc extract::main {mode} {
    variable directory
    variable header
    variable netlist
    variable corner
    variable root
    variable model_source
    variable func_deck
    variable figures
    variable sample_period
    variable seed
    variable centre

    set start [clock seconds]
    set directory [file normalize [environment SIGNOFF_DIR]]
    set header [file normalize [environment SIGNOFF_HEADER]]
    set netlist [file normalize [environment SIGNOFF_NETLIST]]
    set corner [environment SIGNOFF_CORNER]
    environment SPICE_USERINIT_DIR
    foreach path [list $header $netlist] {
        if {![file isfile $path]} {
            error "$path is missing"
        }
    }
    set model [fit::model_parameters [file join $root $model_source]]

    # Decks, the longest first
    set cheap [list \
        [list sp_on [sp_body "{vdd}" 0 sp_on.txt] sp_on.txt] \
        [list sp_lowgain [sp_body "{vdd}" "{vdd}" sp_lowgain.txt] sp_lowgain.txt] \
        [list sp_off [sp_body 0 0 sp_off.txt] sp_off.txt] \
        [list noise [noise_body 0 noise.txt] noise.txt] \
        [list noise_lowgain [noise_body "{vdd}" noise_lowgain.txt] noise_lowgain.txt]]
    if {$mode eq "high"} {
        set decks [concat [list \
            [list staircase [staircase_body high staircase.txt] staircase.txt] \
            [list startup [startup_body] startup_current.txt]] $cheap]
    } elseif {$mode eq "low"} {
        set decks [concat [list \
            [list staircase_lowgain [staircase_body low staircase_lowgain.txt] staircase_lowgain.txt]] $cheap]
    } else {
        set decks [concat [list [list func [bench_body $func_deck] envelope.txt]] $cheap]
    }
    say "[llength $decks] ngspice runs at $corner, [dict get {high {high gain} low {low gain} switch {gain switching}} $mode]"
    set logs [run_decks $decks]

    # Fit both gain sets and the off state
    say "fitting the poles"
    set high [small_signal sp_on.txt noise.txt]
    set low [small_signal sp_lowgain.txt noise_lowgain.txt]
    set h_off [lindex [fit::at_frequency [fit::read_sp [file join $directory sp_off.txt]] $centre] 2]
    set values [dict merge \
        [dict create TS $sample_period SEED $seed OFF_RE [lindex $h_off 0] OFF_IM [lindex $h_off 1]] \
        [pole_parameters [dict get $high pole] [dict get $high sv] ""] \
        [pole_parameters [dict get $low pole] [dict get $low sv] LOW_]]

    if {$mode eq "high"} {
        say "fitting the cubic and the enable"
        set staircase [compression high staircase.txt]
        dict set values C3 [dict get $staircase c3]
        set enable [enable [dict get $logs startup]]
        set table [dict get $enable table]

        # The staircase starts from the operating point, the startup deck
        # from a power-up; a supply current that differs would show a bias
        # loop resting in another state.
        set idd_op [staircase_idd [dict get $logs staircase]]
        set idd_on [expr {1e3*[dict get $enable i_on]}]
        if {abs($idd_op - $idd_on) > 0.02*$idd_on} {
            error "the staircase's operating point draws $idd_op mA and the powered-up circuit $idd_on mA"
        }
        dict set values POWERUP_DELAY_S [dict get $table powerup]
        foreach j {1 2 3 4 5} off [dict get $table offs] delay [dict get $table delays] {
            dict set values OFF${j}_S $off
            dict set values DELAY${j}_S $delay
        }
        dict set values RECOVER_S [dict get $table recover]
        dict set values IDD_ON_MA [expr {1e3*[dict get $enable i_on]}]
        dict set values IDD_OFF_MA [expr {1e3*[dict get $enable i_off]}]
        dict set values IDD_RISE_S [dict get $enable rise]
        dict set values IDD_FALL_S [dict get $enable fall]
    } elseif {$mode eq "low"} {
        say "fitting the cubic"
        set staircase [compression low staircase_lowgain.txt]
        dict set values LOW_C3 [dict get $staircase c3]
        set idd_op [staircase_idd [dict get $logs staircase_lowgain]]
    } else {
        say "fitting the switching times"
        set switching [switching [file join $directory envelope.txt]]
        set delays [fit::switch_delays \
            [expr {1e-9*[dict get $switching switch_to_low_ns]}] \
            [expr {1e-9*[dict get $switching switch_to_high_ns]}] \
            [dict get $high pole] [dict get $low pole]]
        dict set values TO_LOW_S [dict get $delays to_low]
        dict set values TO_HIGH_S [dict get $delays to_high]
    }

    # Write the parameters, a noise-free copy and the enable pattern
    set bench [dict get {high model low model_lowgain switch model_switch} $mode]
    set title [list "sugarmatch model parameters at $corner, $bench bench" \
        "generated by model/extract.tcl from the transistors at this corner"]
    write_file [file join $directory sugarmatch_params.svh] [fit::parameter_text $title $model $values]
    dict set values NOISE_V2HZ 0.0
    dict set values LOW_NOISE_V2HZ 0.0
    write_file [file join $directory sugarmatch_quiet.svh] \
        [fit::parameter_text [concat $title {{noise-free copy}}] $model $values]

    # Run the model on its testbench
    say "model testbench in Icarus at $corner, +measure=$mode"
    set results [run_model $mode]
    if {$mode eq "high"} {
        set prefix model
        set required {model_delay_ns model_idd_on_ma model_idd_off_ma model_charge_1us_nc}
        for {set n 1} {$n <= 7} {incr n} {
            lappend required model_delay_en${n}_ns
        }
        set curve model_compression.txt
    } elseif {$mode eq "low"} {
        set prefix model_lowgain
        set required {}
        set curve model_compression_lowgain.txt
    } else {
        set required {model_to_low_ns model_to_high_ns}
    }
    if {$mode ne "switch"} {
        foreach name {s21_2400_db s21_2440_db s21_2480_db s21_2400_deg s21_2440_deg s21_2480_deg
                s21_min_db p1db_dbm iip3_dbm nf_db} {
            lappend required ${prefix}_$name
        }
    }
    if {![dict exists $results model_failures]} {
        error "the model testbench printed no model_failures"
    }
    set failed [dict get $results model_failures]
    if {$failed == 0} {
        foreach name $required {
            if {![dict exists $results $name]} {
                error "the model testbench printed no $name"
            }
        }
        if {$mode ne "switch"} {
            check_curve [file join $directory $curve]
        }
    } else {
        # the row on model_failures fails; the figures that the failed
        # checks void are missing, and so are the rows that read them
        say "$failed self-checks of the model testbench failed; the figures they bear on are left out"
    }

    # Print the transistors' figures, the fit and the agreement
    if {$mode eq "high"} {
        set signal $high
    } else {
        set signal $low
    }
    if {$mode ne "switch"} {
        pole_figures $signal
        staircase_figures $staircase
        figure staircase_idd_ma $idd_op
    }
    if {$mode eq "high"} {
        figure off_db [fit::db $h_off]
        set delays [dict get $enable delays]
        figure delay_ns [expr {1e9*[lindex $delays 0]}]
        figure idd_on_ma [expr {1e3*[dict get $enable i_on]}]
        figure idd_off_ua [expr {1e6*[dict get $enable i_off]}]
        figure charge_1us_nc [expr {1e9*[dict get $enable charge]}]
        figure powerup_delay_ns [expr {1e9*[dict get $table powerup]}]
        foreach j {1 2 3 4 5} delay [dict get $table delays] {
            figure table_delay${j}_ns [expr {1e9*$delay}]
        }
        figure recover_ns [expr {1e9*[dict get $table recover]}]
        figure idd_rise_ns [expr {1e9*[dict get $enable rise]}]
        figure idd_fall_ns [expr {1e9*[dict get $enable fall]}]
    } elseif {$mode eq "switch"} {
        figure switch_to_low_ns [dict get $switching switch_to_low_ns]
        figure switch_to_high_ns [dict get $switching switch_to_high_ns]
        figure to_low_ns [expr {1e9*[dict get $delays to_low]}]
        figure to_high_ns [expr {1e9*[dict get $delays to_high]}]
    }
    dict for {name value} $results {
        if {[string match model_* $name]} {
            figure $name $value
        }
    }
    if {$mode ne "switch"} {
        agreement_figures $signal $results $prefix
    }
    if {$mode eq "high" && [dict exists $results model_delay_en7_ns]} {
        set errors {}
        for {set n 1} {$n <= 7} {incr n} {
            set transistors [expr {1e9*[lindex $delays $n-1]}]
            set error [expr {[dict get $results model_delay_en${n}_ns] - $transistors}]
            figure delay_en${n}_ns $transistors
            figure delay_err_en${n}_ns $error
            lappend errors $error
        }
        figure delay_err_ns [fit::largest $errors]
        figure charge_err_nc [expr {[dict get $results model_charge_1us_nc] - 1e9*[dict get $enable charge]}]
    } elseif {$mode eq "switch" && [dict exists $results model_to_high_ns]} {
        figure switch_err_ns [fit::largest [list \
            [expr {[dict get $results model_to_low_ns] - [dict get $switching switch_to_low_ns]}] \
            [expr {[dict get $results model_to_high_ns] - [dict get $switching switch_to_high_ns]}]]]
    }

    foreach {name value} $figures {
        puts [format "%s = %.10g" $name $value]
    }
    say "done at $corner in [expr {[clock seconds] - $start}] s"
}

# Merge the three benches' lists for the committed tt set
proc extract::merge {model lowgain switch} {
    variable lowgain_terms
    variable switch_terms
    puts [join [fit::parameter_lines [fit::merge_parameters $model \
        $lowgain $lowgain_terms $switch $switch_terms]] \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set arguments $::argv
    if {$arguments eq ""} {
        set command {extract::main high}
    } elseif {$arguments eq "lowgain"} {
        set command {extract::main low}
    } elseif {$arguments eq "switch"} {
        set command {extract::main switch}
    } elseif {[lindex $arguments 0] eq "merge" && [llength $arguments] == 4} {
        set command [list extract::merge {*}[lrange $arguments 1 end]]
    } else {
        puts stderr "usage: tclsh model/extract.tcl ?lowgain|switch? | merge MODEL_LIST LOWGAIN_LIST SWITCH_LIST"
        exit 2
    }
    if {[catch $command message]} {
        puts stderr "model: $message"
        exit 1
    }
}
