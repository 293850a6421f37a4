# seq: SETTLE count from the slowest settling

## Figure
With SETTLE at 30 cycles, READY came 31 us after fol_en, and the top
bench put the last entry of IOUT into its 1 mV band (input-referred) at
13.55 us after fol_en at tt_3v3_27C and 17.33 us at ss_3v0_85C, the
slowest corner. The wake-up stretch row (20 us) was missed at 38.5 us.

## Cause
SETTLE must cover 1.5 times the slowest settling. A count chosen to meet
20 us (about 11 cycles) would break the wake_settled row at ss_3v0_85C,
where IOUT takes 17.3 us to settle after fol_en.

## Fix
SETTLE_CYCLES is 26. READY then follows fol_en by 27 us, 1.56 times the
17.33 us of ss_3v0_85C, and the PD release by 34.5 us at tt_3v3_27C and
ss_3v0_85C. The wake-up stretch stays missed; only faster settling (an
earlier fol_en, or the sensor nodes precharged during BIAS) can reach it.
Three attempts at it, none kept, are in `wake-faster-settling.md`.

## Runs
`signoff sim signoff/amiph.toml top --corner tt_3v3_27C` and, with
`--out build/signoff/top_ss85`, at ss_3v0_85C, both with SETTLE at 26
cycles; the settling does not depend on the count.
