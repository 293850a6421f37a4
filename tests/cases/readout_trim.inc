* ============================================================================
* readout_trim.inc    readout stand-in with a known trim and offset
* ============================================================================
* The word T moves the nitride output by -0.25 mV a code, as a rising
* threshold does, so IOUT = 50 uS (VO - VN) + trim_offset_a rises by 12.5 nA
* a code at pH 7. The sign bit weighs trim_weight5 codes (32 in a good
* trim). Both .params come from the case file.
.include benches/isfet.sp

.subckt readout VDDA VDDS VSS REF PHN PHO IOUT VN VO NS OS ND OD VN2 VN2C
+ T0 T1 T2 T3 T4 T5 slope_n=55m slope_o=55m
Bword   TW  VSS V = (V(T0) > 0.5 ? 1 : 0) + (V(T1) > 0.5 ? 2 : 0) + (V(T2) > 0.5 ? 4 : 0)
+                 + (V(T3) > 0.5 ? 8 : 0) + (V(T4) > 0.5 ? 16 : 0)
+                 - (V(T5) > 0.5 ? {trim_weight5} : 0)
Bns     NS  VSS V = V(REF) + 2.3875 - 0.995*{slope_n}*(V(PHN) - 7) - 0.25m*V(TW)
Bos     OS  VSS V = V(REF) + 2.3875 - 0.995*{slope_o}*(V(PHO) - 7)
Bvn     VN  VSS V = V(NS)
Bvo     VO  VSS V = V(OS)
Biout   VSS IOUT I = 50u*(V(VO) - V(VN)) + {trim_offset_a}
Rvn2    VN2  VSS 1k
Rvn2c   VN2C VSS 1k
.ends readout
