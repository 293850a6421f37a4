* ============================================================================
* readout_swapped.sp    readout stand-in whose outputs rise with threshold
* ============================================================================
* Both outputs move with the threshold instead of against it (gain -1), and
* IOUT carries -25 nA, so the offset reads -0.5 mV.
.include benches/isfet.sp

.subckt readout VDDA VDDS VSS REF PHN PHO IOUT VN VO NS OS ND OD VN2 VN2C
+ T0 T1 T2 T3 T4 T5
+ slope_n=55m slope_o=55m
Bns     NS  VSS V = V(REF) + 2.3875 - {slope_n}*(V(PHN) - 7)
Bos     OS  VSS V = V(REF) + 2.3875 - {slope_o}*(V(PHO) - 7)
Bvn     VN  VSS V = 1.6 - V(NS)
Bvo     VO  VSS V = 1.6 - V(OS)
Biout   VSS IOUT I = 50u*(V(OS) - V(NS)) - 25n
Rvn2    VN2  VSS 1k
Rvn2c   VN2C VSS 1k
.ends readout

.subckt sink_is2 S VN2 VN2C VSS
Bsink   S   VSS I = 55u*min(1, V(S, VSS)/0.3)
.ends sink_is2
