* model_readout: channel gains, output per pH and drift for the model
* ============================================================================
* model_readout.sp    enabled readout at DC, deck of benches/model.tcl
* ============================================================================
* benches/model.tcl writes this deck as run.sp in a folder of its own, with
* the corner's header, its cells and the project's root in place of the
* names below.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/trim_shift.sp
.include $ROOT/benches/isfet.sp

* ----------------------------------------------------------------------------
* Supplies, as in benches/readout.sp
* ----------------------------------------------------------------------------
* The power-up that seeds the operating points stops at ss_3v0_m20C with
* pd_switch's header in place of the ideal VDDS (doc/notes/model-dc-sweeps.md).
Vdda    vdda  0 dc {vdd} pwl(0 0 2u {vdd})
Vdds    vdds  0 dc {vddd} pwl(0 0 2u {vddd})
Rok     vdds  bias_okb 1meg

* enables held on, through the real level shifters
Rin     vdds enin 1k
Xlsb    vdda vdds 0 enin ben benb  level_shift
Xlsf    vdda vdds 0 enin fen fenb  level_shift

* ----------------------------------------------------------------------------
* Bias, core and converter into the 1.5 V virtual ground
* ----------------------------------------------------------------------------
Xdrive  vdda 0 ben benb pullup_gate                                          pd_drive
Xbias   vdda 0 ben benb vp1 vp1c vn2 vn2c ibf1 ibf2 ibf3 ibf4 ibvi bias_okb pullup_gate  bias_gen
Xcore   vdda 0 fen fenb vp1 vp1c vn2 vn2c ibf1 ibf2 ibf3 ibf4
+       nd nd ns od od os vn vn vo vo pullup_gate
+       u0 u1 u2 u3 u4 u5 ub0 ub1 ub2 ub3 ub4 ub5  core

* trim word T = 0, through level shifters as in the readout fixture
Vt0     t0   0 0
Vt1     t1   0 0
Vt2     t2   0 0
Vt3     t3   0 0
Vt4     t4   0 0
Vt5     t5   0 0
Xtrim   vdda vdds 0 T0 T1 T2 T3 T4 T5
+       U0 U1 U2 U3 U4 U5 UB0 UB1 UB2 UB3 UB4 UB5 trim_shift
Xvi     vdda 0 fen fenb ibvi vo vn iout pullup_gate  vi_conv
Vvg     vg   0 1.5
Viout   iout vg 0

* ----------------------------------------------------------------------------
* Sensors: the nitride sees the oxide's pH plus a step of its own
* ----------------------------------------------------------------------------
Vph     ph   0  7
Vstep   phn  ph 0
Xsn     nd ns ref phn  isfet_nit
Xso     od os ref ph   isfet_oxi
Xref    ref reftrim

.control
* The trim's switched-off units settle slowly in the cold, where a 10 us
* power-up left Newton without an operating point at ss_3v0_m20C.
set equilibrium_cold_stop = 40u
source benches/equilibrium.ngs

* pH 7, reference servoed at the run's temperature
source benches/servo.ngs
op
let vds = (v(nd) - v(ns) + v(od) - v(os)) / 2
let idda_ma = -i(vdda) * 1000
let iout7_na = i(viout) * 1e9
echo "vds_v = $&vds"
echo "idda_ma = $&idda_ma"
echo "iout_ph7_na = $&iout7_na"
let vref = v(ref)
set vref = "$&vref"

* Reference held; each pH is an operating point of its own from the seed. A
* dc sweep of the pH stops with no convergence where the oxide's bow term
* moves (doc/notes/model-dc-sweeps.md), while Newton from the seed
* converges at every point.
alter v.xref.vuse dc = 0
alter v.xref.vtrim dc = $vref
set list_ph = ""
set list_vn = ""
set list_vo = ""
set list_iout = ""
foreach ph 4.01 4.51 5.01 5.51 6.01 6.51 7.01 7.51 8.01 8.51 9.01 9.51 10.01
  alter vph dc = $ph
  op
  let point_vn = v(vn)
  let point_vo = v(vo)
  let point_iout = i(viout)
  set list_ph = "$list_ph $ph"
  set list_vn = "$list_vn ($&point_vn)"
  set list_vo = "$list_vo ($&point_vo)"
  set list_iout = "$list_iout ($&point_iout)"
end
alter vph dc = 7
setplot new
compose x values $list_ph
compose yn values $list_vn
compose yo values $list_vo
compose iout values $list_iout

* gain of each channel: straight line of its output over its own threshold
* shift, the oxide's with its bow
let x = x - 7
let vt_n = 55m * x
let vt_o = 30m * x + 1m * x * x
let gain_n = -(mean(vt_n * yn) - mean(vt_n) * mean(yn)) / (mean(vt_n * vt_n) - mean(vt_n) * mean(vt_n))
let gain_o = -(mean(vt_o * yo) - mean(vt_o) * mean(yo)) / (mean(vt_o * vt_o) - mean(vt_o) * mean(vt_o))
echo "gain_nit = $&gain_n"
echo "gain_oxi = $&gain_o"

* output per pH of the transistors, and the converter's secant over the same
* two points
let last = length(iout) - 1
let i401 = iout[0]
let i1001 = iout[last]
let ua_per_ph = (i1001 - i401) / 6 * 1e6
let din = (yo[last] - yn[last]) - (yo[0] - yn[0])
let gm_secant = (i1001 - i401) / din * 1e6
let ph_first = x[0] + 7
let ph_last = x[last] + 7
let i401_ua = i401 * 1e6
let i1001_ua = i1001 * 1e6
echo "ph_first = $&ph_first"
echo "ph_last = $&ph_last"
echo "iout_401_ua = $&i401_ua"
echo "iout_1001_ua = $&i1001_ua"
echo "ua_per_ph_transistors = $&ua_per_ph"
echo "gm_secant_us = $&gm_secant"

* drift: reference found at 27 C and held, each end reached by continuation
* in temperature with the nitride threshold at pH 7 and 7.1
option temp = 27
alter v.xref.vuse dc = 1
source benches/servo.ngs
op
let vref27 = v(ref)
set vref27 = "$&vref27"
alter v.xref.vuse dc = 0
alter v.xref.vtrim dc = $vref27

dc vstep 0 0.1 0.1 temp 27 -20 -4.7
let last = length(i(viout)) - 1
let cold0 = i(viout)[last - 1]
let cold = cold0 / ((i(viout)[last] - cold0) / 5.5m)
set cold = "$&cold"

dc vstep 0 0.1 0.1 temp 27 85 5.8
let last = length(i(viout)) - 1
let hot0 = i(viout)[last - 1]
let hot = hot0 / ((i(viout)[last] - hot0) / 5.5m)
set hot = "$&hot"

let drift = ($hot - $cold) / 105 * 1e6
echo "drift_uv_per_k = $&drift"
let cold_mv = $cold * 1000
let hot_mv = $hot * 1000
echo "diff_cold_mv = $&cold_mv"
echo "diff_hot_mv = $&hot_mv"
.endc
.end
