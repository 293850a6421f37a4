# Rows after the model-range change, the detector and the pull-ups

## Change
Every device was brought inside the kit's fitted model range at the same
W/L and area, the core was redrawn (502.9 x 696.7 um to 517.2 x 834.2 um),
bias_ok now waits for 90 % of an Is2 unit's current, and every PMOS gate
line has a power-down pull-up. Every row was run again.

## Moves
The table compares the clean-clone CI run of the revision before with the
clean-clone CI run of this circuit, both `signoff run signoff/amiph.toml`
with the core extracted and every other block as its schematic.

| Row | Before | After | Move |
|---|---|---|---|
| offset, 3 sigma (100 samples) | -2.81 to +3.15 mV | -2.68 to +2.71 mV | 0.44 mV lower at the high end, now inside the 3 mV stretch |
| drift_mismatch | -0.74 to +0.95 mV | -0.63 to +1.01 mV | +0.06 mV at the worst sample |
| drift | 0.00021 to 0.00035 mV | 0.00003 to 0.00023 mV | none of note |
| gain | 0.99994 to 0.99995 | 0.99993 to 0.99995 | -0.00001 |
| linearity | 0.0017 mV at worst | 0.0014 mV at worst | none of note |
| gm | 45.1 to 57.1 uS | 45.1 to 57.1 uS | none |
| stability | 69.2 deg at worst | 68.6 deg at worst | -0.6 deg |
| startup | 3.39 to 4.61 us | 3.29 to 4.77 us | +0.16 us at worst, gate lines now start at VDDA |
| wake | 34.51 us at every corner | 34.5 to 36.5 us | +2 us at both slow corners, bias_ok later |
| wake_settled | -0.0001 to +0.0813 mV | 0.0004 to 0.0763 mV | none of note |
| supply_active | 0.621 mA | 0.6205 mA | none |
| supply_pd | 81.9 nA, from reset | 53.7 nA, 40 to 50 us after entry from READY | measured differently; 360.7 nA without the pull-ups |
| function_tt | 1.2603 uA/pH | 1.2606 uA/pH | none |
| function | 1.126 to 1.425 uA/pH | 1.123 to 1.425 uA/pH | none of note |
| model | +0.030 to +0.046 % | +0.028 to +0.046 % | none |

The offset is drawn from new random values wherever a device was split,
so its move is within what 100 samples resolve and is not claimed as an
improvement. The vi_conv share on samples 1 to 30 stayed at 0.63 mV
(`doc/offset_shares.rst`).
