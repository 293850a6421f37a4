# ============================================================================
# log_table.tcl    printed vector tables of ngspice run logs
# ============================================================================
namespace eval log_table {}

# The last table whose header is "Index" and exactly the given columns, as
# a list of rows (each a list of doubles). Fails on a missing table, a row
# out of order or unread, or fewer rows than expected.
proc log_table::read {path columns {rows_expected 1}} {
    if {![file readable $path]} { error "$path: no run log" }
    set channel [open $path r]
    set lines [split [::read $channel] "\n"]
    close $channel

    set pattern "^Index\\s+[join $columns {\s+}]\\s*\$"
    set start -1
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {[regexp $pattern [lindex $lines $i]]} { set start $i }
    }
    if {$start < 0} { error "$path: no table of [join $columns {, }]" }

    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    set row_pattern "^(\\d+)"
    foreach column $columns { append row_pattern "\\s+($number)" }
    append row_pattern "\\s*\$"

    set rows {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[regexp {^-+\s*$} $line] || [string trim $line] eq ""} { continue }
        set fields [regexp -inline $row_pattern $line]
        if {![llength $fields]} {
            if {[regexp {^\d+\s} $line]} { error "$path: unread row: $line" }
            break
        }
        set index [lindex $fields 1]
        if {$index != [llength $rows]} { error "$path: row $index out of order" }
        lappend rows [lmap value [lrange $fields 2 end] { expr {double($value)} }]
    }
    if {[llength $rows] < $rows_expected} {
        error "$path: [llength $rows] rows read, $rows_expected expected"
    }
    return $rows
}
