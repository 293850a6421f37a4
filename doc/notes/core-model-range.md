# core: leaf devices inside the kit's fitted range

## Cause
The kit fits its HV MOS models for L up to 10 um and for 0.3 to 10 um of
width per finger. Five devices of the drawn core's leaf cells were outside
it: the Is2 main units (L 19 um, 56 um fingers), the Is2 cascodes (25 um
fingers), the follower pairs (16 um fingers), their mirrors (22.5 um
fingers) and both output drivers (25 and 29.5 um fingers). The extracted
core simulates each finger as a device of its own, so those fingers ran
in every bench with the core extracted.

## Fix
Every device keeps its W/L and its area, so the offset and drift budgets
stand: the kit's mismatch scales with the total of W L, and the extracted
fingers of one device average to the same figure.

| Cell | Device | Before (W/L, ng) | After (W/L, ng) | Finger (um) | Drawn as |
|---|---|---|---|---|---|
| sink_is2 | M1 to M4 | 112.5/19, 2 | M1A to M4B: two 112.5/9.5 in series, 12 each | 9.375 | 6 pieces of 4 fingers, D I S I D |
| sink_is2 | M5 to M8 | 100/3, 4 | 100/3, 16 | 6.25 | 2 pieces of 50/3, 8 fingers |
| follower_amp, follower_buf | MP1A to MP2D | 32.5/10, 2 | 32.5/10, 4 | 8.125 | 2 pieces of 16.25/10, 2 fingers |
| follower_amp, follower_buf | MN3A1 to MN4B2 | 45/10, 2 | 45/10, 6 | 7.5 | 2 pieces of 22.5/10, 3 fingers |
| follower_amp | MN6 | 200/2, 8 | 200/2, 25 | 8.0 | one unit |
| follower_buf | MN6 | 118/2, 4 | 118/2, 16 | 7.375 | one unit |

Each Is2 unit now has an inner node (INNER1 to INNER4) between its two
gates. The other devices were inside the range already: the output PMOS
at 8/4 um (drawn as 96/4 and 80/4 um units of 8 um fingers), the bias and
tail PMOS at 8/4 um, the switch and clamps, and vds_source (18/7.2 um and
20/2 um, both with two fingers, 9 and 10 um).

In `layout/core.tcl` a unit may be drawn as several pieces in parallel,
each in a row of its own with the same pattern and dummies, so the arrays
stay common-centroid and each piece stays short. A piece of a stack of two
takes its columns in the order drain, inner, source, inner, so adjacent
fingers are the two gates of the stack; netgen merges the pieces and the
fingers back into the schematic's devices (152 devices, 22 ports). The
core grew from 502.9 x 696.7 um to 502.9 x 832.6 um, all of it in height:
the Is2 arrays take twelve rows of pieces in place of two.

## Checks
`make layout`, `make rules` (LU.b and wide-line spacing pass), `signoff
run signoff/core.toml --only drc`, `--only lvs` and `--only faults` (the
open Is2 source fails LVS) all pass.

## Figures
Extracted core, tt_3v3_27C, before on the previous layout and after on
this one, each with `signoff sim signoff/amiph.toml BENCH --corner
tt_3v3_27C --out build/signoff/core.BENCH -j 2` (the runs before in
`build/signoff/core.before.BENCH`). Drift ran only on the new core; its
figures before, and those of core_stability, are from the last CI run.
core_stability is `signoff run signoff/core.toml --only spec` at its
four corners.

| Figure | Before | After |
|---|---|---|
| offset, mean and sigma (100 samples) | 0.171, 0.994 mV | 0.089, 0.982 mV |
| offset, 3 sigma | -2.81 to +3.15 mV | -2.86 to +3.03 mV |
| channel gain | 0.999938 | 0.999938 |
| channel linearity | 0.00107 mV | 0.00108 mV |
| channel Is2 knee | 0.2391 V | 0.2414 V |
| follower phase margin, four loops | 73.1 to 75.1 deg | 72.3 to 73.9 deg |
| follower loop gain | 101.6 to 104.7 dB | 101.7 to 104.3 dB |
| drift, no mismatch | 0.00021 to 0.00035 mV (CI run, three corners) | 0.00035 mV |
| drift, 30 mismatch samples | -0.74 to +0.95 mV (CI run, three corners) | -0.75 to +0.61 mV |
| core_stability, four corners | 69.1 deg at worst (CI run) | 68.1 deg at worst, ff_3v6_m20C |

The offset row (6 mV) is met with the same margin, and the 3 mV stretch
row is still missed, by 0.03 mV in place of 0.15 mV. The change in sigma
is within the spread of a 100-sample estimate (about 7 %), as the equal
areas predict: each piece and finger draws its own mismatch, and they
average to the same figure. No run of either set fell back to a
transient operating point.

The extracted core now holds 1054 MOS instances in place of 380 (846 and
324 without the shorted dummies), one for each finger, and an offset
sample took about 45 s in place of 17 s on the same machine. The benches
that simulate the extracted core (offset, drift, and the DC and
small-signal benches) may be expected to take about as much longer.
