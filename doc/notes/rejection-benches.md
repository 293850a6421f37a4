# Common-mode, supply and compliance benches

## Benches
Three DC and AC benches judge how well IOUT holds to the differential
threshold when everything else moves. Each includes the enabled readout
of `benches/readout.sp`, seeds its operating point by the power-up of
`benches/equilibrium.ngs`, servos both sources to 0.8 V at pH 7 and takes
the sensitivity S from the nitride sensor at pH 7 and 7.1 (5.5 mV). Every
change of IOUT is divided by S, so the figures are in volts of
differential threshold. Settings far from the seed are reached by dc
sweeps that start at it.

`benches/cmrr.sp` holds REF at its servo value and moves it by 50 mV each
way in 10 mV steps (`benches/common_mode.ngs`), which moves both
thresholds together. cm_up_mv is the change with REF 50 mV down (both
thresholds up) and cm_down_mv with REF 50 mV up, and cmrr_db is
20 log10(50 mV over the worse of the two). `benches/drift.sp` runs the
same script on its own servo point at 27 C, so its mismatch samples give
the cmrr_mismatch row.

`benches/psrr.sp` sweeps VDDA in 50 mV steps from the corner's own supply
to 3.0 and 3.6 V. supply_mv is the change from 3.0 to 3.6 V, and
psrr_dc_db compares 0.6 V with the whole span of the output over the
range, which also holds an output that turns back inside it. Two AC runs
at 1, 10 and 100 kHz put 1 V on VDDA and then 1 pH (55 mV) on the nitride
sensor, and psrr_1k_db and psrr_100k_db are the ratios of the two
transfers to IOUT at the same frequency.

`benches/compliance.sp` steps the virtual ground from 1.5 V to 1.7 V and
to 1.3 V at every quarter pH while the nitride sensor walks from pH 7 to
pH 4, and again to pH 10. It prints the changes at pH 7, 4 and 10, and
compliance_mv, the one of largest size with its sign.

## Results
All figures are from the schematic of the leaf blocks with the core
extracted, each run by `signoff sim signoff/amiph.toml BENCH --corner
CORNER` into the folder named, under `build/signoff/`.

The common-mode bench on the nominal circuit prints a rejection near the
simulator's floor, because the two channels are identical
(`doc/notes/cmrr-nominal-floor.md`).

| Corner | Run | S (uS) | cm_up (mV) | cm_down (mV) | cmrr (dB) |
|---|---|---|---|---|---|
| tt_3v3_27C | cmrr_tt | 50.598 | -6.5e-10 | -9.5e-10 | 214.5 |
| ss_3v0_85C | cmrr_ss_85C | 45.126 | -3.6e-10 | 2.3e-9 | 206.6 |
| ss_3v0_m20C | cmrr_ss_m20C | 46.200 | 5.3e-9 | 9.3e-10 | 199.5 |
| ff_3v6_m20C | cmrr_ff_m20C | 57.077 | 3.6e-9 | 6.1e-9 | 198.3 |

The drift bench was run on two of its 30 mismatch samples at tt_3v3_27C
(`drift_mc2`), where mismatch sets the rejection. Its drift figures are
those of the bench before the common-mode sweeps were added: a copy of
sample 2 without them printed the same drift_mv, diff_cold_mv and
diff_hot_mv to six digits.

| Sample | cm_up (mV) | cm_down (mV) | cmrr (dB) | drift (mV) |
|---|---|---|---|---|
| nominal | -2.5e-9 | 2.0e-11 | 205.9 | 0.00023 |
| 1 | -4.26e-5 | 3.82e-5 | 121.4 | -0.245 |
| 2 | 2.00e-5 | -1.43e-5 | 128.0 | -0.668 |

The common-mode bench itself, run on the same two samples (`cmrr_mc2`),
printed 121.4 and 128.0 dB, with both changes equal to three digits.

The supply bench gives more than 118 dB at DC and 90 dB at 1 kHz. At
100 kHz the input's own transfer has fallen to 22 to 39 uS while the
supply's has risen, and the rejection is 47 to 51 dB, for which there is
no row.

| Corner | Run | supply (mV) | psrr_dc (dB) | psrr_1k (dB) | psrr_100k (dB) | S at 1 kHz (uS) | S at 100 kHz (uS) |
|---|---|---|---|---|---|---|---|
| tt_3v3_27C | psrr_tt | 0.00054 | 121.0 | 91.8 | 48.9 | 50.594 | 29.892 |
| ss_3v0_85C | psrr_ss_85C | 0.00050 | 121.5 | 90.9 | 47.0 | 45.119 | 21.925 |
| ss_3v0_m20C | psrr_ss_m20C | 0.00047 | 122.2 | 93.1 | 50.8 | 46.198 | 32.624 |
| ff_3v6_m20C | psrr_ff_m20C | 0.00075 | 118.1 | 91.4 | 49.4 | 57.074 | 39.218 |

The output moves by less than 0.5 uV of input over the 0.4 V of the
virtual ground, at every pH and corner, against a limit of 100 uV.

| Corner | Run | pH 7 (mV) | pH 4 (mV) | pH 10 (mV) | compliance (mV) |
|---|---|---|---|---|---|
| tt_3v3_27C | compliance_tt | -0.00016, +0.00018 | -0.00018, +0.00024 | -0.00019, +0.00019 | +0.00024 |
| ss_3v0_85C | compliance_ss_85C | -0.00023, +0.00029 | -0.00024, +0.00042 | -0.00027, +0.00028 | +0.00042 |
| ss_3v0_m20C | compliance_ss_m20C | -0.00016, +0.00017 | -0.00022, +0.00028 | -0.00020, +0.00019 | +0.00028 |
| ff_3v6_m20C | compliance_ff_m20C | -0.00014, +0.00015 | -0.00016, +0.00020 | -0.00016, +0.00016 | +0.00020 |

Each pair is the change at 1.7 V and then at 1.3 V.

## Rows
cmrr, psrr_dc, psrr_1k and compliance are met at all four corners, and
cmrr_mismatch on the two samples run. The full 30 samples of
cmrr_mismatch have not been run.

## Tests
`tests/rejection.tcl` runs each bench on stand-ins of known answer in
`tests/cases/`: a common-mode term that makes each end the worse in turn
(`readout_common_a.sp`, `readout_common_b.sp`, and the same term in
`readout_drift.sp`), a supply term with a bow and a capacitor into IOUT,
started from 3.0, 3.3 and 3.6 V (`readout_supply.sp`), and an output
conductance that depends on pH, with the worst change positive in one
case and negative in the other (`readout_ground_a.sp`,
`readout_ground_b.sp`). A stand-in with no common-mode or supply term,
and one with no operating point, must print no figure.
