# level_shift: enable glitch on a supply ramp

## Figure
In the top bench at tt_3v3_27C, with both supplies ramped from zero in
2 us and PD held high, both enable lines (BEN, FEN) rose to 1.45 V between
1.33 and 1.92 us; the nitride drain moved by 0.9 mV. The shifters are meant
to give disabled outputs whenever their input is low or unpowered.

## Cause
The shifter's inner node X, the input of its EN inverter, is pulled up to
VDDL only through eight 0.3/10 um PMOS in series, so on a fast ramp it
lags VDDL, and the inverter drives EN up with its own supply until X
catches up.

## Fix
A 7 x 7 um MIM (73 fF) from VDDL to X couples X to the rail during a ramp.
The same run gives at most 57 mV on FEN and 21 mV on BEN, and 0.77 mV on
the nitride drain.

## Run
The top bench deck of tt_3v3_27C, cut to its first 6 us, with a print of
the largest enable voltage before the PD release, before and after.
