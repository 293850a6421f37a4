# sweep bench: negative buffer currents read as differences

## Cause
The sweep bench built its vector of buffer currents with
`compose i_buf values $&i1 $&i2 ...`. ngspice reads the substituted text
"-3.7e-06 -1.8e-07" as one difference, so the vector held four values
instead of five and the slope came out at 2.36 uA/pH for a stand-in of
exactly 1.25 uA/pH (case `sweep_line` of `tests/run.tcl`).

## Fix
Each value is bracketed before compose, and the table is built in a plot of
its own so that it prints without the time axis. The case now reads 1.25.

## Run
`tclsh tests/run.tcl`, case `sweep_line`, before and after.
