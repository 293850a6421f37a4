* channel: gain and linearity of both channels over pH at 58 mV/pH
.include benches/readout.sp

Vdda    vdda 0 dc {vdd} pwl(0 0 2u {vdd})
Vdds    vdds 0 dc {vddd} pwl(0 0 2u {vddd})
Vph     ph   0 7
Vvg     vg   0 1.5
Viout   iout vg 0
Xro     vdda vdds 0 ref ph ph iout vn vo ns os nd od vn2 vn2c t0 t1 t2 t3 t4 t5
+       readout slope_n=58m slope_o=58m
Xref    ref reftrim

* trim word, two's complement, T = 0
Vt0     t0 0 0
Vt1     t1 0 0
Vt2     t2 0 0
Vt3     t3 0 0
Vt4     t4 0 0
Vt5     t5 0 0

* Is2 replica on the same gate lines, for its knee
Xknee   kn vn2 vn2c 0 sink_is2
Vkn     kn 0 1

.control
set tcorner = $temp
* The trim's switched-off units settle slowly in the cold, where a 10 us
* power-up left Newton without an operating point at ss_3v0_m20C.
set equilibrium_cold_stop = 40u
source benches/equilibrium.ngs

* knee: output voltage where the replica's current is 1 % below its value at 1 V
op
let iflat = i(vkn)
set iflat = "$&iflat"
dc vkn 1 0.1 -0.005
let knee_i = -i(vkn)
let knee_at = -$iflat * 0.99
meas dc knee_v when knee_i = knee_at fall=1
set knee = "$&knee_v"

* reference servoed at 27 C and at the run's temperature
option temp=27
source benches/servo.ngs
op
let vref27 = v(ref)
set vref27 = "$&vref27"
option temp=$tcorner
source benches/servo.ngs
op
let vref = v(ref)
set vref = "$&vref"

* reference held, sweep by continuation from pH 4.01
alter v.xref.vuse dc = 0
alter v.xref.vtrim dc = $vref
dc vph 4.01 10.01 0.25
let vt = 58m * (v(ph) - 7)

* straight-line fit of each output over the threshold shift
let mx = mean(vt)
let sxx = mean(vt * vt) - mx * mx
let yn = v(vn)
let yo = v(vo)
let gain_n = -(mean(vt * yn) - mx * mean(yn)) / sxx
let gain_o = -(mean(vt * yo) - mx * mean(yo)) / sxx
let lin_n = vecmax(abs(yn - (mean(yn) - gain_n * (vt - mx)))) * 1000
let lin_o = vecmax(abs(yo - (mean(yo) - gain_o * (vt - mx)))) * 1000
echo "gain = $&gain_n"
echo "gain = $&gain_o"
echo "linearity_mv = $&lin_n"
echo "linearity_mv = $&lin_o"

* Is2 margin at pH 10.01
let smin = vecmin(v(ns))
let margin = smin - $knee
echo "is2_knee_v = $knee"
echo "is2_margin_v = $&margin"

* the same with the reference found at 27 C, by the same continuation
alter v.xref.vtrim dc = $vref27
dc vph 4.01 10.01 0.5
let last = length(v(ns)) - 1
let margin27 = v(ns)[last] - $knee
echo "is2_margin_held_v = $&margin27"
.endc
.end
