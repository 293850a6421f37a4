# vds_source: Is1 headroom at ss_3v0_m20C, withdrawn

## Figure
The first sign-off run read a gain of 0.988 and a linearity of 15.9 mV on
both channels at ss_3v0_m20C (bench `channel`), against 0.99993 and
0.0012 mV at the other corners. The first version of this note blamed Is1
leaving saturation with node A near 1.37 V at pH 4.01.

## Cause
The figure came from the simulation, not the circuit. The first point of
the forward pH sweep started from ngspice's transient fallback, a state
10 us into a pseudo-transient, 21 mV away from the equilibrium; a sweep
that reached pH 4.01 from the other side was straight, with the drain on
node A within 0.01 mV (see `dc-operating-points.md`).

## Fix
None in the circuit. With operating points found by Newton from a settled
power-up, the channel bench at ss_3v0_m20C reads a gain of 0.99994 and a
linearity of 0.0009 mV on the schematic, and the Is2 margin over its knee
is 0.43 V at pH 10.01.

## Run
`signoff sim signoff/amiph.toml channel --corner ss_3v0_m20C`.
