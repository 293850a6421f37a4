* sweep: amiph over the five pH buffers after a wake-up
.include spice/amiph.sp
.include benches/isfet.sp
.include benches/trim_in.inc

* TRIM_IN at its high end code; the top bench runs the low one
.param trim_in = 31

* supplies ramp up from zero in 2 us; the run starts from all nodes at zero
* (uic), a real power-up, because the power-down operating point of the
* whole macro has no unique solution for Newton to find
Vdda    vdda  0 PWL(0 0 2u {vdd})
Vddd    vddd  0 PWL(0 0 2u {vddd})

* PD released at 5 us; the clock runs while READY is low
* The sequencer with its trim search made each clocked microsecond about
* ten times as long to simulate, so the power-down cycle and second
* wake-up that ended this run were dropped; the power-down bench enters
* power-down from READY, and make order wakes the macro again.
Vpd     pd_s  0 PWL(0 0 2u {vddd} 5u {vddd} 5.005u 0)
Vrst    rst_s 0 PWL(0 0 3u 0 3.005u {vddd})
Vclk    clk_r 0 PULSE(0 {vddd} 0.5u 5n 5n 495n 1u)
Bclk    clk_s 0 V = V(clk_r) * (V(ready) < 0.5*{vddd} ? 1 : 0)
Rpd     pd_s  pd  1k
Rrst    rst_s rst 1k
Rclk    clk_s clk 1k
Cready  ready 0 1p

* buffers: 4.01 through wake-up, then 6.86, 7.00, 9.18, 10.01
Vph     ph 0 PWL(0 4.01 45u 4.01 46u 6.86 61u 6.86 62u 7.00 77u 7.00 78u 9.18 93u 9.18 94u 10.01)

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
.save v(ready) i(viout)

.option method=trap reltol=1e-5 trtol=1
.tran 20n 109u uic
.control
run
meas tran i1 avg i(viout) from=41u to=45u
meas tran i2 avg i(viout) from=57u to=61u
meas tran i3 avg i(viout) from=73u to=77u
meas tran i4 avg i(viout) from=89u to=93u
meas tran i5 avg i(viout) from=105u to=109u

* wake-up and the error at READY against the settled pH 4.01 output, over
* the differential threshold step from pH 4.01 to 10.01 (149.88 mV)
meas tran t_ready when v(ready) = 0.6 rise=1
meas tran iready find i(viout) at=$&t_ready
let wake = (t_ready - 5u) * 1e6
let error = (iready - i1) / ((i5 - i1) / 0.14988) * 1000
echo "wake_us = $&wake"
echo "error_mv = $&error"

* least-squares slope over the buffers, in a plot of its own so that the
* table prints without the time axis; each value is bracketed, because
* compose reads "a -b" as a difference
set buffers = "($&i1) ($&i2) ($&i3) ($&i4) ($&i5)"
setplot new
compose ph_buf values 4.01 6.86 7.00 9.18 10.01
compose i_buf values $buffers
let mx = mean(ph_buf)
let slope = (mean(ph_buf * i_buf) - mx * mean(i_buf)) / (mean(ph_buf * ph_buf) - mx * mx)
let uaph = slope * 1e6
echo "ua_per_ph = $&uaph"
let i_ua = i_buf * 1e6
print ph_buf i_ua
.endc
.end
