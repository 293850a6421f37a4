* ============================================================================
* readout.sp    enabled analog readout with two sensors, DC fixture
* ============================================================================
* Both enables come through the real level shifters from a VDDS input, so no
* ideal source drives a VDDA-domain gate. PHN and PHO carry each sensor's pH
* in volts; the oxide side uses the nitride model, so both sensors are the
* same device unless the bench gives them other slopes.
.include ../spice/core.sp
.include ../spice/trim_shift.sp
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
Xtrim   VDDA VDDS VSS T0 T1 T2 T3 T4 T5
+       U0 U1 U2 U3 U4 U5 UB0 UB1 UB2 UB3 UB4 UB5 trim_shift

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
