* ============================================================================
* amiph_slew_late.sp    amiph stand-in whose READY rises too late
* ============================================================================
* READY rises at 50.005 us, 45.005 us after the PD release and after the
* window of the settled values, so the bench stops and prints no
* sensitivity and no excursion.
.subckt amiph VDDA VDDD VSS NIT_D NIT_S OXI_D OXI_S IOUT CLK RST_N PD READY
+ CAL SIGN TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5
+ TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 TRIM_OUT4 TRIM_OUT5 CAL_FAIL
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
Rcal    CAL       VSS 1meg
Rsign   SIGN      VSS 1meg
Rtro0   TRIM_OUT0 VSS 1meg
Rtro1   TRIM_OUT1 VSS 1meg
Rtro2   TRIM_OUT2 VSS 1meg
Rtro3   TRIM_OUT3 VSS 1meg
Rtro4   TRIM_OUT4 VSS 1meg
Rtro5   TRIM_OUT5 VSS 1meg
Rcalf   CAL_FAIL  VSS 1meg
.ends amiph
