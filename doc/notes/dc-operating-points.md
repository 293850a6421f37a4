# DC benches: operating points from the transient fallback

## Figure
In the first sign-off run nearly every DC operating point of the offset,
drift, channel, vi and follower benches came from ngspice's transient
fallback: the state after 10 us of pseudo-transient, not an equilibrium.
Each such run took about 86 s, 15 of 100 offset samples and 8 of 90 drift
samples stopped, and the channel bench at ss_3v0_m20C read a gain of 0.988
and a linearity of 15.9 mV from a first sweep point 21 mV off.

## Cause
Newton fails from a cold start on the enabled readout. The kit's PSP103
limits nothing between Newton steps, so the first iterates run to about
1e10 V: the r3_cmc resistors print that V(i1,c) exceeds their vmax of
9.9e9 V. At such a bias the rppd bodies pinch off, and the nodes that only
rppd units and MIM plates reach (the nulling-resistor node of each
follower, the nodes between the Rset units) keep no conductance, which
ngspice reports as a singular matrix. Gmin and source stepping then fail as
well, on the whole readout although they converge on bias_gen, the core or
vi_conv alone.

## Attempts
All on the offset deck of mismatch sample 5 at tt_3v3_27C, or the same deck
at ss, 3.0 V, -20 C (sample 7), with the transient fallback switched off
(`optran 1 1 1 0 10u 0`), so that a failure shows as one.

| Change | Result |
|---|---|
| rshunt 1e12, Newton only or gmin stepping only | fails |
| rshunt 1e12, source stepping | converges at tt in 9.6 s, fails at ss cold |
| nodedamping, itl1 1000, reltol 1e-3, abstol 1e-9, fixed gmin or source ladders | fails |
| nodesets on 42 key nodes from a converged tt solution | fails at tt |
| nodesets on every node from the converged tt solution | converges at tt, fails at ss cold |
| continuation of VDDA from 0 V in 50 mV steps | gmin or source stepping at several steps, fails at ss cold |
| the same in 10 mV steps with rshunt | converges at ss cold, 199 s for one operating point |
| nodesets from the end of a 40 us power-up transient of the same deck | Newton converges in about 1 s at tt and at ss cold |

## Fix
`benches/equilibrium.ngs`: every DC bench powers its deck up in a
transient from zero (`uic`, supplies ramped over 2 us), first of 40 us
and now of 10 us with its step held to 25 ns
(`doc/notes/equilibrium-power-up-step.md`, where 3 and 6 us are shown
too short), writes the end
state, and parses the same deck again with that state as nodesets; the
bench's control section then runs again from the top on the seeded
circuit. The deck's seed option draws the same mismatch sample in both
parses (sample 5 reads -1.90836 mV either way). The transient fallback is
off in both the script and signoff's start-up file, so an operating point
that Newton, gmin and source stepping cannot find fails the run.
Settings that change the state far from the seed are reached by
continuation (`dc` sweeps of pH, temperature or supply).

The pH 7 servo, formerly a behavioural loop of gain 1e5 inside the
operating point, is now `benches/servo.ngs`: three secant steps of a trim
on the replica reference. With the loop inside, Newton from the seed failed
on a 47 mV correction at ss cold; with the trim outside it converges.

## Runs
`signoff sim signoff/amiph.toml offset --corner tt_3v3_27C`: all 100
samples converge by Newton from the seed, none by gmin or source stepping,
about 14 s each; 3 sigma 4.6 mV (schematic). The drift bench at ss_3v0_85C
converges on all 30 samples, and both ends reached by continuation agree
with fresh operating points at -20 and 85 C within 0.0005 nA. The channel
bench reads a gain of 0.99993 to 0.99994 and a linearity of 0.0009 to
0.0014 mV at all four corners.
