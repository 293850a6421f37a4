* ============================================================================
* readout.sp    enabled analog readout with two sensors, DC fixture
* ============================================================================
* Both enables come through the real level shifters from a VDDS input, so no
* ideal source drives a VDDA-domain gate. PHN and PHO carry each sensor's pH
* in volts; the oxide side uses the nitride model, so both sensors are the
* same device unless the bench gives them other slopes.
* The seeding power-up of benches/equilibrium.ngs is the only transient of
* the benches that include this fixture, and it only gives Newton its
* starting point. A charge tolerance of 1 pC lets its steps grow over the
* small nodes: 32 s in place of 76 s at tt_3v3_27C, with the offset, the
* trimmed offset, the word and the carry step of offset sample 2 the same
* to 5 digits. The DC analyses that give every figure do not read it.
.option chgtol=1e-12

.include ../spice/core.sp
.include isfet.sp

* one Is2 unit as the schematic draws it, for the channel bench's knee replica
.include ../build/xschem/sink_is2.spice

.subckt readout VDDA VDDS VSS REF PHN PHO IOUT VN VO NS OS ND OD VN2 VN2C
+ T0 T1 T2 T3 T4 T5 slope_n=55m slope_o=55m

* enables held on
Rin1    VDDS ENIN  1k
Xlsb    VDDA VDDS VSS ENIN BEN BENB                              level_shift
Xlsf    VDDA VDDS VSS ENIN FEN FENB                              level_shift

* trim word
* T0 to T5 carry the bits of the two's complement word as levels from 0 to 1.
* They drive the trim lines at the level of the follower enable, the
* output level of the macro's own shifters, because the ratioed stage of a
* shifter switches within a few millivolts of its input, and Newton loses
* the operating point that a bench steps through it. The sign bit is
* crossed, which turns T into U = T + 32 for the nitride; the oxide takes
* the complement UB.
Bu0     U0  VSS V = V(FEN) * V(T0)
Bu1     U1  VSS V = V(FEN) * V(T1)
Bu2     U2  VSS V = V(FEN) * V(T2)
Bu3     U3  VSS V = V(FEN) * V(T3)
Bu4     U4  VSS V = V(FEN) * V(T4)
Bu5     U5  VSS V = V(FEN) * (1 - V(T5))
Bub0    UB0 VSS V = V(FEN) * (1 - V(T0))
Bub1    UB1 VSS V = V(FEN) * (1 - V(T1))
Bub2    UB2 VSS V = V(FEN) * (1 - V(T2))
Bub3    UB3 VSS V = V(FEN) * (1 - V(T3))
Bub4    UB4 VSS V = V(FEN) * (1 - V(T4))
Bub5    UB5 VSS V = V(FEN) * V(T5)

* bias, core and V-I converter
Xdrive  VDDA VSS BEN BENB PULLUP_GATE                                          pd_drive
Xbias   VDDA VSS BEN BENB VP1 VP1C VN2 VN2C IBF1 IBF2 IBF3 IBF4 IBVI BIAS_OKB PULLUP_GATE  bias_gen
Xcore   VDDA VSS FEN FENB VP1 VP1C VN2 VN2C IBF1 IBF2 IBF3 IBF4
+       ND ND NS OD OD OS VN VN VO VO PULLUP_GATE
+       U0 U1 U2 U3 U4 U5 UB0 UB1 UB2 UB3 UB4 UB5                core
Xvi     VDDA VSS FEN FENB IBVI VO VN IOUT PULLUP_GATE            vi_conv
Rok     VDDS BIAS_OKB 1meg

* sensors
Xsn     ND NS REF PHN   isfet_nit slope={slope_n}
Xso     OD OS REF PHO   isfet_nit slope={slope_o}
.ends readout
