* ============================================================================
* readout_drift.sp    readout stand-in with known temperature drift
* ============================================================================
* IOUT = Gm (OS - NS) + 25 nA + 0.1 nA/K (T - 27), Gm = 50 uS (1 + 0.002/K
* (T - 27)): the input-referred output is 0.44812 mV at -20 C and 0.55197 mV
* at 85 C, so the drift is 0.10385 mV. A common-mode term of 10 nS dREF +
* 0.4 uS/V dREF^2, dREF the move of REF from its servo value of -1.5875 V,
* gives 0.01 mV with REF 50 mV down and 0.03 mV with REF 50 mV up, and
* 64.437 dB.
.include benches/isfet.sp

.subckt readout VDDA VDDS VSS REF PHN PHO IOUT VN VO NS OS ND OD VN2 VN2C
+ T0 T1 T2 T3 T4 T5
+ slope_n=55m slope_o=55m
Bns     NS  VSS V = V(REF) + 2.3875 - {slope_n}*(V(PHN) - 7)
Bos     OS  VSS V = V(REF) + 2.3875 - {slope_o}*(V(PHO) - 7)
Bvn     VN  VSS V = V(NS)
Bvo     VO  VSS V = V(OS)
Biout   VSS IOUT I = 50u*(1 + 0.002*(temper - 27))*(V(OS) - V(NS)) + 25n + 0.1n*(temper - 27)
+       + 10n*(V(REF) + 1.5875) + 0.4u*(V(REF) + 1.5875)**2
Rvn2    VN2  VSS 1k
Rvn2c   VN2C VSS 1k
.ends readout
