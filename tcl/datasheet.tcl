# Datasheet tables from the runs of make datasheet

namespace eval datasheet {
    variable corners {tt ss_cold ss_hot ff_cold}
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable corner_benches {
        sp sp_lowgain noise noise_lowgain startup startup_lowgain func fixed
        model model_lowgain model_switch
    }

    # the startup bench's seven judged enables, in the order it prints them
    variable enables {
        {First enable after power-up}
        {After 3 us off}
        {After 5 ns off}
        {After 20 ns off}
        {After 100 ns off}
        {After 1 us off}
        {After ten 20 ns EN-low pulses}
    }
}

proc datasheet::read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# Read the "name = number" lines that a bench printed, last value wins.
# A strict log, written by a script rather than by ngspice, may hold
# nothing else but "tool: note" lines.
proc datasheet::read_figures {path {strict 0}} {
    variable number_pattern
    set text [read_text $path]

    set figures {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {$strict && [string trim $line] ne "" && ![regexp {^[A-Za-z_]\w*: } $line]} {
                error "$path: line $line_number is neither a figure nor a note"
            }
            continue
        }
        if {![regexp $number_pattern $value]} {
            error "$path: $name reads \"$value\", not a number"
        }
        dict set figures [string tolower $name] [expr {double($value)}]
    }
    if {[dict size $figures] == 0} {
        error "$path: holds no figure"
    }
    return $figures
}

# Figures of one bench at one point of a signoff sim or run folder, from
# its deck's or command's log and from its post step's log where it has one
proc datasheet::point_figures {folder bench point} {
    set directory [file join $folder spec $bench $point]
    set figures {}
    set found 0
    foreach name {run.log command.log post.log} strict {0 1 1} {
        set path [file join $directory $name]
        if {[file isfile $path]} {
            set figures [dict merge $figures [read_figures $path $strict]]
            incr found
        }
    }
    if {!$found} {
        error "$directory: no run.log or command.log"
    }
    return $figures
}

proc datasheet::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    dict get $figures $name
}

# A figure of one bench at one corner, named in full when it is missing
proc datasheet::corner_figure {all bench corner name} {
    if {![dict exists $all $bench $corner]} {
        error "no run of $bench at $corner"
    }
    if {[catch {figure [dict get $all $bench $corner] $name} value]} {
        error "$bench at $corner: $value"
    }
    return $value
}

# Figures of every bench at every corner, {bench {corner figures}}
proc datasheet::corner_figures {folder benches} {
    variable corners
    set all {}
    foreach bench $benches {
        foreach corner $corners {
            dict set all $bench $corner [point_figures $folder $bench $corner]
        }
    }
    return $all
}

# The commit a set of runs was made on
proc datasheet::read_commit {path} {
    set commit [string trim [read_text $path]]
    if {![regexp {^[0-9A-Za-z][-0-9A-Za-z_.]*$} $commit]} {
        error "$path: holds no commit"
    }
    return $commit
}

# Two columns of numbers, input power rising and gain, with # comments
proc datasheet::read_curve {path} {
    variable number_pattern
    set text [read_text $path]

    set curve {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path: line $line_number holds [llength $fields] fields, expected 2"
        }
        foreach field $fields {
            if {![regexp $number_pattern $field]} {
                error "$path: line $line_number: \"$field\" is not a number"
            }
        }
        lassign $fields pin gain
        if {[llength $curve] && $pin <= [lindex $curve end 0]} {
            error "$path: line $line_number: the input power does not rise"
        }
        lappend curve [list [expr {double($pin)}] [expr {double($gain)}]]
    }
    if {[llength $curve] < 3} {
        error "$path: holds [llength $curve] levels, expected 3 or more"
    }
    return $curve
}

# Gain at an input power, linear between the levels of a curve
proc datasheet::interpolate {curve pin} {
    set first [lindex $curve 0 0]
    set last [lindex $curve end 0]
    if {$pin < $first || $pin > $last} {
        error [format "%.2f dBm lies outside the curve's %.2f to %.2f dBm" $pin $first $last]
    }
    foreach point [lrange $curve 0 end-1] next [lrange $curve 1 end] {
        lassign $point pin_low gain_low
        lassign $next pin_high gain_high
        if {$pin <= $pin_high} {
            return [expr {$gain_low + ($gain_high - $gain_low) * ($pin - $pin_low) / ($pin_high - $pin_low)}]
        }
    }
}

# Gain drops of the transistors and the model at one input power, each
# against its own gain at the staircase's lowest level, and the model's
# gain above the transistors' there
proc datasheet::drops {transistors model pin} {
    set reference [lindex $transistors 0 0]
    set transistor_drop [expr {[lindex $transistors 0 1] - [interpolate $transistors $pin]}]
    set model_drop [expr {[interpolate $model $reference] - [interpolate $model $pin]}]
    list $transistor_drop $model_drop [expr {$transistor_drop - $model_drop}]
}

# Parameters of a model set, one ".NAME(value)," a line
proc datasheet::read_parameters {path} {
    variable number_pattern
    set text [read_text $path]

    set parameters {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string match //* $line]} {
            continue
        }
        if {![regexp {^\.([A-Za-z_]\w*)\(([^()]*)\),?\s*(//.*)?$} $line -> name value]} {
            error "$path: line $line_number is no parameter"
        }
        if {![regexp $number_pattern [string trim $value]]} {
            error "$path: $name reads \"$value\", not a number"
        }
        dict set parameters $name [expr {double($value)}]
    }
    if {[dict size $parameters] == 0} {
        error "$path: holds no parameter"
    }
    return $parameters
}

proc datasheet::parameter {parameters name path} {
    if {![dict exists $parameters $name]} {
        error "$path: no parameter $name"
    }
    dict get $parameters $name
}

# A time in seconds as ns or us
proc datasheet::duration {seconds} {
    if {$seconds >= 1e-6} {
        format "%g us" [expr {$seconds * 1e6}]
    } else {
        format "%g ns" [expr {$seconds * 1e9}]
    }
}

# Statistics of a list: least, mean, greatest, sample sigma
proc datasheet::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs two values or more, got $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean)**2}]
    }
    list [tcl::mathfunc::min {*}$values] $mean [tcl::mathfunc::max {*}$values] \
        [expr {sqrt($squares / ($count - 1))}]
}

# Index of the least value, the first one where two are equal
proc datasheet::least_index {values} {
    if {[llength $values] == 0} {
        error "no values to pick from"
    }
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] < [lindex $values $best]} {
            set best $index
        }
    }
    return $best
}

# Percent change of y per percent change of x, between two points
proc datasheet::sensitivity {x_low y_low x_high y_high} {
    if {$x_low == $x_high || $y_low == 0} {
        error "no sensitivity between equal points or from zero"
    }
    set x_mid [expr {($x_low + $x_high) / 2.0}]
    set y_mid [expr {($y_low + $y_high) / 2.0}]
    expr {(($y_high - $y_low) / $y_mid) / (($x_high - $x_low) / $x_mid)}
}

# A number in a format, with no minus sign on a figure that rounds to zero
proc datasheet::number {format value} {
    set text [format $format $value]
    if {[regexp {^-[0.]+(e[-+]?[0-9]+)?$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

# A number with its sign, for differences
proc datasheet::signed {format value} {
    set text [number $format $value]
    if {![string match -* $text]} {
        set text +$text
    }
    return $text
}

# A markdown table from a header and rows
proc datasheet::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat {---|} [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    join $lines \n
}

# One row of a figure at every corner
proc datasheet::corner_row {all label bench name format} {
    variable corners
    set row [list $label]
    foreach corner $corners {
        lappend row [number $format [corner_figure $all $bench $corner $name]]
    }
    return $row
}

# A table of figures at every corner, one row a {label bench name format}
proc datasheet::corner_table {all first specs} {
    variable corners
    set rows {}
    foreach {label bench name format} $specs {
        lappend rows [corner_row $all $label $bench $name $format]
    }
    table [list $first {*}$corners] $rows
}

# The same with a last column naming each row's bench
proc datasheet::bench_table {all first specs} {
    variable corners
    set rows {}
    foreach {label bench name format} $specs {
        lappend rows [list {*}[corner_row $all $label $bench $name $format] $bench]
    }
    table [list $first {*}$corners Bench] $rows
}

proc datasheet::results_table {all} {
    variable corners
    set header [list Figure Limit {*}$corners Tag Bench]
    set rows {}
    foreach {label limit bench name format tag} {
        {S11 at 2.4 GHz (dB)} {at most -10} sp s11_db %.1f extracted
        {S21 at 2.4 GHz (dB)} {at least 11} sp s21_db %.2f extracted
        {S12 at 2.4 GHz (dB)} {at most -25} sp s12_db %.1f extracted
        {Rollett K, least from 0.1 to 10 GHz} {above 1} sp k_min %.3f extracted
        {abs(Delta), greatest from 0.1 to 10 GHz} {below 1} sp delta_max %.4f extracted
        {Noise figure at 2.4 GHz (dB)} {at most 4.0, 3.0 at tt (stretch)} noise nf_db %.2f extracted
        {Bias current error from 1 us after each enable (%)} {at most 2} startup settle_pct %.2g extracted
        {Supply power (mW)} {at most 12 at tt} startup power_mw %.2f extracted
        {Transducer gain, -30 dBm tone at 2.44 GHz (dB)} {at least 11} func gain_db %.2f extracted
        {Model S21 error at 2.40 GHz (dB)} {at most 0.5} model s21_err_2400_db %.3f {model against extracted}
        {Model S21 error at 2.48 GHz (dB)} {at most 0.5} model s21_err_2480_db %.3f {model against extracted}
        {IIP3 (dBm)} {at least -12 (stretch)} model iip3_dbm %.1f model
        {Start-up gate at the end of each on interval (mV)} {at most 100 (own row)} startup startup_gate_mv %.2g extracted
        {Time into the 2 % band after each enable (ns)} {at most 1000 (own row)} startup settle_ns %.0f extracted
        {Peak over final supply current after each enable} {at most 1.5 (own row)} startup peak_ratio %.3f extracted
        {Gain step, high less low gain at 2.44 GHz (dB)} {10 to 14 (own row)} sp_lowgain gain_step_db %.2f extracted
        {S11 at 2.40 GHz, low gain (dB)} {at most -10 (own row)} sp_lowgain s11_2400_db %.1f extracted
        {S11 at 2.48 GHz, low gain (dB)} {at most -10 (own row)} sp_lowgain s11_2480_db %.1f extracted
        {Rollett K, least from 0.1 to 10 GHz, low gain} {above 1 (own row)} sp_lowgain k_min %.2f extracted
        {abs(Delta), greatest from 0.1 to 10 GHz, low gain} {below 1 (own row)} sp_lowgain delta_max %.4f extracted
        {Time to within 0.5 dB after a LOWGAIN edge (ns)} {at most 100 (own row)} func gain_switch_ns %.1f extracted
        {Tone gain, high less low gain (dB)} {10 to 14 (own row)} func tone_step_db %.2f extracted
        {Movement of VCAS after a LOWGAIN edge (mV)} {at most 10 (own row)} func vcas_step_mv %.2f extracted
        {Bias current error from 1 us after each enable, low gain (%)} {at most 2 (own row)} startup_lowgain settle_pct %.2g extracted
        {Time into the 2 % band after each enable, low gain (ns)} {at most 1000 (own row)} startup_lowgain settle_ns %.0f extracted
        {Peak over final supply current after each enable, low gain} {at most 1.5 (own row)} startup_lowgain peak_ratio %.3f extracted
        {Least S21 of the model, 2.40 to 2.48 GHz (dB)} {at least 11 (own row)} model s21_min_db %.2f model
        {Model NF error at 2.44 GHz (dB)} {at most 0.2 (own row)} model nf_err_db %.3f {model against extracted}
        {Model enable delay error (ns)} {at most 2 (own row)} model delay_err_ns %.2f {model against extracted}
        {Model S21 error at 2.40 GHz, low gain (dB)} {at most 0.5 (own row)} model_lowgain s21_err_2400_db %.3f {model against extracted}
        {Model S21 error at 2.48 GHz, low gain (dB)} {at most 0.5 (own row)} model_lowgain s21_err_2480_db %.3f {model against extracted}
    } {
        set row [corner_row $all $label $bench $name $format]
        lappend rows [list [lindex $row 0] $limit {*}[lrange $row 1 end] $tag $bench]
    }
    table $header $rows
}

proc datasheet::band_table {all} {
    corner_table $all Figure {
        {S11 at 2.40 GHz (dB)} sp s11_2400_db %.1f
        {S11 at 2.44 GHz (dB)} sp s11_2440_db %.1f
        {S11 at 2.48 GHz (dB)} sp s11_2480_db %.1f
        {S21 at 2.40 GHz (dB)} sp s21_2400_db %.2f
        {S21 at 2.44 GHz (dB)} sp s21_2440_db %.2f
        {S21 at 2.48 GHz (dB)} sp s21_2480_db %.2f
        {Least S11, 2 to 3 GHz (GHz)} sp s11_min_ghz %.2f
        {Greatest S21, 2 to 3 GHz (GHz)} sp s21_peak_ghz %.2f
    }
}

proc datasheet::bias_table {all} {
    variable corners
    set rows {}
    foreach {label bench name format source} {
        {Re(Zin) at 2.4 GHz, constant-gm (ohm)} sp rezin_ohm %.1f {extracted, sp}
        {Re(Zin) at 2.4 GHz, fixed current (ohm)} fixed rezin_ohm %.1f {schematic, fixed}
        {Im(Zin) at 2.4 GHz, constant-gm (ohm)} sp imzin_ohm %.1f {extracted, sp}
        {Im(Zin) at 2.4 GHz, fixed current (ohm)} fixed imzin_ohm %.1f {schematic, fixed}
        {S11 at 2.4 GHz, constant-gm (dB)} sp s11_db %.1f {extracted, sp}
        {S11 at 2.4 GHz, fixed current (dB)} fixed s11_db %.1f {schematic, fixed}
        {Supply current, constant-gm (mA)} sp idd_ma %.2f {extracted, sp}
        {Supply current, fixed current (mA)} fixed idd_ma %.2f {schematic, fixed}
    } {
        lappend rows [list {*}[corner_row $all $label $bench $name $format] $source]
    }
    table [list Figure {*}$corners {Tag, bench}] $rows
}

proc datasheet::stability_table {all} {
    corner_table $all Figure {
        {Least K} sp k_min %.3f
        {at (GHz)} sp k_min_freq_ghz %.2f
        {Greatest abs(Delta)} sp delta_max %.4f
        {at (GHz)} sp delta_max_freq_ghz %.2f
    }
}

# NF in both modes and the share of the kit's 1/f noise in it
proc datasheet::noise_table {all} {
    bench_table $all Figure {
        {NF at 2.4 GHz, high gain (dB)} noise nf_db %.2f
        {NF at 2.4 GHz, low gain (dB)} noise_lowgain nf_db %.2f
        {1/f share of the added noise, high gain (%)} noise flicker_pct %.2f
        {1/f share of the added noise, low gain (%)} noise_lowgain flicker_pct %.2f
        {NF without the 1/f noise, high gain (dB)} noise nf_without_flicker_db %.2f
        {NF without the 1/f noise, low gain (dB)} noise_lowgain nf_without_flicker_db %.2f
        {NF added by the 1/f noise, high gain (dB)} noise flicker_db %.3f
        {NF added by the 1/f noise, low gain (dB)} noise_lowgain flicker_db %.3f
    }
}

proc datasheet::enable_table {all} {
    variable enables
    set specs {}
    foreach label $enables n {1 2 3 4 5 6 7} {
        lappend specs "$label (ns)" startup settle_en${n}_half_ns %.0f
    }
    lappend specs {Peak over final supply current, worst enable} startup peak_ratio %.3f \
        {Supply current with EN low (uA)} startup off_ua %.4f
    corner_table $all {Time into the 2 % band from EN crossing VDD/2} $specs
}

# Both modes side by side at the band edges and centre
proc datasheet::gain_step_table {all} {
    set specs {
        {Step, high less low gain at 2.44 GHz (dB)} sp_lowgain gain_step_db %.2f
        {Change of S21's phase at 2.44 GHz (degrees)} sp_lowgain phase_step_deg %.1f
    }
    foreach {quantity format} {S21 %.2f S11 %.1f} {
        set name [string tolower $quantity]
        foreach mhz {2400 2440 2480} {
            set ghz [format %.2f [expr {$mhz / 1000.0}]]
            lappend specs "$quantity at $ghz GHz, high gain (dB)" sp ${name}_${mhz}_db $format \
                "$quantity at $ghz GHz, low gain (dB)" sp_lowgain ${name}_${mhz}_db $format
        }
    }
    lappend specs \
        {NF at 2.4 GHz, high gain (dB)} noise nf_db %.2f \
        {NF at 2.4 GHz, low gain (dB)} noise_lowgain nf_db %.2f \
        {Rollett K, least from 0.1 to 10 GHz, high gain} sp k_min %.3f \
        {Rollett K, least from 0.1 to 10 GHz, low gain} sp_lowgain k_min %.2f \
        {abs(Delta), greatest from 0.1 to 10 GHz, high gain} sp delta_max %.4f \
        {abs(Delta), greatest from 0.1 to 10 GHz, low gain} sp_lowgain delta_max %.4f \
        {Input P1dB at 2.44 GHz, high gain (dBm)} model p1db_dbm %.1f \
        {Input P1dB at 2.44 GHz, low gain (dBm)} model_lowgain p1db_dbm %.1f \
        {Largest offset of M1's gate from VG, high gain (mV)} model gate_max_mv %.2f \
        {Largest offset of M1's gate from VG, low gain (mV)} model_lowgain gate_max_mv %.2f \
        {Change of gain between the two reads of a level, high gain (dB)} model window_change_db %.4f \
        {Change of gain between the two reads of a level, low gain (dB)} model_lowgain window_change_db %.4f
    bench_table $all Figure $specs
}

# Change of mode and the enable with LOWGAIN high
proc datasheet::gain_switch_table {all} {
    bench_table $all Figure {
        {Time to within 0.5 dB, to low gain (ns)} func switch_to_low_ns %.1f
        {Time to within 0.5 dB, to high gain (ns)} func switch_to_high_ns %.1f
        {Time to within 0.5 dB, worse edge (ns)} func gain_switch_ns %.1f
        {Tone gain, high less low gain at the end of each hold (dB)} func tone_step_db %.2f
        {Largest movement of VCAS after a LOWGAIN edge (mV)} func vcas_step_mv %.2f
        {Bias current error from 1 us after each enable, low gain (%)} startup_lowgain settle_pct %.2g
        {Time into the 2 % band after each enable, low gain (ns)} startup_lowgain settle_ns %.0f
        {Peak over final supply current, worst enable, low gain} startup_lowgain peak_ratio %.3f
        {Supply current with EN low, low gain (uA)} startup_lowgain off_ua %.4f
        {Supply power, low gain (mW)} startup_lowgain power_mw %.2f
    }
}

# Fitted parameters of both gain sets, the switching and the supply
proc datasheet::model_table {all} {
    bench_table $all Parameter {
        {Gain abs(A), high gain (dB)} model gain_db %.2f
        {Gain abs(A), low gain (dB)} model_lowgain gain_db %.2f
        {Gain phase, high gain (degrees)} model gain_deg %.1f
        {Gain phase, low gain (degrees)} model_lowgain gain_deg %.1f
        {Pole centre, high gain (MHz)} model centre_mhz %.1f
        {Pole centre, low gain (MHz)} model_lowgain centre_mhz %.1f
        {Pole half bandwidth B, high gain (MHz)} model half_bw_mhz %.1f
        {Pole half bandwidth B, low gain (MHz)} model_lowgain half_bw_mhz %.1f
        {Worst pole fit error, 2.40 to 2.48 GHz, high gain (dB)} model pole_err_db %.3f
        {Worst pole fit error, 2.40 to 2.48 GHz, low gain (dB)} model_lowgain pole_err_db %.3f
        {Added noise, EMF referred, high gain (nV/rtHz)} model noise_nv %.3f
        {Added noise, EMF referred, low gain (nV/rtHz)} model_lowgain noise_nv %.3f
        {Cubic coefficient C3, high gain (1/V^2)} model c3 %.2f
        {Cubic coefficient LOW_C3, low gain (1/V^2)} model_lowgain c3 %.2f
        {Gain with EN low, OFF_RE and OFF_IM (dB)} model off_db %.1f
        {Switching delay TO_LOW_S (ns)} model_switch to_low_ns %.1f
        {Switching delay TO_HIGH_S (ns)} model_switch to_high_ns %.1f
        {Supply current on, IDD_ON_MA (mA)} model idd_on_ma %.3f
        {Supply current off, IDD_OFF_MA (uA)} model idd_off_ua %.4f
        {Rise time constant of the supply current, IDD_RISE_S (ns)} model idd_rise_ns %.1f
        {Fall time constant of the supply current, IDD_FALL_S (ns)} model idd_fall_ns %.2f
    }
}

# Enable delays of the model. The EN-low times of the table come from the
# parameter sets and must be one set of times at every corner, since each
# row is labelled by them.
proc datasheet::model_delay_table {folder all} {
    variable corners
    set offs {}
    foreach corner $corners {
        set path [file join $folder spec model $corner sugarmatch_params.svh]
        set parameters [read_parameters $path]
        set times [lmap j {1 2 3 4 5} {parameter $parameters OFF${j}_S $path}]
        if {$offs eq ""} {
            set offs $times
            set first $corner
            continue
        }
        foreach j {1 2 3 4 5} time $times reference $offs {
            if {abs($time - $reference) > 1e-6 * abs($reference)} {
                error "$path: OFF${j}_S is [duration $time] at $corner but [duration $reference] at $first"
            }
        }
    }

    set specs [list {Power-up delay, POWERUP_DELAY_S (ns)} model powerup_delay_ns %.1f]
    foreach j {1 2 3 4 5} off $offs {
        lappend specs "Delay after [duration $off] off, DELAY${j}_S (ns)" model table_delay${j}_ns %.1f
    }
    lappend specs {Recovery time constant, RECOVER_S (ns)} model recover_ns %.1f
    corner_table $all Parameter $specs
}

# The seven enables of the startup bench: the startup bench's own time
# from EN crossing VDD/2, the model bench's transistors from the start of
# the EN edge, and the model
proc datasheet::model_enable_table {all} {
    variable corners
    variable enables
    set rows {}
    foreach label $enables n {1 2 3 4 5 6 7} {
        set row [list "$label (ns)"]
        foreach corner $corners {
            lappend row [format "%.1f / %.1f / %.1f" \
                [corner_figure $all startup $corner settle_en${n}_half_ns] \
                [corner_figure $all model $corner delay_en${n}_ns] \
                [corner_figure $all model $corner model_delay_en${n}_ns]]
        }
        lappend rows $row
    }

    # the startup bench timed from the start of the EN edge, as the model bench
    set row [list {Startup bench from the start of the EN edge against the model bench, largest difference (ns)}]
    foreach corner $corners {
        set largest 0.0
        for {set n 1} {$n <= 7} {incr n} {
            set difference [expr {[corner_figure $all startup $corner settle_en${n}_ns]
                - [corner_figure $all model $corner delay_en${n}_ns]}]
            set largest [expr {max($largest, abs($difference))}]
        }
        lappend row [format %.3f $largest]
    }
    lappend rows $row
    table [list {Startup bench / transistors / model} {*}$corners] $rows
}

# The model against the transistors of the same corner
proc datasheet::model_check_table {all} {
    variable enables
    set specs {}
    foreach {bench mode} {model {high gain} model_lowgain {low gain}} {
        foreach mhz {2400 2480} {
            set ghz [format %.2f [expr {$mhz / 1000.0}]]
            lappend specs "abs(S21 error) at $ghz GHz, $mode (dB)" $bench s21_err_${mhz}_db %.3f \
                "S21 phase error at $ghz GHz, $mode (degrees)" $bench s21_phase_err_${mhz}_deg %.3f
        }
        lappend specs "abs(NF error) at 2.44 GHz, $mode (dB)" $bench nf_err_db %.3f
    }
    lappend specs \
        {Time to within 0.5 dB to low gain, transistors (ns)} model_switch switch_to_low_ns %.1f \
        {Time to within 0.5 dB to low gain, model (ns)} model_switch model_to_low_ns %.1f \
        {Time to within 0.5 dB to high gain, transistors (ns)} model_switch switch_to_high_ns %.1f \
        {Time to within 0.5 dB to high gain, model (ns)} model_switch model_to_high_ns %.1f \
        {Switching time error, larger (ns)} model_switch switch_err_ns %.2f
    foreach label $enables n {1 2 3 4 5 6 7} {
        lappend specs "Enable delay error, [string tolower $label 0 0] (ns)" model delay_err_en${n}_ns %.2f
    }
    lappend specs \
        {Enable delay error, largest (ns)} model delay_err_ns %.2f \
        {Supply charge in the first 1 us after EN, transistors (nC)} model charge_1us_nc %.3f \
        {Supply charge in the first 1 us after EN, model (nC)} model model_charge_1us_nc %.3f \
        {Supply charge error (nC)} model charge_err_nc %.4f
    bench_table $all {Model against transistors} $specs
}

proc datasheet::linearity_table {all} {
    bench_table $all Figure {
        {Input P1dB at 2.44 GHz, high gain, extracted (dBm)} model p1db_dbm %.1f
        {Input P1dB at 2.44 GHz, high gain, model (dBm)} model model_p1db_dbm %.1f
        {Input P1dB at 2.44 GHz, low gain, extracted (dBm)} model_lowgain p1db_dbm %.1f
        {Input P1dB at 2.44 GHz, low gain, model (dBm)} model_lowgain model_lowgain_p1db_dbm %.1f
        {IIP3, high gain, model (dBm)} model model_iip3_dbm %.1f
        {IIP3, low gain, model (dBm)} model_lowgain model_lowgain_iip3_dbm %.1f
    }
}

# Gain drops of the transistors' staircase and the model's sweep above
# the 1 dB point, and a sentence on the sign of the gap by corner
proc datasheet::compression_table {folder all} {
    variable corners
    set rows {}
    set sentences {}
    foreach {bench mode model_file} {
        model {high gain} model_compression.txt
        model_lowgain {low gain} model_compression_lowgain.txt
    } {
        set columns {}
        set tops {}
        set gaps {}
        foreach corner $corners {
            set directory [file join $folder spec $bench $corner]
            set transistors [read_curve [file join $directory compression.txt]]
            set model [read_curve [file join $directory $model_file]]
            set above [expr {[corner_figure $all $bench $corner p1db_dbm] + 2.0}]
            set top [lindex $transistors end 0]
            if {[catch {
                set near [drops $transistors $model $above]
                set far [drops $transistors $model $top]
            } message]} {
                error "$bench at $corner: $message"
            }
            lappend columns [list [number %.1f $above] {*}[lmap value $near {number %.2f $value}] \
                {*}[lmap value $far {number %.2f $value}]]
            lappend tops [format %.0f $top]
            lappend gaps [lindex $far 2]
        }

        # the staircase's top level labels its rows, so it must be one level
        if {[llength [lsort -unique $tops]] != 1} {
            error "$bench: the staircase ends at [join $tops {, }] dBm over the corners"
        }
        set top [lindex $tops 0]
        foreach label [list \
                "Transistors' P1dB + 2 dB, $mode (dBm)" \
                "Gain drop at P1dB + 2 dB, transistors, $mode (dB)" \
                "Gain drop at P1dB + 2 dB, model, $mode (dB)" \
                "Model above transistors at P1dB + 2 dB, $mode (dB)" \
                "Gain drop at $top dBm, transistors, $mode (dB)" \
                "Gain drop at $top dBm, model, $mode (dB)" \
                "Model above transistors at $top dBm, $mode (dB)"] index {0 1 2 3 4 5 6} {
            lappend rows [list $label {*}[lmap column $columns {lindex $column $index}] $bench]
        }
        lappend sentences [gap_sentence $mode $top $gaps]
    }
    return "[table [list Figure {*}$corners Bench] $rows]\n\n[join $sentences { }]"
}

# Which corners the model reads optimistically at the staircase's top
proc datasheet::gap_sentence {mode top gaps} {
    variable corners
    set above {}
    set below {}
    set level {}
    foreach corner $corners gap $gaps {
        set text [format "%s (%s dB)" $corner [signed %.2f $gap]]
        if {abs($gap) < 0.05} {
            lappend level $text
        } elseif {$gap > 0} {
            lappend above $text
        } else {
            lappend below $text
        }
    }
    set parts {}
    if {[llength $above]} {
        lappend parts "holds more gain than the transistors at [series $above],\
            so it reads strong signals optimistically there"
    }
    if {[llength $below]} {
        lappend parts "holds less gain than the transistors at [series $below],\
            so it reads strong signals pessimistically there"
    }
    if {[llength $level]} {
        lappend parts "agrees with them within 0.05 dB at [series $level]"
    }
    return "At $top dBm in $mode the model [join $parts {, and }]."
}

proc datasheet::series {items} {
    if {[llength $items] < 3} {
        return [join $items " and "]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# Two-tone IIP3 of the transistors from make two-tone beside the model's
proc datasheet::two_tone_table {folder all} {
    variable corners
    set commit [read_commit [file join $folder commit]]
    set rows {}
    set specs {
        {IIP3, two tones, transistors (dBm)} iip3_dbm %.1f
        {IIP3 from the lower IM3 product, transistors (dBm)} iip3_low_dbm %.1f
        {IIP3 from the upper IM3 product, transistors (dBm)} iip3_high_dbm %.1f
        {Slope of IM3 against input power, transistors (dB/dB)} im3_slope %.2f
    }
    set figures {}
    set ranges {}
    foreach corner $corners {
        set path [file join $folder spec two_tone $corner post.log]
        dict set figures $corner [read_figures $path 1]
        set pins {}
        for {set level 1} {[dict exists $figures $corner level${level}_pin_dbm]} {incr level} {
            lappend pins [dict get $figures $corner level${level}_pin_dbm]
        }
        if {[llength $pins] < 2} {
            error "$path: fewer than two levels (level1_pin_dbm, level2_pin_dbm ...)"
        }
        lappend ranges [format "%d levels from %.0f to %.0f dBm" [llength $pins] \
            [tcl::mathfunc::min {*}$pins] [tcl::mathfunc::max {*}$pins]]
    }
    if {[llength [lsort -unique $ranges]] != 1} {
        error "$folder: the two-tone levels differ over the corners ([join $ranges {; }])"
    }

    foreach {label name format} $specs {
        set row [list $label]
        foreach corner $corners {
            if {[catch {figure [dict get $figures $corner] $name} value]} {
                error "two_tone at $corner: $value"
            }
            lappend row [number $format $value]
        }
        lappend rows [list {*}$row two_tone]
    }
    lappend rows [list {*}[corner_row $all {IIP3, model (dBm)} model model_iip3_dbm %.1f] model]
    set row [list {Model IIP3 less model P1dB (dB)}]
    foreach corner $corners {
        lappend row [number %.2f [expr {[corner_figure $all model $corner model_iip3_dbm]
            - [corner_figure $all model $corner model_p1db_dbm]}]]
    }
    lappend rows [list {*}$row model]
    set row [list {Transistors' IIP3 less the model's (dB)}]
    foreach corner $corners {
        lappend row [number %.1f [expr {[dict get $figures $corner iip3_dbm]
            - [corner_figure $all model $corner model_iip3_dbm]}]]
    }
    lappend rows [list {*}$row {two_tone, model}]

    set note "The transistors' figures come from \`make two-tone\` on commit $commit\
        (extracted, two_tone bench, high gain, [lindex $ranges 0] per tone)."
    return "$note\n\n[table [list Figure {*}$corners Bench] $rows]"
}

# Mismatch at tt: every sample of sp and noise, matched by seed
proc datasheet::mismatch_table {folder samples} {
    set idd {}
    set s11 {}
    set s21 {}
    set nf {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set sp [point_figures $folder sp tt_sample_$sample]
        set noise [point_figures $folder noise tt_sample_$sample]
        lappend idd [figure $sp idd_ma]
        lappend s11 [figure $sp s11_db]
        lappend s21 [figure $sp s21_db]
        lappend nf [figure $noise nf_db]
    }
    set rows {}
    foreach {label values format} [list \
            {Supply current (mA)} $idd %.2f {S11 at 2.4 GHz (dB)} $s11 %.1f \
            {S21 at 2.4 GHz (dB)} $s21 %.2f {NF at 2.4 GHz (dB)} $nf %.2f] {
        lassign [spread $values] least mean greatest sigma
        lappend rows [list $label [format $format $least] [format $format $mean] \
            [format $format $greatest] [format $format $sigma]]
    }
    set lowest [least_index $idd]
    set note [format "The lowest-current sample is number %d: %.2f mA, S21 %.2f dB, NF %.2f dB." \
        [expr {$lowest + 1}] [lindex $idd $lowest] [lindex $s21 $lowest] [lindex $nf $lowest]]
    return "[table {Figure Least Mean Greatest Sigma} $rows]\n\n$note"
}

# Supply current at three supplies at two corners
proc datasheet::supply_table {folder supplies corners} {
    set rows {}
    foreach corner $corners {
        set currents {}
        foreach vdd $supplies {
            lappend currents [figure [point_figures $folder sp ${corner}_vdd_$vdd] idd_ma]
        }
        set per_percent [sensitivity [lindex $supplies 0] [lindex $currents 0] \
            [lindex $supplies end] [lindex $currents end]]
        lappend rows [list $corner {*}[lmap current $currents {format %.3f $current}] [format %.2f $per_percent]]
    }
    set header [list Corner {*}[lmap vdd $supplies {format "%s V (mA)" $vdd}] {% per % of supply}]
    table $header $rows
}

# Area of the drawn core from the report of signoff run
proc datasheet::area {report} {
    set text [read_text $report]
    if {![regexp {"lna_core\.area_um2":\s*([0-9.eE+-]+)} $text -> area]} {
        error "$report: no lna_core.area_um2"
    }
    format "%.0f um²" $area
}

# Put each table between its markers in the datasheet
proc datasheet::fill {text tables} {
    dict for {name body} $tables {
        set begin "<!-- table $name: written by tcl/datasheet.tcl -->"
        set end "<!-- end of table $name -->"
        set first [string first $begin $text]
        set last [string first $end $text]
        if {$first < 0 || $last < $first} {
            error "the datasheet has no markers for table $name"
        }
        set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n$body\n[string range $text $last end]"
    }
    return $text
}

proc datasheet::main {arguments} {
    variable corner_benches
    if {[llength $arguments] < 2 || [llength $arguments] > 3} {
        puts stderr "usage: tclsh tcl/datasheet.tcl RUNS DATASHEET ?TWO_TONE_RUNS?"
        return 1
    }
    lassign $arguments runs path two_tone
    if {$two_tone eq ""} {
        set two_tone build/two_tone
    }
    if {[catch {
        puts "datasheet: reading the corner runs in $runs"
        flush stdout
        set corners_folder [file join $runs corners]
        set all [corner_figures $corners_folder $corner_benches]
        set commit [read_commit [file join $runs commit]]

        puts "datasheet: writing the corner tables"
        flush stdout
        set tables [dict create \
            commit "These tables come from \`make datasheet-runs\` and \`make datasheet\` on commit $commit." \
            results [results_table $all] \
            band [band_table $all] \
            bias [bias_table $all] \
            stability [stability_table $all] \
            noise [noise_table $all] \
            enable [enable_table $all] \
            gainstep [gain_step_table $all] \
            gainswitch [gain_switch_table $all] \
            model [model_table $all] \
            model_delay [model_delay_table $corners_folder $all] \
            model_enable [model_enable_table $all] \
            model_check [model_check_table $all] \
            linearity [linearity_table $all] \
            compression [compression_table $corners_folder $all]]

        puts "datasheet: reading the two-tone runs in $two_tone"
        flush stdout
        dict set tables two_tone [two_tone_table $two_tone $all]

        puts "datasheet: reading the mismatch, supply and area runs"
        flush stdout
        dict set tables mismatch [mismatch_table [file join $runs mismatch] 30]
        dict set tables supply [supply_table [file join $runs supply] {1.62 1.8 1.98} {tt ss_cold}]
        dict set tables area [area [file join $runs lna_core report.json]]

        set text [fill [read_text $path] $tables]
        set chan [open $path w]
        puts -nonewline $chan $text
        close $chan
    } message]} {
        puts stderr "datasheet: $message"
        return 1
    }
    puts "datasheet: wrote [dict size $tables] tables into $path"
    return 0
}

if {[info script] eq $::argv0} {
    exit [datasheet::main $::argv]
}
