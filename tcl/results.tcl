# Results table at one corner

# Usage: tclsh tcl/results.tcl CONFIG_NAME BENCH ...
# Each bench's rows come from the table.md that `signoff sim` left for it.
proc bench_rows {config bench} {
    set path [file join build signoff $config.sim.$bench spec table.md]
    if {![file isfile $path]} {
        error "no table for bench $bench: $path is missing (run signoff sim first)"
    }
    set chan [open $path r]
    set lines [split [string trim [read $chan]] \n]
    close $chan

    if {[llength $lines] < 2 || ![string match "| Row |*" [lindex $lines 0]]} {
        error "$path: not a signoff table"
    }
    set rows {}
    foreach line [lrange $lines 2 end] {
        if {![string match "|*|" $line]} {
            error "$path: unreadable line: $line"
        }
        # keep only the rows that this bench measured
        if {[string match "*not measured*" $line] || [string match "*no \[\[bench\]\]*" $line]} {
            continue
        }
        lappend rows $line
    }
    return [list [lrange $lines 0 1] $rows]
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh tcl/results.tcl CONFIG_NAME BENCH ..."
    exit 2
}
set config [lindex $argv 0]
set header {}
set table {}
if {[catch {
    foreach bench [lrange $argv 1 end] {
        puts stderr "results: reading bench $bench"
        lassign [bench_rows $config $bench] header rows
        lappend table {*}$rows
    }
} message]} {
    puts stderr "results: $message"
    exit 1
}

puts [join $header \n]
puts [join $table \n]
