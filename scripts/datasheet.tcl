# ============================================================================
# datasheet.tcl    datasheet figures from the sign-off runs
# ============================================================================
# Usage: tclsh scripts/datasheet.tcl TEMPLATE OUTPUT CONFIG=FOLDER ...
#   e.g. doc/datasheet.rst.in doc/datasheet.rst amiph=build/signoff/amiph
source [file join [file dirname [info script]] figures.tcl]

namespace eval datasheet {
    variable roots [dict create]
    variable typical tt_3v3_27C
}

# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------
# "STAT CONFIG/BENCH.FIGURE [SELECT]", where STAT is min, max, mean, sigma,
# lo3, hi3, count, or typ (the mean at the typical corner).
proc datasheet::evaluate {expression} {
    variable roots
    variable typical
    set words [regexp -all -inline {\S+} $expression]
    if {[lindex $words 0] eq "report"} {
        return [datasheet::report_figure {*}[lrange $words 1 end]]
    }
    if {[llength $words] < 2 || [llength $words] > 3} { error "bad expression: $expression" }
    lassign $words stat path select
    if {![regexp {^(\w+)/(\w+)\.(\w+)$} $path -> config bench figure]} {
        error "bad figure path: $path"
    }
    if {![dict exists $roots $config]} { error "no run folder given for $config" }
    if {$stat eq "typ"} {
        if {$select eq ""} { set select $typical }
        set stat mean
    }
    if {$select eq ""} { set select corners }
    set values [figures::values [dict get $roots $config] $bench $figure $select]
    return [figures::stat $stat $values]
}

# "report CONFIG NAME": a figure of the run's report.json, such as
# core.area_um2
proc datasheet::report_figure {config name} {
    variable roots
    package require json
    if {![dict exists $roots $config]} { error "no run folder given for $config" }
    set path [file join [dict get $roots $config] report.json]
    if {![file readable $path]} { error "$path: no report" }
    set channel [open $path r]
    set report [json::json2dict [read $channel]]
    close $channel
    if {![dict exists $report figures $name]} { error "$path: no figure $name" }
    return [dict get $report figures $name]
}

proc datasheet::bench_of {expression} {
    if {[regexp {(\w+)/(\w+)\.\w+} $expression -> config bench]} { return "$config $bench" }
    return ""
}

# a figure inside a calc formula: [figure {max amiph/top.settle_us}]
proc figure {expression} {
    return [datasheet::evaluate $expression]
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
# Each row: Label | Condition | MIN | TYP | MAX | Unit | Format | Source,
# where MIN, TYP and MAX are expressions or "-".
proc datasheet::table {caption rows} {
    set out [list ".. list-table:: $caption" "   :header-rows: 1" ""]
    set header {Parameter Condition Min Typ Max Unit Source Run}
    lappend out "   * - [lindex $header 0]"
    foreach cell [lrange $header 1 end] { lappend out "     - $cell" }

    foreach row $rows {
        set cells [lmap cell [split $row |] { string trim $cell }]
        if {[llength $cells] != 8} { error "table row needs 8 cells: $row" }
        lassign $cells label condition low typical high unit format source
        set runs {}
        set shown {}
        foreach expression [list $low $typical $high] {
            if {$expression eq "-"} {
                lappend shown ""
                continue
            }
            lappend shown [format $format [datasheet::evaluate $expression]]
            set run [datasheet::bench_of $expression]
            if {[lsearch -exact $runs $run] < 0} { lappend runs $run }
        }
        lappend out "   * - $label"
        foreach cell [list $condition {*}$shown $unit $source [join $runs {, }]] {
            lappend out [string trimright "     - $cell"]
        }
    }
    return [join $out "\n"]
}

# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------
# Inline "@@EXPRESSION FORMAT@@" or "@@calc FORMULA FORMAT@@", and blocks from
# "@@table CAPTION" to "@@end".
proc datasheet::fill {text} {
    set out {}
    set rows {}
    set caption ""
    set inside 0
    foreach line [split $text "\n"] {
        if {$inside} {
            if {[string trim $line] eq "@@end"} {
                lappend out [datasheet::table $caption $rows]
                set inside 0
            } elseif {[string trim $line] ne ""} {
                lappend rows $line
            }
            continue
        }
        if {[regexp {^@@table (.+)$} $line -> caption]} {
            set inside 1
            set rows {}
            continue
        }
        while {[regexp -indices {@@([^@]+)@@} $line whole inner]} {
            set body [string range $line {*}$inner]
            if {![regexp {^(.*\S)\s+(%\S+)$} $body -> expression format]} {
                error "inline figure needs a format: $body"
            }
            if {[regexp {^calc (.+)$} $expression -> formula]} {
                set value [format $format [expr $formula]]
            } else {
                set value [format $format [datasheet::evaluate $expression]]
            }
            set line [string replace $line {*}$whole $value]
        }
        lappend out $line
    }
    if {$inside} { error "table \"$caption\" has no @@end" }
    return [join $out "\n"]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh scripts/datasheet.tcl TEMPLATE OUTPUT CONFIG=FOLDER ..."
        exit 2
    }
    lassign $argv template output
    foreach pair [lrange $argv 2 end] {
        if {![regexp {^(\w+)=(.+)$} $pair -> config folder]} { error "bad run folder: $pair" }
        if {![file isdirectory $folder]} { error "no run folder $folder" }
        dict set datasheet::roots $config $folder
    }
    set channel [open $template r]
    set text [read $channel]
    close $channel

    set filled [datasheet::fill $text]
    set banner ".. Generated by scripts/datasheet.tcl from [file tail $template] and the\n.. sign-off runs; edit the template, not this file.\n"
    set channel [open $output w]
    puts -nonewline $channel "$banner\n$filled"
    close $channel
}
