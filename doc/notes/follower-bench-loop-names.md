# follower bench: each loop read through the wrong load node

## Cause
The first bench of the four follower loops picked each probe's load node
with `if $loop eq a2n` and the like. ngspice compares such words as
numbers, so every test held and each loop read its voltage injection at
the last load node set, the oxide drain. The double injection then rested
on the current injection alone. The known-answer case `follower_known` of
`tests/run.tcl` (two-pole stand-ins, 61.27 degrees for A2) printed no
figure for the A2 loops, because the oxide drain did not move with the
nitride probe and the voltage term divided by zero.

## Fix
Each probe's amplifier side carries the loop's name, and the bench reads
the load side as that node's voltage less the 1 V injection, so no word is
compared. The case now reads 61.27 and 41.93 degrees for both channels.

## Run
`tclsh tests/run.tcl`, case `follower_known`; then
`signoff sim signoff/amiph.toml follower` at the four corners: 69.7 to
80.8 degrees (schematic), the same figures as before within 0.01 degree.
