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

The first version kept U, the applied word and TRIM_OUT in registers of
their own (46 flip-flops). The search now runs on the applied word itself,
with one flag for the code above a kept bit 0, and TRIM_OUT is selected
from the applied word or the held TRIM_IN (36 flip-flops).

| Netlist | Cells | Transistors |
|---|---|---|
| build/seq/seq.spice before | 58 | 642 |
| build/seq/seq.spice, first version | 281 | 2906 |
| build/seq/seq.spice, search on the applied word | 251 | 2450 |
| build/flow/seq.spice before | 80 | 736 |
| build/flow/seq.spice, first version | 367 | 3356 |
| build/flow/seq.spice, search on the applied word | 340 | 2930 |

The routed sequencer has 46 % utilization of the unchanged core, with
4.2543 ns of setup and 0.1169 ns of hold slack and no violation
(`signoff sim signoff/amiph.toml flow --out build/signoff/seq_flow -j 2`),
against 4.8347 ns and 0.1532 ns before.

## Transient cost
The routed netlist's transient cost grew faster than its size. The deck of
model_seq.sp, run for 1 us on the first version's routed netlist, took
65.5 s of analysis against 6.0 s before (614 time points against 461, 32
against 3.9 ms an iteration); KLU in place of SPARSE gave 54.9 s. The
seq deck of the model bench took 604 s of CPU at tt_3v3_27C on the first
version and 418 s on the second. The whole-circuit benches, which
simulate the same netlist, will slow too.

## Model
The model bench at tt_3v3_27C, run on a copy whose readout fixture had
the word's ports added but not connected (so trim_step_mv read 0 and the
model's search failed, as it must with no step), gave an agreement of
0.030 % with the final netlist, inside the 2 % row.

## Runs
`tclsh benches/logic.tcl` and `signoff sim signoff/amiph.toml logic --out
build/signoff/seq_logic` (failures = 0, model and RTL); `tclsh tests/seq.tcl`
(the netlist and the RTL each find word 11 from a stand-in and fail with
SIGN stuck low); the logic bench on a copy patched with
tests/faults/seq_sign_polarity.patch (failures = 65, caught);
`tclsh flow/run.tcl build/flow` with flow/config.mk unchanged;
`tclsh tests/run.tcl` (302 passed) and `tclsh tests/rules.tcl` (68 passed).
