* psrr: input-referred output change with VDDA moved from 3.0 to 3.6 V, and at 1 and 100 kHz
.include benches/readout.sp

Vdda    vdda 0 dc {vdd} ac 0 pwl(0 0 2u {vdd})
Vdds    vdds 0 dc {vddd} pwl(0 0 2u {vddd})
Vphn    phn  0 7 ac 0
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
let iout0 = i(viout)[0]
let sens = (i(viout)[1] - iout0) / 5.5m
let vdd0 = v(vdda)[0]
set iout0 = "$&iout0"
set sens  = "$&sens"
set vdd0  = "$&vdd0"

* ----------------------------------------------------------------------------
* DC: VDDA from the corner's own value to each end of 3.0 to 3.6 V
* ----------------------------------------------------------------------------
set supply_top    = $iout0
set supply_bottom = $iout0
set supply_max    = $iout0
set supply_min    = $iout0
if $vdd0 < 3.59
  destroy all
  dc vdda $vdd0 3.6 0.05
  let last = length(i(viout)) - 1
  let top  = i(viout)[last]
  let high = vecmax(i(viout))
  let low  = vecmin(i(viout))
  set supply_top = "$&top"
  set supply_max = "$&high"
  set supply_min = "$&low"
end
if $vdd0 > 3.01
  destroy all
  dc vdda $vdd0 3.0 -0.05
  let last   = length(i(viout)) - 1
  let bottom = i(viout)[last]
  let high   = vecmax(i(viout))
  let low    = vecmin(i(viout))
  set supply_bottom = "$&bottom"
  if high > $supply_max
    set supply_max = "$&high"
  end
  if low < $supply_min
    set supply_min = "$&low"
  end
end

* signed change from 3.0 to 3.6 V, and the rejection from the whole span
* of the output over the range, which also catches a change that turns back
let supply_mv = ($supply_top - $supply_bottom) / $sens * 1000
let span_mv   = ($supply_max - $supply_min) / $sens * 1000
if span_mv > 0
  let psrr_dc = 20 * log10(600 / span_mv)
  set psrr_dc_db = "$&psrr_dc"
else
  set psrr_dc_db = ""
end
set supply_mv = "$&supply_mv"
set span_mv   = "$&span_mv"

* ----------------------------------------------------------------------------
* AC: VDDA, then the nitride threshold (1 pH is 55 mV), at 1 and 100 kHz
* (points 0 and 2 of one per decade). Each analysis starts from no vectors,
* so that one that fails leaves no figure of the one before.
* ----------------------------------------------------------------------------
alter vdda acmag = 1
destroy all
ac dec 1 1k 100k
let supply_1k   = mag(i(viout)[0])
let supply_100k = mag(i(viout)[2])
set supply_1k   = "$&supply_1k"
set supply_100k = "$&supply_100k"
alter vdda acmag = 0

alter vphn acmag = 1
destroy all
ac dec 1 1k 100k
let input_1k   = mag(i(viout)[0]) / 55m
let input_100k = mag(i(viout)[2]) / 55m
set input_1k   = "$&input_1k"
set input_100k = "$&input_100k"
alter vphn acmag = 0

* A supply path of exactly zero prints no figure, as above.
if $supply_1k > 0
  let psrr_1k = 20 * log10($input_1k / $supply_1k)
  set psrr_1k_db = "$&psrr_1k"
else
  set psrr_1k_db = ""
end
if $supply_100k > 0
  let psrr_100k = 20 * log10($input_100k / $supply_100k)
  set psrr_100k_db = "$&psrr_100k"
else
  set psrr_100k_db = ""
end

let sens_us       = $sens * 1e6
let sens_1k_us    = $input_1k * 1e6
let sens_100k_us  = $input_100k * 1e6
echo "sens_us = $&sens_us"
echo "sens_1k_us = $&sens_1k_us"
echo "sens_100k_us = $&sens_100k_us"
echo "vdda_v = $vdd0"
echo "supply_mv = $supply_mv"
echo "supply_span_mv = $span_mv"
echo "psrr_dc_db = $psrr_dc_db"
echo "psrr_1k_db = $psrr_1k_db"
echo "psrr_100k_db = $psrr_100k_db"
.endc
.end
