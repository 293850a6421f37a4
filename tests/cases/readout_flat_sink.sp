* ============================================================================
* readout_flat_sink.sp    readout stand-in whose Is2 never leaves saturation
* ============================================================================
* As readout_line.sp, but the Is2 stand-in is flat down to 0.1 V, so no knee
* lies in the sweep and the knee and margin figures must not be numbers.
.include benches/isfet.sp

.subckt readout VDDA VDDS VSS REF PHN PHO IOUT VN VO NS OS ND OD VN2 VN2C
+ T0 T1 T2 T3 T4 T5
+ slope_n=55m slope_o=55m
Bns     NS  VSS V = V(REF) + 2.3875 - 0.995*{slope_n}*(V(PHN) - 7)
Bos     OS  VSS V = V(REF) + 2.3875 - 1.005*{slope_o}*(V(PHO) - 7) + 1m*((V(PHO) - 7.01)/3)**2
Bvn     VN  VSS V = V(NS)
Bvo     VO  VSS V = V(OS)
Biout   VSS IOUT I = 50u*(V(VO) - V(VN)) + 25n
Rvn2    VN2  VSS 1k
Rvn2c   VN2C VSS 1k
.ends readout

.subckt sink_is2 S VN2 VN2C VSS
Bsink   S   VSS I = 55u
.ends sink_is2
