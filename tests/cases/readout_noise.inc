* ============================================================================
* readout_noise.inc    readout stand-in with known noise
* ============================================================================
* IOUT = noise_sens (VO - VN) + 50 uS (V(NX) - 0.1 V). NX is 10 kOhm
* carrying 10 uA from a noiseless source, with flicker noise of kf = 2e-12
* at af = 2, so its density is 4kTR + 2e-14/f in V^2/Hz, 1.65761e-16 V^2/Hz
* white at 27 C. The sensors are the bench models on 35 uA sinks, whose
* noise reaches IOUT and must not reach the figures.
.include benches/isfet.sp

.subckt readout VDDA VDDS VSS REF PHN PHO IOUT VN VO NS OS ND OD VN2 VN2C
+ T0 T1 T2 T3 T4 T5
+ slope_n=55m slope_o=55m

* sensors
Vnd     ND  VSS 2.5
Vod     OD  VSS 2.5
Xsn     ND  NS  REF PHN  isfet_nit slope={slope_n}
Xso     OD  OS  REF PHO  isfet_nit slope={slope_o}
Ins     NS  VSS 35u
Ios     OS  VSS 35u

* noise source
Inx     VSS NX  10u
Rnx     NX  VSS 10k  flicker
.model flicker r kf=2e-12 af=2

Bvn     VN  VSS V = V(NS)
Bvo     VO  VSS V = V(OS)
Biout   VSS IOUT I = {noise_sens}*(V(VO) - V(VN)) + 50u*(V(NX) - 0.1)
Rvn2    VN2  VSS 1k
Rvn2c   VN2C VSS 1k
.ends readout
