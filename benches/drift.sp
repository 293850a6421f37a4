* drift: input-referred differential output from -20 to 85 C, reference held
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
* reference found at 27 C and then held
option temp=27
op
let vref = v(ref)
set vref = "$&vref"
alter v.xref.vhold dc = $vref
alter v.xref.von dc = 0

* input-referred output at each end, from the response to 5.5 mV
option temp=-20
op
let cold0 = i(viout)
set cold0 = "$&cold0"
alter vphn dc = 7.1
op
let cold = $cold0 / ((i(viout) - $cold0) / 5.5m)
set cold = "$&cold"
alter vphn dc = 7

option temp=85
op
let hot0 = i(viout)
set hot0 = "$&hot0"
alter vphn dc = 7.1
op
let hot = $hot0 / ((i(viout) - $hot0) / 5.5m)

let drift = (hot - $cold) * 1000
let cold_mv = $cold * 1000
let hot_mv = hot * 1000
echo "drift_mv = $&drift"
echo "diff_cold_mv = $&cold_mv"
echo "diff_hot_mv = $&hot_mv"
echo "vref_v = $vref"
.endc
.end
