# sink_is2: output resistance under 100 MOhm below 0.6 V

## Figure
The 1 % current knee is at most 0.24 V at every corner and temperature run, well inside 0.52 V. The output
resistance stays over 100 MOhm only down to 0.58 to 0.71 V. At 0.52 V it is 34 MOhm at ss_3v0_85C and
19 MOhm at ff, 3.6 V, 85 C. This part of the requirement is not met.

## Attempts
All at ss, 85 C, 55 uA, main 4 x 112.5/10 um, in `/tmp/helper_bias/sink.sp` and `sink2.sp`.

| Cascode unit (W/L, um) | Main Vds (V) | ro at 0.52 V (MOhm) | ro at 1.0 V (MOhm) |
|---|---|---|---|
| 25/1    | 0.39 | 8  | 93  |
| 50/2    | 0.28 | 24 | 81  |
| 100/4   | 0.29 | 42 | 178 |
| 200/4   | 0.30 | 71 | 245 |
| 100/3 (chosen) | 0.35 | 34 | 262 |

The cascode runs out of Vds near 0.52 V, and lowering the main device's Vds to make room costs the main
device's own output resistance. A gain-boosted cascode is the next step.

## Main units of 112.5/19 um
The core now draws the main units at 112.5/19 um with the 100/3 um cascodes, and the table above was
taken on 10 um units. The present sink_is2 was measured in a scratch deck under `build/is2rout/`: the
schematic netlists of bias_gen (enabled, EN one diode below VDDA) and sink_is2, two sinks on the gate
lines as in the core, with the corner's model header of a `signoff sim` run folder. The output node was
held by a source, and the output resistance is the inverse of its small-signal current at each point.

| Output (V) | ss_3v0_85C (MOhm) | ff_3v6_m20C at 85 C (MOhm) |
|---|---|---|
| 1.00 | 281 | 239 |
| 0.90 | 252 | 213 |
| 0.80 | 218 | 182 |
| 0.70 | 176 | 144 |
| 0.65 | 148 | 117 |
| 0.62 | 127 | 98  |
| 0.60 | 111 | 82  |
| 0.58 | 93  | 66  |
| 0.56 | 74  | 49  |
| 0.54 | 54  | 34  |
| 0.52 | 36  | 21  |

| Figure | ss_3v0_85C | ff_3v6_m20C at 85 C |
|---|---|---|
| Is2 at 1.0 V | 50.8 uA | 61.1 uA |
| Main device Vds at 1.0 V and at 0.52 V | 0.347 and 0.345 V | 0.361 and 0.358 V |
| Output where 100 MOhm is crossed | 0.59 V | 0.62 V |
| 1 % current knee against 1.0 V | 0.26 V | 0.27 V |

The longer main units changed the figure by little: 36 and 21 MOhm at 0.52 V against 34 and 19 MOhm
with 10 um units. The part is still not met.

The limit comes from the cascode, not from the main device. The main device sits at about 0.35 V, so at
an output of 0.52 V the cascode has only about 0.17 V across it, at the edge of saturation at 85 C, and
its intrinsic gain falls fast below about 0.6 V. A longer main unit raises its own output resistance but
not the cascode's gain, and a lower main Vds costs the main device's output resistance, as the table of
cascode sizes shows. A gain-boosted cascode would hold the main drain at its reference with an amplifier
driving the cascode gate, multiplying the output resistance by the loop gain even where the cascode has
little Vds. It would cost one amplifier per channel (a few microamperes each, from the constant-gm
family), a reference for the main Vds, a cascode gate line of its own for each channel in place of the
common VN2C, and a second local loop whose load is that gate, about 1200 um2 per channel, which must be
stable at every corner, disabled in power-down with its output pulled low, and settled within the
wake-up time.

Runs: `build/is2rout/rout_ss_3v0_85C.sp` and `rout_ff_3v6_85C.sp`, ngspice with
`SPICE_USERINIT_DIR` set to the `spice/` folder of a `signoff sim` run.
