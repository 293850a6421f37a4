* ============================================================================
* readout_supply_warm.sp    readout stand-in with a known VDDA current
* ============================================================================
* IDDA = 0.5 mA (1 + 0.004/K (T - 27)): 0.406 mA at -20 C, 0.616 mA at 85 C, the larger at 85 C.
* The sensor sources follow their thresholds as in readout_drift.sp.
.include benches/isfet.sp

.subckt readout VDDA VDDS VSS REF PHN PHO IOUT VN VO NS OS ND OD VN2 VN2C
+ T0 T1 T2 T3 T4 T5
+ slope_n=55m slope_o=55m
Bns     NS  VSS V = V(REF) + 2.3875 - {slope_n}*(V(PHN) - 7)
Bos     OS  VSS V = V(REF) + 2.3875 - {slope_o}*(V(PHO) - 7)
Bvn     VN  VSS V = V(NS)
Bvo     VO  VSS V = V(OS)
Biout   VSS IOUT I = 50u*(V(OS) - V(NS))
Bidda   VDDA VSS I = 0.5m*(1 + 0.004*(temper - 27))
Rvn2    VN2  VSS 1k
Rvn2c   VN2C VSS 1k
.ends readout
