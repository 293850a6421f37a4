* ============================================================================
* cells_vi.sp    stand-in cells with a known V-I converter
* ============================================================================
* The followers are ideal buffers, so the converter's inputs are the bench's
* two sources. IOUT = 48 uS (INP - INN) + 24 nA + 10 nA/V (VDDA - 3.3 V):
* Gm 48 uS, and at zero input 0.5 mV input-referred at 3.3 V, 0.4375 mV at
* 3.0 V and 0.5625 mV at 3.6 V.
.subckt vi_conv VDDA VSS EN ENB IB INP INN IOUT PULLUP_GATE
Bvi     VSS  IOUT I = 48u*(V(INP) - V(INN)) + 24n + 10n*(V(VDDA) - 3.3)
Rib     IB   VDDA 500k
.ends vi_conv

.subckt follower_amp VDDA VSS EN ENB IB INP INN OUT PULLUP_GATE
Ebuf    OUT  VSS INP VSS 1
.ends follower_amp

.subckt follower_buf VDDA VSS EN ENB IB INP INN OUT PULLUP_GATE
Ebuf    OUT  VSS INP VSS 1
.ends follower_buf

.subckt vds_source VDDA VP1 VP1C A S VSS
Rset    A    S   20k
.ends vds_source

.subckt sink_is2 S VN2 VN2C VSS
Rsink   S    VSS 1meg
.ends sink_is2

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
Rf1     IBF1 VSS 1meg
Rf2     IBF2 VSS 1meg
Rf3     IBF3 VSS 1meg
Rf4     IBF4 VSS 1meg
Rvi     IBVI VSS 1meg
Rok     BIAS_OKB VSS 1meg
.ends bias_gen

.subckt pd_drive VDDA VSS EN ENB PULLUP_GATE
Rhold   PULLUP_GATE VDDA 1meg
.ends pd_drive

.subckt level_shift VDDA VDDS VSS IN EN ENB
Ren     EN   IN  1k
Renb    ENB  VSS 1k
.ends level_shift

.subckt cparasitic PLUS MINUS c=0
C1      PLUS MINUS {c}
.ends cparasitic
