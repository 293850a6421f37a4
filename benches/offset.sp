* offset: input-referred differential offset with identical sensors, untrimmed and after the trim search
.include benches/readout.sp

Vdda    vdda 0 dc {vdd} pwl(0 0 2u {vdd})
Vdds    vdds 0 dc {vddd} pwl(0 0 2u {vddd})
Vphn    phn  0 7
Vpho    pho  0 7
Vvg     vg   0 1.5
Viout   iout vg 0
Xro     vdda vdds 0 ref phn pho iout vn vo ns os nd od vn2 vn2c t0 t1 t2 t3 t4 t5
+       readout
Xref    ref reftrim

* trim word (benches/trim_word.ngs)
.include benches/trim_ramp.inc

.control
source benches/equilibrium.ngs

* pH 7 with both sources at 0.8 V, and the nitride threshold moved by
* 5.5 mV, in one sweep: each analysis costs about 5 s of set-up with the
* mismatch models (benches/trim_word.ngs)
source benches/servo.ngs
dc vphn 7 7.1 0.1
let source_nit = v(ns)[0]
let source_oxi = v(os)[0]
echo "source_nit_v = $&source_nit"
echo "source_oxi_v = $&source_oxi"
let iout0 = i(viout)[0]
set iout0 = "$&iout0"
let sens = (i(viout)[1] - $iout0) / 5.5m
let offset = $iout0 / sens * 1000
let sens_us = sens * 1e6
set sens = "$&sens"
echo "offset_mv = $&offset"
echo "sens_us = $&sens_us"

* trim search and the offset left after it
set trim_zero = $iout0
source benches/search.ngs
let trim_offset = $trim_iout / $sens * 1000
let trim_word = $trim_code - 32
echo "trim_offset_mv = $&trim_offset"
echo "trim_word = $&trim_word"
echo "trim_fail = $trim_fail"

* step at the carry into the sign bit, where 31 units give way to 32 others
set trim_code = 31
source benches/trim_word.ngs
let carry_step = ($iout0 - $trim_iout) / $sens * 1000
echo "carry_step_mv = $&carry_step"
.endc
.end
