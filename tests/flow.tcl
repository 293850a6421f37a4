# ============================================================================
# flow.tcl    readers of the sequencer flow's timing and DRC reports
# ============================================================================
# Known-answer report snippets (tests/cases/flow_*) through the readers of
# flow/run.tcl; the flow itself does not run here. Run from the project
# root, alone or sourced from tests/run.tcl, whose report and counters it
# then shares.
source [file join [file dirname [info script]] .. flow run.tcl]

source [file join [file dirname [info script]] report.tcl]
set flow_mark [report_begin]
set flow_cases [file join [file dirname [info script]] cases]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc flow_texts {names} {
    global flow_cases
    set texts {}
    foreach name $names {
        lappend texts [flow_report::text [file join $flow_cases flow_$name]]
    }
    return $texts
}

# figures of corner logs and a DRC report against {setup hold violations}
proc flow_expect {name corners drc expected} {
    if {[catch {flow_report::figures [flow_texts $corners] [lindex [flow_texts [list $drc]] 0]} got]} {
        report "flow $name" 0 $got
        return
    }
    set ok 1
    foreach value $got answer $expected {
        if {![string is double -strict $value] || abs($value - $answer) > 1e-9} { set ok 0 }
    }
    report "flow $name" $ok "read $got, expected $expected"
}

proc flow_expect_error {name script} {
    set failed [catch {uplevel #0 $script} message]
    report "flow $name fails" $failed "no error, read $message"
}

# ----------------------------------------------------------------------------
# Worst of two corners, in both orders
# ----------------------------------------------------------------------------
# slow has the worse setup, fast the worse hold; violations add the DRC
# entries (3) and each corner's slew (1) and fanout (2) violators.
flow_expect "slow then fast" {slow.log fast.log} drc.rpt {4.8347 0.1532 6}
flow_expect "fast then slow" {fast.log slow.log} drc.rpt {4.8347 0.1532 6}
flow_expect "negative setup slack" {slow.log negative.log} drc.rpt {-0.25 0.08 4}
flow_expect "negative slack first" {negative.log slow.log} drc.rpt {-0.25 0.08 4}

# ----------------------------------------------------------------------------
# DRC count
# ----------------------------------------------------------------------------
set flow_count [flow_report::drc_count [lindex [flow_texts drc.rpt] 0]]
report "flow DRC count" [expr {$flow_count == 3}] "read $flow_count, expected 3"
set flow_count [flow_report::drc_count ""]
report "flow empty DRC report is clean" [expr {$flow_count == 0}] "read $flow_count, expected 0"

# ----------------------------------------------------------------------------
# Missing and garbled reports
# ----------------------------------------------------------------------------
flow_expect_error "missing report" {flow_texts none.log}
flow_expect_error "missing line" {flow_report::corner [lindex [flow_texts short.log] 0]}
flow_expect_error "garbled slack" {flow_report::corner [lindex [flow_texts garbled.log] 0]}
flow_expect_error "garbled DRC line" {flow_report::drc_count [lindex [flow_texts drc_garbled.rpt] 0]}
flow_expect_error "no corner" {flow_report::figures {} ""}

# ----------------------------------------------------------------------------
# Netlist ports
# ----------------------------------------------------------------------------
# A bus becomes one port a bit, LSB first, named as its nets; a split
# netlist's ports keep their order with the trailing mark dropped.
source [file join [file dirname [info script]] .. scripts spice_netlist.tcl]
set flow_ports [spice_netlist::module_ports [flow_report::text [file join $flow_cases flow_ports_bus.v]] seq]
report "flow bus ports" [expr {$flow_ports eq {clk trim_in_0 trim_in_1 trim_in_2 trim_in_3 trim_in_4 trim_in_5 ready trim_out_0 trim_out_1}}] \
    "read $flow_ports"
set flow_ports [spice_netlist::module_ports "module seq(clk, trim_in_0_, trim_in_1_); input clk; input trim_in_0_; input trim_in_1_; endmodule" seq]
report "flow split ports" [expr {$flow_ports eq {clk trim_in_0 trim_in_1}}] "read $flow_ports"
flow_expect_error "bus with its LSB at the left" {
    spice_netlist::module_ports [flow_report::text [file join $flow_cases flow_ports_reversed.v]] seq
}
flow_expect_error "ports of a missing module" {
    spice_netlist::module_ports [flow_report::text [file join $flow_cases flow_ports_bus.v]] other
}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------
report_end flow $flow_mark
