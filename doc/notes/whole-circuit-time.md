# Whole-circuit transients: two hours a run with the trim sequencer

## Figure
The CI run of the trim revision stopped at its 120-minute limit with the
top, sweep and power-down transients still running. A top run at
tt_3v3_27C, timed in stages beside seven other ngspice runs, took 155 s
for the 2 us supply ramp, 76 s for the next 3 us in power-down, and then
100 to 280 s for each clocked microsecond after it (112 s for 6 to 7 us,
278 s for 7 to 8 us, 410 s for 8 to 10 us, 297 s for 10 to 12 us): 1576 s
for the first 12 us of its 78 us. READY comes about 35 us after the
release, so a top run takes about two hours, and the sweep (109 us) and
the power-down run (110 us) as long. A whole top run at tt_3v3_27C, beside
the clean-clone CI run, had not finished when signoff's 100-minute
time-out ended it (`signoff sim signoff/amiph.toml top`, build/signoff/w_top). The first whole-circuit deck, with
the sequencer before the trim, ran at 3.4 s a simulated microsecond.

## Cause
The sequencer sets the step. Alone on an ideal VDDS (the model bench's
`model_seq.sp` circuit, 12 us) it took 40 s a clocked microsecond: 730
time points a clock cycle, 27 % of them rejected, 17 ms an iteration. In
the whole circuit (29251 equations) an iteration costs 56 ms, 64 % of it
in the device evaluation, so every time point that the sequencer's edges
ask for costs three times as much. The settings that the sequencer needs
against its Newton runaway (`doc/notes/seq-transient-nan.md`: trap, reltol
1e-5, trtol 1) hold the steps short at every edge.

## Attempts
All from the same run folder of the top bench at tt_3v3_27C, timed by
stages with `stop when time > T` and `resume`, or on the sequencer alone;
scratch folders, not kept. Times are wall seconds beside other runs, so
they move by about 30 %.

| Change | Result |
|---|---|
| trtol 7 | 5 to 7 us in 374 s against 360 s: no gain |
| reltol 1e-4 | 5 to 7 us in 350 s; 0 to 10 us: 35414 iterations for 4176 time points, 840 rejected |
| reltol 1e-4 and trtol 7 | 0 to 10 us in 716 s against 1279 s; the combination was not run long enough to show that the sequencer's runaway stays away, so it was not taken |
| KLU | slower: 5 us not reached after 740 s |
| abstol 1e-10 | no change on the sequencer alone |
| itl4 25 or 50, sequencer alone | slower |
| chgtol 1e-13, sequencer alone | 1.5 times faster |
| chgtol 1e-12, sequencer alone | 3.1 times faster over 12 us, but the model bench's deck of the same circuit stopped at 0.28 us on "Timestep too small" at bias_en, and the whole top run stopped at 5.03 us at a sensor: the runaway is back |

## Fix
None yet that keeps the sequencer's settings. The top, sweep and
power-down benches run outside CI by `make whole` (`runs/whole.toml`),
their locked rows stand in `signoff/pending` with their last figures, and
CI keeps the DC, model and logic benches. What would bring them back: a
sequencer whose registers idle without a clock (the search registers
gated while CAL is low) so that fewer nodes move at each edge, or a
compiled PSP103 with limiting between Newton steps, which the kit's does
not have.

The DC benches' seeding power-up (`benches/equilibrium.ngs`) has no
sequencer, and its end state only seeds Newton; there a charge tolerance
of 1 pC (`benches/readout.sp`) took the power-up from 76 to 32 s with the
same figures.

With the core's parallel fingers merged (`doc/notes/merged-fingers.md`),
the top run at tt_3v3_27C finished in 73 minutes beside a CI run on the
same eight cores (`signoff sim runs/whole.toml top --corner tt_3v3_27C`,
build/signoff/wt_tt_3v3_27C), with wake 34.51 us, 0.0078 mV at READY,
1.2619 uA/pH and 0.6397 mA active. The run at ss_3v0_m20C, started with
it, took 83 minutes and gave wake 35.51 us, 0.0631 mV at READY, 1.1533 uA/pH and 0.4887 mA
(build/signoff/wt_ss_3v0_m20C), and the run at ff_3v6_m20C, started
later and alone, gave 34.51 us, 0.0022 mV, 1.4249 uA/pH and 0.6654 mA
(build/signoff/wt_ff_3v6_m20C). The sweep (155 us) and power-down
(110 us) runs would take about twice and one and a half times as long,
so the whole-circuit benches still do not fit CI. At ss_3v0_85C the top
run on the merged core stopped 5.05 us in on a time step too small, where
the finger netlist runs on, so `make whole` keeps the finger netlist
(`doc/notes/merged-fingers.md`).
