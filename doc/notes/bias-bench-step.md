# Bias bench: time step held to 5 ns

## Figure
In the clean-clone CI run of the core with merged fingers (`.ci/run` of
commit 325e453, `build/signoff/amiph/spec/bias/ff_3v6_m20C`), the bias
bench at ff_3v6_m20C stopped 187 ns into its power-up transient with
"Timestep too small ... trouble with node en". No figure of the bias
rows came out at that corner; the other three corners ran.

## Cause
At that instant the macro sits in power-down with every source static:
EN at 11 uV, ENB at 2.9 V and the pull-up drive settling by 2.5 mV/ns.
The failure follows the numerics, not the circuit. Run alone on the same
deck (scratch copies in `/tmp/bf`, run with ngspice directly):

| Variant | Power-up transient |
|---|---|
| merged core, dummies left out, 10 ns steps (as in CI) | stops at 187 ns |
| the same with itl4 = 50 | stops at 187 ns |
| the same with rshunt = 1e15 | stops at 187 ns |
| the same with trapezoidal integration | stops at 166 ns |
| the same with abstol = 1e-13 | runs to 21 us |
| the same with 5 ns steps | runs to 21 us |
| merged core with the shorted dummies kept | runs to 21 us |
| finger netlist, shorted dummies left out | runs to 21 us |
| finger netlist as extracted | runs to 21 us |

Each of these circuits is the same to the last digit at nominal, so the
stop comes from the order and size of the time steps, not from a node
that floats or a device that misbehaves.

## Fix
The bias bench holds its power-up step to 5 ns (`benches/bias.sp`),
which changes no other bench. Runs with the fix: `signoff sim
signoff/amiph.toml bias` at each corner (`build/signoff/b5_CORNER`).
