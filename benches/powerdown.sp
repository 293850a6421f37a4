* powerdown: amiph enters power-down from READY, supply currents after entry
.include spice/amiph.sp
.include benches/isfet.sp
.include benches/trim_in.inc
.param trim_in = 0

* supplies ramp up from zero in 2 us; the run starts from all nodes at zero
* (uic), a real power-up, because the power-down operating point of the
* whole macro has no unique solution for Newton to find
Vdda    vdda  0 PWL(0 0 2u {vdd})
Vddd    vddd  0 PWL(0 0 2u {vddd})

* PD released at 5 us; the clock runs until READY rises and then stops
Vpd0    pd_w  0 PWL(0 0 2u {vddd} 5u {vddd} 5.005u 0)
Vrst    rst_s 0 PWL(0 0 3u 0 3.005u {vddd})
Vclk    clk_r 0 PULSE(0 {vddd} 0.5u 5n 5n 495n 1u)
Bclk    clk_s 0 V = V(clk_r) * (V(ready) < 0.5*{vddd} ? 1 : 0) * (V(timer) < 0.01 ? 1 : 0)
Rrst    rst_s rst 1k
Rclk    clk_s clk 1k
Cready  ready 0 1p

* PD entry 10 us after READY: the timer ramps at 1 V/us while READY is
* high and holds its charge once PD has cleared READY; PD rises over 5 ns
Btimer  0 timer I = (V(ready) > 0.5*{vddd} ? 1m : 0)
Ctimer  timer 0 1n
Rtimer  timer 0 1T
Bpd     pd_s  0 V = V(pd_w) + {vddd} * min(max((V(timer) - 10) / 5m, 0), 1)
Rpd     pd_s  pd  1k

* sensors at pH 7, virtual ground live
Vph     ph 0 7
Xref    ref isfet_vref
Xsn     nit_d nit_s ref ph isfet_nit
Xso     oxi_d oxi_s ref ph isfet_oxi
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
.save v(ready) v(pd) i(viout) i(vdda) i(vddd)
.save v(xdut.fen) v(xdut.fenb) v(xdut.tu0) v(xdut.tub0) v(xdut.tu1) v(xdut.tub1) v(xdut.tu2) v(xdut.tub2) v(xdut.tu3) v(xdut.tub3) v(xdut.tu4) v(xdut.tub4) v(xdut.tu5) v(xdut.tub5)
.include benches/gate_max.save

.option method=trap reltol=1e-5 trtol=1
.tran 50n 110u uic
.control
run

* READY and the entry
meas tran t_ready when v(ready) = 0.6 rise=1
meas tran t_entry when v(pd) = 0.6 rise=1 td=6u
let entry_after_ready = (t_entry - t_ready) * 1e6
echo "entry_after_ready_us = $&entry_after_ready"

* both supplies in 10 us windows after the entry; the last is pd_na
let start = 0
foreach name pd_0us_na pd_10us_na pd_20us_na pd_30us_na pd_40us_na
  let from = t_entry + start
  let to = from + 10e-6
  meas tran ia avg i(vdda) from=$&from to=$&to
  meas tran id avg i(vddd) from=$&from to=$&to
  let pd_total = -(ia + id) * 1e9
  echo "$name = $&pd_total"
  let start = start + 10e-6
end
let ia_na = -ia * 1e9
let id_na = -id * 1e9
meas tran io avg i(viout) from=$&from to=$&to
let io_na = io * 1e9
echo "pd_na = $&pd_total"
echo "ipd_vdda_na = $&ia_na"
echo "ipd_vddd_na = $&id_na"
echo "iout_pd_na = $&io_na"
* READY once PD has cleared it, 1 us after the entry
let ready_from = t_entry + 1e-6
meas tran ready_max max v(ready) from=$&ready_from to=$&to
echo "ready_pd_v = $&ready_max"

* largest HV gate voltage on the enable and trim lines
let vgmax = 0
foreach line ben benb fen fenb tu0 tub0 tu1 tub1 tu2 tub2 tu3 tub3 tu4 tub4 tu5 tub5
  let peak = vecmax(v(xdut.$line))
  if peak > vgmax
    let vgmax = peak
  end
end
echo "hv_gate_max_v = $&vgmax"
source benches/gate_max.ngs
.endc
.end
