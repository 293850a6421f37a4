* ============================================================================
* bias_settles_low.sp    bias stand-in still 5 % low at the end
* ============================================================================
* As bias_settles.sp, but 0.05 of the level comes through 1 ms: at
* 20.9 us the level is 0.95 + 0.05 * (1 - exp(-20.695 / 1000)) = 0.951024,
* 4.8976 % under the equilibrium, while it stays inside its own 1 % band
* from about 2.3 us. bias_ok falls at a level of 0.9, an Is2 fraction of
* 0.9 / 0.951024 = 0.946349 of the end value.
.subckt bias_gen VDDA VSS EN ENB VP1 VP1C VN2 VN2C IBF1 IBF2 IBF3 IBF4 IBVI BIAS_OKB
+ PULLUP_GATE
* fast share of the level, 0.5 us
Efast  fast_drive VSS EN VSS {0.95/(vdd-0.7)}
Rfast  fast_drive fast 1k
Cfast  fast VSS 500p
* slow share of the level, 1 ms
Eslow  slow_drive VSS EN VSS {0.05/(vdd-0.7)}
Rslow  slow_drive slow 1meg
Cslow  slow VSS 1n
Blevel VN2 VSS v = v(fast) + v(slow)
* supply and outputs
Gdd    VDDA VSS VN2 VSS 60u
Gf1    IBF1 VSS VN2 VSS 5u
Gf2    IBF2 VSS VN2 VSS 5u
Gf3    IBF3 VSS VN2 VSS 5u
Gf4    IBF4 VSS VN2 VSS 5u
Gvi    IBVI VSS VN2 VSS 10u
* bias_ok at a level of 0.9
Sok    BIAS_OKB VSS VN2 VSS okswitch
.model okswitch sw vt=0.9 vh=0 ron=1k roff=1e12
Rp1    VP1  VSS 1meg
Rp1c   VP1C VSS 1meg
Rn2c   VN2C VSS 1meg
.ends bias_gen

* trim word shifters, outputs held low
.subckt level_shift VDDA VDDS VSS IN EN ENB
Ren    EN  VSS 1meg
Renb   ENB VSS 1meg
.ends level_shift

.subckt pd_drive VDDA VSS EN ENB PULLUP_GATE
Rhold  PULLUP_GATE VDDA 1meg
.ends pd_drive

.subckt core VDDA VSS EN ENB VP1 VP1C VN2 VN2C IBF1 IBF2 IBF3 IBF4
+ NIT_D NIT_FB NIT_S OXI_D OXI_FB OXI_S VN VN_FB VO VO_FB PULLUP_GATE
+ U0 U1 U2 U3 U4 U5 UB0 UB1 UB2 UB3 UB4 UB5
Xnit   VN2 NIT_S VSS channel
Xoxi   VN2 OXI_S VSS channel
Vf1    IBF1 VSS 1
Vf2    IBF2 VSS 1
Vf3    IBF3 VSS 1
Vf4    IBF4 VSS 1
Rnd    NIT_D VSS 1meg
Rod    OXI_D VSS 1meg
Rvn    VN    VSS 1meg
Rvo    VO    VSS 1meg
.ends core

.subckt channel VN2 S VSS
* Rset drop, and Is2 less Is1 out of the source
Ea     a S VN2 VSS 0.4
Gnet   S VSS VN2 VSS 35u
.ends channel

* kit devices of the bench: the PMOS as 10 kOhm, rppd as 5 kOhm
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 m=1
R1     d s 10k
.ends sg13_hv_pmos
.subckt rppd 1 2 bn w=1u l=1u
R1     1 2 5k
.ends rppd
