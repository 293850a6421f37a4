* supply: VDDA current of the enabled readout from -20 to 85 C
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

* trim word at T = 0
.include benches/trim_ramp.inc

.control
* ----------------------------------------------------------------------------
* Corner temperature
* ----------------------------------------------------------------------------
source benches/equilibrium.ngs
source benches/servo.ngs
op
let idda_corner = -i(vdda) * 1000
set idda_corner = "$&idda_corner"
echo "idda_ma = $idda_corner"

* The reference is held where the servo left it, as the electrode would
* be, and each end of the range is reached by a sweep from the corner.
let vref = v(ref)
set vref = "$&vref"
alter v.xref.vuse dc = 0
alter v.xref.vtrim dc = $vref

* ----------------------------------------------------------------------------
* Temperature ends, by continuation
* ----------------------------------------------------------------------------
set idda_cold = $idda_corner
set idda_hot = $idda_corner
if $temp > -20
  let temp_step = (-20 - $temp) / 10
  dc temp $temp -20 $&temp_step
  let last = length(i(vdda)) - 1
  let idda_end = -i(vdda)[last] * 1000
  set idda_cold = "$&idda_end"
end
if $temp < 85
  let temp_step = (85 - $temp) / 10
  dc temp $temp 85 $&temp_step
  let last = length(i(vdda)) - 1
  let idda_end = -i(vdda)[last] * 1000
  set idda_hot = "$&idda_end"
end

* ----------------------------------------------------------------------------
* Largest of the three
* ----------------------------------------------------------------------------
let idda_max = $idda_cold
let idda_max_temp = -20
if $idda_corner > idda_max
  let idda_max = $idda_corner
  let idda_max_temp = $temp
end
if $idda_hot > idda_max
  let idda_max = $idda_hot
  let idda_max_temp = 85
end
echo "idda_cold_ma = $idda_cold"
echo "idda_hot_ma = $idda_hot"
echo "idda_max_ma = $&idda_max"
echo "idda_max_temp_c = $&idda_max_temp"
.endc
