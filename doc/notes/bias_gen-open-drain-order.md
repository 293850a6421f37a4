# bias_gen: slow release of BIAS_OKB through the open drain

## Figure
With the headroom switch MH8 placed under the 5 uA open drain MK6, the
order bench at ff_3v6_m20C, 85 C (schematic, 50 ns step limit) brought
READY low 0.57 us after the start of the 0.5 us edge to 2.0 V and 0.47 us
after the start of the edge to 1.5 V, and printed excursions of IOUT while
READY was still high of 15.3 mV and 456.9 mV, input-referred. In the
second dip IOUT swings to about -38 uA once VDDA is under about 1.8 V, and
the largest excursion fell on the last point before READY went low. The
other figures of that run: READY stayed low with VDDA absent (0.58 mV),
woke 34.5 us after VDDA came back, re-woke 34.0 us after each dip, with
errors at READY of at most 0.005 mV; the 3.6 to 3.0 V step kept READY high
with an excursion of 2.94 mV.

## Cause
A scratch deck of the readout fixture with a 0.5 us fall from 3.6 V
(bench `dipfast`) shows the comparator node HEADROOM under 0.5 V 0.288 us
into the edge, but BIAS_OKB at half of VDDS only at 0.416 us at
ff_3v6_m20C, 85 C, and 0.362 and 0.743 us at ss_3v0_m20C for a fall to
2.0 V. pd_switch's pull-up gives about 75 nA at ff, 85 C, and with MH8
under MK6 it had to charge MK6's source node, and with it MK6's gate
capacitance, before the line could rise. With 1 MOhm more pull-up in the
scratch deck the line followed HEADROOM within 9 ns.

## Fix
MH8 (now 2/0.5 um) sits at the top of the open drain, with its drain alone
on the line, MH9 below it and MK6 at the foot. The same scratch deck then
gives BIAS_OKB at half of VDDS 16 ns after HEADROOM at ff_3v6_m20C, 85 C
(0.291 us into the edge) and 29 ns after it at ss_3v0_m20C (0.372 us). The
static threshold does not move (2.362 V at ff, 85 C).

## Run
`signoff sim signoff/amiph.toml order --corner ff_3v6_m20C --at temp=85`
before; scratch deck `dipfast` through `signoff sim` of a scratch
configuration at ff_3v6_m20C, 85 C and ss_3v0_m20C, before and after.
