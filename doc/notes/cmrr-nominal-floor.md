# Common-mode bench: the nominal circuit rejects to the simulator's floor

## Figure
With both thresholds moved by 50 mV through REF, the nominal circuit
changes IOUT at the worse end by 5e-17 to 3.5e-16 A, 9.5e-10 to 6.1e-9 mV
at the input, and the bench prints 198 to 214 dB at the four corners (`build/signoff/cmrr_tt`,
`cmrr_ss_85C`, `cmrr_ss_m20C`, `cmrr_ff_m20C`).

## Cause
The figure is not a failed measure. REF did move by 50 mV at both ends, and
both sensor sources followed it with the channel's gain of 0.99994,
within 1e-11 V of each other at every point of the sweep at pH 7. The two
sources of the V-I converter's degenerated pair moved together to within
1e-10 V (a copy of the tt_3v3_27C deck that printed these nodes). The bench
sensors are the same model, the nominal channels are identical, and so
are the two halves of the V-I converter, so nothing turns the common mode
into a difference but rounding.

## Consequence
The cmrr row on the nominal circuit only shows that no path is grossly
asymmetric. The figure that bounds the circuit comes from mismatch, so the
drift bench prints the same rejection on its mismatch samples
(`benches/common_mode.ngs`), which the cmrr_mismatch row reads: 121.4 and
128.0 dB on samples 1 and 2 at tt_3v3_27C (`build/signoff/drift_mc2`).
