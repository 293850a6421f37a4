* ============================================================================
* amiph_slew_late.sp    amiph stand-in whose READY rises too late
* ============================================================================
* READY rises at 50.005 us, 45.005 us after the PD release and after the
* window of the settled values, so the bench stops and prints no
* sensitivity and no excursion.
.subckt amiph VDDA VDDD VSS NIT_D NIT_S OXI_D OXI_S IOUT CLK RST_N PD READY
Ia      VDDA  VSS 50n
Vns     NIT_S VSS 0.79
Vos     OXI_S VSS 0.81
Rnd     NIT_D VSS 1meg
Rod     OXI_D VSS 1meg
Rclk    CLK   VSS 1meg
Rrst    RST_N VSS 1meg
Rpd     PD    VSS 1meg
Vready  READY VSS PWL(0 0 50u 0 50.01u 1.2 94.3u 1.2 94.31u 0)
Iout    VSS   IOUT PWL(0 0 50u 0 50.001u -3.75u)
.ends amiph
