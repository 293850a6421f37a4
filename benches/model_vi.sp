* model_vi: vi_conv Gm and zero-input current behind the A1 followers
* ============================================================================
* model_vi.sp    vi_conv Gm and offset, deck of benches/model.tcl
* ============================================================================
* The fixture of benches/vi.sp. Gm is taken against the converter's own
* input, VO less VN, so that the model's channel gains are not counted twice.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/trim_shift.sp

* ----------------------------------------------------------------------------
* Supplies and enables
* ----------------------------------------------------------------------------
Vdda    vdda    0  dc {vdd} pwl(0 0 2u {vdd})
Vdds    vdds    0  dc {vddd} pwl(0 0 2u {vddd})
Rin     vdds    enin 1k
Xlsb    vdda vdds 0 enin ben benb  level_shift
Xlsf    vdda vdds 0 enin fen fenb  level_shift

* ----------------------------------------------------------------------------
* Bias and core; both sensor sources driven around 0.8 V
* ----------------------------------------------------------------------------
Xdrive  vdda 0 ben benb pullup_gate                                          pd_drive
Xbias   vdda 0 ben benb vp1 vp1c vn2 vn2c ibf1 ibf2 ibf3 ibf4 ibvi bias_okb pullup_gate  bias_gen
Rok     vdds bias_okb 1meg

Vdiff   vd 0 0
Vcm     cm 0 0.8
Bso     so 0 V = V(cm) + V(vd)/2
Bsn     sn 0 V = V(cm) - V(vd)/2
Rso     so oxi_s 100
Rsn     sn nit_s 100
Cnd     nit_d 0 200p
Cod     oxi_d 0 200p

Xcore   vdda 0 fen fenb vp1 vp1c vn2 vn2c ibf1 ibf2 ibf3 ibf4
+       nit_d nit_d nit_s oxi_d oxi_d oxi_s vn vn vo vo pullup_gate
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

* ----------------------------------------------------------------------------
* Converter into the 1.5 V virtual ground
* ----------------------------------------------------------------------------
Xvi     vdda 0 fen fenb ibvi vo vn iout pullup_gate  vi_conv
Vvg     iout 0 1.5

.control
* The trim's switched-off units settle slowly in the cold, where a 10 us
* power-up left Newton without an operating point at ss_3v0_m20C.
set equilibrium_cold_stop = 40u
source benches/equilibrium.ngs

* Gm and output where the two channel outputs are equal
dc vdiff -0.02 0.02 0.005
let iout = i(vvg)
let vin = v(vo) - v(vn)
let gm = deriv(iout) / deriv(vin)
meas dc gm_s     find gm   when vin=0
meas dc iout_0   find iout when vin=0
meas dc vin_src  find vin  at=0
let gm_us    = gm_s * 1e6
let iout0_na = iout_0 * 1e9
let vin_src_mv = vin_src * 1e3
echo "gm_us = $&gm_us"
echo "iout0_na = $&iout0_na"
echo "vin_at_equal_sources_mv = $&vin_src_mv"
.endc
.end
