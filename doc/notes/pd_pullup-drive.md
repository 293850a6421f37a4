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

## In the macro

The pull-ups turn every PMOS gate line off within the first window after the entry. 15 us after the entry (powerdown bench at ff_3v6_m20C and 85 C, all cells schematic, a scratch copy of run `pd.powerdown_fol` with a current probe in each block's VDDA) every pulled line reads 3.600 V, the follower tails 0.29 to 0.30 V, and the blocks draw 19.0 nA in each level shifter, 5.1 nA in pd_drive, 1.8 nA in bias_gen, 8.6 nA in the core and 9.3 nA in vi_conv.

The table gives both supplies' current in 10 us windows after the entry, at ff_3v6_m20C and 85 C (`signoff sim signoff/amiph.toml powerdown --corner ff_3v6_m20C --at temp=85`).

| Window after entry | Without pull-ups (nA) | bias_gen and vi_conv pull-ups, core extracted (nA) | All pull-ups, all schematic (nA) |
|---|---|---|---|
| 0 to 10 us | 114633 | 104014 | 94065 |
| 10 to 20 us | 1471.9 | 538.1 | 66.5 |
| 20 to 30 us | 712.1 | 302.3 | 61.2 |
| 30 to 40 us | 474.7 | 220.7 | 59.4 |
| 40 to 50 us | 360.7 | 179.0 | 58.4 |

The middle column leaves the follower bias lines (PB) to relax through their own diodes, which is not enough for the 10 to 20 us window. The drawn core must carry the follower pull-ups before that window meets 200 nA on the extracted core.

The largest gate voltage of a pull-up over the power-down run is 2.37 V, and 2.85 V in the drive through the top run at tt_3v3_27C. The drive's power-down figure, 3.26 V, is VDDL on the gates of its NMOS inputs, the same level that every enable line carries (hv_gate_max_v).

## Active state

The pull-ups leave the bias where it was. At tt_3v3_27C, all schematic (runs `pd.base_sch` on the parent revision and `pd.check_fol`), the bias, channel and V-I figures agree to five digits (Is2 less Is1 35.776 uA, follower bias 5.2606 uA, gain 0.99993, Gm 50.587 uS), and the V-I output at zero input moves from 0.045199 to 0.045183 nA. The bias now starts from lines at VDDA instead of lines left partly charged, so start_us grows from 3.21 to 3.56 us at tt_3v3_27C, and from 4.46 to 4.58 us at ss_3v0_85C (core extracted, runs `pd.base_ss` and `pd.bias_ss`), against 5 us. With the follower pull-ups as well, all schematic, it reads 4.44 us at ss_3v0_85C and 4.24 us at ss_3v0_m20C (runs `pd.bias_ss85_fol` and `pd.bias_ss_fol`).

The top bench at tt_3v3_27C still wakes in 34.5 us with 0.0013 mV of error at READY, 1.263 uA/pH and 0.621 mA active, with the core extracted (run `pd.top`) and all schematic with the follower pull-ups (run `pd.top_fol`, 0.0012 mV).
