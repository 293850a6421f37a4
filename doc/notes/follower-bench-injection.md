# follower bench: both loops injected at once

## Cause
The first follower bench drove the Tian probes of A2 and A1 in the same AC
runs. A2's probe moves the sensor drain, and through the sensor the sensor
source, which is A1's input, so A1's loop gain carried A2's injection too.
The known-answer case `follower_known` of `tests/run.tcl` (two-pole stand-in
amplifiers, 61.27 and 41.92 degrees) read 68.12 and 46.38 degrees.

## Fix
The bench now runs four AC analyses, voltage and then current injection for
A2 and then for A1, each with only its own probe active. The stand-in for
`vds_source` in that case holds node A, so that A2's loop holds nothing but
its two poles. The case now reads 61.26 and 41.93 degrees.

## Run
`tclsh tests/run.tcl`, case `follower_known`, before and after, and
`signoff sim signoff/amiph.toml follower --corner tt_3v3_27C` for the
figures of the real channel.
