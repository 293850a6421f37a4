* vi_conv transconductance and zero-input current with A1 drivers
* ============================================================================
* vi.sp    vi_conv Gm and zero-input output current
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and enables
* ----------------------------------------------------------------------------
vdda   vdda    0        {vdd}
vvi    vdda    vdda_vi  0
vlogic vlogic  0        {vddd}

* Enables sit at VDDL, one diode below VDDA
ven    en_src  0  {vdd-0.7}
venb   enb_src 0  0
ren    en_src  en   1k
renb   enb_src enb  1k

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xbias vdda 0 en enb vp1 vp1c vn2 vn2c ibf1 ibf2 ibf3 ibf4 ibvi bias_okb bias_gen
xload_f3 ibf3 ibf3 vdda vdda sg13_hv_pmos w=10u l=2u ng=1 m=1
xload_f4 ibf4 ibf4 vdda vdda sg13_hv_pmos w=10u l=2u ng=1 m=1
rokb     vlogic bias_okb 2.4meg

* ----------------------------------------------------------------------------
* A1 drivers, differential input around 0.8 V
* ----------------------------------------------------------------------------
vdiff  vd   0  0
vcm    cm   0  0.8
bsrc_o so   0  v = v(cm) + v(vd)/2
bsrc_n sn   0  v = v(cm) - v(vd)/2
rsrc_o so   in_o  100
rsrc_n sn   in_n  100

xa1_o vdda 0 en enb ibf1 in_o vo vo follower_buf
xa1_n vdda 0 en enb ibf2 in_n vn vn follower_buf

* ----------------------------------------------------------------------------
* Converter into the 1.5 V virtual ground
* ----------------------------------------------------------------------------
xvi   vdda_vi 0 en enb ibvi vo vn iout vi_conv
vvg   iout 0 1.5

.control
dc vdiff -0.1 0.1 0.005
let iout = i(vvg)
let gm = deriv(iout)
meas dc gm_s   find gm   at=0
meas dc iout_0 find iout at=0
let gm_us    = gm_s*1e6
let iout0_na = iout_0*1e9
let iout0_mv = iout_0/gm_s*1e3
echo "gm_us = $&gm_us"
echo "iout0_na = $&iout0_na"
echo "iout0_mv = $&iout0_mv"
set gm_keep = $&gm_s

op
let ivdda_ua = i(vvi)*1e6
echo "ivdda_ua = $&ivdda_ua"

* supply ends, same Gm
alter vdda dc=3.0
alter ven dc=2.3
op
let iout0_mv_3v0 = i(vvg)/$gm_keep*1e3
echo "iout0_mv_3v0 = $&iout0_mv_3v0"

alter vdda dc=3.6
alter ven dc=2.9
op
let iout0_mv_3v6 = i(vvg)/$gm_keep*1e3
echo "iout0_mv_3v6 = $&iout0_mv_3v6"
.endc
.end
