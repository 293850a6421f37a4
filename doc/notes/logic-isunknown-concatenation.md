# logic bench: $isunknown of a concatenation reads true

## Cause
The first logic bench looked for unknown outputs with `$isunknown` of the
concatenation of READY, both enables and the three outputs of seq. Icarus
13 returns 1 for `$isunknown` of a concatenation even when every bit is 0
or 1, so every change of an output after the first reset counted as a failure: 168
in a run in which every output was 0 or 1 at each change. A three-bit
check alone, with bits 0, 1 and 0, gives 1 for the concatenation and 0 for
the same bits held in a vector or read one at a time.

## Fix
The bench reduces the six bits by XOR and compares the result with
`1'bx`, which holds for any X or Z bit. The run then counts no failure, and
a copy of the model that drives READY to X where it would be high counts
19 unknown outputs.

## Run
`iverilog -g2012` and `vvp -n` of `benches/logic_tb.sv` with the model and
seq, before and after, and with the copy of the model; a three-bit module
in Icarus 13 for the check alone.
