# vi_conv: devices inside the kit's fitted model range

## Cause
The kit fits its HV MOS models for L up to 10 um and W up to 10 um per
finger. In vi_conv the tails, the tail reference, the cascode bias leg and
every mirror device were 20 um long, and most cascodes and the input pair
had fingers of 25 to 50 um, so their figures came from extrapolated
models.

## Change
Every 20 um device is now two 10 um gates in series at the same width,
with 10 um fingers: MB1 100/20 ng4 became MB1A and MB1B, 100/10 ng10; MB2
50/20 ng2 became MB2A and MB2B, 50/10 ng5; MT1, MT2, MP1 and MP2 200/20
ng8 became pairs of 200/10 ng20. Each NMOS mirror stack of two 200/20 ng8
gates (MN1A/B to MN4A/B) is now four 200/10 ng20 gates, MN1A1 to MN4B2,
still 200/40 um in all. Each stack's inner node is named after its drain
with `_INNER`. The wide devices kept W and L and took more fingers: MB1C
100/2 ng10, MB2C 50/2 ng5, MT1C, MT2C, MP1C and MP2C 200/2 ng20, M1 and M2
400/2 ng40, MNBD 40/2 ng4, MNBC 20/2 ng2, MNBA and MNBB 25/10 ng3, and
every NMOS cascode 80/2 ng8. MEN and the clamps were already inside the
range. W/L and area are unchanged for every device, and the pins are the
same. The planted fault `tests/faults/vi_conv_rdeg_half.patch` has new
context only; it still halves RDEG, and the gm row reads 87.8 uS with it
(bench `vi`, tt_3v3_27C).

## Figures at tt_3v3_27C
Before is the previous schematic, after is this one, both with the core
extracted and vi_conv from its schematic.

| Figure | Before | After | Run |
|---|---|---|---|
| gm_us | 50.587 | 50.601 | vi |
| iout0_mv at 3.0 / 3.3 / 3.6 V | 0.00061 / 0.00089 / 0.00126 | 0.00048 / 0.00070 / 0.00101 | vi |
| ivdda_ua (vi_conv alone) | 100.09 | 100.09 | vi |
| Gm from -0.11 to +0.11 V, uS | 50.49 to 50.59 | 50.50 to 50.60 | scratch deck |
| Gm linearity, mV input-referred | 0.0239 | 0.0239 | scratch deck |
| channel gain | 0.99994 | 0.99994 | channel |
| channel linearity_mv | 0.0010678 | 0.0010678 | channel |
| offset sigma, 100 samples | 0.993 mV | 1.138 mV | offset |
| offset, mean and 3 sigma | -2.81 to +3.15 mV | -3.24 to +3.60 mV | offset |
| vi_conv share, samples 1 to 30 | sigma 0.649, mean -0.13 mV | sigma 0.633, mean +0.10 mV | scratch decks |

No run fell back to a transient operating point. Runs: `signoff sim
signoff/amiph.toml vi --corner tt_3v3_27C --out build/signoff/vi.vi -j 2`,
and the same for `channel` and `offset`, with `vi.vi.before`,
`vi.channel.before` and `vi.offset.before` for the previous schematic. The
Gm linearity deck is the vi bench's deck with its sweep widened to 0.11 V
either way, the range of the converter's input, and a straight line fitted
to IOUT. The share decks are the offset bench's decks of samples 1 to 30
with `mm_ok=0` on every device outside vi_conv.

## Offset
The Newton operating points and every block's random draws outside vi_conv
are the same in both offset runs (the sensor sources agree on every
sample), but vi_conv now has 57 instances instead of 43, so each sample
draws new values for all of them. The share of vi_conv alone, on the same
30 seeds, moved from 0.649 to 0.633 mV, within the 13 % that 30 samples
can resolve. The larger sigma of the whole offset is therefore most likely
a new draw of vi_conv's devices; a 100-sample share of vi_conv alone would
settle it. The 6 mV row holds. The 3 mV stretch row was already missed
(-2.81 to +3.15 mV, three attempts in `vi_conv-mirror-mismatch.md`) and is
now missed by 0.6 mV on this draw.

A stack does not divide its mismatch evenly. In saturation most of the
channel voltage falls near the drain, so the gate at the drain end weighs
more in the current error than the gate at the source, and the model gives
a stack a somewhat larger error than one gate of the same area. Such a
rise of a few percent is too small to show on 30 samples.
