# equilibrium.ngs: power-up stopped on a time step at ss_3v0_m20C

## Figure
With the current-budget changes of bias_gen and the level shifter's new
rail device both in place, the follower bench at ss_3v0_m20C (and the
crossing run at the same corner) stopped in the 10 us power-up of
`benches/equilibrium.ngs` with "Timestep too small" 1.55 us in, at the
oxide sensor, so it printed no phase margin. With either change alone the
same deck ran through.

## Cause
A step-size failure of the power-up transient, not of the circuit: with
free steps the integrator reached a point near VDDA = 2.3 V, where the
headroom detector and the enables switch, with a step it could not
shrink past. The same deck with the step held to 10 ns, or with a 20 ns
print step, runs through and gives phase margins within 0.12 deg of those of
either change alone (70.75 and 74.54 deg in the two A2 loops).

## Fix
The power-up transient holds its step to 10 ns (`tran 50n 10u 0 10n
uic`). Its end state is only the seed of the Newton operating points, so
no figure depends on the step.

## Runs
`signoff sim signoff/amiph.toml follower --corner ss_3v0_m20C` before
the fix, and the same run folder's deck with the three power-up forms
(10 ns step, 20 ns print step, 12 us stop) in scratch folders.

## Shorter power-up
A shorter seeding power-up was tried to cut the DC benches' CPU time.
With 3 us, the channel bench failed its operating point at ss_3v0_85C,
ss_3v0_m20C and ff_3v6_m20C, and the vi bench at tt_3v3_27C. With 6 us,
channel, follower and vi ran at every corner except vi at tt_3v3_27C,
and the offset bench failed 4 of its first 10 samples at tt_3v3_27C,
each failed sample spending 50 to 80 s in gmin and source stepping
against 25 s for a 10 us sample. The power-up stays at 10 us.
Runs: `signoff sim signoff/amiph.toml channel follower vi --corner C`
at each corner and `signoff sim signoff/amiph.toml offset --corner
tt_3v3_27C --samples 10`, with the stop time of `benches/equilibrium.ngs`
set to 3 and 6 us.

## Share of the seeding power-up
With the core extracted finger by finger (1054 transistors), one offset
sample at tt_3v3_27C spent 45 of its 56 s in the seeding power-up, timed
on a copy of sample 1 of the clean-clone CI run while that run loaded the
machine. Loosening the power-up alone (reltol 1e-3 or 1e-2 for the seeding
pass, or a 50 ns step with reltol 1e-3) gave 44 to 49 s against 51 s for
the same deck run beside them, with the offset unchanged at 0.71226 mV:
within the noise of a loaded machine, so the seeding stays as it is.
