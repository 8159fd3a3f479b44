# Behavioural model tests

package require tcltest 2.5
namespace import ::tcltest::test

tcltest::configure -verbose {body pass error}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
set model [file normalize model/sugarmatch_rnm.sv]
set testbench [file normalize model/sugarmatch_tb.sv]
set bench_dir [file normalize tests/model]
set example [file normalize tests/cases/model/example_params.svh]
set pattern [file normalize tests/cases/model/enable_pattern.txt]
set scratch [file normalize [file join build model_tests]]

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

# Compile with every warning, in the run folder so that no other include is found
proc compile {dir vvp sources} {
    run_in $dir iverilog -g2012 -Wall -I $::bench_dir -I $dir -o $vvp {*}$sources
}

# Compare to an absolute tolerance, return a mismatch note or nothing
proc mismatch {label actual expected tolerance} {
    if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
        return [list "$label: got $actual, expected $expected within $tolerance"]
    }
    return {}
}

# Parameters of an override list as a dict
proc read_params {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set params {}
    foreach {-> name value} [regexp -all -inline {\.(\w+)\(([^)]*)\)} $text] {
        dict set params $name $value
    }
    return $params
}

# A run folder as extract.tcl writes it: the parameters, a noise-free copy
# and, if given, the enable pattern
proc run_folder {name params_path {pattern_path {}}} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    file copy -force $params_path [file join $dir sugarmatch_params.svh]
    set chan [open $params_path r]
    set text [read $chan]
    close $chan
    regsub -all {\.(LOW_)?NOISE_V2HZ\([^)]*\)} $text {.\1NOISE_V2HZ(0.0)} text
    set chan [open [file join $dir sugarmatch_quiet.svh] w]
    puts -nonewline $chan $text
    close $chan
    if {$pattern_path ne ""} {
        file copy -force $pattern_path [file join $dir enable_pattern.txt]
    }
    return $dir
}

# Figures printed as name = value, in order
proc figures_of {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

# Complex numbers as {re im}
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cdiv {a b} {
    lassign $b br bi
    set m [expr {$br * $br + $bi * $bi}]
    cmul $a [list [expr {$br / $m}] [expr {-$bi / $m}]]
}

proc cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc cscale {a s} {
    list [expr {[lindex $a 0] * $s}] [expr {[lindex $a 1] * $s}]
}

proc cexp {a} {
    lassign $a ar ai
    list [expr {exp($ar) * cos($ai)}] [expr {exp($ar) * sin($ai)}]
}

proc cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# Update terms of one gain mode, prefix {} for high and LOW_ for low:
# decay exp(p*TS) and drive A*2*pi*B*(exp(p*TS) - 1)/p
proc update_terms {params prefix} {
    set pi [expr {acos(-1)}]
    set ts [dict get $params TS]
    set b [dict get $params ${prefix}HALF_BW_HZ]
    set gain [list [dict get $params ${prefix}GAIN_RE] [dict get $params ${prefix}GAIN_IM]]
    set pole [list [expr {-2 * $pi * $b}] [expr {2 * $pi * [dict get $params ${prefix}CENTRE_HZ]}]]
    set decay [cexp [list [expr {[lindex $pole 0] * $ts}] [expr {[lindex $pole 1] * $ts}]]]
    set drive [cdiv [cmul $gain [list [expr {2 * $pi * $b * ([lindex $decay 0] - 1)}] \
        [expr {2 * $pi * $b * [lindex $decay 1]}]]] $pole]
    list $decay $drive
}

# Discrete response of the update with the output as the mean of the
# present and the next state:
# H_d(df) = (1 + z)/2 * A*2*pi*B*(exp(p*TS) - 1)/p / (z - exp(p*TS))
proc discrete_response {params df {prefix {}}} {
    lassign [update_terms $params $prefix] decay drive
    set z [cexp [list 0 [expr {2 * acos(-1) * $df * [dict get $params TS]}]]]
    cmul [cscale [cadd {1 0} $z] 0.5] [cdiv $drive [csub $z $decay]]
}

# H(df) = A/(1 + j*(df - delta)/B)
proc continuous_response {params df {prefix {}}} {
    set gain [list [dict get $params ${prefix}GAIN_RE] [dict get $params ${prefix}GAIN_IM]]
    set x [expr {($df - [dict get $params ${prefix}CENTRE_HZ]) / [dict get $params ${prefix}HALF_BW_HZ]}]
    cdiv $gain [list 1 $x]
}

proc db20 {h} {
    lassign $h re im
    expr {10 * log10($re * $re + $im * $im)}
}

proc degrees {h} {
    lassign $h re im
    expr {atan2($im, $re) * 180 / acos(-1)}
}

proc angle_difference {a b} {
    set d [expr {$a - $b}]
    while {$d > 180} {
        set d [expr {$d - 360}]
    }
    while {$d < -180} {
        set d [expr {$d + 360}]
    }
    return $d
}

# Enable delay D(T) of the table, linear in ln(T) between the points
proc table_delay {params off} {
    set offs {}
    set delays {}
    foreach j {1 2 3 4 5} {
        lappend offs [dict get $params OFF${j}_S]
        lappend delays [dict get $params DELAY${j}_S]
    }
    if {$off >= [lindex $offs 4]} {
        return [lindex $delays 4]
    }
    if {$off < [lindex $offs 0]} {
        return [expr {[lindex $delays 0] * $off / [lindex $offs 0]}]
    }
    for {set j 3} {$j >= 0} {incr j -1} {
        if {$off >= [lindex $offs $j]} {
            set low [lindex $offs $j]
            set high [lindex $offs $j+1]
            return [expr {[lindex $delays $j] + ([lindex $delays $j+1] - [lindex $delays $j])
                          * log($off / $low) / log($high / $low)}]
        }
    }
}

# Edges of an enable pattern as {time level judged}
proc read_pattern {path} {
    set edges {}
    set chan [open $path r]
    foreach line [split [read $chan] \n] {
        set line [string trim [lindex [split $line #] 0]]
        if {$line ne ""} {
            lappend edges $line
        }
    }
    close $chan
    return $edges
}

# Delay of each judged enable. T starts at zero, grows at rate 1 while EN is
# low and decays with RECOVER_S while EN is high; the first rise takes
# POWERUP_DELAY_S.
proc pattern_delays {params edges} {
    set recover [dict get $params RECOVER_S]
    set off 0.0
    set t 0.0
    set level 0
    set first 1
    set delays {}
    foreach edge $edges {
        lassign $edge time next judged
        if {$level == 0} {
            set off [expr {$off + $time - $t}]
        } elseif {$recover > 0} {
            set off [expr {$off * exp(-($time - $t) / $recover)}]
        } else {
            set off 0.0
        }
        if {$next == 1} {
            set delay [expr {$first ? [dict get $params POWERUP_DELAY_S] : [table_delay $params $off]}]
            set first 0
            if {$judged} {
                lappend delays [list $time $delay]
            }
        }
        set level $next
        set t $time
    }
    return $delays
}

# The testbench applies each edge half a sample after the sample nearest
# its listed time, and the model turns on at the first sample at or after
# the end of the delay. Returns the time of that sample after the listed
# time, in ns.
proc expected_delay_ns {params listed delay} {
    set ts [expr {[dict get $params TS] * 1e12}]
    set drive [expr {(floor($listed * 1e12 / $ts + 0.5) + 0.5) * $ts}]
    set ready [expr {$drive + $delay * 1e12}]
    expr {(ceil($ready / $ts - 1e-9) * $ts - $listed * 1e12) / 1e3}
}

# Time after a low_gain edge, half a sample before a sample, for the
# magnitude of a steady -70 dBm tone at 2.44 GHz to enter 0.5 dB of its
# final value and stay there, from the discrete update
proc switch_time_ns {params to_low} {
    set ts [dict get $params TS]
    set x [expr {sqrt(2 * 50 * 1e-3 * 1e-7)}]
    if {$to_low} {
        set old {}
        set new LOW_
        set wait [dict get $params TO_LOW_S]
    } else {
        set old LOW_
        set new {}
        set wait [dict get $params TO_HIGH_S]
    }
    lassign [update_terms $params $old] old_decay old_drive
    lassign [update_terms $params $new] new_decay new_drive
    set old_u [expr {$x * (1 + [dict get $params ${old}C3] * $x * $x)}]
    set new_u [expr {$x * (1 + [dict get $params ${new}C3] * $x * $x)}]
    set state [cdiv [cscale $old_drive $old_u] [csub {1 0} $old_decay]]
    set final [cabs [cdiv [cscale $new_drive $new_u] [csub {1 0} $new_decay]]]
    set switch [expr {int(ceil($wait / $ts - 0.5 - 1e-9))}]
    set last -1
    for {set k 0} {$k < $switch + 2000} {incr k} {
        if {$k < $switch} {
            set out $state
        } else {
            set next [cadd [cmul $new_decay $state] [cscale $new_drive $new_u]]
            set out [cscale [cadd $state $next] 0.5]
            set state $next
        }
        if {abs(20 * log10([cabs $out] / $final)) > 0.5} {
            set last $k
        }
    }
    expr {($last + 1.5) * $ts * 1e9}
}

# Unit benches

set benches {
    noise       {noise of a known density at TS 0.25 ns and 1 ns, seeds}
    response    {complex gain against the discrete response of the update, no half-sample delay}
    cubic       {compression at three levels, the clamp and its continuity}
    enable      {off state, power-up delay, the delay table, RECOVER_S over a pulse train}
    gain_switch {low_gain selects the LOW_* set, TO_LOW_S and TO_HIGH_S, cancelled change}
    supply      {idd_ma rise into its band at the delay, fall, off current after an on interval}
}

foreach {bench about} $benches {
    test bench-$bench $about -body {
        set dir [file join $scratch $bench]
        file mkdir $dir
        puts "model: compiling $bench"
        lassign [compile $dir $bench.vvp [list $model [file join $bench_dir ${bench}_tb.sv]]] status text
        if {$status != 0 || $text ne ""} {
            return [list compile $status $text]
        }
        puts "model: running $bench"
        lassign [run_in $dir vvp -n $bench.vvp] status text
        set failed [regexp -all -inline -line {^check \S+: FAIL.*$} $text]
        set passed [regexp -all -line {^check \S+: pass} $text]
        list $status [expr {$passed > 0}] $failed
    } -result {0 1 {}}
}

# Measurement bench on the example set

test no-stray-params {no parameter file where Icarus could pick it up} -body {
    list [file exists model/sugarmatch_params.svh] [file exists sugarmatch_params.svh] \
        [file exists model/sugarmatch_quiet.svh] [file exists sugarmatch_quiet.svh]
} -result {0 0 0 0}

set params [read_params $example]
set tb_dir [run_folder tb $example $pattern]

puts "model: compiling the measurement bench with tests/cases/model/example_params.svh"
set tb_compile [compile $tb_dir model_tb.vvp [list $model $testbench]]
set vvp [file join $tb_dir model_tb.vvp]

# The bench in each of its four forms. The low-gain and switching runs have
# no enable pattern in their folders, since they need none.
set runs {}
foreach {name measure} {both {} high +measure=high low +measure=low switch +measure=switch} {
    set dir [expr {$name in {low switch} ? [run_folder tb_$name $example] : [file join $scratch tb_$name]}]
    file mkdir $dir
    if {$name ni {low switch}} {
        file copy -force $pattern [file join $dir enable_pattern.txt]
    }
    set status -1
    set text ""
    if {$tb_compile eq {0 {}}} {
        puts "model: running the measurement bench [expr {$measure eq "" ? "with no plusarg" : "with $measure"}]"
        set start [clock milliseconds]
        lassign [run_in $dir vvp -n $vvp {*}$measure] status text
        puts "model: the bench took [expr {([clock milliseconds] - $start) / 1000.0}] s"
    }
    dict set runs $name [list $dir $status $text]
}

set figures [figures_of [lindex [dict get $runs both] 2]]

proc figure {name} {
    lindex [dict get $::figures $name] 0
}

set high_names {
    model_s21_2400_db model_s21_2400_deg model_s21_2440_db model_s21_2440_deg
    model_s21_2480_db model_s21_2480_deg model_s21_min_db model_p1db_dbm
    model_iip3_dbm model_nf_db
    model_delay_en1_ns model_delay_en2_ns model_delay_en3_ns model_delay_en4_ns
    model_delay_en5_ns model_delay_en6_ns model_delay_en7_ns model_delay_ns
    model_idd_on_ma model_idd_off_ma model_charge_1us_nc
}
set low_names {
    model_lowgain_s21_2400_db model_lowgain_s21_2400_deg model_lowgain_s21_2440_db
    model_lowgain_s21_2440_deg model_lowgain_s21_2480_db model_lowgain_s21_2480_deg
    model_lowgain_s21_min_db model_lowgain_p1db_dbm model_lowgain_iip3_dbm model_lowgain_nf_db
}
set switch_names {model_to_low_ns model_to_high_ns}

test tb-compile {measurement bench compiles with no warning} -body {
    set tb_compile
} -result {0 {}}

test tb-run {each form of the bench ends cleanly and reports no failure} -body {
    set result {}
    foreach name {both high low switch} {
        lassign [dict get $runs $name] dir status text
        lappend result $name $status [regexp -all -inline -line {^(Error|ERROR|Fatal|FATAL|Warning|WARNING).*$} $text]
    }
    set result
} -result {both 0 {} high 0 {} low 0 {} switch 0 {}}

test tb-figures {each plusarg prints its own figures once, in order, and no other line with an equals sign} -body {
    set result {}
    foreach name {both high low switch} expected [list [concat $high_names $low_names $switch_names model_failures] \
            [concat $high_names model_failures] [concat $low_names model_failures] \
            [concat $switch_names model_failures]] {
        set text [lindex [dict get $runs $name] 2]
        set printed [figures_of $text]
        lappend result $name [expr {[dict keys $printed] eq [list {*}$expected]}] \
            [expr {[llength [concat {*}[dict values $printed]]] == [llength $expected]}] \
            [expr {[llength [regexp -all -inline -line {^.*=.*$} $text]] == [llength $expected]}]
    }
    set result
} -result {both 1 1 1 high 1 1 1 low 1 1 1 switch 1 1 1}

test tb-curves {each plusarg writes its own compression curve} -body {
    set result {}
    foreach name {both high low switch} {
        set dir [lindex [dict get $runs $name] 0]
        lappend result $name [file exists [file join $dir model_compression.txt]] \
            [file exists [file join $dir model_compression_lowgain.txt]]
    }
    set result
} -result {both 1 1 high 1 0 low 0 1 switch 0 0}

test tb-no-failures {every form of the bench counts no failed self-check} -body {
    lmap name {both high low switch} {
        lindex [dict get [figures_of [lindex [dict get $runs $name] 2]] model_failures] 0
    }
} -result {0 0 0 0}

# A pattern with no judged enable fails two self-checks of the enable. The
# bench still ends cleanly and prints the figures that those checks do not
# touch, leaves out the enable's, and counts the two failures.
test tb-failed-check {a failed self-check voids its own figures only, and is counted} -body {
    set chan [open $pattern r]
    set original [read $chan]
    close $chan
    set lines {}
    foreach line [split [string trim $original] \n] {
        if {[regexp {^\s*#} $line]} {
            lappend lines $line
        } else {
            lappend lines [join [lreplace $line 2 2 0]]
        }
    }
    set unjudged [file join $scratch unjudged_pattern.txt]
    set chan [open $unjudged w]
    puts $chan [join $lines \n]
    close $chan
    set dir [run_folder tb_unjudged $example $unjudged]
    lassign [run_in $dir vvp -n $vvp +measure=high] status text
    set printed [figures_of $text]
    set enable_names {model_delay_en1_ns model_delay_en2_ns model_delay_en3_ns model_delay_en4_ns
        model_delay_en5_ns model_delay_en6_ns model_delay_en7_ns model_delay_ns
        model_idd_on_ma model_idd_off_ma model_charge_1us_nc}
    set kept [lmap name $high_names {expr {$name in $enable_names ? [continue] : $name}}]
    list $status [expr {[dict keys $printed] eq [concat $kept model_failures]}] \
        [lindex [dict get $printed model_failures] 0] \
        [regexp -line {^Error: tb: the enable pattern judges no enable$} $text]
} -result {0 1 2 1}

test tb-s21 {S21 at 2.40, 2.44 and 2.48 GHz in both modes against the discrete response} -body {
    set notes {}
    foreach {mode prefix} {model {} model_lowgain LOW_} {
        foreach {freq df} {2400 -40e6 2440 0 2480 40e6} {
            set h [discrete_response $params $df $prefix]
            lappend notes {*}[mismatch "$mode S21 at $freq MHz" [figure ${mode}_s21_${freq}_db] [db20 $h] 0.001] \
                {*}[mismatch "$mode phase at $freq MHz" [figure ${mode}_s21_${freq}_deg] [degrees $h] 0.01]
        }
    }
    set notes
} -result {}

# Half a sample of delay would put the band edges 1.8 degrees off the
# continuous response; the update leaves 2*pi*B*TS^2/12, 0.15 degree at
# 40 MHz for B = 320 MHz.
test tb-no-sample-delay {phase at 2.40 and 2.48 GHz within 0.2 degree of A/(1 + j(df - delta)/B)} -body {
    set notes {}
    foreach {mode prefix} {model {} model_lowgain LOW_} {
        foreach {freq df} {2400 -40e6 2480 40e6} {
            set error [angle_difference [figure ${mode}_s21_${freq}_deg] \
                [degrees [continuous_response $params $df $prefix]]]
            lappend notes {*}[mismatch "$mode phase error at $freq MHz" $error 0 0.2]
        }
    }
    set notes
} -result {}

test tb-gain-modes {low gain takes the LOW_* gain, high gain the GAIN_* gain} -body {
    list [mismatch high [figure model_s21_2440_db] [db20 [discrete_response $params 0]] 0.001] \
        [mismatch low [figure model_lowgain_s21_2440_db] [db20 [discrete_response $params 0 LOW_]] 0.001] \
        [expr {[figure model_s21_2440_db] - [figure model_lowgain_s21_2440_db] > 10}]
} -result {{} {} 1}

test tb-s21-min {least S21 over nine tones in both modes against the discrete response} -body {
    set notes {}
    foreach {mode prefix} {model {} model_lowgain LOW_} {
        set least {}
        foreach k {-4 -3 -2 -1 0 1 2 3 4} {
            set gain [db20 [discrete_response $params [expr {$k * 10e6}] $prefix]]
            if {$least eq {} || $gain < $least} {
                set least $gain
            }
        }
        lappend notes {*}[mismatch ${mode}_s21_min_db [figure ${mode}_s21_min_db] $least 0.001]
    }
    set notes
} -result {}

test tb-nf {NF in both modes against 10*log10(1 + Sv/(4*k*T0*50)) within 0.1 dB} -body {
    set source [expr {4 * 1.380649e-23 * 290 * 50}]
    set notes {}
    foreach {mode prefix} {model {} model_lowgain LOW_} {
        set nf [expr {10 * log10(1 + [dict get $params ${prefix}NOISE_V2HZ] / $source)}]
        lappend notes {*}[mismatch ${mode}_nf_db [figure ${mode}_nf_db] $nf 0.1]
    }
    set notes
} -result {}

# P1dB where 1 + C3*|x|^2 = 10^(-1/20), IIP3 where |C3|*|x|^2 = 1, with
# Pin = |x|^2/100 in watts. The tones of the IIP3 run 20 dB below P1dB
# read about 0.013 dB low.
test tb-compression {P1dB and IIP3 in both modes against the cubic term} -body {
    set notes {}
    foreach {mode prefix} {model {} model_lowgain LOW_} {
        set c3 [expr {abs([dict get $params ${prefix}C3])}]
        set p1db [expr {10 * log10(10 * (1 - pow(10, -0.05)) / $c3)}]
        set iip3 [expr {10 * log10(10 / $c3)}]
        lappend notes {*}[mismatch ${mode}_p1db_dbm [figure ${mode}_p1db_dbm] $p1db 0.01] \
            {*}[mismatch ${mode}_iip3_dbm [figure ${mode}_iip3_dbm] $iip3 0.03]
    }
    set notes
} -result {}

test tb-compression-files {the compression curves hold the sweeps of both modes} -body {
    set result {}
    foreach {file mode} {model_compression.txt model model_compression_lowgain.txt model_lowgain} {
        set chan [open [file join [lindex [dict get $runs both] 0] $file] r]
        set rows [lrange [split [string trim [read $chan]] \n] 1 end]
        close $chan
        set numeric 1
        foreach row $rows {
            if {[llength $row] != 2 || ![string is double -strict [lindex $row 0]]
                    || ![string is double -strict [lindex $row 1]]} {
                set numeric 0
            }
        }
        lappend result [llength $rows] $numeric [lindex $rows 0 0] \
            [mismatch "gain at -40 dBm" [lindex $rows 0 1] [figure ${mode}_s21_2440_db] 0.01]
    }
    set result
} -result {201 1 -40.0000 {} 201 1 -40.0000 {}}

# The judged enables of the startup pattern: power-up, then 3 us, 5 ns,
# 20 ns, 100 ns and 1 us low (the table points of the example set) and the
# last rise of a train of ten 20 ns pulses
test tb-enable-delays {each judged enable against POWERUP_DELAY_S and D(T)} -body {
    set notes {}
    set n 0
    foreach point [pattern_delays $params [read_pattern $pattern]] {
        incr n
        lassign $point listed delay
        lappend notes {*}[mismatch model_delay_en${n}_ns [figure model_delay_en${n}_ns] \
            [expected_delay_ns $params $listed $delay] 0.001]
    }
    lappend notes {*}[mismatch model_delay_ns [figure model_delay_ns] [figure model_delay_en1_ns] 0]
    list $n $notes
} -result {7 {}}

test tb-enable-table-points {the enables after 3 us, 5 ns, 20 ns, 100 ns and 1 us low read the table} -body {
    set notes {}
    foreach n {2 3 4 5 6} j {5 1 2 3 4} {
        lappend notes {*}[mismatch "enable $n" [figure model_delay_en${n}_ns] \
            [expr {1e9 * [dict get $params DELAY${j}_S] + 0.25}] 0.001]
    }
    set notes
} -result {}

# Ten 20 ns pulses 200 ns apart leave T = 20*(1 - q^10)/(1 - q) ns with
# q = exp(-180 ns/RECOVER_S), 28.6 ns for RECOVER_S = 150 ns, between the
# table's second and third points
test tb-enable-train {the enable after the pulse train against the closed form of T} -body {
    set q [expr {exp(-180e-9 / [dict get $params RECOVER_S])}]
    set off [expr {20e-9 * (1 - pow($q, 10)) / (1 - $q)}]
    set listed [lindex [lindex [pattern_delays $params [read_pattern $pattern]] end] 0]
    mismatch model_delay_en7_ns [figure model_delay_en7_ns] \
        [expected_delay_ns $params $listed [table_delay $params $off]] 0.001
} -result {}

test tb-supply {on and off currents, and the charge of the first microsecond} -body {
    set on [dict get $params IDD_ON_MA]
    set off [dict get $params IDD_OFF_MA]
    set tau [dict get $params IDD_RISE_S]
    set ts [dict get $params TS]

    # The rise from IDD_OFF_MA starts tau*L before the delay ends, with the
    # edge applied half a sample after the listed time. The bench holds
    # each sample's current over the sample, which reads about
    # (IDD_ON_MA - IDD_OFF_MA)*TS/2 less than the integral.
    set start [expr {$ts / 2 + [dict get $params POWERUP_DELAY_S] - $tau * log(($on - $off) / (0.02 * $on))}]
    set span [expr {1e-6 - $start}]
    set charge [expr {1e6 * ($off * $start + $on * $span - ($on - $off) * $tau * (1 - exp(-$span / $tau)))}]
    set staircase [expr {1e6 * ($on - $off) * $ts / 2}]
    concat [mismatch model_idd_on_ma [figure model_idd_on_ma] $on 1e-9] \
        [mismatch model_idd_off_ma [figure model_idd_off_ma] $off 1e-12] \
        [mismatch model_charge_1us_nc [figure model_charge_1us_nc] [expr {$charge - $staircase}] 2e-4]
} -result {}

test tb-switching {switching times against the discrete update} -body {
    concat [mismatch model_to_low_ns [figure model_to_low_ns] [switch_time_ns $params 1] 0.001] \
        [mismatch model_to_high_ns [figure model_to_high_ns] [switch_time_ns $params 0] 0.001]
} -result {}

# A missing or garbled enable pattern stops the high-gain run with an Error
# line; each file holds one bad line after a good one.
set bad_patterns {
    missing      {}
    short_row    {1.35e-05 0}
    long_row     {1.35e-05 0 0 1}
    word         {1.35e-05 off 0}
    level_two    {1.35e-05 2 0}
    bad_number   {1.35x-05 0 0}
    backwards    {1.0e-05 0 0}
    same_level   {1.35e-05 1 0}
    judged_fall  {1.35e-05 0 1}
}

foreach {name line} $bad_patterns {
    test tb-pattern-$name "enable pattern with [string map {_ { }} $name] fails" -body {
        set dir [file join $scratch pattern_$name]
        file mkdir $dir
        if {$name ne "missing"} {
            set chan [open [file join $dir enable_pattern.txt] w]
            puts $chan "# time_s level judged"
            puts $chan "1.05e-05 1 1"
            puts $chan $line
            close $chan
        }
        lassign [run_in $dir vvp -n $vvp +measure=high] status text
        list [expr {$status != 0}] [regexp -line {^Error: tb: .*enable_pattern\.txt} $text] \
            [expr {$name eq "missing" || [regexp -line {^Error: .* line 3 } $text]}] \
            [regexp -line { = } $text]
    } -result {1 1 1 0}
}

test tb-measure-unknown {an unknown +measure fails} -body {
    lassign [run_in [lindex [dict get $runs high] 0] vvp -n $vvp +measure=middle] status text
    list [expr {$status != 0}] [regexp -line {^Error: tb: \+measure=middle} $text]
} -result {1 1}

# The committed tt set, placed as a user places it
test tt-params {model/sugarmatch_tt.svh compiles with no warning and its S21 is its own} -body {
    set tt_file [file normalize model/sugarmatch_tt.svh]
    set tt_dir [run_folder tt $tt_file $pattern]
    set tt_params [read_params $tt_file]

    puts "model: compiling the measurement bench with model/sugarmatch_tt.svh"
    set compiled [compile $tt_dir model_tb.vvp [list $model $testbench]]
    if {$compiled ne {0 {}}} {
        return "compile: $compiled"
    }
    lassign [run_in $tt_dir vvp -n model_tb.vvp +measure=high] status text
    if {$status != 0 || ![regexp -line {^model_s21_2440_db = (\S+)$} $text -> gain]} {
        return "run failed with status $status"
    }
    mismatch "S21 at 2440 MHz" $gain [db20 [discrete_response $tt_params 0]] 0.001
} -result {}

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
