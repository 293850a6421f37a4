* ============================================================================
* trim_in.inc    calibration pins of the whole-circuit benches
* ============================================================================
* CAL and SIGN low; TRIM_IN carries the two's complement word trim_in, a
* .param of the deck, whose bits are those of trim_in + 64.
Vcal    cal      0 0
Vsign   sign     0 0
Vti0    trim_in0 0 {vddd * (floor((trim_in + 64) / 1)  - 2 * floor((trim_in + 64) / 2))}
Vti1    trim_in1 0 {vddd * (floor((trim_in + 64) / 2)  - 2 * floor((trim_in + 64) / 4))}
Vti2    trim_in2 0 {vddd * (floor((trim_in + 64) / 4)  - 2 * floor((trim_in + 64) / 8))}
Vti3    trim_in3 0 {vddd * (floor((trim_in + 64) / 8)  - 2 * floor((trim_in + 64) / 16))}
Vti4    trim_in4 0 {vddd * (floor((trim_in + 64) / 16) - 2 * floor((trim_in + 64) / 32))}
Vti5    trim_in5 0 {vddd * (floor((trim_in + 64) / 32) - 2 * floor((trim_in + 64) / 64))}

* output loads
Ctro0   trim_out0 0 1p
Ctro1   trim_out1 0 1p
Ctro2   trim_out2 0 1p
Ctro3   trim_out3 0 1p
Ctro4   trim_out4 0 1p
Ctro5   trim_out5 0 1p
Ccalf   cal_fail  0 1p
