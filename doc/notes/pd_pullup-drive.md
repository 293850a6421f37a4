# Power-down pull-up drive

## Design

Every PMOS gate line of bias_gen (VP1, VP1C, VPB, VPF, SENSE) and vi_conv (VP, VPC, PG) has a 1/1 um PMOS pull-up to VDDA. Their common gate, PULLUP_GATE, comes from pd_drive. In power-down (BENB high) the drive pulls PULLUP_GATE down to about one PMOS threshold over LOW, and in the active state it holds it at VDDA.

pd_drive is a cross-coupled PMOS latch to VDDA. Each latch node is pulled down through a PMOS clamp whose gate is on LOW, an NMOS cascode gated from CASCODE and an NMOS input on BEN or BENB. LOW is two NMOS diodes above VSS and CASCODE is four, in one chain under two PMOS diodes from VDDA. The chain bleeds 2.2 nA at ff, 3.6 V, 85 C and 0.1 pA at ss, 3.0 V, -20 C. Because the chain settles in milliseconds, a 1:2 MIM divider (CUP, CDOWN) sets LOW at a third of VDDA on power-up, and CBOOT (1 pF from VDDA) lifts PULLUP_GATE with VDDA, since nothing else charges that node from zero.

## Attempts

The figures below come from scratch transient decks of the schematic of pd_drive with level_shift and one pull-up into 17 pF (power-up, power-down, active, power-down again), at tt 3.3 V 27 C, ss 3.0 V at -20 and 85 C, and ff 3.6 V at -20 and 85 C.

| Attempt | Result |
|---|---|
| Clamps on LOW one diode above VSS, inputs to VSS | the gate drifts below LOW through the clamps' subthreshold current, 0.49 V with LOW at 0.58 V after 10 us (ff, 85 C), toward 3.3 V across the pull-ups |
| No clamps, inputs ending on LOW two diodes up, 2 pF on LOW | the gate charge lifts LOW to 1.52 V (ss, 85 C), which the pA chain cannot pull back, and the latch then fails to flip |
| Clamps on LOW two diodes up | the gate starts at 0 V on power-up and stays there, 3.41 V across the pull-ups (ff, 3.6 V) |
| As above with CUP, CDOWN and CBOOT | 2.08 to 2.40 V across the pull-ups at 3.6 V, gate at 1.52 V (1.48 V across the pull-ups) at ss, 3.0 V, -20 C; the test line reaches VDDA within 10 us |

With the last form the pull-up gate sits at 1.1 to 1.5 V in power-down after 100 us, LOW at 0.95 to 1.12 V. The operating point of the power-down state (a scratch `.op` with the latch preset) puts the gate 0.1 V over LOW at ff, -20 C, and 0.06 V under it at tt, so the clamps hold the gate close to LOW at equilibrium too.
