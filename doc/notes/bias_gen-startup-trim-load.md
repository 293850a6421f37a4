# bias_gen: start-up over 5 us with the trim in the channels

## Figure
With the trim in both channels the bias bench's start-up time rose to
6.06 us at ss_3v0_m20C (limit 5 us), extracted core, run
`build/signoff/c_bias`; it was 4.77 us at worst before the trim.

## Cause
Printing the last exit from the 1 % band of each current (scratch copy of
the ss_3v0_85C run) shows Is1 settled at 3.2 us, the constant-gm sinks at
0.9 us, and the sensor current, Is2 less Is1, last at 5.15 and 5.27 us.
Two loads are new. The 128 trim units add about 30 % to the gate area on
VN2, which the master leg charges. The trim current itself comes through
a PMOS split master and an NMOS diode that carry 1.5 and 1.1 uA at T = 0
into several picofarads each, so it is the last current to arrive; it is
2 % of Is2, and the 1 % band of the sensor current needs it within half
of its final value.

## Attempts
All at the corners named, extracted core, other blocks schematic.

| Attempt | ss_3v0_m20C | ss_3v0_85C | tt_3v3_27C | ff_3v6_m20C |
|---|---|---|---|---|
| before: boost and master leg as they were | 6.06 us | | | |
| start-up boost MP10 at m = 16 instead of 11 | 5.86 us | | | 4.20 us |
| start-up boost MP10 at m = 22 | 5.68 us | | | 3.99 us |
| master leg doubled (MP4 m = 22 on two Is2 master units), boost as before, kept | 5.25 us | 5.07 us | 4.77 us | 4.31 us |

| PG pull-ups of both trim masters left out (a scratch copy of the merged extracted core, bias deck of `build/signoff/m_bias_cold` run alone; not kept) | 5.10 us (5.25 us the same deck unchanged) | | | |

The boost speeds only the charge of VN2 up to the detector's 90 %, which
is no longer the slow part. The doubled master leg halves the time
constant of VN2 and is kept; bias_ok then rises at 0.958 (ss_3v0_m20C)
to 1.047 (ff_3v6_m20C) of Is2's final value.

The fourth attempt lets each trim master's gate line PG rest at its
diode's level in power-down instead of at VDDA, with the cascode gate PGC
still pulled up so that no trim current flows; it saves 0.14 us of the
0.25 us needed. The NMOS diode of the split path (about 760 um2 of gate
on NG, charged by 1.1 uA from 0 V) still follows.

## Fix still open
The trim mirrors need a faster start: a larger split current with a
smaller PMOS master, or their gate lines released from power-down closer
to their operating points. Both change the drawn core. The row is listed
in `signoff/pending` until then.
