# vi_conv: avalanche current in the PMOS-mirror feed cascode

## Cause

In the first cut the NMOS mirror of the D2 branch fed the PMOS mirror diode (net PG, at VDDA minus one PMOS Vsg) through a single wide-swing cascode. That cascode carried 2.2 V of Vds at VDDA = 3.6 V, and its avalanche current (PSP `iavl` 5.4 nA at tt_3v3_27C) left the diode current without reaching the mirrored output. IOUT at zero input therefore moved with VDDA: 0.05 mV at 3.0 V and 0.24 mV at 3.6 V input-referred at tt, and 0.43 mV at ff, 3.6 V, 85 C, against a limit of 0.3 mV. Longer cascodes (L of 2 and 4 um) only brought it to 0.19 mV.

## Fix

A second NMOS cascode (MN4D, gate VNC2 at about 2.0 V from a diode above VNC in the NMOS bias branch) now takes the high voltage, so the lower cascode sits at about 1.1 V. The IOUT branch has the same stack (MN3D), so both output cascodes see equal drain voltages. IOUT at zero input is now below 0.002 mV input-referred at every corner from 3.0 to 3.6 V.

## Runs

Scratch DC sweeps of vi_conv with ideal drivers and a 10 uA IB source, at tt, ss and ff, -20/27/85 C, VDDA 3.0 and 3.6 V. After the fix, `signoff sim signoff/dev_helper_vi.toml vi --corner tt_3v3_27C` prints iout0_mv_3v0 = 0.00086 and iout0_mv_3v6 = 0.0017.
