* top: wake-up from power-down, function and active current of amiph
.include spice/amiph.sp
.include benches/isfet.sp
.include benches/trim_in.inc

* TRIM_IN at its low end code; the project's rows for the high end code
* run the same deck with trim_in = 31
.param trim_in = -32

* supplies ramp up from zero in 2 us; the run starts from all nodes at zero
* (uic), a real power-up, because the power-down operating point of the
* whole macro has no unique solution for Newton to find
Vdda    vdda  0 PWL(0 0 2u {vdd})
Vddd    vddd  0 PWL(0 0 2u {vddd})

* logic inputs through 1 kOhm, 5 ns edges; the clock, of period clk_period
* (benches/clock.inc in CI), stops once READY is high
Vpd     pd_s  0 PWL(0 0 2u {vddd} 5u {vddd} 5.005u 0)
Vrst    rst_s 0 PWL(0 0 3u 0 3.005u {vddd})
Vclk    clk_r 0 PULSE(0 {vddd} {clk_period/2} 5n 5n {clk_period/2-5n} {clk_period})
Bclk    clk_s 0 V = V(clk_r) * (V(ready) < 0.5*{vddd} ? 1 : 0)
Rpd     pd_s  pd  1k
Rrst    rst_s rst 1k
Rclk    clk_s clk 1k
Cready  ready 0 1p

* pH 4.01 through wake-up, then 7.00 and 10.01, each settling for 11 us as
* in the sweep
Vph     ph 0 PWL(0 4.01 50u 4.01 51u 7.00 62u 7.00 63u 10.01)

* sensors and reference
Xref    ref isfet_vref
Xsn     nit_d nit_s ref ph isfet_nit
Xso     oxi_d oxi_s ref ph isfet_oxi

* 1.5 V virtual ground
Vvg     vg 0 1.5
Viout   iout vg 0

Xdut    vdda vddd 0 nit_d nit_s oxi_d oxi_s iout clk rst pd ready
+       cal sign trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+       trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5 cal_fail amiph

* The sequencer's PSP103 transistors lose Newton at sharp clock edges under
* the project's gear settings (doc/notes/seq-transient-nan.md), so the
* whole-circuit transients integrate with trap and a tighter tolerance.
* Only the vectors that the control section reads are kept: with all of
* them the whole-circuit transients grew past 4 GB each, and eight at once
* ran the machine out of memory.
.save v(ready) i(viout) i(vdda) i(vddd) v(nit_s) v(oxi_s)
.save v(xdut.fen) v(xdut.fenb) v(xdut.tu0) v(xdut.tub0) v(xdut.tu1) v(xdut.tub1) v(xdut.tu2) v(xdut.tub2) v(xdut.tu3) v(xdut.tub3) v(xdut.tu4) v(xdut.tub4) v(xdut.tu5) v(xdut.tub5)
.include benches/gate_max.save

.option method=trap reltol=1e-5 trtol=1
.tran 20n 78u uic
.control
run

* wake-up
meas tran t_ready when v(ready) = 0.6 rise=1
let wake = (t_ready - 5u) * 1e6
echo "wake_us = $&wake"

* settled values at each pH
meas tran i401 avg i(viout) from=46u to=50u
meas tran i700 avg i(viout) from=58u to=62u
meas tran i1001 avg i(viout) from=74u to=78u
meas tran iready find i(viout) at=$&t_ready
let sens = (i1001 - i401) / 0.14988
let error = (iready - i401) / sens * 1000
let uaph = (i1001 - i401) / 6 * 1e6
echo "error_mv = $&error"
echo "ua_per_ph = $&uaph"

* settling from the follower enable to the last entry into the 1 mV band
meas tran t_fol when v(xdut.fen) = 1 rise=1 td=5u
let band = abs(i(viout) - i401) / sens * 1000
meas tran t_band when band = 1 fall=last from=$&t_fol to=50u
let settle = (t_band - t_fol) * 1e6
let fol_at = (t_fol - 5u) * 1e6
echo "settle_us = $&settle"
echo "fol_en_us = $&fol_at"

* both sources at pH 7
meas tran vns avg v(nit_s) from=58u to=62u
meas tran vos avg v(oxi_s) from=58u to=62u
echo "source_nit_v = $&vns"
echo "source_oxi_v = $&vos"

* supply currents, active
meas tran ia avg i(vdda) from=52u to=62u
meas tran id avg i(vddd) from=52u to=62u
let active = -(ia + id) * 1000
let ia_ma = -ia * 1000
let id_ua = -id * 1e6
echo "active_ma = $&active"
echo "ivdda_ma = $&ia_ma"
echo "ivddd_ua = $&id_ua"

* largest HV gate voltage on the enable and trim lines, which swing rail to rail
let vgmax = 0
foreach line ben benb fen fenb tu0 tub0 tu1 tub1 tu2 tub2 tu3 tub3 tu4 tub4 tu5 tub5
  let peak = vecmax(v(xdut.$line))
  if peak > vgmax
    let vgmax = peak
  end
end
echo "hv_gate_max_v = $&vgmax"
source benches/gate_max.ngs

* wake-up trace for the datasheet, every 0.2 us from the PD release
linearize i(viout) v(ready) v(xdut.ben) v(xdut.fen)
set wake_plot = $curplot
let points = 226
let wake_t_us = vector(points) * 0.2
let wake_iout_ua = wake_t_us * 0
let wake_ready_v = wake_t_us * 0
let wake_bias_en_v = wake_t_us * 0
let wake_fol_en_v = wake_t_us * 0
let k = 0
while k < points
  let row = 250 + 10 * k
  let wake_iout_ua[k] = i(viout)[row] * 1e6
  let wake_ready_v[k] = v(ready)[row]
  let wake_bias_en_v[k] = v(xdut.ben)[row]
  let wake_fol_en_v[k] = v(xdut.fen)[row]
  let k = k + 1
end
setplot new
let wake_t_us = {$wake_plot}.wake_t_us
let wake_iout_ua = {$wake_plot}.wake_iout_ua
let wake_ready_v = {$wake_plot}.wake_ready_v
let wake_bias_en_v = {$wake_plot}.wake_bias_en_v
let wake_fol_en_v = {$wake_plot}.wake_fol_en_v
set nobreak
set width=200
print wake_t_us wake_iout_ua wake_ready_v wake_bias_en_v wake_fol_en_v
.endc
.end
