# model: trim deck on the readout fixture

## Cause
benches/model_trim.sp first included benches/readout.sp after the run's
cells. The fixture's own includes define `core` and `channel` again, and
ngspice takes the first definition on a parse, so the power-up ran. When
benches/equilibrium.ngs parsed the deck a second time to seed it, ngspice
stopped with a segmentation fault before printing a line (model bench at
tt_3v3_27C, on a copy whose fixture had the word's ports added).

## Fix
benches/model.tcl writes the fixture into the run's folder with its
includes in place and without every subcircuit that the run's cells
(`$SIGNOFF_NETLIST` and what it includes) define, and the deck includes
that file as `$READOUT`. The same deck then ran through both parses in
57 s of CPU. tests/model.tcl checks the filter on tests/cases/model_fixture*.

## Runs
`signoff sim signoff/amiph.toml model --corner tt_3v3_27C` on the copy
(segmentation fault in the trim deck); the trim deck alone with the
filtered fixture (ran, step 0 with ports that reach nothing).
