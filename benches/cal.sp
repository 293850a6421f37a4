* cal: calibrating wake-up of amiph with a converter stand-in at the virtual ground
.include spice/amiph.sp
.include benches/isfet.sp

* supplies ramp up from zero in 2 us, all nodes at zero (uic)
Vdda    vdda  0 PWL(0 0 2u {vdd})
Vddd    vddd  0 PWL(0 0 2u {vddd})

* logic inputs through 1 kOhm; the clock stops once READY is high
Vpd     pd_s  0 PWL(0 0 2u {vddd} 5u {vddd} 5.005u 0)
Vrst    rst_s 0 PWL(0 0 3u 0 3.005u {vddd})
Vclk    clk_r 0 PULSE(0 {vddd} {clk_period/2} 5n 5n {clk_period/2-5n} {clk_period})
Bclk    clk_s 0 V = V(clk_r) * (V(ready) < 0.5*{vddd} ? 1 : 0)
Rpd     pd_s  pd  1k
Rrst    rst_s rst 1k
Rclk    clk_s clk 1k
Cready  ready 0 1p

* CAL high, TRIM_IN at zero
Vcal    cal_s 0 PWL(0 0 2u {vddd})
Rcal    cal_s cal 1k
Vti0    trim_in0 0 0
Vti1    trim_in1 0 0
Vti2    trim_in2 0 0
Vti3    trim_in3 0 0
Vti4    trim_in4 0 0
Vti5    trim_in5 0 0
Ctro0   trim_out0 0 1p
Ctro1   trim_out1 0 1p
Ctro2   trim_out2 0 1p
Ctro3   trim_out3 0 1p
Ctro4   trim_out4 0 1p
Ctro5   trim_out5 0 1p
Ccalf   cal_fail  0 1p

* pH 7 through the search, where both sensors have the same threshold, so
* the search nulls the macro's own offset; 7.10 afterwards for the
* sensitivity
Vph     ph 0 PWL(0 7.00 220u 7.00 221u 7.10)

* sensors and reference
Xref    ref isfet_vref
Xsn     nit_d nit_s ref ph isfet_nit
Xso     oxi_d oxi_s ref ph isfet_oxi

* converter stand-in: the virtual ground's current averaged over 2 us
* drives a comparator whose 20 ns edge reaches SIGN through 1 kOhm
Vvg     vg 0 1.5
Viout   iout vg 0
Bavg    avg_in 0 V = i(viout) * 1e6
Ravg    avg_in avg 2k
Cavg    avg    0   1n
Bcmp    cmp_in 0 V = {vddd} * (0.5 + 0.5 * tanh(V(avg) / 1m))
Rcmp    cmp_in cmp 20k
Ccmp    cmp    0   1p
Rsign   cmp    sign 1k
Csign   sign   0   50f

Xdut    vdda vddd 0 nit_d nit_s oxi_d oxi_s iout clk rst pd ready
+       cal sign trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+       trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5 cal_fail amiph

* Only the vectors that the control section reads are kept (as in the
* top bench).
.save v(ready) i(viout) v(vddd) v(cal_fail)
.save v(trim_out0) v(trim_out1) v(trim_out2) v(trim_out3) v(trim_out4) v(trim_out5)

.option method=trap reltol=1e-5 trtol=1
.tran 20n 232u uic
.control
run

* wake-up to READY, search included
meas tran t_ready when v(ready) = 0.6 rise=1
let wake = (t_ready - 5u) * 1e6
echo "cal_wake_us = $&wake"

* word and flag at the end
let half = 0.5 * v(vddd)[length(time) - 1]
let word = 0
let weight = 1
foreach bit 0 1 2 3 4
  let word = word + weight * (v(trim_out$bit)[length(time) - 1] gt half)
  let weight = weight * 2
end
let word = word - 32 * (v(trim_out5)[length(time) - 1] gt half)
let fail = v(cal_fail)[length(time) - 1] gt half
echo "cal_word = $&word"
echo "cal_fail = $&fail"

* error at READY and settled, over the differential threshold step of
* 0.1 pH (5.5 mV on nitride, 3.01 mV on oxide)
meas tran i_settled avg i(viout) from=212u to=219u
meas tran i_step avg i(viout) from=226u to=232u
meas tran i_ready find i(viout) at=$&t_ready
let sens = (i_step - i_settled) / 2.49m
let error = i_ready / sens * 1000
let residual = i_settled / sens * 1000
echo "cal_error_mv = $&error"
echo "cal_residual_mv = $&residual"
let sens_us = sens * 1e6
echo "cal_sens_us = $&sens_us"
.endc
.end
