* channel: gain and linearity of both channels over pH at 58 mV/pH
.include benches/readout.sp

Vdda    vdda 0 {vdd}
Vdds    vdds 0 {vddd}
Vph     ph   0 7
Vvg     vg   0 1.5
Viout   iout vg 0
Xro     vdda vdds 0 ref ph ph iout vn vo ns os nd od vn2 vn2c readout slope_n=58m slope_o=58m
Xref    ref ns os refhold

* Is2 replica on the same gate lines, for its knee
Xknee   kn vn2 vn2c 0 sink_is2
Vkn     kn 0 1

.control
set tcorner = $temp

* knee: output voltage where the replica's current is 1 % below its value at 1 V
op
let iflat = i(vkn)
set iflat = "$&iflat"
dc vkn 1 0.1 -0.005
let knee_i = -i(vkn)
let knee_at = -$iflat * 0.99
meas dc knee_v when knee_i = knee_at fall=1
set knee = "$&knee_v"

* reference servoed at the run's temperature, then held for the sweep
op
let vref = v(ref)
alter v.xref.vhold dc = $&vref
alter v.xref.von dc = 0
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

* the same with the reference found at 27 C
alter v.xref.von dc = 1
alter vph dc = 7
option temp=27
op
let vref27 = v(ref)
alter v.xref.vhold dc = $&vref27
alter v.xref.von dc = 0
option temp=$tcorner
alter vph dc = 10.01
op
let margin27 = v(ns) - $knee
echo "is2_margin_held_v = $&margin27"
.endc
.end
