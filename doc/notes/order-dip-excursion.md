# order bench: IOUT moves before READY falls in a fast dip

## Figure
In `make order` (core extracted), with 0.5 us edges, IOUT moved by 23.1 mV
(2.0 V dip) and 80.7 mV (1.5 V dip) input-referred at ss_3v0_m20C, and by
8.0 and 12.2 mV at ff_3v6_85C, while READY was still high. READY fell
0.34 to 0.45 us after the edge began, and the sequence then ran again in
full with an error of at most 0.02 mV at the next READY.

## Cause
Two effects add. The edge couples into IOUT at once: at 2 V/us IOUT is
1.6 mV off in the first 5 ns, with VDDA still at 3.0 V, where bias_ok
must not fall. Then the headroom comparator needs about 0.2 us past its
trip, because its overdrive is a current that grows only as VDDA keeps
falling through 1.56 MOhm, and by then VDDA is near 2.1 V, where the
channels lose headroom. Scratch decks at ss_3v0_m20C (single falls from
3.0 to 2.0 V after READY) give 0.97 mV while READY is high at 0.1 V/us,
2.7 mV at 0.5 V/us and 23.3 mV at 2 V/us (`doc/order.rst`).

## Attempts
1. Comparator node fed through an EN-gated cascode: the trip sat under
   2.2 V at ff and was set by the cascode at ss_3v0_m20C
   (`bias_gen-headroom-gate-drive.md`).
2. Headroom switch at the top of the open drain: READY low 0.29 us into
   the edge instead of 0.57 us at ff, 85 C, and the 1.5 V dip excursion
   down from 456.9 to 12.2 mV there (`bias_gen-open-drain-order.md`).

A faster comparator (more sense current) would shorten the 0.2 us but
cannot remove the coupling at the start of the edge, which alone is over
1 mV at 2 V/us while VDDA is in range. The rows stay unmet for 0.5 us
edges, and the datasheet states the slew limit instead: falls of at most
0.1 V/us, seen at ss_3v0_m20C only.

## Runs
`signoff run runs/order.toml` at ss_3v0_m20C and ff_3v6_85C; scratch
decks from the order run's deck with one fall of 0.5, 2, 5 and 10 us (the
5 us deck stopped in ngspice with a timestep too small at node ready).
