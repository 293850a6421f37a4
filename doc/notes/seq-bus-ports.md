# seq: bus ports in the SPICE netlists

## Cause
With the trim buses, the routed netlist came out with one port for each
bus (`trim_in trim trim_out`). scripts/routed_seq.tcl takes the port order
from the flow's 1_2_yosys.v, whose header names a bus once, while the
instances connect its bits as `trim_in[0]` and so on. The Yosys netlist of
scripts/synth_seq.tcl was right, since `splitnets -ports` splits its
ports, but tests/seq.tcl could then not connect the bench's buses by name
to build/seq/seq.v and did not compile.

## Fix
spice_netlist::module_ports expands a port declared `[HIGH:LOW]` into one
port a bit, NAME_LOW first, named as the nets are (`trim_in_0`). Both
netlists now end their port list with trim_in_0 .. trim_in_5, trim_0 ..
trim_5 and trim_out_0 .. trim_out_5 in the order of rtl/seq.sv. The
bench of tests/seq.tcl connects the split netlist bit by bit.

## Runs
`tclsh scripts/routed_seq.tcl build/flow`, `make build/seq/seq.spice` and
`tclsh tests/seq.tcl` (33 passed).
