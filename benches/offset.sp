* offset: input-referred differential offset with identical sensors
.include benches/readout.sp

Vdda    vdda 0 dc {vdd} pwl(0 0 2u {vdd})
Vdds    vdds 0 dc {vddd} pwl(0 0 2u {vddd})
Vphn    phn  0 7
Vpho    pho  0 7
Vvg     vg   0 1.5
Viout   iout vg 0
* trim word T = 0
Vt0     t0   0 0
Vt1     t1   0 0
Vt2     t2   0 0
Vt3     t3   0 0
Vt4     t4   0 0
Vt5     t5   0 0
Xro     vdda vdds 0 ref phn pho iout vn vo ns os nd od vn2 vn2c
+       t0 t1 t2 t3 t4 t5 readout
Xref    ref reftrim

.control
source benches/equilibrium.ngs

* pH 7 with both sources at 0.8 V
source benches/servo.ngs
op
echo "source_nit_v = $&v(ns)"
echo "source_oxi_v = $&v(os)"
let iout0 = i(viout)
set iout0 = "$&iout0"

* the nitride threshold moved by 5.5 mV
alter vphn dc = 7.1
op
let sens = (i(viout) - $iout0) / 5.5m
let offset = $iout0 / sens * 1000
let sens_us = sens * 1e6
echo "offset_mv = $&offset"
echo "sens_us = $&sens_us"
.endc
.end
