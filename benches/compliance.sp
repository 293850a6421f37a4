* compliance: input-referred output change with the virtual ground moved from 1.3 to 1.7 V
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

* sensitivity at pH 7
destroy all
dc vphn 7 7.1 0.1
let sens = (i(viout)[1] - i(viout)[0]) / 5.5m
set sens = "$&sens"

* Each sweep walks the nitride sensor out from pH 7 by continuation and,
* at every pH, steps the virtual ground from 1.5 V to one end of the span;
* the first pair gives the change at pH 7, the last pair at the far pH.
* Each analysis starts from no vectors, so that one that fails leaves no
* figure of the one before.
destroy all
dc vvg 1.5 1.7 0.2 vphn 7 4 -0.25
let last = length(i(viout)) - 1
let change = (i(viout)[1] - i(viout)[0]) / $sens * 1000
set ph7_high = "$&change"
let change = (i(viout)[last] - i(viout)[last - 1]) / $sens * 1000
set ph4_high = "$&change"

destroy all
dc vvg 1.5 1.3 -0.2 vphn 7 4 -0.25
let last = length(i(viout)) - 1
let change = (i(viout)[1] - i(viout)[0]) / $sens * 1000
set ph7_low = "$&change"
let change = (i(viout)[last] - i(viout)[last - 1]) / $sens * 1000
set ph4_low = "$&change"

destroy all
dc vvg 1.5 1.7 0.2 vphn 7 10 0.25
let last = length(i(viout)) - 1
let change = (i(viout)[last] - i(viout)[last - 1]) / $sens * 1000
set ph10_high = "$&change"

destroy all
dc vvg 1.5 1.3 -0.2 vphn 7 10 0.25
let last = length(i(viout)) - 1
let change = (i(viout)[last] - i(viout)[last - 1]) / $sens * 1000
set ph10_low = "$&change"

* worst of the six, signed
set compliance = $ph7_high
foreach change $ph7_low $ph4_high $ph4_low $ph10_high $ph10_low
  if abs($change) > abs($compliance)
    set compliance = $change
  end
end

let sens_us = $sens * 1e6
echo "sens_us = $&sens_us"
echo "vg_ph7_high_mv = $ph7_high"
echo "vg_ph7_low_mv = $ph7_low"
echo "vg_ph4_high_mv = $ph4_high"
echo "vg_ph4_low_mv = $ph4_low"
echo "vg_ph10_high_mv = $ph10_high"
echo "vg_ph10_low_mv = $ph10_low"
echo "compliance_mv = $compliance"
.endc
.end
