* ============================================================================
* readout_supply.sp    readout stand-in with known supply response
* ============================================================================
* IOUT = 50 uS (OS - NS) + 25 nA + 30 nS x + 100 nS/V x^2, x = VDDA - 3.3 V,
* and 0.1 pF from VDDA into IOUT. From 3.0 to 3.6 V the output moves by
* 18 nA (0.36 mV at the input) and spans 20.25 nA (0.405 mV, its lowest
* point at 3.15 V), so the DC rejection is 20 log10(600 / 0.405) =
* 63.414 dB. At 3.3 V the supply path is 30 nS in parallel with the
* capacitor: 64.435 dB at 1 kHz and 57.124 dB at 100 kHz. It is -30 nS at
* 3.0 V and 90 nS at 3.6 V: 64.435 and 54.894 dB at 1 kHz.
.include benches/isfet.sp

.subckt readout VDDA VDDS VSS REF PHN PHO IOUT VN VO NS OS ND OD VN2 VN2C
+ T0 T1 T2 T3 T4 T5
+ slope_n=55m slope_o=55m
Bns     NS  VSS V = V(REF) + 2.3875 - {slope_n}*(V(PHN) - 7)
Bos     OS  VSS V = V(REF) + 2.3875 - {slope_o}*(V(PHO) - 7)
Bvn     VN  VSS V = V(NS)
Bvo     VO  VSS V = V(OS)
Biout   VSS IOUT I = 50u*(V(OS) - V(NS)) + 25n + 30n*(V(VDDA) - 3.3)
+       + 100n*(V(VDDA) - 3.3)**2
Cpath   VDDA IOUT 0.1p
Rvn2    VN2  VSS 1k
Rvn2c   VN2C VSS 1k
.ends readout
