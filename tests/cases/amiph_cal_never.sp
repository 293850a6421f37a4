* ============================================================================
* amiph_cal_never.sp    amiph stand-in whose READY never rises
* ============================================================================
* As amiph_cal.sp, but READY stays low, so the bench must print no
* wake-up time and no error at READY.
.subckt amiph VDDA VDDD VSS NIT_D NIT_S OXI_D OXI_S IOUT CLK RST_N PD READY
+ CAL SIGN TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5
+ TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 TRIM_OUT4 TRIM_OUT5 CAL_FAIL
Vready  READY VSS 0
Iout    VSS IOUT PWL(0 0 190u 0 190.001u -2n 200u -2n 201u -1n 221u -1n 222u 123.5n)
Vtro0   TRIM_OUT0 VSS PWL(0 0 190u 0 190.01u 1.2)
Vtro1   TRIM_OUT1 VSS 0
Vtro2   TRIM_OUT2 VSS PWL(0 0 190u 0 190.01u 1.2)
Vtro3   TRIM_OUT3 VSS PWL(0 0 190u 0 190.01u 1.2)
Vtro4   TRIM_OUT4 VSS PWL(0 0 190u 0 190.01u 1.2)
Vtro5   TRIM_OUT5 VSS PWL(0 0 190u 0 190.01u 1.2)
Vcalf   CAL_FAIL  VSS 0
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
