* ============================================================================
* readout_no_equilibrium.sp    readout stand-in with no operating point
* ============================================================================
* Both sources are fed by a current into a capacitor alone, which a
* transient integrates but which has no DC solution: the operating point
* must fail, never fall back to ngspice's transient one, and the bench must
* print no figure.
.include benches/isfet.sp

.subckt readout VDDA VDDS VSS REF PHN PHO IOUT VN VO NS OS ND OD VN2 VN2C
+ T0 T1 T2 T3 T4 T5
+ slope_n=55m slope_o=55m
Ins     VSS NS  1u
Cns     NS  VSS 1n
Ios     VSS OS  1u
Cos     OS  VSS 1n
Bvn     VN  VSS V = V(NS)
Bvo     VO  VSS V = V(OS)
Biout   VSS IOUT I = 50u*(V(VO) - V(VN))
Rvn2    VN2  VSS 1k
Rvn2c   VN2C VSS 1k
.ends readout
