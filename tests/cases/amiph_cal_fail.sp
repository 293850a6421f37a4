* ============================================================================
* amiph_cal_fail.sp    amiph stand-in whose search fails
* ============================================================================
* As amiph_cal.sp, but CAL_FAIL rises with READY and TRIM_OUT stays at
* TRIM_IN, 000000. IOUT is -2 nA
* at READY, -1 nA settled and 123.5 nA after the 2.49 mV step: 50 uS, an
* error of -0.04 mV at READY and a residual of -0.02 mV.
.subckt amiph VDDA VDDD VSS NIT_D NIT_S OXI_D OXI_S IOUT CLK RST_N PD READY
+ CAL SIGN TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5
+ TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 TRIM_OUT4 TRIM_OUT5 CAL_FAIL
Vready  READY VSS PWL(0 0 190u 0 190.01u 1.2)
Iout    VSS IOUT PWL(0 0 190u 0 190.001u -2n 200u -2n 201u -1n 221u -1n 222u 123.5n)
Vtro0   TRIM_OUT0 VSS 0
Vtro1   TRIM_OUT1 VSS 0
Vtro2   TRIM_OUT2 VSS 0
Vtro3   TRIM_OUT3 VSS 0
Vtro4   TRIM_OUT4 VSS 0
Vtro5   TRIM_OUT5 VSS 0
Vcalf   CAL_FAIL  VSS PWL(0 0 190u 0 190.01u 1.2)
Rnd     NIT_D VSS 1meg
Rod     OXI_D VSS 1meg
Rns     NIT_S VSS 1meg
Ros     OXI_S VSS 1meg
Rclk    CLK   VSS 1meg
Rrst    RST_N VSS 1meg
Rpd     PD    VSS 1meg
Rcal    CAL   VSS 1meg
Rsign   SIGN  VSS 1meg
.ends amiph
