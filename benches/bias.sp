* bias start-up from discharged gate lines with the core loads
* ============================================================================
* bias.sp    bias_gen start-up from discharged nodes into the core
* ============================================================================
.include spice/core.sp
.include spice/trim_shift.sp

* ----------------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------------
* The DC values are the end values of the ramps, for the equilibrium.
vdda   vdda   0  dc {vdd} pwl(0 0 100n {vdd})
vbias  vdda   vdd_bias 0
vlogic vlogic 0  dc {vddd} pwl(0 0 100n {vddd})

* Every node starts discharged (uic), the supplies ramp up in 100 ns, and
* EN rises to VDDL, one diode below VDDA, at 200 ns through a 10 ns edge.
ven    en_src  0  dc {vdd-0.7} pwl(0 0 200n 0 210n {vdd-0.7})
venb   enb_src 0  dc 0 pwl(0 0 100n {vdd-0.7} 200n {vdd-0.7} 210n 0)
ren    en_src  en   1k
renb   enb_src enb  1k

xdrive vdda 0 en enb pullup_gate pd_drive
xbias vdd_bias 0 en enb vp1 vp1c vn2 vn2c ibf1 ibf2 ibf3 ibf4 ibvi bias_okb pullup_gate bias_gen

* ----------------------------------------------------------------------------
* Loads: the core, enabled with the bias, sources held at 0.8 V
* ----------------------------------------------------------------------------
* Is1 shows as the drop across Rset, Is2 less Is1 as the current into each
* held source; each follower's bias comes through its own current probe.
vibf1  ibf1 core_f1 0
vibf2  ibf2 core_f2 0
vibf3  ibf3 core_f3 0
vibf4  ibf4 core_f4 0
xcore  vdda 0 en enb vp1 vp1c vn2 vn2c core_f1 core_f2 core_f3 core_f4
+      nit_d nit_d nit_s oxi_d oxi_d oxi_s vn vn vo vo pullup_gate
+      u0 u1 u2 u3 u4 u5 ub0 ub1 ub2 ub3 ub4 ub5  core

* trim word T = 0, through level shifters as in the readout fixture
Vt0     t0   0 0
Vt1     t1   0 0
Vt2     t2   0 0
Vt3     t3   0 0
Vt4     t4   0 0
Vt5     t5   0 0
Xtrim   vdda vlogic 0 t0 t1 t2 t3 t4 t5
+       u0 u1 u2 u3 u4 u5 ub0 ub1 ub2 ub3 ub4 ub5 trim_shift
vsn    nit_s 0  0.8
vso    oxi_s 0  0.8
cnd    nit_d 0  200p
cod    oxi_d 0  200p

* vi_conv bias into its usual PMOS diode, 10 um fingers
vibvi  ibvi load_vi 0
xload_vi load_vi load_vi vdda vdda sg13_hv_pmos w=20u l=2u ng=2 m=1

* weak pull-up of BIAS_OKB, under 0.5 uA
xpullup bias_okb 0 vlogic vlogic sg13_hv_pmos w=0.3u l=10u ng=1 m=1

* Rset replica, four units as in vds_source, at the bias of the real one;
* Is1 is the drop across Rset over this chain's resistance.
vrep_a rep_a 0  1.2
vrep_s rep_s 0  0.8
xrep1  rep_a rep1  0 rppd w=4u l=76.6u
xrep2  rep1  rep2  0 rppd w=4u l=76.6u
xrep3  rep2  rep3  0 rppd w=4u l=76.6u
xrep4  rep3  rep_s 0 rppd w=4u l=76.6u

.control
* ----------------------------------------------------------------------------
* Start-up, first pass only
* ----------------------------------------------------------------------------
* benches/equilibrium.ngs parses this deck a second time with nodesets,
* which a uic transient would take as its initial state, so the start-up
* runs before it, and its figures wait in variables.
if $?equilibrium_seeded
else
* With 10 ns steps the run at ff_3v6_m20C stopped 187 ns in, in power-down,
* on a time step too small (doc/notes/bias-bench-step.md).
  tran 5n 21u 0 5n uic
  let t_en = 205n

* settled values
  let drop_n = v(xcore.xnit.a) - v(nit_s)
  let drop_o = v(xcore.xoxi.a) - v(oxi_s)
  meas tran is1a_end find drop_n at=20.9u
  meas tran is1b_end find drop_o at=20.9u
  meas tran is2a_end find i(vsn) at=20.9u
  meas tran is2b_end find i(vso) at=20.9u
  meas tran ibf1_end find i(vibf1) at=20.9u
  meas tran ibf2_end find i(vibf2) at=20.9u
  meas tran ibf3_end find i(vibf3) at=20.9u
  meas tran ibf4_end find i(vibf4) at=20.9u
  meas tran ibvi_end find i(vibvi) at=20.9u
  meas tran irep find i(vrep_a) at=20.9u

* last exit from the 1 % band, per current
  let e1 = abs(drop_n/is1a_end - 1)
  let e2 = abs(drop_o/is1b_end - 1)
  let e3 = abs(i(vsn)/is2a_end - 1)
  let e4 = abs(i(vso)/is2b_end - 1)
  let e5 = abs(i(vibf1)/ibf1_end - 1)
  let e6 = abs(i(vibf2)/ibf2_end - 1)
  let e7 = abs(i(vibf3)/ibf3_end - 1)
  let e8 = abs(i(vibf4)/ibf4_end - 1)
  let e9 = abs(i(vibvi)/ibvi_end - 1)
  let emax = e1
  let emax = (emax gt e2)*emax + (emax le e2)*e2
  let emax = (emax gt e3)*emax + (emax le e3)*e3
  let emax = (emax gt e4)*emax + (emax le e4)*e4
  let emax = (emax gt e5)*emax + (emax le e5)*e5
  let emax = (emax gt e6)*emax + (emax le e6)*e6
  let emax = (emax gt e7)*emax + (emax le e7)*e7
  let emax = (emax gt e8)*emax + (emax le e8)*e8
  let emax = (emax gt e9)*emax + (emax le e9)*e9
  meas tran t_settle when emax=0.01 fall=last
  let start = (t_settle - t_en)*1e6

* Is2 of each channel, Is1 through Rset plus the current into the source
  let rset = -0.4/irep
  let is2_n = drop_n/rset - i(vsn)
  let is2_o = drop_o/rset - i(vso)
  let is2_n_end = is1a_end/rset - is2a_end
  let is2_o_end = is1b_end/rset - is2b_end

* bias ok, pull-up overcome, after EN; a failed measure keeps the old
* value, so -1 marks a bias_ok that never rose
  let ok_margin = v(bias_okb) - 0.5*v(vlogic)
  let bias_ok_at = -1
  meas tran bias_ok_at when ok_margin=0 fall=last from=205n
  if bias_ok_at > 0
    meas tran is2_n_ok find is2_n at=$&bias_ok_at
    meas tran is2_o_ok find is2_o at=$&bias_ok_at
    let fraction_n = is2_n_ok/is2_n_end
    let fraction_o = is2_o_ok/is2_o_end
    set fraction_n = "$&fraction_n"
    set fraction_o = "$&fraction_o"
  end

* current, active
  meas tran idd_on avg i(vbias) from=20u to=21u
  let active_ua = abs(idd_on)*1e6

* kept for the second pass
  set start = "$&start"
  set is1a_end = "$&is1a_end"
  set is1b_end = "$&is1b_end"
  set is2a_end = "$&is2a_end"
  set is2b_end = "$&is2b_end"
  set ibf1_end = "$&ibf1_end"
  set ibf2_end = "$&ibf2_end"
  set ibf3_end = "$&ibf3_end"
  set ibf4_end = "$&ibf4_end"
  set ibvi_end = "$&ibvi_end"
  set active_ua = "$&active_ua"
end

* ----------------------------------------------------------------------------
* Newton equilibrium of the same deck
* ----------------------------------------------------------------------------
* The trim's switched-off units settle slowly in the cold, where a 10 us
* power-up left Newton without an operating point at ss_3v0_m20C.
set equilibrium_cold_stop = 40u
source benches/equilibrium.ngs
op

* Each end current against its equilibrium; 0.1 % or better, or the bias
* has settled elsewhere. Either that or a bias_ok that never rose prints
* no start-up time.
let q1 = abs($is1a_end/(v(xcore.xnit.a) - v(nit_s)) - 1)
let q2 = abs($is1b_end/(v(xcore.xoxi.a) - v(oxi_s)) - 1)
let q3 = abs($is2a_end/i(vsn) - 1)
let q4 = abs($is2b_end/i(vso) - 1)
let q5 = abs($ibf1_end/i(vibf1) - 1)
let q6 = abs($ibf2_end/i(vibf2) - 1)
let q7 = abs($ibf3_end/i(vibf3) - 1)
let q8 = abs($ibf4_end/i(vibf4) - 1)
let q9 = abs($ibvi_end/i(vibvi) - 1)
let qmax = q1
let qmax = (qmax gt q2)*qmax + (qmax le q2)*q2
let qmax = (qmax gt q3)*qmax + (qmax le q3)*q3
let qmax = (qmax gt q4)*qmax + (qmax le q4)*q4
let qmax = (qmax gt q5)*qmax + (qmax le q5)*q5
let qmax = (qmax gt q6)*qmax + (qmax le q6)*q6
let qmax = (qmax gt q7)*qmax + (qmax le q7)*q7
let qmax = (qmax gt q8)*qmax + (qmax le q8)*q8
let qmax = (qmax gt q9)*qmax + (qmax le q9)*q9
let off_pct = qmax*100
echo "end_off_equilibrium_pct = $&off_pct"
if qmax le 1e-3
  if $?fraction_n
    echo "start_us = $start"
  else
    echo "bias_ok never rose: no start-up time"
  end
else
  echo "end currents off the equilibrium by $&off_pct %: no start-up time"
end

if $?fraction_n
  echo "is2_fraction_at_ok = $fraction_n"
  echo "is2_fraction_at_ok = $fraction_o"
else
  echo "bias_ok never rose: no Is2 fraction"
end

let rset_drop_n = $is1a_end
let rset_drop_o = $is1b_end
let net_n_ua = abs($is2a_end)*1e6
let net_o_ua = abs($is2b_end)*1e6
let ibf_ua = abs($ibf1_end)*1e6
let ibvi_ua = abs($ibvi_end)*1e6
echo "rset_drop_v = $&rset_drop_n"
echo "rset_drop_v = $&rset_drop_o"
echo "is2_less_is1_ua = $&net_n_ua"
echo "is2_less_is1_ua = $&net_o_ua"
echo "ibf_ua = $&ibf_ua"
echo "ibvi_ua = $&ibvi_ua"
echo "active_ua = $active_ua"
.endc
.end
