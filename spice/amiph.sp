* ============================================================================
* amiph.sp    differential ISFET pH readout macro
* ============================================================================
.include core.sp
.include trim_shift.sp

.subckt amiph VDDA VDDD VSS NIT_D NIT_S OXI_D OXI_S IOUT CLK RST_N PD READY
+ CAL SIGN TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5
+ TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 TRIM_OUT4 TRIM_OUT5 CAL_FAIL

* switched logic supply and sequencer
Xpd     VDDD VDDS VSS PD READY POR_N BIAS_OKB                    pd_switch
Xseq    CLK RST_N PD POR_N BIAS_OKB CAL SIGN
+       TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 BIAS_EN_S FOL_EN_S READY
+       TRIM_S0 TRIM_S1 TRIM_S2 TRIM_S3 TRIM_S4 TRIM_S5
+       TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 TRIM_OUT4 TRIM_OUT5 CAL_FAIL VDDS VSS seq
Xclamp  VSS PD TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 TRIM_OUT4 TRIM_OUT5 CAL_FAIL
+                                                                out_clamp

* enables into the VDDA domain
Xlsb    VDDA VDDS VSS BIAS_EN_S BEN BENB                         level_shift
Xlsf    VDDA VDDS VSS FOL_EN_S FEN FENB                          level_shift

* trim word into the VDDA domain
Xtrim   VDDA VDDS VSS TRIM_S0 TRIM_S1 TRIM_S2 TRIM_S3 TRIM_S4 TRIM_S5
+       TU0 TU1 TU2 TU3 TU4 TU5 TUB0 TUB1 TUB2 TUB3 TUB4 TUB5    trim_shift

* pull-ups of the PMOS gate lines, on in power-down
Xdrive  VDDA VSS BEN BENB PULLUP_GATE                            pd_drive

* analog; each follower loop closes at its pin
Xbias   VDDA VSS BEN BENB VP1 VP1C VN2 VN2C IBF1 IBF2 IBF3 IBF4 IBVI BIAS_OKB
+       PULLUP_GATE                                              bias_gen
Xcore   VDDA VSS FEN FENB VP1 VP1C VN2 VN2C IBF1 IBF2 IBF3 IBF4
+       NIT_D NIT_D NIT_S OXI_D OXI_D OXI_S VN VN VO VO PULLUP_GATE
+       TU0 TU1 TU2 TU3 TU4 TU5 TUB0 TUB1 TUB2 TUB3 TUB4 TUB5    core
Xvi     VDDA VSS FEN FENB IBVI VO VN IOUT PULLUP_GATE            vi_conv

* wire loads
Xwvn    VN    VSS cparasitic C=100f
Xwvo    VO    VSS cparasitic C=100f
Xwio    IOUT  VSS cparasitic C=100f
Xwibvi  IBVI  VSS cparasitic C=50f
Xwen1   BEN   VSS cparasitic C=50f
Xwen2   FEN   VSS cparasitic C=100f
Xwpu    PULLUP_GATE VSS cparasitic C=100f
.ends amiph
