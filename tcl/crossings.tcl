# Worst case over the crossings

package require csv

namespace eval crossings {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable values_header {row where value unit netlist}
    variable table_header {Row Limit Worst Unit Where Least Greatest Status}
    variable quiet 0
}

# Report a step on stderr
proc crossings::progress {message} {
    variable quiet
    if {!$quiet} {
        puts stderr "crossings: $message"
    }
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

# Read a file's lines, failing on a missing or empty file
proc crossings::read_lines {path run} {
    if {![file isfile $path]} {
        error "$path: no such file (run $run is missing)"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    if {[string trim $text] eq ""} {
        error "$path: file is empty"
    }
    return [split [string trimright $text \n] \n]
}

# Read values.csv as row -> {unit netlist values}, in file order
proc crossings::read_values {path corner run} {
    variable values_header
    set lines [read_lines $path $run]
    if {[csv::split [lindex $lines 0]] ne $values_header} {
        error "$path: line 1: expected the header \"[join $values_header ,]\""
    }

    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        if {[string trim $line] eq ""} {
            error "$path: line $line_number: blank line"
        }

        # csv::split takes an unclosed quote without complaint
        if {[regexp -all {"} $line] % 2 != 0 || [catch {csv::split $line} fields]} {
            error "$path: line $line_number: unbalanced quotes"
        }
        if {[llength $fields] != 5} {
            error "$path: line $line_number: expected 5 fields, found [llength $fields]"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^\w[\w.+-]*$} $row]} {
            error "$path: line $line_number: \"$row\" is not a row name"
        }
        set context "$path: line $line_number: row $row"
        if {$where ne $corner} {
            error "$context was run at \"$where\", not at $corner"
        }
        set value [number $value $context]
        if {$netlist eq ""} {
            error "$context: no netlist named"
        }

        # Keep every value that a row printed, and one unit and netlist
        if {[dict exists $rows $row]} {
            foreach {key given} [list unit $unit netlist $netlist] {
                if {[dict get $rows $row $key] ne $given} {
                    error "$context: $key \"$given\" differs from \"[dict get $rows $row $key]\" above"
                }
            }
            set entry [dict get $rows $row]
            dict lappend entry values $value
            dict set rows $row $entry
        } else {
            dict set rows $row [dict create unit $unit netlist $netlist values [list $value]]
        }
    }
    return $rows
}

# Split a Markdown table line into its cells, keeping escaped bars
proc crossings::table_cells {line} {
    set line [string trim $line]
    if {[string index $line 0] ne "|" || [string index $line end] ne "|"} {
        return ""
    }
    set cells [split [string map {\\| \x00} [string range $line 1 end-1]] |]
    lmap cell $cells {string trim [string map {\x00 |} $cell]}
}

# Read a limit as written by signoff: at least A, at most B, or no limit
proc crossings::parse_limit {text context} {
    set bounds {}
    if {$text eq "no limit"} {
        return $bounds
    }
    if {![regexp {^at least (\S+), at most (\S+)$} $text -> least most]
            && ![regexp {^at least (\S+)()$} $text -> least most]
            && ![regexp {^()at most (\S+)$} $text -> least most]} {
        error "$context: cannot read the limit \"$text\""
    }
    if {$least ne ""} {
        dict set bounds min [number $least "$context: limit"]
    }
    if {$most ne ""} {
        dict set bounds max [number $most "$context: limit"]
    }
    return $bounds
}

# Read table.md as a list of rows, each a dict of the header's cells
proc crossings::read_table {path corner run} {
    variable table_header
    set lines [read_lines $path $run]
    if {[table_cells [lindex $lines 0]] ne $table_header} {
        error "$path: line 1: expected the header \"| [join $table_header { | }] |\""
    }
    if {[table_cells [lindex $lines 1]] ne [lrepeat [llength $table_header] ---]} {
        error "$path: line 2: expected the rule under the header"
    }

    set rows {}
    set line_number 2
    foreach line [lrange $lines 2 end] {
        incr line_number
        set cells [table_cells $line]
        if {[llength $cells] != [llength $table_header]} {
            error "$path: line $line_number: expected [llength $table_header] cells"
        }
        set entry {}
        foreach key {about limit worst unit where least greatest status} cell $cells {
            dict set entry $key $cell
        }
        set context "$path: line $line_number"
        dict set entry bounds [parse_limit [dict get $entry limit] $context]

        set pattern {^(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?$}
        if {![regexp $pattern [dict get $entry status] -> word schematic stretch]} {
            error "$context: cannot read the status \"[dict get $entry status]\""
        }
        if {$word eq "not measured"} {
            error "$context: row \"[dict get $entry about]\" was not measured at $corner"
        }
        dict set entry word $word
        dict set entry stretch [expr {$stretch ne ""}]
        if {[dict get $entry where] ne $corner} {
            error "$context: row \"[dict get $entry about]\" is worst at \"[dict get $entry where]\", not at $corner"
        }
        foreach key {worst least greatest} {
            number [dict get $entry $key] "$context: $key"
        }
        lappend rows $entry
    }
    return $rows
}

# Margin of one value to a row's bounds, the least over both sides
proc crossings::row_margin {bounds value} {
    set margins {}
    dict for {sense limit} $bounds {
        lappend margins [margin $sense $limit $value]
    }
    if {[llength $margins] == 0} {
        return 0.0
    }
    tcl::mathfunc::min {*}$margins
}

# Rounding of signoff's table
proc crossings::rounded {value} {
    format %.5g $value
}

# Read the figures of a bench with no row from its printed summary
proc crossings::read_printed {directory corner bench run} {
    set path [file join $directory sim.log]
    set prefix "$bench $corner: "
    set found ""
    foreach line [read_lines $path $run] {
        if {[string first $prefix $line] == 0} {
            set found [string range $line [string length $prefix] end]
        }
    }
    if {$found eq ""} {
        error "$path: no line \"$prefix...\""
    }
    if {[regexp { and [0-9]+ more$} $found]} {
        error "$path: the summary of $bench is cut short"
    }

    set figures {}
    foreach item [split $found ,] {
        if {![regexp {^\s*(\w+)=(\S+)$} $item -> name value]} {
            error "$path: cannot read \"[string trim $item]\" in the summary of $bench"
        }
        dict set figures $name [number $value "$path: $name"]
    }
    return $figures
}

# Pair a run's table.md with its values.csv, and check one against the other
proc crossings::read_run {directory corner bench} {
    set run $corner/$bench
    if {![file isdirectory $directory]} {
        error "$directory: no such folder (run $run is missing)"
    }
    set table_path [file join $directory table.md]
    set values_path [file join $directory values.csv]
    set status [lindex [read_lines [file join $directory status] $run] 0]
    if {![string is integer -strict $status]} {
        error "[file join $directory status]: \"$status\" is not an exit status"
    }
    set table [read_table $table_path $corner $run]
    set values [read_values $values_path $corner $run]

    # A bench with no row prints its figures, and must have run cleanly
    if {[llength $table] == 0 && [dict size $values] == 0} {
        if {$status != 0} {
            error "$directory: run $run exited $status, see sim.log"
        }
        return [dict create rows {} printed [read_printed $directory $corner $bench $run]]
    }
    if {[llength $table] != [dict size $values]} {
        error "$table_path: [llength $table] rows, but $values_path holds [dict size $values]"
    }

    # signoff writes both files in the order of its rows
    set rows {}
    set binding_met 1
    foreach entry $table name [dict keys $values] {
        set row [dict get $values $name]
        set context "$table_path: row $name"
        if {[dict get $entry unit] ne [dict get $row unit]} {
            error "$context: unit \"[dict get $entry unit]\" differs from \"[dict get $row unit]\" in values.csv"
        }

        set bounds [dict get $entry bounds]
        set numbers [dict get $row values]
        set worst [lindex $numbers 0]
        foreach value $numbers {
            if {[row_margin $bounds $value] < [row_margin $bounds $worst]} {
                set worst $value
            }
        }
        set expected [list [rounded $worst] [rounded [tcl::mathfunc::min {*}$numbers]] \
            [rounded [tcl::mathfunc::max {*}$numbers]]]
        set given [lmap key {worst least greatest} {rounded [dict get $entry $key]}]
        if {$given ne $expected} {
            error "$context: worst, least and greatest are $given, but values.csv gives $expected"
        }

        set met [expr {[row_margin $bounds $worst] >= 0}]
        set word [dict get $entry word]
        if {[dict size $bounds] > 0 && $word ne [lindex {missed met} $met]} {
            error "$context: called $word, but its worst value $worst is [lindex {outside inside} $met] its limit"
        }
        if {![dict get $entry stretch] && !$met} {
            set binding_met 0
        }
        dict set rows $name [dict merge $row [dict create bounds $bounds stretch [dict get $entry stretch] \
            limit [dict get $entry limit]]]
    }

    # signoff exits non-zero exactly when a run failed or a binding row missed
    if {$binding_met && $status != 0} {
        error "$directory: run $run exited $status though every row is met, see sim.log"
    }
    if {!$binding_met && $status == 0} {
        error "$directory: run $run exited 0 though a row is missed"
    }
    return [dict create rows $rows printed {}]
}

# Figures of one row: one for each bound, or one printed only
proc crossings::row_figures {bench name row} {
    set bounds [dict get $row bounds]
    set printed [expr {[dict get $row stretch] ? " (printed)" : ""}]
    if {[dict size $bounds] == 0} {
        return [list $bench.$name [dict create bench $bench sense "" limit "" \
            limit_text "none" judged 0]]
    }
    set figures {}
    foreach sense {max min} {
        if {![dict exists $bounds $sense]} {
            continue
        }
        set limit [dict get $bounds $sense]
        set key $bench.$name
        if {[dict size $bounds] == 2} {
            append key " ($sense)"
        }
        set word [expr {$sense eq "max" ? "at most" : "at least"}]
        lappend figures $key [dict create bench $bench sense $sense limit $limit \
            limit_text "$word $limit$printed" judged [expr {![dict get $row stretch]}]]
    }
    return $figures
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
proc crossings::tabulate {runs crossings locked benches} {
    if {[llength $crossings] == 0} {
        error "no crossings named"
    }

    # Take the crossings always, the locked corners if run
    set corners $crossings
    foreach name $locked {
        if {$name in $crossings} {
            error "corner $name is named both as a crossing and as locked"
        }
        if {[file isdirectory [file join $runs $name]]} {
            lappend corners $name
        } else {
            progress "corner $name has no runs, left out"
        }
    }

    set figures {}
    set values {}
    set printed {}
    set netlists {}
    set layout {}
    foreach corner $corners {
        foreach bench $benches {
            progress "reading $corner/$bench"
            set run [read_run [file join $runs $corner $bench] $corner $bench]

            # Every corner must give a bench the same rows and limits
            set shape [list [dict keys [dict get $run printed]]]
            dict for {name row} [dict get $run rows] {
                lappend shape $name [dict get $row limit] [dict get $row stretch]
            }
            if {![dict exists $layout $bench]} {
                dict set layout $bench [list $corner $shape]
            } else {
                lassign [dict get $layout $bench] first known
                if {$shape ne $known} {
                    error "run $corner/$bench: rows, limits or figures differ from those of $first/$bench"
                }
            }

            dict for {name row} [dict get $run rows] {
                if {[dict get $row netlist] ni $netlists} {
                    lappend netlists [dict get $row netlist]
                }
                foreach {key figure} [row_figures $bench $name $row] {
                    dict set figures $key $figure
                    set numbers [dict get $row values]
                    set pick [lindex $numbers 0]
                    set sense [dict get $figure sense]
                    if {$sense ne ""} {
                        set pick [lindex [worst $sense [lmap value $numbers {list $corner $value}]] 1]
                    }
                    dict set values $key $corner $pick
                }
            }
            dict for {name value} [dict get $run printed] {
                dict set printed $bench.$name $corner $value
            }
        }
    }

    return [dict create runs $runs corners $corners crossings $crossings benches $benches \
        figures $figures values $values printed $printed netlists $netlists \
        crossing_summary [summarise $figures $values $crossings] \
        summary [summarise $figures $values $corners]]
}

# Worst of each figure over the named corners, judged where a row binds
proc crossings::summarise {figures values names} {
    set summary {}
    dict for {key figure} $figures {
        set pairs [lmap name $names {list $name [dict get $values $key $name]}]
        set sense [dict get $figure sense]
        if {$sense eq ""} {
            continue
        }
        lassign [worst $sense $pairs] where value
        set missed {}
        if {[dict get $figure judged]} {
            foreach pair $pairs {
                if {[margin $sense [dict get $figure limit] [lindex $pair 1]] < 0} {
                    lappend missed [lindex $pair 0]
                }
            }
            set verdict [expr {[llength $missed] > 0 ? "missed at [llength $missed] of [llength $names]" : "met"}]
        } else {
            set verdict "printed only"
        }
        dict set summary $key [dict create limit_text [dict get $figure limit_text] \
            worst $value where $where margin [margin $sense [dict get $figure limit] $value] \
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

# Lay out the figures of each bench at every corner, and the worst cases
proc crossings::report {table} {
    set corners [dict get $table corners]
    set figures [dict get $table figures]
    set values [dict get $table values]
    set printed [dict get $table printed]
    set summary [dict get $table summary]

    set text "Crossings in [dict get $table runs] ([join [dict get $table netlists] {, }] netlists)"

    # Give each bench's figures at every corner, a miss marked with *
    foreach bench [dict get $table benches] {
        set keys [lsearch -all -inline -glob [dict keys $figures] $bench.*]
        set loose [lsearch -all -inline -glob [dict keys $printed] $bench.*]
        set rows {}
        foreach corner $corners {
            set row [list $corner]
            foreach key $keys {
                set cell [show [dict get $values $key $corner]]
                if {[dict exists $summary $key] && $corner in [dict get $summary $key missed]} {
                    append cell *
                }
                lappend row $cell
            }
            foreach key $loose {
                lappend row [show [dict get $printed $key $corner]]
            }
            lappend rows $row
        }
        append text \n\n [simple_table [list Corner {*}$keys {*}$loose] $rows]
    }

    # Sum up the worst of each figure
    append text "\n\nWorst over the crossings\n\n" \
        [summary_table [dict get $table crossing_summary]]
    if {[llength $corners] > [llength [dict get $table crossings]]} {
        append text "\n\nWorst over every corner run\n\n" [summary_table $summary]
    }

    # Give the range of each figure that no limit binds
    set rows {}
    dict for {key figure} $figures {
        if {[dict get $figure sense] eq ""} {
            lappend rows [spread $key [dict get $values $key] $corners]
        }
    }
    dict for {key by_corner} $printed {
        lappend rows [spread $key $by_corner $corners]
    }
    if {[llength $rows] > 0} {
        append text "\n\nPrinted without a limit, over every corner run\n\n" \
            [simple_table {Figure Least Corner Greatest Corner} $rows]
    }
    return $text
}

# Least and greatest of one figure with their corners
proc crossings::spread {key by_corner corners} {
    set pairs [lmap corner $corners {list $corner [dict get $by_corner $corner]}]
    lassign [worst min $pairs] low_corner low
    lassign [worst max $pairs] high_corner high
    list $key [show $low] $low_corner [show $high] $high_corner
}

# Give one line for each figure
proc crossings::summary_table {summary} {
    set rows {}
    dict for {key item} $summary {
        lappend rows [list $key [dict get $item limit_text] [show [dict get $item worst]] \
            [dict get $item where] [show [dict get $item margin]] [dict get $item verdict]]
    }
    simple_table {Figure Limit Worst Corner Margin Verdict} $rows
}

# Tabulate, or stop on the first unreadable run
proc crossings::main {arguments} {
    set usage "usage: tclsh tcl/crossings.tcl --crossings \"CORNER ...\" \[--locked \"CORNER ...\"\] RUNS BENCH ..."
    set crossings {}
    set locked {}
    while {[string match --* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            --crossings {set crossings $value}
            --locked {set locked $value}
            default {
                puts stderr $usage
                return 2
            }
        }
    }
    if {[llength $arguments] < 2 || [llength $crossings] == 0} {
        puts stderr $usage
        return 2
    }
    set benches [lrange $arguments 1 end]
    if {[catch {tabulate [lindex $arguments 0] $crossings $locked $benches} table]} {
        puts stderr "crossings: $table"
        return 1
    }
    puts [report $table]

    set missed {}
    set printed 0
    dict for {key item} [dict get $table summary] {
        if {[llength [dict get $item missed]] > 0} {
            lappend missed "$key at [join [dict get $item missed] {, }]"
        }
        if {[dict get $item verdict] eq "printed only"} {
            incr printed
        }
    }
    set count [dict size [dict get $table summary]]
    set loose [expr {[dict size [dict get $table figures]] - $count + [dict size [dict get $table printed]]}]
    progress "[expr {$count - [llength $missed] - $printed}] figures met, [llength $missed] missed,\
        $printed printed only, $loose without a limit"
    foreach line $missed {
        progress "missed: $line"
    }
    return 0
}

if {[info script] eq $::argv0} {
    exit [crossings::main $::argv]
}
