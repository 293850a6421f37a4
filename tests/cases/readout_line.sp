* ============================================================================
* readout_line.sp    readout stand-in with known gain, bow and offset
* ============================================================================
* Nitride output: gain 0.995, no bow. Oxide output: gain 1.005 with a bow of
* 1 mV u^2, u = (pH - 7.01)/3, whose straight-line residue over the channel
* bench's 25 points is 0.63889 mV at the ends. IOUT = 50 uS (VO - VN) + 25 nA.
* The Is2 stand-in is flat above 0.3 V and linear below, so its 1 % knee is
* at 0.297 V.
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
Bsink   S   VSS I = 55u*min(1, V(S, VSS)/0.3)
.ends sink_is2
