* ============================================================================
* readout_common_b.sp    readout stand-in with known common-mode response
* ============================================================================
* IOUT = 50 uS (OS - NS) + 25 nA - 10 nS dREF + 0.4 uS/V dREF^2, dREF the
* move of REF from its servo value of -1.5875 V. REF down by 50 mV moves
* both thresholds up, and the input-referred changes are 0.03 mV up and
* 0.01 mV down, so the rejection is 20 log10(50 / 0.03) = 64.437 dB.
.include benches/isfet.sp

.subckt readout VDDA VDDS VSS REF PHN PHO IOUT VN VO NS OS ND OD VN2 VN2C
+ T0 T1 T2 T3 T4 T5
+ slope_n=55m slope_o=55m
Bns     NS  VSS V = V(REF) + 2.3875 - {slope_n}*(V(PHN) - 7)
Bos     OS  VSS V = V(REF) + 2.3875 - {slope_o}*(V(PHO) - 7)
Bvn     VN  VSS V = V(NS)
Bvo     VO  VSS V = V(OS)
Biout   VSS IOUT I = 50u*(V(OS) - V(NS)) + 25n + -10n*(V(REF) + 1.5875)
+       + 0.4u*(V(REF) + 1.5875)**2
Rvn2    VN2  VSS 1k
Rvn2c   VN2C VSS 1k
.ends readout
