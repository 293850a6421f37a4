* ============================================================================
* readout_ground_a.sp    readout stand-in with known output conductance
* ============================================================================
* IOUT = 50 uS (OS - NS) + 25 nA + (10 nS + 2 nS (PHN - 7)) y + 20 nS/V y^2,
* y = V(IOUT) - 1.5 V. The input-referred changes in mV, at 1.7 and 1.3 V,
* are 0.056 and -0.024 at pH 7, 0.032 and 0 at pH 4, 0.08 and
* -0.048 at pH 10, the worst 0.08 mV at pH 10 and 1.7 V.
* Newton stops once an update is below the relative tolerance of the output
* current, 8 nA at pH 10 with the default, which would leave the quadratic
* term short by up to 0.8 nA after the sweep's 0.2 V steps.
.option reltol=1e-7

.include benches/isfet.sp

.subckt readout VDDA VDDS VSS REF PHN PHO IOUT VN VO NS OS ND OD VN2 VN2C
+ T0 T1 T2 T3 T4 T5
+ slope_n=55m slope_o=55m
Bns     NS  VSS V = V(REF) + 2.3875 - {slope_n}*(V(PHN) - 7)
Bos     OS  VSS V = V(REF) + 2.3875 - {slope_o}*(V(PHO) - 7)
Bvn     VN  VSS V = V(NS)
Bvo     VO  VSS V = V(OS)
Biout   VSS IOUT I = 50u*(V(OS) - V(NS)) + 25n
+       + (10n + 2n*(V(PHN) - 7))*(V(IOUT) - 1.5) + 20n*(V(IOUT) - 1.5)**2
Rvn2    VN2  VSS 1k
Rvn2c   VN2C VSS 1k
.ends readout
