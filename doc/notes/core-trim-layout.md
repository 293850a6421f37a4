# core: trim cells drawn

## 1 Design
The trim_dac of both channels is drawn in `layout/core.tcl` above the
follower rows, from the same kit generators, guard rings, Metal3 tracks
and Metal4 spines as the rest of the core. Its devices are drawn as the
following units.

| Unit | Devices (trim_dac) | W/L (um) | Fingers | Per channel | Drawn as |
|---|---|---|---|---|---|
| trim_unit | XMU0A to XMU63D | 0.96/10 | 4 | 64 | one stack of four gates, D - - - S, inner nodes in the diffusion |
| trim_switch | XMS0 to XMS63 | 1/1 | 1 | 64 | beside its stack, in the same row |
| trim_sum | XMSC | 20/3 | 4 | 1 | one unit |
| trim_split | XMPM1 to XMPN2 | 2/10 each gate | 2 | 30 | one finger of each level, D I S |
| trim_pcascode | XMPCM, XMPCA, XMPCN | 2/2 | 1 | 30 | one finger |
| trim_diode | XMND1, XMND2 | 9.5/10 each gate | 2 | 2 | one finger of each level |
| trim_sink | XMNO1, XMNO2 | 9.43/10 each gate | 2 | 2 | one finger of each level |
| trim_ncascode | XMNCD, XMNCO | 8/3 | 2 | 4 | half of a device |
| pullup | XMUP1, XMUP2 | 1/1 | 1 | 2 | as the followers' pull-ups |

The trim bits reach the core as the ports U0 to U5 (nitride channel) and
UB0 to UB5 (oxide channel), each on a Metal4 spine at its channel's edge
and labelled there like the other ports. The sixth bit is VSS in the
nitride channel and EN in the oxide one. The port order is that of
`spice/core.sp`:

    VDDA VSS EN ENB VP1 VP1C VN2 VN2C IBF1 IBF2 IBF3 IBF4
    NIT_D NIT_FB NIT_S OXI_D OXI_FB OXI_S VN VN_FB VO VO_FB PULLUP_GATE
    U0 U1 U2 U3 U4 U5 UB0 UB1 UB2 UB3 UB4 UB5

## 2 Trim array
The 128 units of both channels form one array of 32 rows of 4 stacks,
each stack with its switch on its right and a dummy stack tied to VSS at
each row end. The channels alternate on a checkerboard. A half turn about
the array's centre maps each channel onto itself, and a mirror across the
columns maps the nitride cells onto the oxide ones, so every set made of
whole pairs has its centroid at the centre. The nitride pairs, counted
along the rows of the lower half, take their bits from a ruler sequence,
which gives the following spread (rows counted from 0 at the bottom).

| Bit | Units per channel | Pairs | Place |
|---|---|---|---|
| 5 | 32 | 16 | one unit of each channel in every row |
| 4 | 16 | 8 | every other row, both channels |
| 3 | 8 | 4 | every fourth row |
| 2 | 4 | 2 | every eighth row |
| 1 | 2 | 1 | rows 7 and 24 |
| 0 and 6 | 1 each | 1 | rows 15 and 16, next to the centre |

The centroid of each channel's bits 1 to 5, and so of its total, is at
the centre exactly, which was checked by listing the array from
`trim_cell`. Bits 0 and 6 are single units and sit half a row and half a
column from it. The carries at bits 4 and 5 thus compare sets whose
centroids coincide, so a linear gradient moves neither side of a carry.

## 3 Mirrors
Each channel's splitter is drawn in six side rows of five units in the
pattern below (M the master, A the leg into node A, N the leg into the
NMOS diode), which gives the 15 : 4 : 11 fingers a common centroid with
the single odd units of M and N next to the centre. The cascodes follow the
same order in two rows, and the NMOS diode and sink are drawn as D O O D,
their cascodes likewise.

| Row | Units, from the axis out |
|---|---|
| 1 | M N M N M |
| 2 | A M N M A |
| 3 | N M N M N |
| 4 | N M M M N |
| 5 | A M N M A |
| 6 | M N M N M |

## 4 Results
The run below is `signoff run signoff/core.toml` on the extracted layout
of commit c185fee, kept as `build/signoff/layout_core_final` (the first
full run, on commit 327bbd5 with the same geometry, is
`build/signoff/layout_core_run1`). `make rules` ran on the same GDS.

| Check | Result |
|---|---|
| DRC (kit deck) | pass |
| LVS (against build/core/core.spice) | pass |
| pex | pass |
| planted layout fault (open Is2 source) | caught by LVS |
| `make rules` (LU.b, wide-line spacing) | pass |
| device range, extracted core | 2178 MOS devices inside the model range |
| core_stability | no value, see section 5 |

The core grew from 517.2 x 834.2 um to 541.2 x 1392.4 um (0.431 to
0.754 mm2). The trim array takes 32 rows of about 13 um, the splitter,
cascode and mirror rows ten more, and the ten new spines on each side
give the 24 um of width. The extracted core holds 1702 NMOS and 476 PMOS
instances (1054 MOS before), of which 256 are the shorted trim dummies.
The benches that simulate the extracted core may be expected to slow
down in proportion.

## 5 Stability with the trim pins
The follower bench `benches/follower.sp` still instantiates the core with
23 ports, so ngspice stops on the extracted core's 35 ports and
core_stability gives no value until the bench passes the trim bits. The
margins below were taken from a copy of the project in which that bench
passes the bits through level shifters at T = 0, with `signoff run
signoff/core.toml --only spec` on the extracted layout of commit 327bbd5
(kept as `build/signoff/layout_core_stability`).
The loops are listed in the bench's order.

| Corner | a2n | a1n | a2o | a1o |
|---|---|---|---|---|
| tt_3v3_27C | 74.07 | 72.26 | 74.18 | 72.65 |
| ss_3v0_85C | 79.51 | 74.36 | 79.61 | 74.75 |
| ff_3v6_m20C | 68.23 | 69.85 | 68.35 | 70.25 |
| ss_3v0_m20C, 40 us power-up | 69.79 | 73.73 | 69.90 | 74.11 |

The worst margin, 68.2 deg, is that of the core before the trim (68.1
deg at worst in `core-model-range.md`) and well above the 45 deg row.

At ss_3v0_m20C the seeded operating point failed (gmin and source
stepping) after the bench's 10 us power-up. The same deck with the core
as its schematic failed in the same way ("Too many iterations without
convergence"), so the failure comes with the trim circuit at that corner
and not with the layout. With the power-up of `benches/equilibrium.ngs`
lengthened to 40 us in the scratch copy, both converged: the schematic
core gave 70.8 and 75.7 deg (A2 and A1 loops, both channels alike), and
the extracted core the row above (ngspice on the deck and extracted
netlist of the signoff run, in `build/signoff/layout_m20_extracted`, the
schematic ones in `build/signoff/layout_m20_schematic` and
`layout_m20_schematic_10us`). The trim's
nodes had not settled within 10 us there, so the power-up of the benches
that carry the trim needs to be longer at that corner.

## 6 Attempts
The first build failed DRC and LVS. The inner columns of each stack kept
only their via stack, below the Metal2 minimum area (M2.d, 576 places),
so each now gets a short Metal2 patch, and the dummy stacks tie their
inner columns to VSS as well, so netgen sees them as shorted. The first
splitter unit of the first two rows (M, then A) gave two local spines the
same x, shorting PMMID to PAMID, so a local spine now takes the first pin
of its net that keeps 1 um from every local spine already placed over the
same rows.
