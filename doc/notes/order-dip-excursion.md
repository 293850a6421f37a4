# order bench: IOUT moves before READY falls in a fast dip

## Figure
In `make order` (core extracted), with 0.5 us edges, IOUT moved by 23.1 mV
(2.0 V dip) and 80.7 mV (1.5 V dip) input-referred at ss_3v0_m20C, and by
8.0 and 12.2 mV at ff_3v6_85C, while READY was still high. READY fell
0.34 to 0.45 us after the edge began, and the sequence then ran again in
full with an error of at most 0.02 mV at the next READY.

## Cause
Two effects add. The edge couples into IOUT at once: at 2 V/us IOUT is
1.6 mV off in the first 5 ns, with VDDA still at 3.0 V, where bias_ok must
not fall. Then the detection needs about 0.2 us past the trip,
and by then VDDA is near 2.1 V, where the channels lose headroom. Most of
that delay, 0.15 us, is the climb of BIAS_OKB on pd_switch's weak pull-up
once the comparator has switched (attempt 3). Scratch decks at ss_3v0_m20C
(single falls from 3.0 to 2.0 V after READY) give 0.97 mV while READY is
high at 0.1 V/us, 2.7 mV at 0.5 V/us and 23.3 mV at 2 V/us
(`doc/order.rst`).

## Attempts
1. Comparator node fed through an EN-gated cascode: the trip sat under
   2.2 V at ff and was set by the cascode at ss_3v0_m20C
   (`bias_gen-headroom-gate-drive.md`).
2. Headroom switch at the top of the open drain: READY low 0.29 us into
   the edge instead of 0.57 us at ff, 85 C, and the 1.5 V dip excursion
   down from 456.9 to 12.2 mV there (`bias_gen-open-drain-order.md`).
3. Faster detection, in three forms, each in a scratch deck at ss_3v0_m20C
   with one fall from 3.0 to 2.0 V in 0.5 us after READY (table below,
   excursions input-referred through the 46.28 uS of the order run). Four
   times the sense current, by four times the width of MH1 to MH4 and a
   quarter of the length of RH1 to RH6, made READY fall later. HEADROOM
   then rests at 1.70 V instead of 1.56 V, because more current goes into
   its clamp, and the devices on it are four times as wide, so it fell
   under 0.5 V 0.38 us into the edge instead of 0.28 us. The same current
   by a quarter of the length of MH1, MH3 and MH4 at their width, with the
   same shorter resistors, was also later. The base run showed where the
   rest of the delay lay: BIAS_OKB took 0.15 us to climb from 0 to half of
   VDDS after MH8 let go, on pd_switch's weak pull-up. With the comparator
   as it is and that pull-up at ten times the width over length (MOK1 and
   MOK2 at 0.3/1 um instead of 0.3/10 um), BIAS_OKB followed HEADROOM
   within 10 ns and READY fell 0.29 us into the edge, with VDDA at 2.43 V.
   IOUT then moved by 1.93 mV while READY was high. That largest value
   came in the first 10 ns of the edge, with VDDA still at 2.99 V, and
   IOUT stayed 1.1 to 1.5 mV off until READY fell. The same deck with the
   stronger pull-up gave, for the fall to 1.5 V at ss_3v0_m20C, READY low
   after 0.198 us (VDDA 2.41 V) and 2.88 mV (80.7 mV in the order run),
   and for the fall from 3.6 to 2.0 V at ff_3v6_85C, 0.379 us (2.39 V) and
   2.48 mV through that corner's 55.66 uS (8.0 mV in the order run). Each
   largest value again came in the first 40 ns of the edge.

| Form | READY low after the edge began (us) | VDDA then (V) | Excursion while READY is high (mV) | Static trip over corners (V) |
|---|---|---|---|---|
| Base | 0.455 | 2.09 | 23.3 | 2.32 to 2.50 |
| Sense current x4, width | 0.558 | 2.00 | 47.8 | 2.33 to 2.50 |
| Sense current x4, length | 0.487 | 2.03 | 38.4 | 2.26 to 2.51 |
| Pull-up x10 on BIAS_OKB | 0.286 | 2.43 | 1.93 | 2.33 to 2.50 |

The static trip is the VDDA at which BIAS_OKB crosses half of VDDS on a
10 mV/us ramp down from 3.6 V, in a deck of bias_gen, the shifter and
pd_switch alone, at tt_3v3_27C, ss_3v0_85C, ss_3v0_m20C, ff_3v6_m20C and
ff_3v6_m20C, 85 C. No form moves it near 3.0 V, so none lets bias_ok
fall at VDDA of 3.0 V or more in a slow fall. With the stronger pull-up
BIAS_OKB stays at 7 to 30 mV down to 3.2 V on that ramp. A scratch deck
with the in-range step from 3.6 to 3.0 V in 0.5 us after READY, with the
stronger pull-up, kept BIAS_OKB under 31 mV and READY at 1.080 V
(ss_3v0_m20C) and 1.320 V (ff_3v6_85C), with IOUT excursions of 3.0 and
2.9 mV, against 3.2 and 2.9 mV in the order run.

The stronger pull-up is the one form that helps, and it is not kept: the
dip excursion rows stay over 1 mV, and the order bench has not been run
in full with it at either corner. It also draws about ten times the
pull-up's current from VDDS while BIAS_OKB is low, which is worked out
from the sizes and was not measured. What is left at 2 V/us is the coupling
at the start of the edge, which is over 1 mV while VDDA is in range and
no detector that keeps bias_ok at 3.0 V can remove. The rows stay unmet
for 0.5 us edges, and the datasheet states the slew limit instead: falls
of at most 0.1 V/us, seen at ss_3v0_m20C only (corrected to 0.05 V/us
below).

## Repeated on the current macro, and the slew limit corrected
`make order` of the revision with bias_gen within its current budget, the
stronger level-shifter rail device and the routed sequencer gives 8.2 and
29.9 mV at ss_3v0_m20C and 3.5 and 3.3 mV at ff_3v6_85C for the 2.0 and
1.5 V dips, READY low 0.31 to 0.43 us into the edge. The slow-fall figure
of the scratch decks became a bench of its own, `benches/slew.sp`
(`make slew`, `runs/slew.toml`), with one fall to 2.0 V after READY at
both corners. At 0.1 V/us it reads 0.96 mV at ss_3v0_m20C, as the
scratch deck did, but 1.02 mV at ff_3v6_85C, a corner that the scratch
decks had not run; at 0.3 V/us 1.90 and 2.35 mV. The datasheet's limit
is therefore 0.05 V/us, the rate of `make slew`. The first cut of the
bench put the fall 14 us after its pH step and read 2.6 to 3.0 mV at
ff_3v6_85C, rising as the fall slowed, while the DC shift of IOUT from
3.6 V down to the trip is only 0.38 mV: the bench was reading the tail of
the step's settling, and the fall now starts 44 us after the step.
At 0.05 V/us (`make slew` on this revision, SIGNOFF PASS) it reads 0.60
mV at ss_3v0_m20C and 0.71 mV at ff_3v6_85C, READY falling 10.7 and
25.4 us into the fall at 2.47 and 2.33 V.

## Runs
`signoff run runs/order.toml` at ss_3v0_m20C and ff_3v6_85C; scratch
decks from the order run's deck with one fall of 0.5, 2, 5 and 10 us (the
5 us deck stopped in ngspice with a timestep too small at node ready).
For attempt 3, the 0.5 us deck with each form's cells, run in ngspice
with the order run's `spice/.spiceinit`. Its clock gate was made smooth
(a tanh of READY instead of a step), because with the first form READY
fell while CLK was high and the step stopped the run at node clk_s; the
base cells give the same 0.455 us and 23.3 mV with it. The step deck is
the same deck with that step in place of the fall, at ss_3v0_m20C and at
ff_3v6_85C with that corner's models and supplies.
