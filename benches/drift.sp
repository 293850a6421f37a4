* drift: input-referred differential output from -20 to 85 C, reference held, untrimmed and after the trim search, and the common-mode rejection at 27 C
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

* The trim search runs only where trim_search is 1: the project's trim rows
* set it at the three drift corners, and the mismatch samples of the drift
* rows run without it, which saves CI about an hour of CPU time.
.param trim_search = 0
Vsearch search 0 {trim_search}

* trim word (benches/trim_word.ngs)
.include benches/trim_ramp.inc

.control
* reference found at 27 C, then held
alter v.xref.vuse dc = 0
alter v.xref.vtrim dc = -1.58
option temp=27
source benches/equilibrium.ngs
option temp=27
alter v.xref.vuse dc = 1
source benches/servo.ngs
op
let vref = v(ref)
set vref = "$&vref"
let trim_zero = i(viout)
set trim_zero = "$&trim_zero"
let trim_on = v(search)
set trim_on = "$&trim_on"
alter v.xref.vuse dc = 0
alter v.xref.vtrim dc = $vref

* both thresholds moved by 50 mV each way (benches/common_mode.ngs)
source benches/common_mode.ngs

* trim search at 27 C, kept for the trimmed ends below
if $trim_on > 0.5
  source benches/search.ngs
  set trim_kept_code = $trim_code
end

* Each end is reached by continuation in temperature from 27 C, with the
* nitride threshold at pH 7 and 7.1 at every step; the last two points give
* the output and its response to 5.5 mV.
dc vphn 7 7.1 0.1 temp 27 -20 -4.7
let last = length(i(viout)) - 1
let cold0 = i(viout)[last - 1]
let cold_sens = (i(viout)[last] - cold0) / 5.5m
let cold = cold0 / cold_sens
set cold = "$&cold"
set cold0 = "$&cold0"
set cold_sens = "$&cold_sens"

dc vphn 7 7.1 0.1 temp 27 85 5.8
let last = length(i(viout)) - 1
let hot0 = i(viout)[last - 1]
let hot_sens = (i(viout)[last] - hot0) / 5.5m
let hot = hot0 / hot_sens
set hot = "$&hot"
set hot0 = "$&hot0"
set hot_sens = "$&hot_sens"

* both ends again by Newton from the 27 C seed
alter vphn dc = 7
option temp = -20
op
let cold_check = (i(viout) - $cold0) * 1e9
set cold_check = "$&cold_check"
option temp = 85
op
let hot_check = (i(viout) - $hot0) * 1e9
set hot_check = "$&hot_check"

* both ends again with the word found at 27 C, swept in from T = 0 at
* each end (benches/trim_word.ngs) and referred to the input by the
* untrimmed sensitivity there
if $trim_on > 0.5
  set trim_code = $trim_kept_code
  set trim_zero = $hot0
  source benches/trim_word.ngs
  let trim_hot = $trim_iout / $hot_sens
  set trim_hot = "$&trim_hot"
  option temp = -20
  set trim_zero = $cold0
  source benches/trim_word.ngs
  let trim_cold = $trim_iout / $cold_sens
  set trim_cold = "$&trim_cold"
end

let drift = ($hot - $cold) * 1000
let cold_mv = $cold * 1000
let hot_mv = $hot * 1000
echo "drift_mv = $&drift"
echo "diff_cold_mv = $&cold_mv"
echo "diff_hot_mv = $&hot_mv"
echo "vref_v = $vref"
echo "cold_check_na = $cold_check"
echo "hot_check_na = $hot_check"
echo "cm_up_mv = $cm_up"
echo "cm_down_mv = $cm_down"
echo "cmrr_db = $cmrr_db"
if $trim_on > 0.5
  let trim_drift = ($trim_hot - $trim_cold) * 1000
  let trim_cold_mv = $trim_cold * 1000
  let trim_hot_mv = $trim_hot * 1000
  let trim_word = $trim_kept_code - 32
  echo "trim_drift_mv = $&trim_drift"
  echo "trim_cold_mv = $&trim_cold_mv"
  echo "trim_hot_mv = $&trim_hot_mv"
  echo "drift_trim_word = $&trim_word"
  echo "drift_trim_fail = $trim_fail"
end
.endc
.end
