* ============================================================================
* readout_noise_dead.sp    noise stand-in that does not see the input
* ============================================================================
* IOUT carries the resistor's noise but no part of VO - VN, so the
* sensitivity is zero and no figure can be referred to the input.
.param noise_sens = 0
.include tests/cases/readout_noise.inc
