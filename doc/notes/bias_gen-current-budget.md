# bias_gen: supply current over its budget

## Figure
bias_gen drew 92.7 uA from VDDA at tt_3v3_27C in the bias bench, against 60 uA in the current
budget, with the headroom detector and the Is2 master leg included.

## Where the current goes
Zero-volt probes in every leg from VDDA of a copy of the netlist, bias_gen alone with the bias
bench's enable, read at the end of a 12 us start-up at tt_3v3_27C. The constant-gm outputs (MF1 to
MF4, MV1) are not in the table, because their currents come from the followers and vi_conv.

| Leg | Devices | Before (uA) | After (uA) |
|---|---|---|---|
| Core, diode side | MP1 | 5.31 | 5.31 |
| Core, K = 4 side | MP2, R1 | 5.16 | 5.16 |
| Start-up pull-up into the running-core detector | MS1, MS5, MS2 | 4.51 | 1.43 |
| PTAT feed of the CTAT leg | MP3, MA | 5.33 | 5.33 |
| Flat diode, PTAT share and CTAT through R2 | MPF, MN3, MB, R2 | 9.87 | 4.90 |
| Is2 master | MP4, MM1, MM2 | 27.23 | 13.53 |
| Is2 start-up boost | MP10, MNB | | 0.00 |
| Is2 cascode gate line | MP5, MN4 | 4.95 | 4.92 |
| Flat NMOS diode | MP6, MN5 | 9.90 | 4.92 |
| Is1 master | MM3 to MM6, MN6 | 9.98 | 4.96 |
| Is1 cascode gate line | MP7, MN7 | 4.98 | 2.41 |
| bias_ok reference and detector | MP8, MP9 | 2.48 | 2.46 |
| Headroom detector | MH1, MH3 | 3.04 | 3.04 |
| Total | | 92.73 | 58.37 |

The start-up pull-up was not expected to draw current once the core runs. The running-core
detector MS2 holds SD at about 25 mV (`bias_gen-startup-release.md`), but it does so by sinking the
whole current of the two pull-up devices, whose gates sit on EN, 4.5 uA at tt. The master legs
carried two units of current each, and the flat and NMOS diodes twice the current of their
densest mirror.

## Attempts
Each attempt keeps every mirror at its former current density, so the gate voltages and the
currents delivered to the channels stay where they were. Bias bench (`start_us`, `active_ua`) by
`signoff sim` of a configuration that takes the attempt's netlist.

| Attempt | Change | active_ua at tt | start_us tt, ss_3v0_85C, ss_3v0_m20C, ff_3v6_m20C |
|---|---|---|---|
| before | | 92.7 | 3.26, 3.56, 4.11, 2.95 |
| 1 | MS1 and MS5 0.3/20 um; MPF m=4, MN3 3.35 um, R2 768 um (half the flat diode current); MP6 m=4, MN5 m=1; MN7 5 um, MP7 1 um | 76.9 | 3.30, 3.62, not run, not run |
| 2 | 1, and the Is2 master at one unit (MP4 m=11, MM1 100 um, MM2 112.5 um) with a start-up boost, MP10 (m=11) through MNB (gate K2) into VN2 | 63.3 | 3.85, 4.61, 4.44, not run |
| 3 (kept) | 2, and the Is1 master at one unit (MN6 m=1, MM5 and MM6 removed) | 58.4 | 3.85, 4.61, 4.44, 3.39 |

With one master unit the VN2 line, about 19000 um2 of gate, would charge at half the current and
settle with half the gm, and start-up would pass 5 us. The boost adds a second 13.75 uA while K2,
the bias_ok detector's node, is high, and is cut off once VN2 is near its final value; in the
running circuit it carries no current. The last part of the approach is still made by the master
alone, so start-up at ss_3v0_85C went from 3.56 to 4.61 us, 0.39 us under the limit. Without the
boost cut to m=1 the same bench gives 5.02 us at ss_3v0_85C.

The flat family stays flat. At tt, Is2 of one channel and one Is1 unit move by -1.1 % and +0.9 %
from -20 to 85 C around 27 C, against -1.2 % and +1.0 % before. Both are 0.6 % lower than before
at every temperature, the same for both channels, a shift that came with attempt 1.

The drift bench at tt_3v3_27C, through the readout fixture that holds bias_gen, gives 0.00035 mV
nominal and -0.69 to +0.88 mV over 30 mismatch samples (sigma 0.46 mV), against 0.00035 mV and -0.69
to +0.87 mV (sigma 0.46 mV) with the former bias_gen. The offset bench was not run on the change.

With attempt 3 and the level shifter of `level_shift-vddl-low.md` in place, `signoff sim` of
`signoff/amiph.toml` gives:

| Corner | start_us | active_ua (bias) | wake_us | error_mv | active_ma (top) | ua_per_ph |
|---|---|---|---|---|---|---|
| tt_3v3_27C  | 3.85 | 58.4 | 34.51 | 0.0008  | 0.621 | 1.263 |
| ss_3v0_85C  | 4.61 | 54.5 | 34.51 | 0.081   | 0.619 | 1.126 |
| ss_3v0_m20C | 4.44 | 50.1 | 34.51 | 0.036   | 0.472 | 1.153 |
| ff_3v6_m20C | 3.39 | 63.7 | 34.51 | -0.0001 | 0.645 | 1.425 |

The macro's active current at tt_3v3_27C went from 0.656 to 0.621 mA.

The planted fault `tests/faults/is2_master_leg.patch` now draws MP4 with m=1 instead of m=11. The
bias bench gives start_us = 20.7 us at tt_3v3_27C with it, and 4.43 us at ss_3v0_85C, where Is2
less Is1 settles at 10.7 uA instead of 32.1 uA.

## Runs
`build/biasbudget/tran_tt.sp` and `tran_tt_b3.sp` for the legs, `flat.sh` for the flat family
(tt, -20, 27 and 85 C), `signoff sim` of `build/biasbudget/b1/bb_b1.toml` to `b3/bb_b3.toml`
for the attempts, and of `f1/bb_f1.toml` and `f2/bb_f2.toml` for the fault and the boost; the
benches bias and top of `signoff/amiph.toml` at the four corners into `build/signoff/plan_bias_*`
and `plan_top_*`.
