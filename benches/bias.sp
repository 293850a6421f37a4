* bias start-up from discharged gate lines with the core loads
* ============================================================================
* bias.sp    bias_gen start-up, currents and power-down
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------------
vdda   vdda   0  {vdd}
vbias  vdda   vdd_bias 0
vlogic vlogic 0  {vddd}

* EN rises to VDDL (one diode below VDDA) at 1 us through a 10 ns edge
ven    en_src  0  pwl(0 0 1u 0 1.01u {vdd-0.7})
venb   enb_src 0  pwl(0 {vdd-0.7} 1u {vdd-0.7} 1.01u 0)
ren    en_src  en   1k
renb   enb_src enb  1k

xbias vdd_bias 0 en enb vp1 vp1c vn2 vn2c ibf1 ibf2 ibf3 ibf4 ibvi bias_okb bias_gen

* ----------------------------------------------------------------------------
* Channel loads, both channels
* ----------------------------------------------------------------------------
vis1a  vdda   is1a  0
vis1b  vdda   is1b  0
xsrc_a is1a vp1 vp1c node_a1 node_s1 0 vds_source
xsrc_b is1b vp1 vp1c node_a2 node_s2 0 vds_source
va1    node_a1 0  1.2
va2    node_a2 0  1.2
vs1    node_s1 0  0.8
vs2    node_s2 0  0.8

vis2a  sink_s1 sink_1 0
vis2b  sink_s2 sink_2 0
xsink_a sink_1 vn2 vn2c 0 sink_is2
xsink_b sink_2 vn2 vn2c 0 sink_is2
vk1    sink_s1 0  0.8
vk2    sink_s2 0  0.8

* ----------------------------------------------------------------------------
* Follower and vi_conv IB inputs
* ----------------------------------------------------------------------------
vibf1  ibf1 load_f1 0
vibf2  ibf2 load_f2 0
vibf3  ibf3 load_f3 0
vibf4  ibf4 load_f4 0
vibvi  ibvi load_vi 0
xload_f1 load_f1 load_f1 vdda vdda sg13_hv_pmos w=10u l=2u ng=1 m=1
xload_f2 load_f2 load_f2 vdda vdda sg13_hv_pmos w=10u l=2u ng=1 m=1
xload_f3 load_f3 load_f3 vdda vdda sg13_hv_pmos w=10u l=2u ng=1 m=1
xload_f4 load_f4 load_f4 vdda vdda sg13_hv_pmos w=10u l=2u ng=1 m=1
xload_vi load_vi load_vi vdda vdda sg13_hv_pmos w=20u l=2u ng=1 m=1

* weak pull-up of BIAS_OKB, under 0.5 uA
xpullup bias_okb 0 vlogic vlogic sg13_hv_pmos w=0.3u l=10u ng=1 m=1

.control
tran 5n 21u 0 10n
let t_en = 1.005e-6

* settled values
meas tran is1a_end find i(vis1a) at=20.9u
meas tran is1b_end find i(vis1b) at=20.9u
meas tran is2a_end find i(vis2a) at=20.9u
meas tran is2b_end find i(vis2b) at=20.9u
meas tran ibf1_end find i(vibf1) at=20.9u
meas tran ibf2_end find i(vibf2) at=20.9u
meas tran ibf3_end find i(vibf3) at=20.9u
meas tran ibf4_end find i(vibf4) at=20.9u
meas tran ibvi_end find i(vibvi) at=20.9u

* last exit from the 1 % band, per current
let e1 = abs(i(vis1a)/is1a_end - 1)
let e2 = abs(i(vis1b)/is1b_end - 1)
let e3 = abs(i(vis2a)/is2a_end - 1)
let e4 = abs(i(vis2b)/is2b_end - 1)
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
let start_us = (t_settle - t_en)*1e6

* bias ok, pull-up overcome
let ok_margin = v(bias_okb) - 0.5*v(vlogic)
meas tran t_ok when ok_margin=0 fall=1
let bias_ok_us = (t_ok - t_en)*1e6

* currents, active and disabled
meas tran idd_on avg i(vbias) from=20u to=21u
meas tran idd_off avg i(vbias) from=0.2u to=0.95u
let active_ua = abs(idd_on)*1e6
let pd_na = abs(idd_off)*1e9
let is1_ua = abs(is1a_end)*1e6
let is1b_ua = abs(is1b_end)*1e6
let is2_ua = abs(is2a_end)*1e6
let is2b_ua = abs(is2b_end)*1e6
let ibf_ua = abs(ibf1_end)*1e6
let ibvi_ua = abs(ibvi_end)*1e6

echo "start_us = $&start_us"
echo "bias_ok_us = $&bias_ok_us"
echo "is1_ua = $&is1_ua"
echo "is1_ua = $&is1b_ua"
echo "is2_ua = $&is2_ua"
echo "is2_ua = $&is2b_ua"
echo "ibf_ua = $&ibf_ua"
echo "ibvi_ua = $&ibvi_ua"
echo "active_ua = $&active_ua"
echo "pd_na = $&pd_na"
.endc
.end
