* ============================================================================
* amiph_slew_b.sp    amiph stand-in with known answers in a slow VDDA fall
* ============================================================================
* READY rises at 38.005 us (33.005 us after the PD release). IOUT is
* 3.75 uA at pH 10.01 and -3.75 uA from 46 us, 7.5 uA over 0.14988 V,
* 50.040 uS. A 1 uA spike at 50 us, before the fall, is outside its
* window. The fall starts at 90 us, at 0.05 V/us from 3.3 V. While READY
* is high in the fall IOUT has spikes of 20 and 40 nA (larger first),
* 0.79936 mV at most. READY falls at 94.305 us, 4.305 us into the fall,
* with VDDA at 3.3 - 4.305 * 0.05 = 3.08475 V, and a 1 uA spike after
* that is masked.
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
Vready  READY VSS PWL(0 0 38u 0 38.01u 1.2 94.3u 1.2 94.31u 0)
Iout    VSS   IOUT PWL(0 0 38u 0 38.001u 3.75u 45u 3.75u 46u -3.75u
+                     49.99u -3.75u 50u -2.75u 50.01u -3.75u
+                     91.99u -3.75u 92u -3.71u 92.01u -3.75u
+                     92.99u -3.75u 93u -3.73u 93.01u -3.75u
+                     95.99u -3.75u 96u -2.75u 96.01u -3.75u)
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
