# bias_gen: start-up kick not released

## Cause
The first start-up pull-up was one NMOS of 0.5/10 um with its gate on EN and its drain on VDDA. At an EN of
VDDA minus 0.7 V it sourced several microamperes, more than the running-core detector (4/1 um, gate on VNB)
could sink, so the kick node SD stayed at 0.61 V and the injector kept pulling the core's PMOS gate line.
The core ran at the wrong current and the PTAT share followed it.

## Fix
The pull-up is now two 0.5/10 um NMOS in series (MS1, MS5) and the detector MS2 is 10/1 um. SD sits at
20 to 33 mV once the core runs (tt, -20 to 85 C), well below the injector threshold. Both pull-up
devices were later drawn at 0.3/20 um, because the detector sinks their whole current once the core
runs (`bias_gen-current-budget.md`).

## Run
Scratch operating point `/tmp/helper_bias/dc.sp` at tt, -20/27/85 C, printing v(xb.sd), before and after.
The bias bench (`signoff sim signoff/dev_helper_bias.toml bias --corner tt_3v3_27C`) then gives
start_us = 1.82.
