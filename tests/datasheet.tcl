# ============================================================================
# datasheet.tcl    tests of the datasheet's figure readers
# ============================================================================
# Known answers from a stand-in sign-off folder (tests/cases/datasheet_runs).
# Run from the project root, alone or sourced from tests/run.tcl.
source [file join [pwd] scripts datasheet.tcl]
source [file join [pwd] scripts log_table.tcl]

source [file join [pwd] tests report.tcl]
set sheet_mark [report_begin]

set sheet_runs   tests/cases/datasheet_runs
set sheet_folder [file join build tests datasheet]
file mkdir $sheet_folder

proc sheet_near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# fails when the script fails
proc sheet_fails {script} {
    return [catch {uplevel 1 $script}]
}

# ----------------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------------
set found [figures::read $sheet_runs/spec/gain/tt_3v3_27C/run.log]
report "figures read in printed order" [expr {[dict get $found gain] eq {1.5 0.5}
    && [dict get $found settle_us] eq {12.0} && ![dict exists $found t_x]}] $found

report "figures nan fails"     [sheet_fails { figures::read $sheet_runs/spec/nan/tt_3v3_27C/run.log }] "no error"
report "figures empty fails"   [sheet_fails { figures::read $sheet_runs/spec/empty/tt_3v3_27C/run.log }] "no error"
report "figures missing fails" [sheet_fails { figures::read $sheet_runs/spec/none/tt_3v3_27C/run.log }] "no error"

set corners [figures::values $sheet_runs gain gain]
set samples [figures::values $sheet_runs gain gain samples]
report "figures corners without samples" [expr {[lsort -real $corners] eq {0.5 1.5 2.0}}] $corners
report "figures samples alone" [expr {[lsort -real $samples] eq {1.0 3.0}}] $samples
set command [figures::values $sheet_runs command agreement_pct]
report "figures of a command bench" [expr {$command eq {-0.25}}] $command
report "figures missing figure fails" [sheet_fails { figures::values $sheet_runs gain offset_mv }] "no error"
report "figures missing bench fails"  [sheet_fails { figures::values $sheet_runs top gain }] "no error"

# ----------------------------------------------------------------------------
# Statistics, unequal values in both orders
# ----------------------------------------------------------------------------
foreach order {{1.0 -3.0 2.0} {2.0 -3.0 1.0}} {
    report "stat min of $order" [expr {[figures::stat min $order] == -3.0}] [figures::stat min $order]
    report "stat max of $order" [expr {[figures::stat max $order] == 2.0}] [figures::stat max $order]
}
report "stat mean"  [sheet_near [figures::stat mean {1.0 3.0}] 2.0 1e-12] [figures::stat mean {1.0 3.0}]
report "stat sigma" [sheet_near [figures::stat sigma {1.0 3.0}] [expr {sqrt(2.0)}] 1e-12] [figures::stat sigma {1.0 3.0}]
report "stat lo3"   [sheet_near [figures::stat lo3 {1.0 3.0}] [expr {2.0 - 3.0 * sqrt(2.0)}] 1e-12] [figures::stat lo3 {1.0 3.0}]
report "stat hi3"   [sheet_near [figures::stat hi3 {1.0 3.0}] [expr {2.0 + 3.0 * sqrt(2.0)}] 1e-12] [figures::stat hi3 {1.0 3.0}]
report "stat of nothing fails" [sheet_fails { figures::stat min {} }] "no error"

# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------
dict set datasheet::roots runs $sheet_runs
set channel [open tests/cases/datasheet_template.rst.in r]
set filled [datasheet::fill [read $channel]]
close $channel

report "datasheet inline min, max, typ" [string match "*Gain from 0.50 to 2.00, typical 1.00.*" $filled] $filled
report "datasheet calc and report" [string match "*Ratio 1.6875, area 1234.5.*" $filled] $filled
report "datasheet table row" [string match "*   \* - Gain\n     - all\n     - 0.50\n     - 1.00\n     - 2.00\n     -\n     - layout\n     - runs gain*" $filled] $filled
report "datasheet sample statistics" [string match "*     - -2.243\n     -\n     - 6.243*" $filled] $filled

report "datasheet unknown run folder fails" [sheet_fails { datasheet::evaluate "max other/gain.gain" }] "no error"
report "datasheet garbled expression fails" [sheet_fails { datasheet::evaluate "max gain" }] "no error"
report "datasheet unknown statistic fails"  [sheet_fails { datasheet::evaluate "median runs/gain.gain" }] "no error"
report "datasheet nan figure fails"         [sheet_fails { datasheet::evaluate "max runs/nan.gain" }] "no error"
report "datasheet table without end fails"  [sheet_fails { datasheet::fill "@@table x\nA | b | - | - | - | | %.1f | layout" }] "no error"
report "datasheet short table row fails"    [sheet_fails { datasheet::fill "@@table x\nA | b | -\n@@end" }] "no error"
report "datasheet inline without format fails" [sheet_fails { datasheet::fill "x @@max runs/gain.gain@@" }] "no error"

# ----------------------------------------------------------------------------
# Printed tables
# ----------------------------------------------------------------------------
set rows [log_table::read $sheet_runs/spec/table/tt_3v3_27C/run.log {wake_t_us wake_iout_ua} 3]
report "log table rows with sign" [expr {[llength $rows] == 3 && [lindex $rows 1] eq {0.2 -2.5}}] $rows
report "log table short fails" [sheet_fails {
    log_table::read $sheet_runs/spec/table/tt_3v3_27C/run.log {wake_t_us wake_iout_ua} 4 }] "no error"
report "log table other columns fail" [sheet_fails {
    log_table::read $sheet_runs/spec/table/tt_3v3_27C/run.log {wake_t_us wake_ready_v} 1 }] "no error"
set garbled [file join $sheet_folder garbled.log]
set channel [open $garbled w]
puts $channel "Index   wake_t_us       wake_iout_ua\n-----\n0\t0.0\t1.0\n2\t0.4\t0.3"
close $channel
report "log table row out of order fails" [sheet_fails { log_table::read $garbled {wake_t_us wake_iout_ua} 1 }] "no error"

report_end datasheet $sheet_mark
