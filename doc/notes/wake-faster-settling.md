# wake: settling after fol_en against the 20 us stretch row

## Figure
In the top bench at ss_3v0_85C, with SETTLE at 26 cycles, fol_en rose
7.51 us after the PD release, IOUT made its last entry into the 1 mV band
(input-referred) 17.49 us after fol_en, and READY came at 34.51 us. The
wake-up stretch row asks 20 us. SETTLE must stay at least 1.5 times the
slowest settling (`seq-settle-count.md`), so the settling itself has to
become shorter.

## Least settling
Before fol_en IOUT is zero, so at fol_en the output is off by the whole
differential signal of the bench, 83.8 mV input-referred at pH 4.01. Both
sources start near VSS and climb by about 1 V, but the channels are
matched and that common part does not reach IOUT. The differential part
decays with the source node's time constant, 200 pF times the sensor's
source impedance 1/(beta Vds), which is 1.8 us at 27 C and 2.3 us at
85 C. From 83.8 mV to 1 mV takes ln(83.8) = 4.43 time constants.

| Bound | tt_3v3_27C | ss_3v0_85C |
|---|---|---|
| Least settling, 4.43 time constants | 8.0 us | 10.2 us |
| With the factor 1.5 | 12.0 us | 15.3 us |
| Least wake, fol_en at 7.5 us | 19.5 us | 22.8 us |
| Least wake, fol_en at the start of BIAS (2.5 us) | 14.5 us | 17.8 us |

If the whole climb of about 1 V had to settle (ln 1000 = 6.9 time
constants), the least settling would be 12.4 and 15.9 us, and no count
could reach 20 us. With fol_en at 7.5 us, 20 us at ss_3v0_85C needs the
differential error at fol_en to be under exp(8.33 us / 2.3 us) = 37 mV,
or the source node to start within that of its operating point.

## Where the time goes
Scratch probes on the sources, drains and follower outputs of the base
run show three losses against the bound.

- A2 starts the drain from VSS and ramps it at its slew rate, tail over
  Cc (10 uA over 36.8 pF, 0.27 V/us). For the first 5 us the sensor runs
  at about 0.3 V of Vds, and the differential error falls only from 84 to
  30 mV in 6 us.
- vi_conv, enabled with the followers, swings IOUT by up to 345 mV
  (input-referred) from 3.5 to 5.5 us after its enable.
- Afterwards the source difference decays with 3.0 us, not 2.3 us,
  because A2's own loop lags node A. A two-pole estimate with 1 us for A2
  (a GBW near 0.16 MHz, not measured at this corner) in series with the
  source node gives 3.0 us.

## Attempts
Each attempt is a change on a scratch copy of the tree, simulated at
ss_3v0_85C with `signoff sim signoff/amiph.toml top --corner ss_3v0_85C`.
A first run gives the settling; a second run sets SETTLE to the fewest
cycles that still cover 1.5 times it and gives wake_us. The counts were
synthesised with `scripts/synth_seq.tcl` (the unrouted netlist).

| Run | Change | fol_en (us) | Settling (us) | SETTLE | READY after fol_en (us) | wake_us | error_mv |
|---|---|---|---|---|---|---|---|
| Base | none | 7.51 | 17.49 | 26 | 27 | 34.51 | 0.084 |
| Base, schematic core | none | 7.51 | 17.49 | 26 | 27 | 34.51 | 0.100 |
| 1 | fol_en with bias_en | 2.51 | 17.66 | 21 | 27 | 29.51 | 0.010 |
| 2 | 1, and A2 bias three times in BIAS | 2.51 | 16.30 | 19 | 25 | 27.51 | 0.022 |
| 3 | drain precharge in BIAS | 7.51 | 8.49 | 12 | 13 | 20.51 | 0.166 |

1. fol_en with bias_en. The enable shifter of the followers and vi_conv
   takes the sequencer's bias_en, so the followers start 2.51 us after
   the release, 5 us earlier. The settling from the new fol_en is
   17.66 us, since the bias lines themselves take about 2 us to come up,
   so the band is reached only 4.8 us earlier. The count now covers BIAS
   as well (5 cycles and 21).

2. A2 faster during BIAS, on top of 1. Two more 5 uA units on each A2 bias
   line (IBF1, IBF3) in bias_gen, switched on only in BIAS, triple A2's
   tail and output stage. The drain reaches 0.4 V 1 us after fol_en
   instead of 0.12 V, but the end of the boost pulls both drains down by
   80 mV and the sources follow, so only 1.36 us of settling is gained.

3. Drain precharge in BIAS, fol_en where it is. In each channel a PMOS
   switch (20/0.5 um, gate low in BIAS only) feeds an NMOS follower
   (20/0.5 um, gate at VDDA) onto the drain, and A2's output clamp takes
   BENB instead of FENB, so it holds the drain at VSS in OFF only. The
   drain sits near 1.88 V, the sensor runs in saturation, and the source
   settles with 200 pF over beta Vov (about 1.5 us, A2 not in the loop)
   to a point that differs from the operating one by the same step on
   both channels. At fol_en the sources were at 1.011 and 0.930 V, 81 of
   the final 83.7 mV apart. Two things then remain. vi_conv's own start
   moves IOUT by up to 380 mV from 3.3 to 6 us after fol_en, with VO - VN
   already within 0.5 mV of its final value. A2 first pushes the drain up
   by 0.46 V, because its driver gate starts clamped at VSS and rises at
   the slew rate, and then slews 0.9 V down to the operating point. When
   each drain arrives the sensor leaves saturation, both sources step down
   by 24 to 30 mV, and as the two drains arrive 0.3 us apart the
   difference moves by 3 mV and decays with 3.0 us. A second run with A1
   and vi_conv enabled with bias_en as well kept IOUT within 0.15 mV from
   2.5 to 5 us after fol_en, but the drain arrival still moved it by
   2.8 mV, and the settling was 8.99 us.

The precharge devices put the full VDDA on HV gates (the NAND that makes
the precharge request and the PMOS switch, in OFF and in BIAS), which
breaks the 3.3 V rule at ff_3v6_m20C, and they change the drawn core. The
run therefore used the schematic core, whose base run settles like the
extracted one.

## Result
No attempt meets 20 us at ss_3v0_85C, so none was run at the other
corners, and nothing is kept. The precharge comes within 0.51 us. What
limits it is A2's takeover of a precharged drain: its slew-limited start
and the 0.3 us spread of the two drains' arrival. The next things to try
are a drain precharge level just above the sensor's saturation edge and a
driver gate held near its operating point in BIAS instead of at VSS. Both
need a redrawn core and a precharge request that keeps HV gates under
3.3 V.

## Runs
`signoff sim signoff/amiph.toml top --corner ss_3v0_85C` on scratch copies
of the tree, one for each attempt, with `--schematic` for attempt 3 and
its base run; attempts 1 to 3 were run again with their counts (21, 19
and 12 cycles) for wake_us and error_mv. The settling of attempt 3 read
8.38 us in that second run, which used the unrouted sequencer netlist.
