* ============================================================================
* readout_trim_drift.sp    trim stand-in with known temperature drift
* ============================================================================
* IOUT = Gm (OS - NS) + 30 nA + 0.1 nA/K (T - 27), Gm = 50 uS (1 + 0.002/K
* (T - 27)), and the word T moves NS by -0.25 mV a code. The search at 27 C
* finds T = -3, so the trimmed input-referred output is -0.191501 mV at
* -20 C and -0.108423 mV at 85 C; both drifts are 0.083078 mV.
.include benches/isfet.sp

.subckt readout VDDA VDDS VSS REF PHN PHO IOUT VN VO NS OS ND OD VN2 VN2C
+ T0 T1 T2 T3 T4 T5 slope_n=55m slope_o=55m
Bword   TW  VSS V = (V(T0) > 0.5 ? 1 : 0) + (V(T1) > 0.5 ? 2 : 0) + (V(T2) > 0.5 ? 4 : 0)
+                 + (V(T3) > 0.5 ? 8 : 0) + (V(T4) > 0.5 ? 16 : 0) - (V(T5) > 0.5 ? 32 : 0)
Bns     NS  VSS V = V(REF) + 2.3875 - {slope_n}*(V(PHN) - 7) - 0.25m*V(TW)
Bos     OS  VSS V = V(REF) + 2.3875 - {slope_o}*(V(PHO) - 7)
Bvn     VN  VSS V = V(NS)
Bvo     VO  VSS V = V(OS)
Biout   VSS IOUT I = 50u*(1 + 0.002*(temper - 27))*(V(OS) - V(NS)) + 30n + 0.1n*(temper - 27)
Rvn2    VN2  VSS 1k
Rvn2c   VN2C VSS 1k
.ends readout
