# ============================================================================
# report.tcl    pass and fail counters of the project's tests
# ============================================================================
set passed 0
set failed 0
set misses {}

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
