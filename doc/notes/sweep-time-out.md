# sweep bench: time-out with the routed sequencer

## Figure
In the clean-clone CI run of the revision that first simulated the routed
sequencer netlist, the sweep bench (165 us of whole-circuit transient at
tt_3v3_27C) had not finished after the default 30 minutes, so
function_tt gave no value and the run failed. The top bench took 986 s at
its slowest corner in the same run, against 596 s in the run before.

## Cause
The routed netlist has 80 cells against 58 synthesised, with each net's
extracted capacitance, and the whole transient slowed by about 65 %. The
sweep also started only after the offset and drift runs, 11 minutes into
the sign-off run, with all eight cores busy.

## Fix
The sweep and top benches are listed first in `signoff/amiph.toml`, so
that they start at once, and get 60 and 45 minutes.

## Runs
`.ci/run` on a clean clone; times from the run folders' deck and log
files.
