* ============================================================================
* amiph.sp    differential ISFET pH readout macro
* ============================================================================
.include core.sp

.subckt amiph VDDA VDDD VSS NIT_D NIT_S OXI_D OXI_S IOUT CLK RST_N PD READY

* switched logic supply and sequencer
Xpd     VDDD VDDS VSS PD READY POR_N BIAS_OKB                    pd_switch
Xseq    CLK RST_N PD POR_N BIAS_OKB BIAS_EN_S FOL_EN_S READY VDDS VSS seq

* enables into the VDDA domain
Xlsb    VDDA VDDS VSS BIAS_EN_S BEN BENB                         level_shift
Xlsf    VDDA VDDS VSS FOL_EN_S FEN FENB                          level_shift

* pull-ups of the PMOS gate lines, on in power-down
Xdrive  VDDA VSS BEN BENB PULLUP_GATE                            pd_drive

* analog; each follower loop closes at its pin
Xbias   VDDA VSS BEN BENB VP1 VP1C VN2 VN2C IBF1 IBF2 IBF3 IBF4 IBVI BIAS_OKB
+       PULLUP_GATE                                              bias_gen
Xcore   VDDA VSS FEN FENB VP1 VP1C VN2 VN2C IBF1 IBF2 IBF3 IBF4
+       NIT_D NIT_D NIT_S OXI_D OXI_D OXI_S VN VN VO VO PULLUP_GATE  core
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
