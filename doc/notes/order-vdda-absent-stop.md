# order bench: stop at a clock edge with VDDA absent

## Figure
At ss_3v0_m20C the order bench stopped in its second case, VDDA absent
with VDDD up and the sequencer clocked:

| Deck | Stop |
|---|---|
| PD and RST_N as behavioural steps | 211.98 us, "Timestep too small", trouble with the nitride sensor model |
| PD and RST_N as PWL sources with 5 ns edges | 222.5 us, a rising clock edge, the same message |

## Cause
A scratch deck with the same sources and the macro, but only this case
(VDDA up for 2 us and then absent, VDDD up at 10 us, PD released at 15 us,
45 us long), stopped at 31.5 us, again on a rising clock edge. With both
sensors replaced by 1 MOhm resistors it stopped at the same edge, with the
trouble now on node clk_s, so the sensor model is not the cause: it is the
sequencer's PSP103 runaway at clock edges (`seq-transient-nan.md`), here
with the analog side unpowered.

## Fix
A maximum step of 10 ns. The scratch deck then runs to its end at
ss_3v0_m20C, with READY at most 0.43 mV from 15 to 45 us; it takes 5.9 min
against 3.8 min. This is a numerical setting like the trap integration, not
a cure.

## Run
`signoff sim` of the scratch deck at ss_3v0_m20C, as it is, with the
sensors replaced, and with `.tran 50n 45u 0 10n uic`.
