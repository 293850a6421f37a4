# bias_gen: VDDA headroom detector on bias_ok

## Figure
With the first-cut bias_ok (VN2 near its final value), BIAS_OKB stayed at
0.02 V, that is ready, down to VDDA = 1.6 V in a DC sweep of the readout
fixture at tt_3v3_27C: nothing in it sensed the supply.

## Readout's own limit
Scratch DC sweep (schematic): readout fixture with level shifters,
bias_gen, core, vi_conv and both sensor models, the reference servoed to
0.8 V sources at pH 7 and then held, one swept source walking VDDA and pH
along a path so that every point continues from the one before (to
3.0 V, to the pH, up to 3.6 V, down to 1.6 V). The IOUT error,
input-referred, against its value at 3.0 V first exceeds 1 mV at:

| Corner | pH 4.01 | pH 10.01 | Lowest VDDA within 1 mV |
|---|---|---|---|
| tt_3v3_27C | 1.95 V | 1.89 V | 1.96 V |
| ss_3v0_85C | 1.98 V | 1.96 V | 1.99 V |
| ss_3v0_m20C | Newton stops at 2.00 V, still within 1 mV | 1.98 V, within 1 mV | 2.00 V (ramp: 1.996 V) |
| ff_3v6_m20C | 1.92 V | 1.84 V | 1.93 V |
| ff_3v6_m20C, 85 C | 1.95 V | 1.97 V | 1.98 V |

At ss_3v0_m20C the slow ramp deck below, at pH 4.01, gives the 1 mV point
at 1.996 V falling and 2.066 V rising. Down to 2.05 V IOUT stays within
0.4 mV; both channel outputs move together by about 2.1 mV/V, which IOUT
does not see. The edge below 2.0 V is vi_conv's: at tt and 1.9 V the
channels are 2.1 mV from their 3.0 V values while IOUT is 8 mV off.

## Design
A current comparator in bias_gen, in series with the open drain:

- MH1 (PMOS diode, 6/6 um) and RH1 to RH6 (rppd, 0.5/500 um each, 1.56
  MOhm) carry I = (VDDA - Vsg) / R to VSS through MH2 (gate EN).
- MH3 mirrors that current onto HEADROOM against MH4 (2.2/10 um on the
  flat family's NMOS line VNF, 1.1 uA). The trip is at
  VDDA = Vsg + Vds(MH2) + 1.1 uA x R. The flat current tracks rppd, so
  1.1 uA x R holds over process and temperature, and only Vsg moves.
- HEADROOM drives MH8, the top of the open drain, with MH9 (gate EN)
  under it and the 5 uA mirror MK6 at the foot; two NMOS diodes (MH6,
  MH7) hold HEADROOM at 1.3 to 1.6 V, under the rated gate voltage. Only MH8's
  drain is on the line, so pd_switch's weak pull-up lifts it within tens
  of nanoseconds (`bias_gen-open-drain-order.md`).
- MH9 opens the pull-down whatever HEADROOM does once EN has fallen under
  a threshold, so a lasting collapse reads as not ready even where the
  flat current has gone. EN follows VDDA down only as fast as VDDL bleeds
  (it held 2.1 V for more than 0.6 us after a 0.5 us fall to 1.5 V), so a
  fast fall is the comparator's.
- In power-down MH2 and MH9 are open and MH5 clamps HEADROOM.

BIAS_OKB is therefore pulled down only while the bias runs (K3, as before)
and VDDA is above the trip.

## Threshold
Scratch ramp deck (schematic): the same fixture with pd_switch's own
pull-up on BIAS_OKB, VDDA ramped from 3.6 to 1.6 V and back at 5 mV/us;
the threshold is VDDA where BIAS_OKB crosses half of VDDS.

| Corner | Falling | Rising | Margin over the readout's limit | Margin under 3.0 V |
|---|---|---|---|---|
| tt_3v3_27C | 2.42 V | 2.43 V | 0.46 V | 0.57 V |
| tt, -20 C and 85 C | 2.41, 2.42 V | 2.42, 2.43 V | | |
| ss_3v0_85C | 2.50 V | 2.51 V | 0.51 V | 0.49 V |
| ss_3v0_m20C | 2.50 V | 2.51 V | 0.50 V | 0.49 V |
| ff_3v6_m20C | 2.33 V | 2.33 V | 0.40 V | 0.67 V |
| ff_3v6_m20C, 85 C | 2.36 V | 2.37 V | 0.38 V | 0.63 V |

Mismatch: 30 samples at ss_3v0_m20C give 2.435 to 2.558 V, sigma 32 mV;
8 samples at tt_3v3_27C give 2.358 to 2.481 V (that run was stopped at 8
of 30 to free cores). With 3 sigma of about 0.1 V on every corner the
trip stays between about 2.23 and 2.61 V, 0.28 V or more above the
readout's limit and 0.39 V or more under 3.0 V.

## Current
MH1's leg carries (VDDA - Vsg) / 1.56 MOhm, about 1.5 uA at 3.3 V, and
MH3 mirrors it, so the detector adds about 3 uA. This is worked out from
the sizes and was not measured on its own. bias_gen as a whole draws
92.7 uA at tt_3v3_27C (bench `bias`), and 58.4 uA since the changes of
`bias_gen-current-budget.md`. In power-down MH2 and MH9 are open
and no sense current flows; the macro's power-down current is the
`powerdown` bench's.

## Runs
`signoff sim` of a scratch configuration (the project's corners and cells,
the benches `headroom` and `detect` in `build/detector/`) at each corner
above, `--at temp=...` for the extra temperatures, and `--samples 30` at
ss_3v0_m20C for the mismatch.
