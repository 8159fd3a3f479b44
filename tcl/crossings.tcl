# Worst case over the crossings

namespace eval crossings {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable values_header "row,where,value,unit,netlist"
    variable quiet 0
}

# Report a step on stderr
proc crossings::progress {message} {
    variable quiet
    if {!$quiet} {
        puts stderr "crossings: $message"
    }
}

# Cut a trailing comment that lies outside quotes
proc crossings::strip_comment {line} {
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$char eq "\"" && ($i == 0 || [string index $line [expr {$i - 1}]] ne "\\")} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string trimright [string range $line 0 [expr {$i - 1}]]]
        }
    }
    return [string trimright $line]
}

# Turn a TOML value into Tcl: strings, numbers, booleans and flat arrays
proc crossings::parse_value {text} {
    variable number_pattern
    set text [string trim $text]

    if {[regexp {^"(.*)"$} $text -> inner]} {
        return $inner
    }
    if {$text eq "true"} {
        return 1
    }
    if {$text eq "false"} {
        return 0
    }
    if {[regexp $number_pattern $text]} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split $inner ,] {
            if {[string trim $item] ne ""} {
                lappend items [parse_value $item]
            }
        }
        return $items
    }

    # Keep inline tables and anything else as written
    return $text
}

# Read a configuration and its includes into corners and rows, in file order
proc crossings::read_config {path {depth 0}} {
    if {$depth > 8} {
        error "$path: includes nest too deep"
    }
    if {![file isfile $path]} {
        error "$path: no such configuration"
    }
    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan

    set corners {}
    set specs {}
    set table ""
    set entry {}
    set pending ""
    set line_number 0

    foreach raw $lines {
        incr line_number
        set line [string trim [strip_comment $raw]]

        # Join an array that runs over several lines
        if {$pending ne ""} {
            append pending " " $line
            if {[string first "\]" $line] < 0} {
                continue
            }
            set line $pending
            set pending ""
        }
        if {$line eq ""} {
            continue
        }

        if {[regexp {^\[\[\s*([A-Za-z_]+)\s*\]\]$} $line -> name]} {
            crossings::store_entry $table $entry $path corners specs
            set table $name
            set entry {}
            continue
        }
        if {[regexp {^\[\s*([A-Za-z_.]+)\s*\]$} $line -> name]} {
            crossings::store_entry $table $entry $path corners specs
            set table "\[$name\]"
            set entry {}
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.*)$} $line -> key value]} {
            error "$path: line $line_number: cannot read \"$line\""
        }
        if {[string index $value 0] eq "\[" && [string first "\]" $value] < 0} {
            set pending $line
            continue
        }
        set value [parse_value $value]

        # Take an include in place, so that its corners come first
        if {$table eq "" && $key eq "include"} {
            foreach included $value {
                set inner [read_config $included [expr {$depth + 1}]]
                lappend corners {*}[dict get $inner corners]
                lappend specs {*}[dict get $inner specs]
            }
            continue
        }
        dict set entry $key $value
    }
    if {$pending ne ""} {
        error "$path: array not closed at the end of the file"
    }
    crossings::store_entry $table $entry $path corners specs

    return [dict create corners $corners specs $specs]
}

# Keep a corner or a row, with the file that holds it
proc crossings::store_entry {table entry path corners_name specs_name} {
    upvar 1 $corners_name corners $specs_name specs
    if {$table ni {corner spec}} {
        return
    }
    if {![dict exists $entry name]} {
        error "$path: a \[\[$table\]\] entry has no name"
    }
    dict set entry file $path
    if {$table eq "corner"} {
        lappend corners $entry
    } else {
        lappend specs $entry
    }
}

# Collect the limit rows of each figure of the given benches
proc crossings::figure_rules {specs benches} {
    set rules {}
    foreach spec $specs {
        if {![dict exists $spec figure]} {
            continue
        }
        set figure [dict get $spec figure]
        if {![regexp {^([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)$} $figure -> bench name]} {
            continue
        }
        if {$bench ni $benches} {
            continue
        }

        # Mismatch rows need samples, which a crossing does not run
        if {[dict exists $spec samples]} {
            continue
        }

        set row [dict get $spec name]
        set senses {}
        foreach sense {max min} {
            if {[dict exists $spec $sense]} {
                lappend senses $sense
            }
        }
        if {[llength $senses] == 0} {
            error "row $row: has neither min nor max"
        }
        set stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch]}]
        set only {}
        if {[dict exists $spec corners]} {
            set only [dict get $spec corners]
        }

        # Judge a two-sided row as two figures, one for each bound
        foreach sense $senses {
            set key $figure
            if {[llength $senses] == 2} {
                set key "$figure ($sense)"
            }
            set limit [number [dict get $spec $sense] "row $row"]
            if {[dict exists $rules $key]} {
                if {[dict get $rules $key sense] ne $sense} {
                    error "figure $key: rows disagree on min and max"
                }
            } else {
                dict set rules $key [dict create bench $bench name $name sense $sense rows {}]
            }
            set rows [dict get $rules $key rows]
            lappend rows [dict create row $row limit $limit stretch $stretch corners $only]
            dict set rules $key rows $rows
        }
    }
    return $rules
}

# Tightest limit that binds the figure at the corner, or "" if none does
proc crossings::limit_at {rule corner} {
    set sense [dict get $rule sense]
    set limit ""
    foreach row [dict get $rule rows] {
        if {[dict get $row stretch]} {
            continue
        }
        set only [dict get $row corners]
        if {[llength $only] > 0 && $corner ni $only} {
            continue
        }
        set value [dict get $row limit]
        if {$limit eq ""
                || ($sense eq "max" && $value < $limit)
                || ($sense eq "min" && $value > $limit)} {
            set limit $value
        }
    }
    return $limit
}

# Limit and scope of a figure for the summary
proc crossings::limit_text {rule} {
    set sense [dict get $rule sense]
    set word [expr {$sense eq "max" ? "at most" : "at least"}]
    set binding {}
    set printed {}
    foreach row [dict get $rule rows] {
        if {[dict get $row stretch]} {
            lappend printed [dict get $row limit]
        } else {
            lappend binding [list [dict get $row limit] [dict get $row corners]]
        }
    }

    # Prefer a row that binds everywhere, then a corner-bound one, then a stretch row
    foreach pair $binding {
        lassign $pair limit only
        if {[llength $only] == 0} {
            return "$word $limit"
        }
    }
    foreach pair $binding {
        lassign $pair limit only
        return "$word $limit ([join $only {, }] only)"
    }
    return "$word [lindex $printed 0] (printed)"
}

# Accept a finite number only
proc crossings::number {text context} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        error "$context: value \"$text\" is not a number"
    }
    if {abs(double($text)) == Inf} {
        error "$context: value \"$text\" is out of range"
    }
    return $text
}

# Read one recorded run as figure -> {value netlist}
proc crossings::read_run {directory corner bench rules} {
    variable values_header
    set path [file join $directory values.csv]
    if {![file isfile $path]} {
        error "$path: no such file (run $corner/$bench is missing)"
    }
    set chan [open $path r]
    set lines [split [string trim [read $chan]] \n]
    close $chan
    if {[llength $lines] == 0 || [lindex $lines 0] eq ""} {
        error "$path: file is empty"
    }
    if {[string trim [lindex $lines 0]] ne $values_header} {
        error "$path: line 1: expected the header \"$values_header\""
    }

    # Map row names to this bench's figures
    set row_figure {}
    dict for {figure rule} $rules {
        if {[dict get $rule bench] ne $bench} {
            continue
        }
        foreach row [dict get $rule rows] {
            dict lappend row_figure [dict get $row row] $figure
        }
    }

    set found {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: line $line_number: expected 5 fields, found [llength $fields]"
        }
        lassign $fields row where value unit netlist
        if {![dict exists $row_figure $row]} {
            continue
        }
        if {$where ne $corner} {
            error "$path: line $line_number: row $row was run at \"$where\", not at $corner"
        }
        set context "$path: line $line_number: row $row"
        set value [number $value $context]
        if {$netlist eq ""} {
            error "$context: no netlist named"
        }
        foreach figure [dict get $row_figure $row] {

            # Two rows on one figure must carry the same value
            if {[dict exists $found $figure]} {
                set earlier [lindex [dict get $found $figure] 0]
                if {abs($earlier - $value) > 1e-9 * max(abs($earlier), abs($value))} {
                    error "$context: $value disagrees with $earlier for the same figure $figure"
                }
                continue
            }
            dict set found $figure [list $value $netlist]
        }
    }

    dict for {figure rule} $rules {
        if {[dict get $rule bench] eq $bench && ![dict exists $found $figure]} {
            error "$path: figure $figure is missing"
        }
    }
    return $found
}

# Worst of {corner value} pairs, the first of equal ones
proc crossings::worst {sense pairs} {
    if {$sense ni {min max}} {
        error "unknown sense \"$sense\""
    }
    if {[llength $pairs] == 0} {
        error "no corners to pick from"
    }
    set pick [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        set value [lindex $pair 1]
        set best [lindex $pick 1]
        if {($sense eq "max" && $value > $best) || ($sense eq "min" && $value < $best)} {
            set pick $pair
        }
    }
    return $pick
}

# Headroom to the limit, negative for a miss
proc crossings::margin {sense limit value} {
    if {$sense eq "max"} {
        return [expr {double($limit) - double($value)}]
    }
    return [expr {double($value) - double($limit)}]
}

# Read every run and pick the worst of each figure
proc crossings::tabulate {config_path runs benches} {
    set config [read_config $config_path]
    set rules [figure_rules [dict get $config specs] $benches]
    foreach bench $benches {
        set named 0
        dict for {figure rule} $rules {
            if {[dict get $rule bench] eq $bench} {
                set named 1
            }
        }
        if {!$named} {
            error "bench $bench: no row names one of its figures"
        }
    }

    # Take the configuration's own corners always, included ones if run
    set corners {}
    set own {}
    set config_file [file normalize $config_path]
    foreach corner [dict get $config corners] {
        set name [dict get $corner name]
        if {[file normalize [dict get $corner file]] eq $config_file} {
            lappend own $name
        } elseif {![file isdirectory [file join $runs $name]]} {
            progress "corner $name has no runs, left out"
            continue
        }
        lappend corners $corner
    }
    if {[llength $own] == 0} {
        error "$config_path: has no corners of its own"
    }

    set values {}
    set netlists {}
    foreach corner $corners {
        set name [dict get $corner name]
        foreach bench $benches {
            progress "reading $name/$bench"
            set run [read_run [file join $runs $name $bench] $name $bench $rules]
            dict for {figure pair} $run {
                lassign $pair value netlist
                dict set values $figure $name $value
                if {$netlist ni $netlists} {
                    lappend netlists $netlist
                }
            }
        }
    }

    set names [lmap corner $corners {dict get $corner name}]

    return [dict create config $config_path corners $corners own $own rules $rules \
        values $values netlists $netlists \
        crossing_summary [summarise $rules $values $own] \
        summary [summarise $rules $values $names]]
}

# Worst of each figure over the named corners, judged where a row binds
proc crossings::summarise {rules values names} {
    set summary {}
    dict for {figure rule} $rules {
        set sense [dict get $rule sense]
        set judged {}
        set printed {}
        set missed {}
        foreach name $names {
            set value [dict get $values $figure $name]
            lappend printed [list $name $value]
            set limit [limit_at $rule $name]
            if {$limit ne ""} {
                lappend judged [list $name $value $limit]
                if {[margin $sense $limit $value] < 0} {
                    lappend missed $name
                }
            }
        }

        if {[llength $judged] > 0} {
            set pick [worst $sense [lmap item $judged {lrange $item 0 1}]]
            set limit [lindex [lsearch -inline -index 0 $judged [lindex $pick 0]] 2]
            if {[llength $missed] > 0} {
                set verdict "missed at [llength $missed] of [llength $judged]"
            } else {
                set verdict met
            }
        } else {
            set pick [worst $sense $printed]
            set limit [dict get [lindex [dict get $rule rows] 0] limit]
            foreach row [dict get $rule rows] {
                if {![dict get $row stretch]} {
                    set limit [dict get $row limit]
                    break
                }
            }
            set verdict "printed only"
        }
        lassign $pick where value
        dict set summary $figure [dict create \
            limit $limit limit_text [limit_text $rule] sense $sense \
            worst $value where $where \
            margin [margin $sense $limit $value] \
            verdict $verdict missed $missed]
    }
    return $summary
}

# Lay out rows as an RST simple table
proc crossings::simple_table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set i 0
        foreach cell $row {
            if {[string length $cell] > [lindex $widths $i]} {
                lset widths $i [string length $cell]
            }
            incr i
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [linsert $rows 0 $header] {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format "%-*s" $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
        if {[llength $lines] == 2} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    return [join $lines \n]
}

# Round for the tables
proc crossings::show {value} {
    format %.5g $value
}

# Lay out the corners, the figures and the worst cases
proc crossings::report {table} {
    set corners [dict get $table corners]
    set rules [dict get $table rules]
    set values [dict get $table values]
    set summary [dict get $table summary]

    set text "Crossings of [dict get $table config] ([join [dict get $table netlists] {, }])\n\n"

    # List the corners
    set rows {}
    foreach corner $corners {
        set passives nominal
        if {[dict exists $corner res]} {
            set passives "[dict get $corner res], [dict get $corner cap]"
        }
        lappend rows [list [dict get $corner name] [dict get $corner process] \
            [dict get $corner vdd] [dict get $corner temp] $passives]
    }
    append text [simple_table {Corner Process VDD/V Temp/C "Res, cap"} $rows] \n\n

    # Give every figure at every corner, a miss marked with *
    set figures [dict keys $rules]
    set rows {}
    foreach corner $corners {
        set name [dict get $corner name]
        set row [list $name]
        foreach figure $figures {
            set value [dict get $values $figure $name]
            set cell [show $value]
            if {$name in [dict get $summary $figure missed]} {
                append cell *
            }
            lappend row $cell
        }
        lappend rows $row
    }
    append text [simple_table [linsert $figures 0 Corner] $rows] \n\n

    # Sum up the worst of each figure
    append text "Worst over the crossings\n\n" \
        [summary_table $figures [dict get $table crossing_summary]]
    if {[llength $corners] > [llength [dict get $table own]]} {
        append text "\n\nWorst over every corner run\n\n" [summary_table $figures $summary]
    }
    return $text
}

# Give one line for each figure
proc crossings::summary_table {figures summary} {
    set rows {}
    foreach figure $figures {
        set item [dict get $summary $figure]
        lappend rows [list $figure [dict get $item limit_text] [show [dict get $item worst]] \
            [dict get $item where] [show [dict get $item margin]] [dict get $item verdict]]
    }
    simple_table {Figure Limit Worst Corner Margin Verdict} $rows
}

# Tabulate, or stop on the first unreadable run
proc crossings::main {arguments} {
    if {[llength $arguments] < 3} {
        puts stderr "usage: tclsh tcl/crossings.tcl CONFIG RUNS BENCH ..."
        return 2
    }
    set benches [lrange $arguments 2 end]
    if {[catch {tabulate [lindex $arguments 0] [lindex $arguments 1] $benches} table]} {
        puts stderr "crossings: $table"
        return 1
    }
    puts [report $table]

    set missed {}
    set printed 0
    dict for {figure item} [dict get $table summary] {
        if {[llength [dict get $item missed]] > 0} {
            lappend missed "$figure at [join [dict get $item missed] {, }]"
        }
        if {[dict get $item verdict] eq "printed only"} {
            incr printed
        }
    }
    set count [dict size [dict get $table summary]]
    progress "[expr {$count - [llength $missed] - $printed}] figures met, [llength $missed] missed, $printed printed only"
    foreach line $missed {
        progress "missed: $line"
    }
    return 0
}

if {[info script] eq $::argv0} {
    exit [crossings::main $::argv]
}
