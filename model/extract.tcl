# sugarmatch model bench

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] fit.tcl]

namespace eval extract {
    variable root [pwd]
    variable top [file join $root spice sugarmatch_top.spice]
    variable model_sources [list model/sugarmatch_rnm.sv model/sugarmatch_tb.sv]
    variable centre 2.44e9
    variable edges {2.40e9 2.44e9 2.48e9}

    # power-up as in the startup bench, the tone 1.5 us after EN
    variable t_ramp 10e-6
    variable t_en 10.5e-6
    variable t_edge 1e-9
    variable t_tone 12e-6

    # Staircase of available input power. Each level is held for a whole
    # number of cycles, so that every level's sine starts in phase with the
    # first, and is read over its last half. At tt and ss_cold that reading
    # is within 0.006 dB of one over the last four cycles alone.
    variable levels_dbm {-35 -25 -19 -15 -13 -12 -11 -10 -9 -7 -5 -3 -1}
    variable hold_cycles 24
    variable read_cycles 12

    variable figures {}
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

# Write a deck around the corner's header and cells, run it, check its log
proc extract::simulate {name body output} {
    variable directory
    variable header
    variable netlist
    variable top
    variable corner

    set deck [file join $directory $name.spice]
    set log [file join $directory $name.log]
    set output [file join $directory $output]
    file delete -force $log $output
    write_file $deck [join [list \
        "* model $name at $corner" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"$top\"" \
        "" \
        [string trim $body] \
        ".end" ""] \n]

    set started [clock milliseconds]
    set here [pwd]
    cd $directory
    set status [catch {exec ngspice -b $deck >& $log} message options]
    cd $here
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "ngspice did not run for $name: $message"
        }
        error "ngspice exited [lindex $code 2] on $name; see $log"
    }
    set text [read_file $log]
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
    if {![file isfile $output]} {
        error "$name wrote no [file tail $output]; see $log"
    }
    if {[regexp {Transient op finished} $text]} {
        say "note: the operating point of $name converged only by the transient fallback"
    }
    say [format "%s ran in %.0f s" $name $seconds]
    return $text
}

# Supply, enable and the device between two 50 ohm ports
proc extract::sp_body {enable file} {
    string map [list @EN@ $enable @FILE@ $file] {
Vdd vdd 0 {vdd}
Ven en_source 0 @EN@
Ren en_source en 1k
Vlg lowgain_source 0 0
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
proc extract::noise_body {} {
    return {
Vdd vdd 0 {vdd}
Ven en_source 0 {vdd}
Ren en_source en 1k
Vlg lowgain_source 0 0
Rlg lowgain_source lowgain 1k

Vs source 0 dc 0 ac 1
Rs source rfin 50 noisy=0
Xdut rfin rfout en lowgain vdd 0 sugarmatch
Rl rfout 0 50 noisy=0

.control
set num_threads=1
noise v(rfout) Vs lin 1 2.44e9 2.44e9
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
}
}

# Start, stop and reading window of each level
proc extract::level_times {} {
    variable t_tone
    variable centre
    variable levels_dbm
    variable hold_cycles
    variable read_cycles

    set times {}
    set index 0
    foreach pin $levels_dbm {
        set start [expr {$t_tone + $index*$hold_cycles/$centre}]
        set stop [expr {$t_tone + ($index + 1)*$hold_cycles/$centre}]
        set read [expr {$stop - $read_cycles/$centre}]
        lappend times [list $pin $start $read $stop]
        incr index
    }
    return $times
}

# Power-up, enable and the staircase in one transient
proc extract::tran_body {} {
    variable t_ramp
    variable t_en
    variable t_edge
    variable t_tone
    variable centre

    set levels [level_times]
    set lines {}
    lappend lines "Vdd vdd 0 pwl(0 0 [format %.15g $t_ramp] {vdd})"
    lappend lines "Ven en_source 0 pwl(0 0 [format %.15g $t_en] 0 [format %.15g [expr {$t_en + $t_edge}]] {vdd})"
    lappend lines "Ren en_source en 1k"
    lappend lines "Vlg lowgain_source 0 0"
    lappend lines "Rlg lowgain_source lowgain 1k"
    lappend lines ""

    # Stack one sine a level in series, each adding its step of EMF
    lappend lines "* staircase of the EMF, 50 ohm source and load"
    set node 0
    set previous 0.0
    set last [expr {[llength $levels] - 1}]
    foreach level $levels index [lsearch -all $levels *] {
        lassign $level pin start
        set emf [expr {20.0 * sqrt(1e-3 * 10.0**($pin / 10.0))}]
        set next [expr {$index == $last ? "source" : "step$index"}]
        lappend lines [format "Vstep%d %s %s dc 0 sin(0 %.15g %.15g %.15g)" \
            $index $next $node [expr {$emf - $previous}] $centre $start]
        set node $next
        set previous $emf
    }
    lappend lines "Rs source rfin 50"
    lappend lines "Xdut rfin rfout en lowgain vdd 0 sugarmatch"
    lappend lines "Rl rfout 0 50"
    lappend lines ""

    # The edges of this unloaded pulse train cap the time step at 1/64 of the
    # tone period from the first level on, and leave the ramp coarse.
    set edge [expr {0.25 / (16.0*$centre)}]
    set t_stop [lindex $levels end 3]
    lappend lines "* step guide"
    lappend lines [format "Vguide guide 0 pulse(0 1 %.15g %.15g %.15g %.15g %.15g)" \
        $t_tone $edge $edge $edge [expr {1.0 / (16.0*$centre)}]]
    lappend lines "Rguide guide 0 1k"
    lappend lines ""
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "save vdd#branch rfout source"
    lappend lines [format "tran 5p %.15g 0 5n" $t_stop]
    lappend lines "let idd = -i(vdd)"
    lappend lines "wrdata tran.txt idd v(rfout) v(source)"
    lappend lines ".endc"
    return [join $lines \n]
}

# Compile and run the model on its testbench
proc extract::run_model {} {
    variable directory
    variable root
    variable model_sources

    set sources {}
    foreach source $model_sources {
        if {![file isfile [file join $root $source]]} {
            error "$source is missing"
        }
        lappend sources [file join $root $source]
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

    set run_log [file join $directory model_tb.log]
    set here [pwd]
    cd $directory
    file delete -force model_compression.txt
    set status [catch {exec vvp -n model_tb.vvp >& $run_log} message options]
    cd $here
    set text [read_file $run_log]
    if {$status} {
        error "vvp failed on the model testbench; see $run_log"
    }

    set results {}
    foreach line [split $text \n] {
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

# Read the two-column compression curve that the testbench wrote
proc extract::check_curve {path} {
    set rows [fit::read_columns $path 2 "model compression"]
    if {[llength $rows] < 3} {
        error "model compression file $path holds [llength $rows] levels"
    }
}

proc extract::main {} {
    variable directory
    variable header
    variable netlist
    variable corner
    variable centre
    variable edges
    variable t_en
    variable t_tone
    variable figures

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

    # Measure S21 with EN high
    say "sp with EN high at $corner"
    simulate sp_on [sp_body "{vdd}" sp_on.txt] sp_on.txt
    set on [fit::read_sp [file join $directory sp_on.txt]]
    if {[llength $on] != 9} {
        error "sp_on.txt holds [llength $on] points, expected 9"
    }
    set s21 {}
    foreach point $on {
        lappend s21 [list [lindex $point 0] [lindex $point 2]]
    }

    # Measure S21 with EN low
    say "sp with EN low at $corner"
    simulate sp_off [sp_body 0 sp_off.txt] sp_off.txt
    set h_off [lindex [fit::at_frequency [fit::read_sp [file join $directory sp_off.txt]] $centre] 2]

    # Measure the added noise
    say "noise at 2.44 GHz at $corner"
    set text [simulate noise [noise_body] noise.txt]
    if {[regexp {Using KLU} $text]} {
        error "the noise run used KLU, which breaks .noise"
    }
    set inoise [lindex [fit::at_frequency [fit::read_noise [file join $directory noise.txt]] $centre] 1]
    set sv [expr {$inoise * $inoise}]

    # Run the power-up and the staircase
    say "power-up and compression staircase at $corner"
    simulate tran [tran_body] tran.txt
    set tran [fit::read_tran [file join $directory tran.txt]]

    # Read the supply current and the enable delay
    set times [dict get $tran time]
    set idd [dict get $tran idd]
    set idd_off [fit::mean $times $idd [expr {$t_en - 110e-9}] [expr {$t_en - 10e-9}]]
    set idd_on [fit::mean $times $idd [expr {$t_tone - 110e-9}] [expr {$t_tone - 10e-9}]]
    if {$idd_on <= 0} {
        error "the supply current before the tone is not positive ($idd_on A)"
    }
    set delay [fit::settling $times $idd $t_en [expr {$t_tone - 10e-9}] $idd_on [expr {0.02*$idd_on}]]
    if {$delay > $t_tone - $t_en - 200e-9} {
        error [format "the supply current settled only %.0f ns after EN, too close to the tone" [expr {$delay*1e9}]]
    }

    # Read each level's fundamentals, x being half the EMF
    set curve {}
    foreach level [extract::level_times] {
        lassign $level pin - read stop
        set out [fit::fundamental $times [dict get $tran out] $read $stop $centre $t_tone]
        set emf [fit::fundamental $times [dict get $tran emf] $read $stop $centre $t_tone]
        set x [expr {[fit::cabs $emf] / 2.0}]
        set pin_read [expr {10.0*log10($x*$x / 100.0 / 1e-3)}]
        lappend curve [list $pin_read [expr {20.0*log10([fit::cabs $out] / $x)}]]
    }

    # Write the curve for the plot
    set chan [open [file join $directory compression.txt] w]
    puts $chan "# input_dbm gain_db"
    foreach level $curve {
        puts $chan [format "%.6f %.6f" {*}$level]
    }
    close $chan

    # Fit the pole and the cubic
    say "fitting the pole and the cubic"
    set pole [fit::pole $s21]
    set compression [fit::compression $curve]
    set cubic [fit::cubic [dict get $compression below]]
    if {[dict get $cubic c3] >= 0} {
        error "the fitted c3 is [dict get $cubic c3], so the staircase shows no compression below its 1 dB point"
    }

    # Write the parameters. The model takes CENTRE_HZ as the pole's offset
    # from 2.44 GHz (delta), not as an absolute frequency.
    set parameters [dict create \
        GAIN_RE [dict get $pole a_re] GAIN_IM [dict get $pole a_im] \
        CENTRE_HZ [dict get $pole delta] HALF_BW_HZ [dict get $pole half_bw] \
        OFF_RE [lindex $h_off 0] OFF_IM [lindex $h_off 1] \
        NOISE_V2HZ $sv C3 [dict get $cubic c3] ENABLE_DELAY_S $delay \
        IDD_ON_MA [expr {1e3*$idd_on}] IDD_OFF_MA [expr {1e3*$idd_off}] SEED 1]
    write_file [file join $directory sugarmatch_params.svh] [fit::parameter_text $corner $parameters]

    # Run the model on its testbench
    say "model testbench in Icarus at $corner"
    set model [run_model]
    foreach name {
        model_s21_2400_db model_s21_2440_db model_s21_2480_db
        model_s21_2400_deg model_s21_2440_deg model_s21_2480_deg
        model_s21_min_db model_p1db_dbm model_iip3_dbm model_nf_db
        model_delay_ns model_idd_on_ma model_idd_off_ma
    } {
        if {![dict exists $model $name]} {
            error "the model testbench printed no $name"
        }
    }
    check_curve [file join $directory model_compression.txt]

    # Print the transistors' figures
    foreach freq $edges {
        set point [fit::at_frequency $on $freq]
        set mhz [expr {round($freq / 1e6)}]
        figure s21_${mhz}_db [fit::db [lindex $point 2]]
        figure s21_${mhz}_deg [fit::degrees [lindex $point 2]]
        figure s11_${mhz}_db [fit::db [lindex $point 1]]
    }
    set nf [fit::noise_figure_db $sv]
    figure nf_db $nf
    figure p1db_dbm [dict get $compression p1db]
    figure tone_gain_db [dict get $compression small]
    figure delay_ns [expr {1e9*$delay}]
    figure idd_on_ma [expr {1e3*$idd_on}]
    figure idd_off_ua [expr {1e6*$idd_off}]

    # Print the fitted parameters
    set gain [list [dict get $pole a_re] [dict get $pole a_im]]
    figure gain_db [fit::db $gain]
    figure gain_deg [fit::degrees $gain]
    figure centre_mhz [expr {($centre + [dict get $pole delta]) / 1e6}]
    figure half_bw_mhz [expr {[dict get $pole half_bw] / 1e6}]
    figure pole_err_db [dict get $pole worst_db]
    figure off_db [fit::db $h_off]
    figure noise_nv [expr {1e9*sqrt($sv)}]
    figure c3 [dict get $cubic c3]
    figure enable_delay_ns [expr {1e9*$delay}]

    # Print the model's figures and their agreement
    dict for {name value} $model {
        if {[string match model_* $name]} {
            figure $name $value
        }
    }
    set s21_2400 [fit::db [lindex [fit::at_frequency $on 2.40e9] 2]]
    set s21_2480 [fit::db [lindex [fit::at_frequency $on 2.48e9] 2]]
    figure s21_err_2400_db [expr {abs([dict get $model model_s21_2400_db] - $s21_2400)}]
    figure s21_err_2480_db [expr {abs([dict get $model model_s21_2480_db] - $s21_2480)}]
    figure iip3_dbm [dict get $model model_iip3_dbm]
    figure s21_min_db [dict get $model model_s21_min_db]
    figure nf_err_db [expr {abs([dict get $model model_nf_db] - $nf)}]
    figure delay_err_ns [expr {abs([dict get $model model_delay_ns] - 1e9*$delay)}]

    foreach {name value} $figures {
        puts [format "%s = %.10g" $name $value]
    }
    say "done at $corner in [expr {[clock seconds] - $start}] s"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {extract::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
