# model bench: dc sweeps and a power-up of the readout that stop

## Figure
The first DC deck of the model bench (`benches/model_readout.sp`) swept
the pH of both sensors from 4.01 to 10.01 in one `dc` sweep, as the
channel bench does, and walked VDDA down in a second one for the trip of
bias_ok. At tt_3v3_27C the pH sweep stopped at 9.76 with "Too many
iterations without convergence", so the reference figure was read at
9.51: 1.1805 uA/pH in place of 1.2625. ngspice left the pH source at the
failed value, and the drift run after it read 61.4 mV of input-referred
output, the sensors' differential shift at pH 9.76. After the stopped
VDDA sweep every later operating point failed.

## Cause
Not found. What the runs show is below; all are on the extracted core at
tt_3v3_27C, from the bench's seeded state with the reference held.

| Sweep | Stops at |
|---|---|
| pH of both sensors, 0.25 steps from 4.01 | 9.76 |
| pH of both sensors, 0.1 steps from 7, up and down | 9.3 and 4.7 |
| the same with `itl2=500` | 9.3 and 4.7 |
| oxide pH alone, oxide model `isfet_oxi` (30 mV/pH, 1 mV/pH2 bow) | 9.3 and 4.7 |
| oxide pH alone, the bow written in two other forms | 9.3 and 4.7 |
| oxide pH alone, a linear oxide of 30 or 31 mV/pH | reaches 10.0 and 4.0 |
| nitride pH alone, 4.0 to 10.0 | reaches both ends |
| `isfet_oxi` alone on a 35 uA sink, from 7 up and down in 0.1 steps | reaches 10.0 and 4.1 |
| VDDA from 3.3 V in 5 mV steps | 3.08 V |
| VDDA, the same with the reference replaced by a fixed source | 3.08 V |
| VDDA in the vi fixture with pd_switch, steps of 5, 10, 20, 50 mV | 3.08, 2.86, 2.60, 2.45 V |

Each stop follows failed gmin and source stepping, with singular-matrix
warnings on the reference replica's gate node and on core nodes reached
only through rppd and MIM (as in `dc-operating-points.md`). An operating
point of its own at pH 9.3, 10.01 or 4.01, from the seed, converges by
Newton at once. Operating points at VDDA of 3.0 V and below fail from the
seed.

## Fix
The pH points are operating points of their own (13 points, 4.01 to
10.01 in steps of 0.5), each from the seed, and the gains are fitted to
them. The trip of bias_ok is read in the transient deck
(`benches/model_wake.sp`): after the settling window VDDA falls to 2.75 V
in 5 us and then walks at 10 mV/us to 2.25 V, and the trip is VDDA where
BIAS_OKB crosses half of VDDS. The bench fails when bias_ok is already
lost at the start of the walk. The DC deck checks that its points run
from pH 4.01 to 10.01.

## Power-up at ss_3v0_m20C
The DC deck first took VDDS and the bias_ok pull-up from pd_switch. At
ss_3v0_m20C its 10 us power-up (`benches/equilibrium.ngs`) stopped at
1.54 us with "Timestep too small", on the nitride sensor's NMOS. The
script wrote the state at the stop, with 218 of its 238 nodes NaN, as
nodesets, and the seeded parse ended in "Undefined parameter [nan]" and a
fatal error, which the bench reported as a failed run. The same power-up
with the ideal VDDS and 1 MOhm pull-up of `benches/readout.sp` runs
through, and the deck now uses them; the trip of bias_ok, which needs
pd_switch's pull-up, is read in the transient deck.

## Runs
`signoff sim signoff/amiph.toml model --corner C` at each of the four
corners, with the deck as it now stands, runs through. At tt_3v3_27C the
transistors give 1.26319 uA/pH, within 0.001 uA/pH of the top bench's
1.2624, and the walk gives a trip of 2.420 V, against 2.42 V from the
5 mV/us ramp of `bias_gen-headroom-detector.md`; at ss_3v0_85C,
ss_3v0_m20C and ff_3v6_m20C it gives 2.495, 2.498 and 2.322 V, against
2.50, 2.50 and 2.33 V there.
