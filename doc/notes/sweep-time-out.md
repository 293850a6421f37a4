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

## Looser tolerances (tried, not kept)
The sweep holds up CI for about 30 minutes, 49179 time points over
165 us under trap, reltol 1e-5 and trtol 1. Three looser settings of the
same deck at tt_3v3_27C (scratch copies of the CI run folder of the
revision with the routed sequencer, run with ngspice outside signoff) each
stopped 5.03 to 5.08 us in, at the first clock edges after the PD
release, on a time step too small at the nitride sensor's MOSFET of
`benches/isfet.sp`: trap with reltol 1e-4 and trtol 1, with reltol 1e-5
and trtol 7, and with reltol 1e-4 and trtol 7. The whole-circuit decks
keep reltol 1e-5 and trtol 1, and CI its 44 minutes.
