# flow: fanout count crashes a fresh timing session

## Cause
flow/run.tcl times 6_final.odb in an openroad session of its own for each
corner. Called before any other check report, `sta::max_fanout_violation_count`
stopped openroad with signal 11 in `sta::CheckFanouts::check`, after the
slack lines and the slew and capacitance counts had printed. The flow's own
final report calls it after `report_check_types`, and does not crash.

## Fix
The session runs `report_check_types -max_slew -max_capacitance -max_fanout
-violators` first, which also lists the violators in the corner's log, and
reads the three counts after it. Both corners then print all five lines,
and a log that lacks one fails the bench.

## Runs
`openroad -no_init -exit` on the routed seq with the fast Liberty, the
count alone (crash) and after `report_check_types` (0 violations);
then `tclsh flow/run.tcl build/flow`.
