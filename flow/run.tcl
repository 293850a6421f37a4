# ============================================================================
# run.tcl    sequencer through ORFS, timed at slow and fast
# ============================================================================
# Run from the project root as: tclsh flow/run.tcl [FOLDER]
namespace eval flow_report {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# ----------------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------------
proc flow_report::text {path} {
    if {![file exists $path]} { error "$path: missing" }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# The one value of a line "KEY VALUE" in a corner's timing log; a second
# such line, or one whose value is no number, fails.
proc flow_report::value {text key {kind double}} {
    variable number
    set found {}
    foreach line [split $text "\n"] {
        if {![string match "$key *" [string trim $line]]} { continue }
        set pattern [expr {$kind eq "integer" ? {\d+} : $number}]
        if {![regexp "^\\s*$key ($pattern)\\s*\$" $line -> value]} {
            error "unread line: $line"
        }
        lappend found $value
    }
    if {[llength $found] != 1} { error "[llength $found] lines '$key', one expected" }
    return [lindex $found 0]
}

# {setup hold electrical} of one corner's timing log, electrical being its
# count of max slew, capacitance and fanout violations
proc flow_report::corner {text} {
    set electrical 0
    foreach check {slew capacitance fanout} {
        incr electrical [value $text "max $check violations" integer]
    }
    return [list [value $text "worst slack max"] [value $text "worst slack min"] $electrical]
}

# Entries of the detailed router's DRC report; an empty report is a clean
# layout, and a line of no known form fails.
proc flow_report::drc_count {text} {
    set count 0
    foreach line [split $text "\n"] {
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {![regexp {^\s*$|^\s+(srcs:|bbox = )} $line]} {
            error "unread DRC line: $line"
        }
    }
    return $count
}

# {setup_slack_ns hold_slack_ns violations} of the corners' timing logs and
# the DRC report: the worst slacks of all corners, and every violation
proc flow_report::figures {corners drc} {
    set violations [drc_count $drc]
    set setup {}
    set hold {}
    foreach text $corners {
        lassign [corner $text] corner_setup corner_hold electrical
        lappend setup $corner_setup
        lappend hold $corner_hold
        incr violations $electrical
    }
    if {[llength $corners] == 0} { error "no corner" }
    return [list [tcl::mathfunc::min {*}$setup] [tcl::mathfunc::min {*}$hold] $violations]
}

# ----------------------------------------------------------------------------
# Flow and timing
# ----------------------------------------------------------------------------
# Each corner is timed in an openroad session of its own, with its Liberty
# alone, the committed SDC (with its 5 % derates) and the flow's SPEF of
# the final layout; OpenRCX has one set of rules on this platform, so both
# corners share it. The slow session also runs the detailed router's DRC
# on the final layout, fill cells included. violations counts those DRC
# entries plus the max slew, capacitance and fanout violators of each
# corner.
set flow_session {
read_liberty $lib
read_db $results/6_final.odb
read_sdc $root/flow/seq.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violations [sta::max_slew_violation_count]"
puts "max capacitance violations [sta::max_capacitance_violation_count]"
puts "max fanout violations [sta::max_fanout_violation_count]"
if {$drc ne ""} { drt::check_drc -output_file $drc }
}

proc flow_run {root folder} {
    global flow_session
    # the stock flow reads its platform files through FLOW_HOME, so the
    # fallback must reach it too
    if {![info exists ::env(FLOW_HOME)]} { set ::env(FLOW_HOME) /opt/orfs/flow }
    set home    $::env(FLOW_HOME)
    set results [file join $folder results ihp-sg13g2 seq base]
    set libs    [file join $home platforms ihp-sg13g2 lib]

    # A parallel make above (make -j4 test) passes its jobserver down, and
    # the stock flow's stages then run out of order, so it runs on its own.
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
        unset -nocomplain ::env($name)
    }

    # The flow starts afresh, so that no stage of an older run is reused.
    foreach part {logs objects reports results} {
        file delete -force [file join $folder $part]
    }
    file mkdir $folder
    if {[catch {exec make -f [file join $home Makefile] DESIGN_CONFIG=[file join $root flow config.mk] \
                    WORK_HOME=$folder >& [file join $folder flow.log]}]} {
        error "the flow failed, see [file join $folder flow.log]"
    }

    set corners {}
    set drc [file join $folder final_drc.rpt]
    foreach {corner lib} [list slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib \
                               fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib] {
        set script [file join $folder timing_$corner.tcl]
        set log    [file join $folder timing_$corner.log]
        set channel [open $script w]
        puts $channel [list set lib $lib]
        puts $channel [list set root $root]
        puts $channel [list set results $results]
        puts $channel [list set drc [expr {$corner eq "slow" ? $drc : ""}]]
        puts -nonewline $channel $flow_session
        close $channel
        if {[catch {exec openroad -no_init -threads 2 -exit $script >& $log}]} {
            error "openroad timing at $corner failed, see $log"
        }
        lappend corners [flow_report::text $log]
    }
    return [flow_report::figures $corners [flow_report::text $drc]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {$argc} {
        set folder [file normalize [lindex $argv 0]]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder [file normalize $env(SIGNOFF_DIR)]
    } else {
        puts stderr "usage: tclsh flow/run.tcl FOLDER (or SIGNOFF_DIR set)"
        exit 2
    }
    if {[catch {flow_run $root $folder} figures]} {
        puts stderr "flow/run.tcl: $figures"
        exit 1
    }
    lassign $figures setup hold violations
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
    puts "violations = $violations"
}
