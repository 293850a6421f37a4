# ============================================================================
# figures.tcl    figures of sign-off run logs, with statistics
# ============================================================================
namespace eval figures {}

# ----------------------------------------------------------------------------
# One run log
# ----------------------------------------------------------------------------
# A bench prints each figure as "name = number". Returns a dict from name to
# the list of its values in printed order, and fails on a missing log, a log
# with no figure, or a figure that is not a number (nan, an unread measure).
proc figures::read {path} {
    if {![file readable $path]} { error "$path: no run log" }
    set channel [open $path r]
    set lines [split [::read $channel] "\n"]
    close $channel

    set found [dict create]
    foreach line $lines {
        if {![regexp {^([A-Za-z][A-Za-z0-9_]*) = (\S+)\s*$} $line -> name value]} { continue }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
            error "$path: $name is not a number ($value)"
        }
        dict lappend found $name [expr {double($value)}]
    }
    if {[dict size $found] == 0} { error "$path: no figures" }
    return $found
}

# ----------------------------------------------------------------------------
# Runs of one bench
# ----------------------------------------------------------------------------
# A sign-off folder holds spec/BENCH/WHERE/run.log (command.log for a
# command bench), where WHERE is a corner, a corner with a condition
# (ff_3v6_m20C_temp_85) or a mismatch sample (tt_3v3_27C_sample_7). The
# selector picks corners (no sample), samples, or a glob of WHERE.
proc figures::values {root bench figure {select corners}} {
    set values {}
    set logs [lsort [glob -nocomplain -directory [file join $root spec $bench] */run.log */command.log]]
    foreach log $logs {
        set where [file tail [file dirname $log]]
        set sample [string match *_sample_* $where]
        switch -- $select {
            corners { if {$sample} { continue } }
            samples { if {!$sample} { continue } }
            default { if {![string match $select $where]} { continue } }
        }
        set found [figures::read $log]
        if {![dict exists $found $figure]} { error "$log: no figure $figure" }
        lappend values {*}[dict get $found $figure]
    }
    if {![llength $values]} { error "$root: no $select run of $bench prints $figure" }
    return $values
}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------
proc figures::stat {name values} {
    set count [llength $values]
    if {$count == 0} { error "no values for $name" }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $count}]
    set square 0.0
    foreach value $values { set square [expr {$square + ($value - $mean) ** 2}] }
    set sigma [expr {$count > 1 ? sqrt($square / ($count - 1)) : 0.0}]

    switch -- $name {
        min   { return [tcl::mathfunc::min {*}$values] }
        max   { return [tcl::mathfunc::max {*}$values] }
        mean  { return $mean }
        sigma { return $sigma }
        lo3   { return [expr {$mean - 3.0 * $sigma}] }
        hi3   { return [expr {$mean + 3.0 * $sigma}] }
        count { return $count }
        default { error "unknown statistic $name" }
    }
}
