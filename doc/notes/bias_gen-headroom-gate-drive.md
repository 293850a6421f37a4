# bias_gen: headroom detector limited by its enable at slow and cold

## Figure
The first cut of the VDDA headroom detector fed its comparator node
(HEADROOM) from the sense mirror through an NMOS cascode with its gate on
EN, so that the node, the gate of the series switch MH8, could not rise
above VDDL. In the scratch ramp deck (schematic; VDDA ramped from 3.6 to
1.6 V and back at 5 mV/us, readout fixture with the real pd_switch pull-up)
BIAS_OKB crossed half of VDDS on the falling ramp at:

| Corner | VDDA (V) |
|---|---|
| tt_3v3_27C | 2.25 |
| ss_3v0_85C | 2.32 |
| ss_3v0_m20C | 2.37 |
| ff_3v6_m20C, -20 and 85 C | 2.16, 2.18 |

At ss_3v0_m20C BIAS_OKB had already reached 1.0 V at 2.345 V, with
HEADROOM at 0.59 V and the comparator not yet tripped (it tripped at
2.325 V): there the threshold was set by MH8's own threshold against EN
minus a cascode Vgs, not by the comparator, and the edge was soft.

## Cause
At ss_3v0_m20C VDDL sits about 1.0 V below VDDA, so near 2.35 V EN is about
1.35 V and the cascode passes at most about 0.6 V to HEADROOM, under the
HV NMOS threshold at that corner.

## Fix
The cascode is gone. HEADROOM swings up to two stacked NMOS diodes (MH6,
MH7, about 1.4 V), which keeps MH8's gate under the rated 3.3 V and one
diode below VDDA. The floor that the cascode gave at low VDDA is kept by
MH9, an EN-gated NMOS in series with the open drain, which opens once EN
falls under a threshold. The sense resistor went
from one 3000 um to six 500 um rppd units, and the reference MH4 from 2.0
to 2.2 um: with 2.4 um the threshold ran 2.49 to 2.67 V over the corners,
with 2.2 um it runs 2.33 to 2.50 V (`bias_gen-headroom-detector.md`).

## Run
Scratch deck `detect.sp` (readout fixture: level shifters, bias_gen, core,
vi_conv, pd_switch, both sensor models) through `signoff sim` of a scratch
configuration with the project's cells, at each corner, before and after.
