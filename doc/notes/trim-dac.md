# trim_dac: start-up trim of Is1 and Is2

## 1. Design

Each channel holds one trim_dac between VDDA, node A and the sensor source S. Its 64 identical unit
cells sit on VN2, the gate line of Is2, so that the unit current follows Is2 over process and
temperature. Each unit is switched at its low side by an NMOS whose gate is a trim bit (0 V or VDDL).
The sum of the units is drawn through a shared NMOS cascode on VN2C from a stacked PMOS diode pair,
whose mirrors split it 4 : 11 (20 : 55): the 4 part sources into A, the 11 part feeds an NMOS diode
whose mirror sinks from S. Both PMOS gate lines (PG, PGC) are pulled to VDDA in power-down by 1/1 um
PMOS pull-ups on PULLUP_GATE.

The subcircuit pins are listed in the following table.

| Pin | Direction | Use |
|---|---|---|
| VDDA, VSS | supply | |
| VN2, VN2C | in | Is2 gate and cascode lines |
| A | out | trim part of Is1, into node A |
| S | in | trim part of Is2, out of the sensor source |
| B0 to B5 | in | binary bits, 1 to 32 units |
| B6 | in | one more unit |
| PULLUP_GATE | in | power-down pull-up drive |

The nitride channel takes B0 to B5 = U0 to U5 and B6 = VSS, the oxide channel B0 to B5 = UB0 to UB5
and B6 = EN, with U = T + 32 and UB its complement. The nitride then carries U units and the oxide
64 - U, so the difference is 2T. A rising T lowers the nitride source and raises IOUT.

## 2. Sizes

The sizes and their reasons are given in the following table.

| Device | W/L (um) | Reason |
|---|---|---|
| unit MU*A to D | 4 x 0.96/10 in series | W/L 0.024, near the Is2 density once the narrow-width loss is counted; about 1 % current sigma |
| switch MS* | 1/1 | under 1 mV drop at 46 nA, so no degeneration error |
| MSC | 20/3, 4 fingers | shared cascode at the density of Is2's cascodes at full code |
| MPM1/2, MPA1/2, MPN1/2 | 2 um fingers, 15 : 4 : 11, 2 x 10 um long | 0.2 uA a finger at full code, near the Is1 density |
| MPCM, MPCA, MPCN | 2/2 um fingers, 15 : 4 : 11 | stacked diode cascode, so the outputs see the master's Vds |
| MND1/2, MNO1/2 | 19/10 and 18.86/10, 2 fingers, 2 in series | Is2 density at full code; the output is 0.74 % short so that the split matches Is2/Is1 = 2.7295 |
| MNCD, MNCO | 16/3, 4 fingers | cascodes on VN2C, as Is2 |
| MUP1, MUP2 | 1/1 | power-down pull-ups |

Every device lies inside the model range (`tclsh scripts/device_range.tcl build/xschem/trim_dac.spice`,
338 devices).

## 3. Figures

The trim_dac alone, at tt, 3.3 V, 27 C, with VN2, VN2C, A and S held at the channel's own levels
(0.790, 1.053, 1.194 and 0.800 V, from the offset bench's operating point), schematic, scratch decks
`dacA.sp` and `dacB.sp` in the same folder layout as a signoff run:

| Code | Into A (nA) | Out of S (nA) | Out of S / into A |
|---|---|---|---|
| 32 units | 328 (0.8 um unit) | 902 (0.8 um unit) | 2.750 |
| 33 units | 414.4 | 1131.1 | 2.729 |

With the 0.96 um unit one unit moves 12.56 nA into A (k = 0.0635 % of Is1 = 19.79 uA) and 34.3 nA
out of S (k = 0.0634 % of Is2 = 54.02 uA), against 0.0625 % aimed at, so a code step is expected near
0.254 mV input-referred. The two fractions agree within 0.02 % at this code; with the 19 um output
(1 : 1) they differed by 0.75 %.

The sensitivity with the trim at T = 0 is 50.60 uS (tt, schematic, run `build/signoff/trim_tt2`). The
offset bench runs with the trim at T = 0: on 4 mismatch samples at tt its offset sigma is 0.995 mV and
sens_us 50.50 to 50.73 (schematic, run `build/signoff/trim_offset`), against 0.996 mV on 100 samples
before the trim (run `build/signoff/trim_base`).

## 4. Stepping the code at DC

Every ngspice analysis starts afresh from the seeding nodesets, which hold the state at T = 0, so an
operating point after a change of the word has no good starting point. The attempts, at tt on the
schematic, are in the following table.

| Attempt | Result |
|---|---|
| alter a bit source, then op (Newton from the seeding nodesets) | fails at every code other than 0, even at T = 1; gmin and source stepping fail as well (run `build/signoff/trim_tt1`) |
| the same with itl1 = 2000 and 100 gmin steps | fails |
| dc sweep of one code source driving all six bits at once | fails where the bits jump |
| op with the pseudo-transient fallback (100 us) | finishes, but IOUT is -1 mA: the fallback starts from zero and does not reach the powered-up state |
| dc ramp of one bit from 0 to VDDS through its level shifter, steps of 0.1 | fails at 0.6 V, where the shifter's ratioed stage switches within millivolts (scratch deck expC) |
| dc ramp of the trim lines themselves, at the enable level, steps of 0.1 (itl2 = 500) | fails after the first step, where a trim switch crosses its threshold (expH) |
| the same in steps of 0.02 | converges: T = +1 gives +12.66 nA (0.250 mV), T = -32 gives -405 nA (-8.00 mV), 5.2 s a ramp (expF, expG, expK) |
| steps of 0.04 | converges at tt_3v3_27C (expK, and 3 offset samples in `build/signoff/m_off`) |
| the same at ss_3v0_m20C, extracted core | the sweep's first point fails after the sensitivity's operating point at pH 7.1 (`build/signoff/c_trim`), also with 200 iterations a point (`c_trim2`) and after an operating point at T = 0 (`c_trim3`) |
| a transient ramp in place of the dc sweep, ss_3v0_m20C | its own operating point fails once a word source has moved (expT1, expT2) |
| nodesets without the word's sources | the seeding nodesets held the word sources at 0 V with a huge conductance against their new level; left out, see `c_trim4` |

The DC fixture (`benches/readout.sp`) therefore drives the trim lines from the bit levels at the
level of the follower enable, the output level of the macro's own shifters, and every code is reached
by a ramp of 26 points from an operating point at T = 0 (`benches/trim_word.ngs`), with the word's
sources left out of the seeding nodesets (`benches/equilibrium.ngs`). The level shifters of the word
(`spice/trim_shift.sp`) are simulated in the whole-circuit benches.

## 5. Open at -20 C

The trim bench's ramps still lose Newton at ss_3v0_m20C and ff_3v6_m20C
(`build/signoff/c_trim5`, `v_trim_ff_3v6_m20C`), and the offset, drift and
model decks converge there only in the orders that they use now. A likely
cause lies in the circuit: a switched-off unit leaves the source of its
four-gate stack floating on leakage alone, so those nodes have no good
starting point for Newton and settle slowly (the reason for the 40 us cold
power-up). Moving each switch to the drain side of its stack, under the
shared cascode where the sum node sits a few hundred millivolts above VSS,
would tie every stack to VSS whether on or off. That changes the drawn
core and is not done yet.

## 6. One sweep a side, code to code

Each analysis of a mismatch sample costs about 5 s of set-up before its
first Newton iteration, against about 16 ms an iteration (offset sample 2
at tt_3v3_27C: an operating point 6.2 s with 24 iterations, a 101-point dc
sweep 8.6 s with 224), so the eight ramps of a search, each with its own
operating point at T = 0, took about 140 s of the sample's 293 s. The word
is now one level, the code U, with every bit moving linearly between two
neighbouring codes (`benches/trim_ramp.inc`), and `benches/trim_word.ngs`
sweeps U from 32 (T = 0) to the end of the block that holds the code asked
for (31, 16 or 0 below, 33, 48 or 63 above), keeping IOUT at every code
passed in a table that later codes on that side read.

| Form | Result |
|---|---|
| 8 points a code, offset sample 2 at tt_3v3_27C | loses Newton on the way to code 16; the fallback operating point fails (`/tmp` scratch run, not kept) |
| 32 points a code, the same sample | converges: word -6, trimmed offset -0.0611 mV and carry step 0.2403 mV, as with the ramps; the search's sweep 43 s, the sample 150 s against 293 s |
| offset, 2 samples (`build/signoff/n_off`) | the same figures as before to 5 digits, 182 s for both side by side |
| drift, ss_3v0_85C, 2 samples and the trim search (`build/signoff/n_drift`) | trim drift -0.018 mV, as before |
| trim bench, tt_3v3_27C, ss_3v0_85C, ff_3v6_m20C (`build/signoff/n_trim*`) | converges at all three, 350, 380 and 441 s; ff_3v6_m20C lost Newton with the ramps |
| trim bench, ss_3v0_m20C | the sweep from T = 0 down to T = -32 loses Newton and the fallback fails; still open (`signoff/pending`, trim_step_cold) |
