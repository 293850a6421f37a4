# ============================================================================
# sweep_table.tcl    IOUT against pH from the sweep bench's log
# ============================================================================
namespace eval sweep_table {}

# Returns a flat list {ph iout_ua ph iout_ua ...} of the five buffers, and
# fails on anything else: a missing table, a short one or an unread row.
proc sweep_table::read {path} {
    set channel [open $path r]
    set lines [split [::read $channel] "\n"]
    close $channel

    set start -1
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {[regexp {^Index\s+ph_buf\s+i_ua\s*$} [lindex $lines $i]]} {
            set start $i
        }
    }
    if {$start < 0} { error "$path: no ph_buf/i_ua table" }

    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    set points {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[regexp {^-+\s*$} $line] || [string trim $line] eq ""} { continue }
        if {![regexp "^(\\d+)\\s+($number)\\s+($number)\\s*\$" $line -> index ph current]} {
            break
        }
        if {$index != [llength $points] / 2} { error "$path: row $index out of order" }
        lappend points [expr {double($ph)}] [expr {double($current)}]
    }
    if {[llength $points] != 10} {
        error "$path: [expr {[llength $points] / 2}] buffers read, 5 expected"
    }
    return $points
}
