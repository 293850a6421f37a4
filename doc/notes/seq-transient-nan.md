# seq: PSP103 Newton iterates run away at clock edges

## Figure
The synthesised sequencer (eleven sg13g2 flops and forty gates, kit
transistor netlists) stops ngspice with "Timestep too small" at a clock or
input edge, 5 to 35 us into a run, both alone and inside the whole macro.

## Cause
With `set ngdebug` every node reads NaN before the stop. A copy of the
kit's PSP103 compiled with a print of runaway iterates (outside the project,
diagnosis only) showed Newton iterates in the flops' clock inverters and
latches reaching several volts, and in some steps 1e6 V, before the model
returned NaN; the kit's PSP103 has no `$limit`, so ngspice clamps nothing
between iterations. Each of the 51 cells alone, and every group of them
with inputs replayed from a passing run, ran clean, so no cell or net is at
fault; the stop needs sharp edges with many devices switching together, and
its time moves with every small change.

## Attempts
All on the sequencer alone at tt, 1.2 V, 27 C, 60 us, unless noted.

| Change | Result |
|---|---|
| gear, reltol 1e-4 (project default) | stops at 21.5 us |
| gear or trap, reltol 1e-3, rshunt, cshunt, gmin, klu, trtol 40, chgtol, maxstep 5 ns | stops, 6 to 35 us |
| 20 ns clock edges, 1 kOhm input resistors | stops |
| 2 fF, 10 fF or no wire loads per net | stops at 14.5 or 8.5 us |
| sg13g2_dfrbp_1 flops in place of dfrbpq | stops at 12.5 us |
| gear, maxord 1 | passes at tt and ff, stops at ss (-20 and 85 C) |
| whole macro, top bench, gear reltol 1e-4, with or without maxord 1 | stops at 5.0 to 5.5 us |
| whole macro, top bench, 25 us: gear reltol 1e-5, gmin 1e-10, itl4 50, abstol 1e-9 | stops at 5.0 to 14.5 us |
| whole macro, top bench, 25 us: trap, reltol 1e-5, trtol 1 | passes |

## Fix
The whole-circuit decks set `method=trap reltol=1e-5 trtol=1` for their own
transients; the DC and small-signal benches keep the project's options.
This is a numerical setting, not a cure: the cause is in the model, and a
corner where the run still stops is listed in `signoff/pending` with the
stop it shows.
