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
