# ============================================================================
# devices.tcl    known-answer tests of the device range check
# ============================================================================
# Run from the project root.
set root [pwd]
source [file join $root scripts device_range.tcl]
source [file join $root tests report.tcl]
set devices_mark [report_begin]

proc case_file {name} { file join $::root tests cases device_range_$name.sp }

# expected device count and findings that must appear
proc range_case {name devices patterns} {
    if {[catch {device_range_check [case_file $name]} result]} {
        report "device range $name" 0 "error: $result"
        return
    }
    lassign $result count problems
    set ok [expr {$count == $devices && [llength $problems] == [llength $patterns]}]
    foreach pattern $patterns {
        if {![string match $pattern [join $problems \n]]} { set ok 0 }
    }
    report "device range $name" $ok "$count devices, findings: [join $problems {; }]"
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
range_case inside  5 {}
range_case long    2 {{*XM2 sg13_hv_nmos L 10.5 um outside 0.45 to 10 um*}}
range_case finger  1 {{*XM1 sg13_hv_pmos W per finger 10.5 um outside 0.3 to 10 um*}}
range_case short   1 {{*XM1 sg13_hv_nmos L 0.4 um outside 0.45 to 10 um*}}
range_case garbled 1 {{*XM1 not understood (not a number: 1x0u)*}}
range_case empty   0 {{*holds no MOS device*}}

# a missing netlist must fail, not pass empty
set missing [catch {device_range_check [case_file absent]}]
report "device range missing file" $missing "a missing netlist was read"

report_end "device range tests" $devices_mark
