# vds_source: Is1 headroom at ss_3v0_m20C

## Figure
The channel bench at ss_3v0_m20C reads a gain of 0.988 and a linearity of
15.9 mV on both channels, against 0.99993 and 0.0012 mV at the other three
corners (`signoff run`, bench `channel`).

## Cause
A print of the sweep at that corner shows both sources falling short by
about 19 mV at pH 4.01 alone, where the source sits at 0.955 V and node A at
1.352 V; the rest of the sweep is straight. At 3.0 V and -20 C on the slow
process the Is1 stack (main device at 0.4 V overdrive, cascode gate VP1C at
1.49 V) has too little room once node A rises towards 1.37 V, so Is1 falls
and the sensor's Vds with it. The stack was sized for node A up to 1.44 V
at the typical threshold.

## Fix
Not made yet. The next attempt lowers the Is1 main device's overdrive
(wider unit at the same area budget) and sets VP1C from a replica of the
stack at the cold slow corner, then reruns the channel bench there.

## Run
`signoff sim` of the channel bench with a print of v(ns), v(nd) and
v(xro.xcore.xnit.a) at ss_3v0_m20C.
