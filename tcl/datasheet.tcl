# Datasheet tables from the runs of make datasheet

namespace eval datasheet {
    variable corners {tt ss_cold ss_hot ff_cold}
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Read the "name = number" lines that a bench printed, last value wins
proc datasheet::read_figures {path} {
    variable number_pattern
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan

    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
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
    foreach name {run.log command.log post.log} {
        set path [file join $directory $name]
        if {[file isfile $path]} {
            set figures [dict merge $figures [read_figures $path]]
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
        lappend row [format $format [figure [dict get $all $bench $corner] $name]]
    }
    return $row
}

proc datasheet::results_table {all} {
    variable corners
    set header [list Figure Limit {*}$corners Source]
    set rows {}
    foreach {label limit bench name format source} {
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
        {Least S21 of the model, 2.40 to 2.48 GHz (dB)} {at least 11 (own row)} model s21_min_db %.2f model
        {Model NF error at 2.44 GHz (dB)} {at most 0.2 (own row)} model nf_err_db %.3f {model against extracted}
        {Model enable delay error (ns)} {at most 2 (own row)} model delay_err_ns %.2f {model against extracted}
    } {
        set row [corner_row $all $label $bench $name $format]
        lappend rows [list [lindex $row 0] $limit {*}[lrange $row 1 end] $source]
    }
    table $header $rows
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
    corner_table $all Figure {
        {Re(Zin) at 2.4 GHz, constant-gm (ohm)} sp rezin_ohm %.1f
        {Re(Zin) at 2.4 GHz, fixed current (ohm)} fixed rezin_ohm %.1f
        {Im(Zin) at 2.4 GHz, constant-gm (ohm)} sp imzin_ohm %.1f
        {Im(Zin) at 2.4 GHz, fixed current (ohm)} fixed imzin_ohm %.1f
        {S11 at 2.4 GHz, constant-gm (dB)} sp s11_db %.1f
        {S11 at 2.4 GHz, fixed current (dB)} fixed s11_db %.1f
        {Supply current, constant-gm (mA)} sp idd_ma %.2f
        {Supply current, fixed current (mA)} fixed idd_ma %.2f
    }
}

proc datasheet::stability_table {all} {
    corner_table $all Figure {
        {Least K} sp k_min %.3f
        {at (GHz)} sp k_min_freq_ghz %.2f
        {Greatest abs(Delta)} sp delta_max %.4f
        {at (GHz)} sp delta_max_freq_ghz %.2f
    }
}

proc datasheet::enable_table {all} {
    corner_table $all {Time into the 2 % band from EN crossing VDD/2} {
        {First enable after power-up (ns)} startup settle_en1_half_ns %.0f
        {After 3 us off (ns)} startup settle_en2_half_ns %.0f
        {After 5 ns off (ns)} startup settle_en3_half_ns %.0f
        {After 20 ns off (ns)} startup settle_en4_half_ns %.0f
        {After 100 ns off (ns)} startup settle_en5_half_ns %.0f
        {After 1 us off (ns)} startup settle_en6_half_ns %.0f
        {After ten 20 ns EN-low pulses (ns)} startup settle_en7_half_ns %.0f
        {Peak over final supply current, worst enable} startup peak_ratio %.3f
        {Supply current with EN low (uA)} startup off_ua %.4f
    }
}

proc datasheet::model_table {all} {
    corner_table $all Parameter {
        {Gain abs(A) (dB)} model gain_db %.2f
        {Gain phase (degrees)} model gain_deg %.1f
        {Pole centre (MHz)} model centre_mhz %.1f
        {Pole half bandwidth B (MHz)} model half_bw_mhz %.1f
        {Worst pole fit error, 2.40 to 2.48 GHz (dB)} model pole_err_db %.3f
        {Gain with EN low (dB)} model off_db %.1f
        {Added noise, EMF referred (nV/rtHz)} model noise_nv %.3f
        {Cubic coefficient c3 (1/V^2)} model c3 %.2f
        {Enable delay (ns)} model delay_ns %.0f
        {Supply current, on (mA)} model idd_on_ma %.3f
        {Supply current, off (uA)} model idd_off_ua %.4f
    }
}

proc datasheet::linearity_table {all} {
    corner_table $all Figure {
        {Input P1dB at 2.44 GHz, extracted (dBm)} model p1db_dbm %.1f
        {Input P1dB at 2.44 GHz, model (dBm)} model model_p1db_dbm %.1f
        {IIP3, model (dBm)} model model_iip3_dbm %.1f
        {NF at 2.44 GHz, extracted (dB)} model nf_db %.2f
        {NF at 2.44 GHz, model (dB)} model model_nf_db %.2f
    }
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
    if {![file isfile $report]} {
        error "$report: no such file"
    }
    set chan [open $report r]
    set text [read $chan]
    close $chan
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
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh tcl/datasheet.tcl RUNS DATASHEET"
        return 1
    }
    lassign $arguments runs path
    if {[catch {
        puts "datasheet: reading the corner runs"
        flush stdout
        set all [corner_figures [file join $runs corners] {sp noise startup func fixed model}]
        set commit [string trim [read [set chan [open [file join $runs commit] r]]]]
        close $chan

        puts "datasheet: reading the mismatch, supply and area runs"
        set tables [dict create \
            commit "These tables come from \`make datasheet-runs\` and \`make datasheet\` on commit $commit." \
            results [results_table $all] \
            band [band_table $all] \
            bias [bias_table $all] \
            stability [stability_table $all] \
            enable [enable_table $all] \
            model [model_table $all] \
            linearity [linearity_table $all] \
            mismatch [mismatch_table [file join $runs mismatch] 30] \
            supply [supply_table [file join $runs supply] {1.62 1.8 1.98} {tt ss_cold}] \
            area [area [file join $runs lna_core report.json]]]

        set chan [open $path r]
        set text [read $chan]
        close $chan
        set text [fill $text $tables]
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
