* ============================================================================
* cells_two_pole.sp    stand-in cells with known follower loops
* ============================================================================
* Each follower is a two-pole amplifier, A0 = 1e5 with poles at 2.5 Hz and
* f2, behind 1 ohm, so its unity-feedback loop gain is known: A2 has f2 =
* 400 kHz (unity at 219.2 kHz, 61.27 degrees), A1 has f2 = 150 kHz (unity at
* 167.0 kHz, 41.92 degrees). The other cells only bias the bench's nodes,
* and kit devices that the bench places itself become plain elements.
.subckt two_pole INP INN OUT f2=400k
G1      0   n1  INP INN 1
R1      n1  0   1e5
C1      n1  0   {1/(6.283185307*1e5*2.5)}
E2      n2a 0   n1  0   1
R2      n2a n2  1k
C2      n2  0   {1/(6.283185307*1e3*f2)}
E3      o   0   n2  0   1
Ro      o   OUT 1
.ends two_pole

.subckt follower_amp VDDA VSS EN ENB IB INP INN OUT PULLUP_GATE
Xamp    INP INN OUT two_pole f2=400k
Rib     IB  VDDA 500k
.ends follower_amp

.subckt follower_buf VDDA VSS EN ENB IB INP INN OUT PULLUP_GATE
Xamp    INP INN OUT two_pole f2=150k
Rib     IB  VDDA 500k
.ends follower_buf

* trim held at zero
.subckt trim_dac VDDA VSS VN2 VN2C A S B0 B1 B2 B3 B4 B5 B6 PULLUP_GATE
Ropen  A S 1e15
.ends trim_dac

.subckt bias_gen VDDA VSS EN ENB VP1 VP1C VN2 VN2C IBF1 IBF2 IBF3 IBF4 IBVI BIAS_OKB
+ PULLUP_GATE
Rp1     VP1  VSS 1meg
Rp1c    VP1C VSS 1meg
Rn2     VN2  VSS 1meg
Rn2c    VN2C VSS 1meg
Rok     BIAS_OKB VSS 1meg
.ends bias_gen

.subckt pd_drive VDDA VSS EN ENB PULLUP_GATE
Rhold   PULLUP_GATE VDDA 1meg
.ends pd_drive

* node A held, so nothing but A2's own two poles lies in its loop
.subckt vds_source VDDA VP1 VP1C A S VSS
Va      A    VSS 1.2
Rset    A    S   20k
.ends vds_source

.subckt sink_is2 S VN2 VN2C VSS
Iis2    S    VSS 55u
.ends sink_is2

* the converter's inputs load A1 with 1 pF each, whose pole behind A1's
* 1 ohm lies far above the loops' unity frequencies
.subckt vi_conv VDDA VSS EN ENB IB INP INN IOUT PULLUP_GATE
Gvi     VSS  IOUT INP INN 50u
Cinp    INP  VSS 1p
Cinn    INN  VSS 1p
Rib     IB   VDDA 500k
.ends vi_conv

.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 m=1
Rds     d   s   100k
.ends sg13_hv_pmos

.subckt cparasitic PLUS MINUS c=0
C1      PLUS MINUS {c}
.ends cparasitic

.subckt level_shift VDDA VDDS VSS IN EN ENB
Ren     EN   IN  1k
Renb    ENB  VSS 1k
.ends level_shift
