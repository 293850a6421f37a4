* order: supply order, VDDA absence and a VDDA dip while READY
.include spice/amiph.sp
.include benches/isfet.sp

* VDDA up, VDDD absent for 200 us; then VDDA absent with VDDD up and PD
* released; VDDA back at 300 us; a dip to 1.5 V from 370 to 390 us
Vdda    vdda  0 PWL(0 0 1u {vdd} 200u {vdd} 201u 0 300u 0 301u {vdd} 370u {vdd} 370.5u 1.5 390u 1.5 390.5u {vdd})
Vddd    vddd  0 PWL(0 0 210u 0 211u {vddd})
Bpd     pd_s  0 V = V(vddd) * (time < 215u ? 1 : 0)
Brst    rst_s 0 V = V(vddd) * (time < 212u ? 0 : 1)
Vclk    clk_r 0 PULSE(0 1 0.5u 5n 5n 495n 1u)
Bclk    clk_s 0 V = V(clk_r) * V(vddd)
Rpd     pd_s  pd  1k
Rrst    rst_s rst 1k
Rclk    clk_s clk 1k
Cready  ready 0 1p

* sensors at pH 7; the virtual ground follows VDDA, never driven without it
Vph     ph 0 7
Xref    ref isfet_vref
Xsn     nit_d nit_s ref ph isfet_nit
Xso     oxi_d oxi_s ref ph isfet_oxi
Bvg     vg 0 V = min(1.5, V(vdda) / 2)
Viout   iout vg 0

Xdut    vdda vddd 0 nit_d nit_s oxi_d oxi_s iout clk rst pd ready amiph

* The sequencer's PSP103 transistors lose Newton at sharp clock edges under
* the project's gear settings (doc/notes/seq-transient-nan.md), so the
* whole-circuit transients integrate with trap and a tighter tolerance.
.option method=trap reltol=1e-5 trtol=1
.tran 50n 450u uic
.control
run

* VDDD absent: supply current and enables
meas tran ia_a avg i(vdda) from=100u to=200u
let idda = -ia_a * 1e9
echo "order_idda_na = $&idda"
meas tran ben_a max v(xdut.ben) from=2u to=200u
meas tran fen_a max v(xdut.fen) from=2u to=200u
echo "order_ben_v = $&ben_a"
echo "order_fen_v = $&fen_a"

* VDDA absent, sequencer running: READY stays low
meas tran ready_b max v(ready) from=215u to=300u
echo "order_ready_novdda_v = $&ready_b"

* VDDA back: wake; dip while READY: READY falls, then returns
meas tran t_up when v(ready) = 0.6 rise=1
let wake = (t_up - 301u) * 1e6
echo "order_wake_us = $&wake"
meas tran ready_dip min v(ready) from=372u to=390u
echo "order_ready_dip_v = $&ready_dip"
meas tran t_again when v(ready) = 0.6 rise=2
let again = (t_again - 390.5u) * 1e6
echo "order_rewake_us = $&again"
.endc
.end
