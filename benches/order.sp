* order: supply order, VDDA absence, VDDA dips and an in-range step
* ============================================================================
* order.sp    amiph through supply faults, clock stopped in READY
* ============================================================================
.include spice/amiph.sp
.include benches/isfet.sp
.include benches/trim_in.inc
.param trim_in = 0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* VDDD absent to 210 us with VDDA up; VDDA absent from 200 to 300 us; dips
* to 2.0 V at 372 us and to 1.5 V at 465 us, 20 us each; a step from 3.6 to
* 3.0 V at 590 us, 20 us long; all edges 0.5 us
Vdda    vdda  0 PWL(0 0 1u {vdd} 200u {vdd} 201u 0 300u 0 301u {vdd}
+                 372u {vdd} 372.5u 2.0 392.5u 2.0 393u {vdd}
+                 465u {vdd} 465.5u 1.5 485.5u 1.5 486u {vdd}
+                 556u {vdd} 566u 3.6 590u 3.6 590.5u 3.0 610.5u 3.0 611u 3.6)
Vddd    vddd  0 PWL(0 0 210u 0 211u {vddd})

* ----------------------------------------------------------------------------
* Logic inputs
* ----------------------------------------------------------------------------
* Through 1 kOhm with 5 ns edges; PD follows VDDD up and falls at 215 us.
* The clock runs only while READY is low, as the chip's controller would
* give it, and stops once READY is high.
Vpd     pd_s  0 PWL(0 0 210u 0 211u {vddd} 215u {vddd} 215.005u 0)
Vrst    rst_s 0 PWL(0 0 212u 0 212.005u {vddd})
Vclk    clk_r 0 PULSE(0 1 0.5u 5n 5n 495n 1u)
Bclk    clk_s 0 V = V(clk_r) * V(vddd) * (V(ready) < 0.5 * V(vddd) ? 1 : 0)
Rpd     pd_s  pd  1k
Rrst    rst_s rst 1k
Rclk    clk_s clk 1k
Cready  ready 0 1p

* ----------------------------------------------------------------------------
* Sensors and virtual ground
* ----------------------------------------------------------------------------
* pH 4.01, then 10.01 from 632 us for the sensitivity. The virtual ground
* stays at 1.5 V but never above VDDA, so it is never driven without VDDA.
Vph     ph    0 PWL(0 4.01 632u 4.01 633u 10.01)
Xref    ref   isfet_vref
Xsn     nit_d nit_s ref ph isfet_nit
Xso     oxi_d oxi_s ref ph isfet_oxi
Bvg     vg    0 V = min(1.5, V(vdda))
Viout   iout  vg 0

Xdut    vdda vddd 0 nit_d nit_s oxi_d oxi_s iout clk rst pd ready
+       cal sign trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+       trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5 cal_fail amiph

* The sequencer's PSP103 transistors lose Newton at sharp clock edges under
* the project's gear settings (doc/notes/seq-transient-nan.md), so the
* whole-circuit transients integrate with trap and a tighter tolerance. With
* VDDA absent and the clock running the run still stopped at a clock edge,
* so the step is held to 10 ns (doc/notes/order-vdda-absent-stop.md).
.option method=trap reltol=1e-5 trtol=1
.tran 50n 660u 0 10n uic
.control
run

* ----------------------------------------------------------------------------
* Sensitivity, input-referred
* ----------------------------------------------------------------------------
meas tran i401 avg i(viout) from=585u to=590u
meas tran i1001 avg i(viout) from=655u to=660u
let sens = (i1001 - i401) / 0.14988
let sens_us = sens * 1e6
echo "sens_us = $&sens_us"

* ----------------------------------------------------------------------------
* VDDD absent, VDDA up
* ----------------------------------------------------------------------------
meas tran ia_a avg i(vdda) from=100u to=200u
let idda = -ia_a * 1e9
echo "vddd_absent_idda_na = $&idda"
meas tran ben_a max v(xdut.ben) from=2u to=200u
meas tran fen_a max v(xdut.fen) from=2u to=200u
echo "vddd_absent_ben_v = $&ben_a"
echo "vddd_absent_fen_v = $&fen_a"

* ----------------------------------------------------------------------------
* VDDA absent, sequencer running, then VDDA back
* ----------------------------------------------------------------------------
meas tran ready_b max v(ready) from=215u to=300u
echo "vdda_absent_ready_v = $&ready_b"
meas tran t_up when v(ready) = 0.6 rise=1
let wake = (t_up - 301u) * 1e6
echo "vdda_return_wake_us = $&wake"
meas tran i_up find i(viout) at=$&t_up
let t_from = t_up + 20u
let t_to = t_up + 25u
meas tran i_upset avg i(viout) from=$&t_from to=$&t_to
let err_up = (i_up - i_upset) / sens * 1000
echo "vdda_return_error_mv = $&err_up"

* ----------------------------------------------------------------------------
* Dip to 2.0 V, then dip to 1.5 V
* ----------------------------------------------------------------------------
* READY during the dip is its largest value while VDDA is at the dip's
* level; the excursion is taken against the value settled before the dip,
* at every point where READY is still high; the error is that of the next
* READY against the value settled 20 to 25 us after it.
let ready_hi = v(ready) gt 0.6
compose drops values 372e-6 465e-6
compose backs values 392.5e-6 485.5e-6
compose rises values 2 3
let t_set0 = t_up + 20u
let t_set1 = t_up + 25u
let k = 0
foreach dip 2v0 1v5
  let t_drop = drops[k]
  let t_bottom = drops[k] + 0.5u
  let t_back = backs[k]
  let rise_no = rises[k]
  meas tran i_before avg i(viout) from=$&t_set0 to=$&t_set1
  meas tran ready_dip max v(ready) from=$&t_bottom to=$&t_back
  echo "dip_{$dip}_ready_v = $&ready_dip"
  meas tran t_low when v(ready) = 0.6 fall=1 from=$&t_drop
  let low = (t_low - t_drop) * 1e6
  echo "dip_{$dip}_ready_low_us = $&low"
  let excursion = abs(i(viout) - i_before) / sens * 1000 * ready_hi
  meas tran exc max excursion from=$&t_drop to=$&t_back
  echo "dip_{$dip}_excursion_mv = $&exc"
  meas tran t_again when v(ready) = 0.6 rise=$&rise_no
  let again = (t_again - t_back) * 1e6
  echo "dip_{$dip}_rewake_us = $&again"
  meas tran i_again find i(viout) at=$&t_again
  let t_set0 = t_again + 20u
  let t_set1 = t_again + 25u
  meas tran i_after avg i(viout) from=$&t_set0 to=$&t_set1
  let err = (i_again - i_after) / sens * 1000
  echo "dip_{$dip}_error_mv = $&err"
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Step from 3.6 to 3.0 V and back, READY high
* ----------------------------------------------------------------------------
meas tran ready_step min v(ready) from=585u to=632u
echo "step_ready_min_v = $&ready_step"
let excursion = abs(i(viout) - i401) / sens * 1000
meas tran exc_step max excursion from=590u to=632u
echo "step_excursion_mv = $&exc_step"
.endc
.end
