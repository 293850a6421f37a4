* cmrr: input-referred output change with both thresholds moved together by 50 mV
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
source benches/servo.ngs

* reference held at its servo value, then moved (benches/common_mode.ngs)
op
let vref = v(ref)
set vref = "$&vref"
alter v.xref.vuse dc = 0
alter v.xref.vtrim dc = $vref
source benches/common_mode.ngs

let sens_us = $cm_sens * 1e6
echo "sens_us = $&sens_us"
echo "vref_v = $vref"
echo "cm_move_low_v = $cm_move_low"
echo "cm_move_high_v = $cm_move_high"
echo "cm_up_mv = $cm_up"
echo "cm_down_mv = $cm_down"
echo "cmrr_db = $cmrr_db"
.endc
.end
