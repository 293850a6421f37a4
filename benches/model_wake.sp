* model_wake: power-down current, wake-up, settling and bias_ok trip for the model
* ============================================================================
* model_wake.sp    wake-up of the analog blocks, deck of benches/model.tcl
* ============================================================================
* The sequencer's enables are driven from VDDS at set times, so the run
* needs no clock. The supplies ramp up from zero (uic), as in the top bench,
* because the power-down operating point has no unique solution. VDDA is
* walked down at the end for the trip of bias_ok, in a transient, because
* dc sweeps of the readout's supply stop without convergence.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/trim_shift.sp
.include $ROOT/benches/isfet.sp

* ----------------------------------------------------------------------------
* Supplies, power-down and the switched logic supply
* ----------------------------------------------------------------------------
* VDDA: 5 us to 2.75 V from 76 us, then 10 mV/us to 2.25 V
Vdda    vdda  0 pwl(0 0 2u {vdd} 76u {vdd} 81u 2.75 131u 2.25)
Vddd    vddd  0 pwl(0 0 2u {vddd})
Vpd     pd_s  0 pwl(0 0 2u {vddd} 40u {vddd} 40.005u 0)
Rpd     pd_s  pd 1k
Cready  ready 0 1p
Xpd     vddd vdds 0 pd ready por_n bias_okb  pd_switch

* enables as the sequencer gives them: bias at 42 us, followers at 48 us
Vbstep  bias_step 0 pwl(0 0 42u 0 42.005u 1)
Vfstep  fol_step  0 pwl(0 0 48u 0 48.005u 1)
Bben    bias_en   0 V = V(vdds) * V(bias_step)
Bfen    fol_en    0 V = V(vdds) * V(fol_step)
Xlsb    vdda vdds 0 bias_en ben benb  level_shift
Xlsf    vdda vdds 0 fol_en  fen fenb  level_shift

* ----------------------------------------------------------------------------
* Bias, core and converter, with the wire loads of spice/amiph.sp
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
Xtrim   vdda vdds 0 t0 t1 t2 t3 t4 t5
+       u0 u1 u2 u3 u4 u5 ub0 ub1 ub2 ub3 ub4 ub5 trim_shift
Xvi     vdda 0 fen fenb ibvi vo vn iout pullup_gate  vi_conv
Xwvn    vn    0 cparasitic C=100f
Xwvo    vo    0 cparasitic C=100f
Xwio    iout  0 cparasitic C=100f
Xwibvi  ibvi  0 cparasitic C=50f
Xwen1   ben   0 cparasitic C=50f
Xwen2   fen   0 cparasitic C=100f
Vvg     vg    0 1.5
Viout   iout  vg 0

* sensors at pH 4.01, the largest step from off, on the live reference
Vph     ph 0 4.01
Xref    ref isfet_vref
Xsn     nd ns ref ph  isfet_nit
Xso     od os ref ph  isfet_oxi

.tran 20n 131u uic
.control
run

* power-down, the window of the powerdown bench
meas tran ipd_a avg i(vdda) from=30u to=40u
meas tran ipd_d avg i(vddd) from=30u to=40u
let idda_pd_na = -ipd_a * 1e9
let iddd_pd_na = -ipd_d * 1e9
echo "idda_pd_na = $&idda_pd_na"
echo "iddd_pd_na = $&iddd_pd_na"

* PD release to POR_N and to VDDS at 90 %
let pd_level = v(pd) - 0.5 * v(vddd)
let por_level = v(por_n) - 0.5 * v(vddd)
let vdds_level = v(vdds) - 0.9 * v(vddd)
meas tran t_pd when pd_level = 0 fall=1 td=39u
meas tran t_por when por_level = 0 rise=1 td=39u
meas tran t_vdds when vdds_level = 0 rise=1 td=39u
let vdds_us = (t_por - t_pd) * 1e6
let vdds_90_us = (t_vdds - t_pd) * 1e6
echo "vdds_us = $&vdds_us"
echo "vdds_90_us = $&vdds_90_us"

* bias_en to bias_ok, BIAS_OKB under half of VDDS
let ben_level = v(bias_en) - 0.5 * v(vdds)
let ok_level = v(bias_okb) - 0.5 * v(vdds)
meas tran t_ben when ben_level = 0 rise=1 td=41u
meas tran t_ok when ok_level = 0 fall=1 td=41u
let bias_us = (t_ok - t_ben) * 1e6
echo "bias_us = $&bias_us"

* fol_en to the last entry into each band about the final output,
* input-referred with the converter's Gm
let gm = $GM_US * 1e-6
let fen_level = v(fol_en) - 0.5 * v(vdds)
meas tran t_fen when fen_level = 0 rise=1 td=47u
meas tran ifinal avg i(viout) from=74u to=76u
let band = abs(i(viout) - ifinal) / gm * 1000
meas tran t_band1 when band = 1 fall=last from=48u to=76u
meas tran t_band10 when band = 10 fall=last from=48u to=76u
meas tran band_end max band from=72u to=76u
let settle1_us = (t_band1 - t_fen) * 1e6
let settle10_us = (t_band10 - t_fen) * 1e6
echo "settle1_us = $&settle1_us"
echo "settle10_us = $&settle10_us"
echo "band_end_mv = $&band_end"

* VDDD drawn by the enabled blocks (pull-up, level shifters, header)
meas tran iddd_static avg i(vddd) from=74u to=76u
let iddd_static_ua = -iddd_static * 1e6
echo "iddd_static_ua = $&iddd_static_ua"

* bias_ok held at the start of the slow walk, then lost
meas tran ok_held max ok_level from=80u to=81u
meas tran vdda_trip find v(vdda) when ok_level = 0 rise=1 td=81u
let ok_held_v = ok_held
echo "ok_level_before_walk_v = $&ok_held_v"
echo "vdda_trip_v = $&vdda_trip"
.endc
.end
