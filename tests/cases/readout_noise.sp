* ============================================================================
* readout_noise.sp    noise stand-in, sensitivity 50 uS
* ============================================================================
* With the sensitivity equal to the 50 uS that carries V(NX), the resistor's
* noise is input-referred as it stands: 142.006, 19.1249 and 12.9522
* nV/sqrt(Hz) at 1 Hz, 100 Hz and 10 kHz. The floor, the lowest density up
* to 100 kHz, is 12.8826 nV/sqrt(Hz) at 100 kHz, and the density squared is
* twice the floor's at 2e-14 / (4kTR + 4e-19) = 120.365 Hz. The integral from
* 0.1 to 100 Hz, 99.9 * 4kTR + 2e-14 * ln(1000), is 0.393338 uV rms. The two
* sensors add (8kT/3)/gm + 4kT * 100 Ohm each, with gm = 140 uS at 35 uA,
* 0.126894 uV rms over the same band.
.param noise_sens = 50u
.include tests/cases/readout_noise.inc
