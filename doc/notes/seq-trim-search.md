# seq: start-up trim search

## Design
The search register U (offset-binary, T = U - 32) starts at 0 through BIAS
and SETTLE. SEARCH (state code 111) follows SETTLE when CAL was high at the
release, and READY (010) follows SEARCH. Each of six steps sets its trial
bit and decides at its 20th edge on the SIGN synchroniser's output, and a
seventh step applies the code above a kept bit 0, or the code itself after
a dropped one, and requires SIGN to read the other way. SIGN must also read
alike at the last two edges of every step, so a SIGN that toggles faster
than a step fails the search instead of giving a word that depends on the
clock phase. A failed search applies TRIM_IN for one more step before
READY, because the jump from the last trial to TRIM_IN can be 63 steps
(about 16 mV) and READY must come with the output in its 1 mV band.

## Figures
READY rises 175 edges after the release on a good search, 195 after a
failed one, and 35 without CAL, as before. The logic bench finds every
word it is given from -32 to +30 exactly. +31 cannot be found, since no
code lies above it for the check, and it fails like an offset beyond the
range. On a good search the applied word moves by one step at READY, so
IOUT is 0.25 mV (input-referred) from its final value then.

| Netlist | Cells | Transistors |
|---|---|---|
| build/seq/seq.spice before | 58 | 642 |
| build/seq/seq.spice with the search | 281 | 2906 |
| build/flow/seq.spice before | 80 | 736 |
| build/flow/seq.spice with the search | 367 | 3356 |

The 46 flip-flops (32 transistors each) are half of the synthesised
count: 24 of them hold the trim words (TRIM_IN held, U, trim, TRIM_OUT).

## Runs
`tclsh benches/logic.tcl` and `signoff sim signoff/amiph.toml logic --out
build/signoff/seq_logic` (failures = 0, model and RTL); `tclsh tests/seq.tcl`
(the netlist and the RTL each find word 11 from a stand-in and fail with
SIGN stuck low); the logic bench on a copy patched with
tests/faults/seq_sign_polarity.patch (failures = 65, caught);
`tclsh flow/run.tcl build/flow` with flow/config.mk unchanged.
