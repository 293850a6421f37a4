* ============================================================================
* amiph_sweep.sp    amiph stand-in with IOUT exactly 1.25 uA/pH
* ============================================================================
* IOUT follows 1.25 uA (pH - 7) on the sweep bench's buffer schedule, and
* READY rises at 40 us. (The later PWL points, a power-down cycle from an
* earlier schedule of the bench, fall after its end.) IOUT is 7.5 nA above
* its pH 4.01 value until 41 us, so the error at READY (40.005 us, 35.005 us
* after the release) is 7.5 nA over 50.04 uS, 0.14988 mV.
.subckt amiph VDDA VDDD VSS NIT_D NIT_S OXI_D OXI_S IOUT CLK RST_N PD READY
+ CAL SIGN TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5
+ TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 TRIM_OUT4 TRIM_OUT5 CAL_FAIL
Vready  READY VSS PWL(0 0 40u 0 40.01u 1.2 110u 1.2 110.01u 0 152u 0 152.01u 1.2)
Iout    VSS IOUT PWL(0 -3.73u 41u -3.73u 41.001u -3.7375u 45u -3.7375u 46u -0.175u 61u -0.175u 62u 0 77u 0 78u 2.725u 93u 2.725u 94u 3.7625u 110u 3.7625u 111u 0 146u 0 147u 3.7629u)
Rnd     NIT_D VSS 1meg
Rns     NIT_S VSS 1meg
Rod     OXI_D VSS 1meg
Ros     OXI_S VSS 1meg
Rclk    CLK   VSS 1meg
Rrst    RST_N VSS 1meg
Rpd     PD    VSS 1meg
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
