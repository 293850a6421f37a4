# logic bench: bias_ok of the model on a rising CLK edge

## Figure
With the model's default BIAS_US of 3.0 us and the 1 MHz bench clock,
fol_en rose at the ninth rising edge after VDDS came up and READY at the
36th, one edge later than the BIAS count allows (eighth and 35th). With
BIAS_US at 2.5 us fol_en rose at the eighth edge and READY at the 35th.

## Cause
bias_en rises at a rising CLK edge, and the model raises bias_ok a whole
number of microseconds later, at a 50 ns step of its own, so bias_ok rises
at the very time of the sixth edge. Whether the synchroniser of seq takes
it at that edge or at the next depends on the order in which the simulator
runs the two processes. Icarus runs the flops first, so SETTLE waits one
edge. Neither order is wrong for the circuit, whose bias_ok comes at no
fixed phase of CLK, but a bench that holds the edges exactly cannot rest
on it.

## Fix
The logic bench gives the model BIAS_US = 2.5 us, so that bias_ok rises
midway between two edges, 0.5 us inside the BIAS count. The late bias_ok
is covered by the case with VDDA held below the trip, in which fol_en
follows two edges after the first edge that sees bias_ok.

## Run
`iverilog -g2012` and `vvp -n` of `benches/logic_tb.sv` with the model and
seq, and of copies of it with BIAS_US at 3.0 and 3.5 us. At 3.0 us, 13 of
the 17 cases failed, each on its fol_en and READY edges alone, and at
2.5 us none failed.
