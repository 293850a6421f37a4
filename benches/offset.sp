* offset: input-referred differential offset with identical sensors
.include benches/readout.sp

Vdda    vdda 0 {vdd}
Vdds    vdds 0 {vddd}
Vphn    phn  0 7
Vpho    pho  0 7
Vvg     vg   0 1.5
Viout   iout vg 0
Xro     vdda vdds 0 ref phn pho iout vn vo ns os nd od vn2 vn2c readout
Xref    ref ns os refhold

.control
* pH 7 with the servo, then the nitride threshold moved by 5.5 mV
op
let vsn = v(ns)
let vso = v(os)
echo "source_nit_v = $&vsn"
echo "source_oxi_v = $&vso"
let iout0 = i(viout)
set iout0 = "$&iout0"
alter vphn dc = 7.1
op
let sens = (i(viout) - $iout0) / 5.5m
let offset = $iout0 / sens * 1000
echo "offset_mv = $&offset"
let sens_us = sens * 1e6
echo "sens_us = $&sens_us"
.endc
.end
