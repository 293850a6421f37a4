* ============================================================================
* amiph_order_b.sp    amiph stand-in with known supply-fault answers
* ============================================================================
* Sensitivity 7.5 uA over 0.14988 V, 50.040 uS. VDDA draws 50 nA; bias_en
* and fol_en sit at 0.02 and 0.03 V while VDDD is absent; READY is 0.05 V
* with VDDA absent and rises at 336.005 us (35.005 us after VDDA returns)
* 10 nA off its settled value (0.19984 mV). In the 2.0 V dip READY falls at
* 372.305 us and sits at 0.03 V; while it is high IOUT has spikes of 20 and
* 40 nA (larger first), 0.79936 mV at most; a masked 1 uA spike follows. READY
* rises again at 420.005 us (27.505 us) 10 nA low (-0.19984 mV). In the
* 1.5 V dip READY falls at 465.205 us and sits at 0.04 V; spikes of 10 nA
* and -30 nA (larger first), 0.59952 mV at most; READY rises at 515.005 us
* (29.505 us) 25 nA high (0.49960 mV). In the step READY dips to 1.1 V and
* IOUT has a 45 nA spike, 0.89928 mV.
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
Vben    ben   VSS PWL(0 0.02 200u 0.02 201u 0)
Vfen    fen   VSS PWL(0 0.03 200u 0.03 201u 0)
Vready  READY VSS PWL(0 0 214u 0 215u 0.05 300u 0.05 301u 0 336u 0 336.01u 1.2
+                     372.3u 1.2 372.31u 0.03 420u 0.03 420.01u 1.2
+                     465.2u 1.2 465.21u 0.04 515u 0.04 515.01u 1.2
+                     600u 1.2 600.5u 1.1 601u 1.2)
Iout    VSS   IOUT PWL(0 0 336u 0 336.001u -3.74u 337u -3.74u 337.001u -3.75u
+                     372.09u -3.75u 372.1u -3.71u 372.11u -3.75u 372.19u -3.75u 372.2u -3.73u 372.21u -3.75u 372.39u -3.75u 372.4u -2.75u 372.41u -3.75u
+                     420u -3.75u 420.001u -3.76u 421u -3.76u 421.001u -3.75u
+                     465.04u -3.75u 465.05u -3.78u 465.06u -3.75u 465.14u -3.75u 465.15u -3.74u 465.16u -3.75u 465.29u -3.75u 465.3u -2.75u 465.31u -3.75u
+                     515u -3.75u 515.001u -3.725u 516u -3.725u 516.001u -3.75u
+                     590.99u -3.75u 591u -3.705u 591.01u -3.75u
+                     633u -3.75u 634u 3.75u)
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
