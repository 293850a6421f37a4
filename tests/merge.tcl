# ============================================================================
# merge.tcl    known-answer tests of scripts/merge_fingers.tcl
# ============================================================================
# Run from the project root. Each case runs the script on a made-up flat
# netlist (tests/cases/merge_*.spice) and reads what it wrote.
set root [pwd]
source [file join $root tests report.tcl]
set merge_mark [report_begin]
set merge_folder [file join $root build tests merge]
file mkdir $merge_folder

proc merge_run {flat schematic} {
    set out [file join $::merge_folder [file rootname [file tail $flat]].spice]
    file delete $out
    set status [catch {exec tclsh [file join $::root scripts merge_fingers.tcl] \
        [file join $::root tests cases $flat] \
        [file join $::root tests cases $schematic] $out 2>@1} message]
    if {$status} { return [list 1 $message {}] }
    set f [open $out]
    set text [read $f]
    close $f
    return [list 0 $message $text]
}

# the SI value of NAME=VALUE on the line
proc merge_param {line name} {
    if {![regexp "\\m$name=(\\S+)" $line -> value]} { return "" }
    return $value
}

# ----------------------------------------------------------------------------
# A known answer: two fingers of w 1u, l 2u, the second one drawn with drain
# and source exchanged, merge into one instance of m 2; the finger of l 3u
# stays alone; the shorted dummy and the 0 F capacitor go; the net that only
# a capacitor reaches gets 1e15 Ohm; the ports follow the schematic.
# ----------------------------------------------------------------------------
lassign [merge_run merge_flat.spice merge_schematic.spice] status message text
report "merge runs" [expr {!$status}] $message
set lines [split $text "\n"]
set mos [lsearch -all -inline -regexp $lines {^XM}]
report "merge instance count" [expr {[llength $mos] == 2}] "[llength $mos] MOS instances"
set pair [lsearch -inline -regexp $mos {l=2u}]
# net A_ first: its side sums ad 1p of X0 and as 5p of X1, a mean of 3p
report "merge pair" [expr {[string match {XM0 A_ IN B_ VSS sg13_hv_nmos *} $pair]
    && [merge_param $pair m] eq "2"}] $pair
report "merge area of A" [expr {abs([merge_param $pair ad] - 3e-12) < 1e-18}] \
    "ad=[merge_param $pair ad], expected 3e-12"
report "merge area of B" [expr {abs([merge_param $pair as] - 2.5e-12) < 1e-18}] \
    "as=[merge_param $pair as], expected 2.5e-12"
report "merge perimeter of A" [expr {abs([merge_param $pair pd] - 6e-6) < 1e-12}] \
    "pd=[merge_param $pair pd], expected 6e-6"
report "merge perimeter of B" [expr {abs([merge_param $pair ps] - 5e-6) < 1e-12}] \
    "ps=[merge_param $pair ps], expected 5e-6"
set single [lsearch -inline -regexp $mos {l=3u}]
report "merge single finger" [expr {[merge_param $single m] eq "1"
    && abs([merge_param $single ad] - 1e-12) < 1e-18}] $single
report "merge shorted dummy" [expr {[lsearch -regexp $lines {VSS VSS VSS VSS}] < 0}] \
    "a dummy with all terminals on VSS is left"
report "merge zero capacitor" [expr {[lsearch -regexp $lines {^C0 }] < 0
    && [lsearch -regexp $lines {^C1 A_ OUT 1.5f$}] >= 0}] "capacitors: [lsearch -all -inline -regexp $lines {^C}]"
report "merge floating net" [expr {[lsearch -regexp $lines {^Rfloat0 FLOAT_ 0 1e15$}] >= 0
    && [llength [lsearch -all -regexp $lines {^Rfloat}]] == 1}] \
    "[lsearch -all -inline -regexp $lines {^Rfloat}]"
report "merge resistor" [expr {[lsearch -regexp $lines {^X4 OUT B_ VSS rppd l=10u w=1u$}] >= 0}] \
    "[lsearch -inline -regexp $lines {rppd}]"
report "merge ports" [expr {[lsearch -regexp $lines {^\.subckt cell IN OUT VSS$}] >= 0}] \
    "[lsearch -inline -regexp $lines {^\.subckt}]"

# ----------------------------------------------------------------------------
# The sign-off run's own format: nets named, its floating net already tied,
# a parameter of its own that the merged instance keeps
# ----------------------------------------------------------------------------
lassign [merge_run merge_named.spice merge_schematic.spice] status message text
set lines [split $text "\n"]
set mos [lsearch -all -inline -regexp $lines {^XM}]
report "merge named pair" [expr {!$status && [llength $mos] == 1
    && [string match {XM0 A IN B VSS sg13_hv_nmos *pre_layout=0 m=2} [lindex $mos 0]]
    && abs([merge_param [lindex $mos 0] ad] - 3e-12) < 1e-18}] "$message [lindex $mos 0]"
report "merge named floating net once" [expr {[llength [lsearch -all -regexp $lines {^Rfloat}]] == 1
    && [lsearch -regexp $lines {^Rfloat0 net_1 0 1e15$}] >= 0}] \
    "[lsearch -all -inline -regexp $lines {^Rfloat}]"

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
lassign [merge_run merge_flat.spice merge_schematic_port.spice] status message
report "merge missing port fails" [expr {$status && [string match {*port EXTRA*} $message]}] $message
lassign [merge_run merge_flat_garbled.spice merge_schematic.spice] status message
report "merge garbled area fails" [expr {$status && [string match {*not a number: 3x*} $message]}] $message
lassign [merge_run merge_absent.spice merge_schematic.spice] status message
report "merge missing netlist fails" $status $message

report_end "merge tests" $merge_mark
