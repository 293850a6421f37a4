# ============================================================================
# report.tcl    pass and fail counters of the project's tests
# ============================================================================
# Sourced by every test file, whether it runs alone or is sourced from
# tests/run.tcl: the counters are set only once, so that the files that
# run.tcl sources add to one count.
if {![info exists report_depth]} {
    set passed 0
    set failed 0
    set misses {}
    set report_depth 0
}

proc report {name ok detail} {
    global passed failed misses
    if {$ok} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        lappend misses $name
        puts "FAIL $name: $detail"
    }
}

# A case that fails stays in and is listed as a miss; it does not stop CI.
proc report_summary {} {
    global passed failed misses
    if {[llength $misses]} {
        puts "listed misses: [join $misses {, }]"
    }
    puts "$passed passed, $failed failed"
}

# A value that is a number within tolerance of the one expected.
proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

# A test file opens its cases with report_begin and closes them with
# report_end, which prints the file's own count; the outermost file also
# prints the summary.
proc report_begin {} {
    global passed failed report_depth
    incr report_depth
    return [list $passed $failed]
}

proc report_end {label mark} {
    global passed failed report_depth
    lassign $mark passed_before failed_before
    puts "$label: [expr {$passed - $passed_before}] passed, [expr {$failed - $failed_before}] failed"
    incr report_depth -1
    if {$report_depth == 0} {
        report_summary
    }
}
