# order bench: READY mask read as an output redirection

## Figure
With a stand-in macro of known answer (READY high until 372.3 us, IOUT
stepping from -3.75 uA to -4.25 uA at 372.2 us and to 0 at 372.3 us, 50.04 uS),
the order bench printed an excursion of 89.93 mV for the 2.0 V dip where
the stand-in gives 74.94 mV, and left a file named `0.6` in its folder.

## Cause
The mask of the times at which READY is high was written
`let ready_hi = v(ready) > 0.6`. In ngspice's control language `>` sends
the command's output to a file, so the mask was READY's own voltage, 1.2 V
when high, and every excursion came out 1.2 times too large.

## Fix
`let ready_hi = v(ready) gt 0.6`. The stand-in then gives 74.94 mV, and the
error at the next READY (0.1998 and 0.99892 mV), the re-wake times (40.505
us) and the step excursion (1.9984 mV) as the stand-in sets them.

## Run
`ngspice -b` of `benches/order.sp` with its macro include replaced by the
stand-in, 200 ns steps, before and after.
