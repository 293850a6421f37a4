# bias_gen: bias_ok on a settled bias, devices in the model range

## Figure
The bias_ok detector (MK2, 20/10 um on VN2) tripped on 1.25 uA, 0.625 uA per unit W/L against
2.32 for an Is2 unit, so bias_ok rose with Is2 near 27 % of its end value. The bias bench took each
current's 1 % band around its own value at 20.9 us, so a bias that settled to a wrong current still
printed a start-up time. Several devices of bias_gen and level_shift lay outside the kit's fitted
range (L up to 10 um, W up to 10 um a finger).

## Fix
- Detector: one finger of an Is2 unit, two series gates of 9.375/9.5 um (MK2A, MK2B), cascoded
  by a twelfth of the unit cascode on VN2C (MK8, 8.333/3 um), so it runs at the unit's density
  and Vds. Its reference MP8 is 3.3/4 um on VPF, 0.825 of a 4/4 unit of MP4's eleven: 1.03 uA,
  0.9 of the finger's share of 13.75 uA. The static trip is at 90 % of a unit's current and
  tracks the flat family that sets Is2. K2 still gates the boost (MNB) and the bias_ok output
  (MK4), so both change at the same point.
- Sizes: the Is2 replica main MM2 112.5/19 ng=4 became MM2A and MM2B, 112.5/9.5 ng=12 each, the
  form of the redrawn sink_is2 unit; MM1 100/3 ng=10; MA 40/2 ng=4; ME1, ME2 20/0.5 ng=2; the
  start-up pull-ups MS1, MS5 0.3/20 became MS1A/MS1B and MS5A/MS5B, 0.3/10 each; level_shift
  MPU1 to MPU8 0.3/20 became MPU1A/MPU1B to MPU8A/MPU8B, 0.3/10 each. The bias bench's vi_conv
  load (20/2) now has two fingers. Every device of both netlists is inside the range.
- Bench: the start-up runs first, then `benches/equilibrium.ngs` seeds the same deck and `op`
  finds its Newton equilibrium. Each end current must lie within 0.1 % of it, and bias_ok must
  have risen after EN, or no start-up time is printed. The bench prints the Is2 fraction at the
  rise of bias_ok (Is2 = Is1 + the current into the held source, Is1 = the Rset drop over a
  four-unit rppd replica in the bench), held by the row `bias_ok_settled` (at least 0.9).

The start-up runs before the equilibrium because a uic transient takes the seeded deck's
nodesets as its initial state.

## What the detector adds
MP8 falls from 1.25 to 1.03 uA, and the replica takes that current once it trips, so the
detector draws 1.03 uA plus MP9's 1.25 uA. bias_gen draws 58.16 uA at tt_3v3_27C against 58.37
before (schematic, run `bias.bias`), within the 60 uA of its budget line.

Is2 less Is1 rose from 34.56 to 35.78 uA at tt. The replica master is now in the redrawn unit
form while the core's units are still one 112.5/19 um gate, the likely cause; it is to be
checked again with the redrawn core.

## Attempts
All from the bias bench on the schematic of bias_gen, the core extracted.

| Attempt | Boost | start_us tt | Is2 peak / end, tt | Fraction at bias_ok, tt | Run |
|---|---|---|---|---|---|
| 1 (kept) | MNB, NMOS on K2, as before | 3.28 | 1.00 | 0.984 | bias.bias |
| 2 | PMOS switch MPB, gate pulled down while K2 high | 3.29 | 1.30 | 1.297 | scratch copy of bias.bias |
| 2a | as 2, MP10 m=4 | 3.70 | 1.13 | 1.129 | scratch |
| 2b | as 2, MP10 m=6, detector two fingers | 3.29 | 1.12 | 1.120 | scratch |
| 2c | as 2, MP10 m=2 | 3.84 | 1.06 | 1.064 | scratch |

With attempt 1 at tt, Is2 reaches 90 % at 1.72 us, K2 passes half its swing at 2.04 us (97.7 %),
and bias_ok rises at 2.21 us. The NMOS boost fades on its own from about 50 % of Is2, because
K2 stands at 1.8 V and MNB's source follows VN2. Attempt 2 kept the boost at full strength up to
the trip, but K2 slews slowly (about 0.1 uA of excess current into its node) and the boost ran
on past the end value. A faster detector stage is needed before the boost can run to 90 %.

## Runs
`signoff sim signoff/amiph.toml bias --out build/signoff/bias.bias -j 4` (schematic of bias_gen):

| Corner | start_us before | start_us | Fraction at bias_ok | End off the equilibrium (%) | active_ua |
|---|---|---|---|---|---|
| tt_3v3_27C  | 3.85 | 3.28 | 0.984 | 0.0001 | 58.16 |
| ss_3v0_85C  | 4.61 | 4.46 | 0.968 | 0.0003 | 54.26 |
| ss_3v0_m20C | 4.44 | 4.30 | 0.970 | 0.0001 | 49.88 |
| ff_3v6_m20C | 3.39 | 2.97 | 1.129 | 0.0002 | 63.56 |

At ff_3v6_m20C bias_ok rises while Is2 overshoots by 13 %: K2 starts at a higher level there,
MNB drives harder, and the slow K2 node lets the boost run past the end value. The row holds,
but bias_ok then marks an overshoot, not a settled bias; this is open.

Planted fault `tests/faults/is2_master_leg.patch` (MP4 m=1), in a patched copy, run
`bias.fault`: bias_ok never rises at any corner, so no start-up time is printed and the
startup row fails at all four corners. The faulted bias reaches its own equilibrium within
0.001 % at three corners (Is2 less Is1 17.97 uA at tt), and misses it by 17.4 % at
ff_3v6_m20C.

Known-answer cases, `tclsh tests/bias.tcl`: a stand-in that settles in one 0.5 us time
constant prints 2.30 us and a fraction of 0.900; one still 4.90 % under its equilibrium, and one
whose bias_ok never rises, print no start-up time; a garbled and a missing stand-in print nothing.
