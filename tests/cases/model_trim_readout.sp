* ============================================================================
* model_trim_readout.sp    behavioural readout fixture with a trim word
* ============================================================================
* Stand-in for benches/readout.sp in the tests of benches/model_trim.sp:
* each source follows REF less its sensor's threshold shift, and IOUT is
* 50 uS times the differential input plus STEP_UP mV for each step of T
* above zero and STEP_DOWN mV for each step below.
.include isfet.sp

.subckt readout VDDA VDDS VSS REF PHN PHO IOUT VN VO NS OS ND OD VN2 VN2C
+ T0 T1 T2 T3 T4 T5 slope_n=55m slope_o=55m
Bns     NS  VSS V = V(REF) - {slope_n} * (V(PHN) - 7)
Bos     OS  VSS V = V(REF) - {slope_o} * (V(PHO) - 7)
Bword   word VSS V = V(T0) + 2*V(T1) + 4*V(T2) + 8*V(T3) + 16*V(T4) - 32*V(T5)
Bout    VSS IOUT I = 50u * (V(OS) - V(NS)
+                           + 1m * (V(word) > 0 ? STEP_UP : STEP_DOWN) * V(word))

* loads on the fixture's other pins
Rvn     VN   VSS 1meg
Rvo     VO   VSS 1meg
Rnd     ND   VSS 1meg
Rod     OD   VSS 1meg
Rvn2    VN2  VSS 1meg
Rvn2c   VN2C VSS 1meg
Rvdda   VDDA VSS 1meg
.ends readout
