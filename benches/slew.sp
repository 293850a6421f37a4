* slew: IOUT while READY is high in a VDDA fall at the datasheet's slew limit
* ============================================================================
* slew.sp    amiph in one slow VDDA fall, clock stopped in READY
* ============================================================================
* The datasheet allows VDDA to fall at up to 0.05 V/us. After READY, with
* the clock stopped, VDDA falls from the corner's supply to 2.0 V at that
* slew, below the headroom detector's trip, and the bench prints how far
* IOUT moved, input-referred, while READY was still high.
.include spice/amiph.sp
.include benches/isfet.sp
.include benches/trim_in.inc
.param trim_in = 0

.param slew_v_per_us = 0.05
.param t_fall = 90u
.param fall_time = {(vdd - 2.0) / slew_v_per_us * 1e-6}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* up from zero in 2 us (uic, a real power-up, as in the top bench); the
* fall starts at 90 us and ends at 2.0 V, 20 us later from 3.0 V and 32 us
* later from 3.6 V at 0.05 V/us
Vdda    vdda  0 PWL(0 0 2u {vdd} {t_fall} {vdd} {t_fall + fall_time} 2.0)
Vddd    vddd  0 PWL(0 0 2u {vddd})

* ----------------------------------------------------------------------------
* Logic inputs
* ----------------------------------------------------------------------------
* Through 1 kOhm with 5 ns edges. The clock runs only while READY is low
* and stops once READY is high; its gate is a tanh of READY, not a step,
* because a step at the moment READY falls can stop the run at clk_s
* (doc/notes/order-dip-excursion.md).
Vpd     pd_s  0 PWL(0 0 2u {vddd} 5u {vddd} 5.005u 0)
Vrst    rst_s 0 PWL(0 0 3u 0 3.005u {vddd})
Vclk    clk_r 0 PULSE(0 {vddd} 0.5u 5n 5n 495n 1u)
Bclk    clk_s 0 V = V(clk_r) * 0.5 * (1 - tanh(50 * (V(ready) - 0.5 * {vddd})))
Rpd     pd_s  pd  1k
Rrst    rst_s rst 1k
Rclk    clk_s clk 1k
Cready  ready 0 1p

* ----------------------------------------------------------------------------
* Sensors and virtual ground
* ----------------------------------------------------------------------------
* pH 10.01 through the wake-up, then 4.01 from 45 us, so that the
* sensitivity comes from the same run and the fall meets the pH of the
* order bench's dips. The fall starts 44 us after that step. A first cut
* with the fall 14 us after the step read 2.6 to 3.0 mV at ff_3v6_85C,
* more for slower falls, against 0.39 mV of DC shift down to the trip: it
* measured the tail of the step's settling. The virtual ground never
* exceeds VDDA.
Vph     ph    0 PWL(0 10.01 45u 10.01 46u 4.01)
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
* whole-circuit transients integrate with trap and a tighter tolerance.
.option method=trap reltol=1e-5 trtol=1
.tran 20n {t_fall + fall_time + 4u} uic
.control
run

* ----------------------------------------------------------------------------
* Wake-up before the fall
* ----------------------------------------------------------------------------
* READY must be high well before the fall, or the excursion below would
* measure nothing: a wake-up that ends after 41 us fails the run.
meas tran t_up when v(ready) = 0.6 rise=1
let wake = (t_up - 5u) * 1e6
echo "wake_us = $&wake"
if t_up > 41e-6
  echo "READY rose at $&wake us after the PD release, too late for the fall"
  quit 1
end

* ----------------------------------------------------------------------------
* Sensitivity, input-referred
* ----------------------------------------------------------------------------
* 0.14988 V is the difference of the two sensors' threshold shifts from
* pH 4.01 to 10.01 (benches/isfet.sp)
meas tran i1001 avg i(viout) from=41u to=45u
meas tran i401 avg i(viout) from=85u to=90u
let sens = (i1001 - i401) / 0.14988
let sens_us = sens * 1e6
echo "sens_us = $&sens_us"

* ----------------------------------------------------------------------------
* The fall
* ----------------------------------------------------------------------------
* READY must still be high when the fall starts; the excursion is taken
* against the value settled before the fall, at every point where READY
* is still high.
meas tran ready_start find v(ready) at=90u
echo "fall_start_ready_v = $&ready_start"
meas tran t_low when v(ready) = 0.6 fall=1 from=90u
let low = (t_low - 90u) * 1e6
echo "fall_ready_low_us = $&low"
meas tran vdda_low find v(vdda) at=$&t_low
echo "fall_ready_low_vdda_v = $&vdda_low"
let ready_hi = v(ready) gt 0.6
let t_end = time[length(time) - 1]
let excursion = abs(i(viout) - i401) / sens * 1000 * ready_hi
meas tran exc max excursion from=90u to=$&t_end
echo "fall_excursion_mv = $&exc"
.endc
.end
