# flow: the stock flow stopped under a parallel make

## Figure
In the first clean-clone run with `make test` starting the tests, the
rule checks and both sign-off runs side by side (`make -j4`), the flow
bench stopped at its floorplan: "No rule to make target
2_1_floorplan.sdc, needed by 2_floorplan.sdc". The same bench passed
when `make test` ran its steps one after the other.

## Cause
`make -j4` hands its jobserver down through MAKEFLAGS, which reached the
stock flow's make through signoff and `flow/run.tcl`. The flow's stages
then ran in parallel and out of their order. With `MAKEFLAGS=-j4` set by
hand, `tclsh flow/run.tcl` fails the same way.

## Fix
`flow/run.tcl` removes MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES
from its environment before it starts the flow. With `MAKEFLAGS=-j4
MAKELEVEL=1` the flow then runs through in 47 s and gives the same
slacks (4.8347 ns setup, 0.1532 ns hold, no violation).
