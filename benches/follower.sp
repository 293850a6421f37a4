* follower: loop gain of every follower of the core with Tian's probe
* ============================================================================
* follower.sp    follower loop gain with Tian's probe
* ============================================================================
.include spice/core.sp
.include spice/trim_shift.sp
.include benches/isfet.sp

* ----------------------------------------------------------------------------
* Supplies and enables
* ----------------------------------------------------------------------------
Vdda    vdda  0  dc {vdd} pwl(0 0 2u {vdd})
Vdds    vdds  0  dc {vddd} pwl(0 0 2u {vddd})
Rin     vdds  enin 1k
Xlsb    vdda vdds 0 enin ben benb  level_shift
Xlsf    vdda vdds 0 enin fen fenb  level_shift

* ----------------------------------------------------------------------------
* Bias, core, sensors at pH 7 and the V-I converter as A1's load
* ----------------------------------------------------------------------------
Xdrive  vdda 0 ben benb pullup_gate                                          pd_drive
Xbias   vdda 0 ben benb vp1 vp1c vn2 vn2c ibf1 ibf2 ibf3 ibf4 ibvi bias_okb pullup_gate  bias_gen
Rok     vdds bias_okb 1meg

Vph     ph 0 7
Xref    ref isfet_vref
Xsn     nd ns ref ph  isfet_nit
Xso     od os ref ph  isfet_oxi

* Each follower output reaches its pin through a probe, ahead of the split
* to the follower's own inverting input and its load.
Xcore   vdda 0 fen fenb vp1 vp1c vn2 vn2c ibf1 ibf2 ibf3 ibf4
+       a2n nd ns a2o od os a1n vn a1o vo pullup_gate
+       u0 u1 u2 u3 u4 u5 ub0 ub1 ub2 ub3 ub4 ub5  core

* trim word T = 0, through level shifters as in the readout fixture
Vt0     t0   0 0
Vt1     t1   0 0
Vt2     t2   0 0
Vt3     t3   0 0
Vt4     t4   0 0
Vt5     t5   0 0
Xtrim   vdda vdds 0 t0 t1 t2 t3 t4 t5
+       u0 u1 u2 u3 u4 u5 ub0 ub1 ub2 ub3 ub4 ub5 trim_shift
Vpa2n   a2n nd  dc 0 ac 0
Ipa2n   0   nd  dc 0 ac 0
Vpa1n   a1n vn  dc 0 ac 0
Ipa1n   0   vn  dc 0 ac 0
Vpa2o   a2o od  dc 0 ac 0
Ipa2o   0   od  dc 0 ac 0
Vpa1o   a1o vo  dc 0 ac 0
Ipa1o   0   vo  dc 0 ac 0

Xvi     vdda 0 fen fenb ibvi vo vn iout pullup_gate  vi_conv
Vvg     vg 0 1.5
Viout   iout vg 0

.control
* The trim's switched-off units settle slowly in the cold, where a 10 us
* power-up left Newton without an operating point at ss_3v0_m20C.
set equilibrium_cold_stop = 40u
source benches/equilibrium.ngs

op
let offset_a2_mv = (v(nd) - v(xcore.xnit.a)) * 1000
let offset_a1_mv = (v(vn) - v(ns)) * 1000
echo "a2_offset_mv = $&offset_a2_mv"
echo "a1_offset_mv = $&offset_a1_mv"

* One loop at a time, voltage and then current injection, because a probe
* in A2's loop moves the sensor source, which is A1's input. Middlebrook's
* double injection: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti). Each probe's amplifier
* side carries the loop's name, and its load side sits 1 V below it.
foreach loop a2n a1n a2o a1o
  alter vp$loop acmag = 1
  ac dec 50 1 100meg
  let vx = v($loop) - 1
  set voltage_plot = $curplot
  alter vp$loop acmag = 0
  alter ip$loop acmag = 1
  ac dec 50 1 100meg
  let ix = i(vp$loop)
  alter ip$loop acmag = 0
  let tv = -({$voltage_plot}.vx + 1) / {$voltage_plot}.vx
  let ti = -ix / (1 + ix)
  let t = (tv * ti - 1) / (tv + ti + 2)
  let gain = db(t)
  let phase = cph(t) * 180 / pi
  meas ac unity when gain = 0 fall = 1
  meas ac phase_unity find phase when gain = 0 fall = 1
  let pm = 180 + phase_unity
  let gbw = unity / 1000
  let dc_gain = gain[0]
  echo "follower loop $loop"
  echo "pm_deg = $&pm"
  echo "gbw_khz = $&gbw"
  echo "loop_gain_db = $&dc_gain"
end
.endc
.end
