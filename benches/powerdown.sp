* powerdown: amiph held in power-down from reset, supply currents
.include spice/amiph.sp
.include benches/isfet.sp

* supplies ramp up from zero in 2 us; the run starts from all nodes at zero
* (uic), a real power-up, because the power-down operating point of the
* whole macro has no unique solution for Newton to find
Vdda    vdda  0 PWL(0 0 2u {vdd})
Vddd    vddd  0 PWL(0 0 2u {vddd})

* PD high throughout, reset pulse at the start, clock stopped
Vpd     pd_s  0 PWL(0 0 2u {vddd})
Vrst    rst_s 0 PWL(0 0 3u 0 3.005u {vddd})
Vclk    clk_s 0 0
Rpd     pd_s  pd  1k
Rrst    rst_s rst 1k
Rclk    clk_s clk 1k
Cready  ready 0 1p

* sensors at pH 7, virtual ground live
Vph     ph 0 7
Xref    ref isfet_vref
Xsn     nit_d nit_s ref ph isfet_nit
Xso     oxi_d oxi_s ref ph isfet_oxi
Vvg     vg 0 1.5
Viout   iout vg 0

Xdut    vdda vddd 0 nit_d nit_s oxi_d oxi_s iout clk rst pd ready amiph

* The sequencer's PSP103 transistors lose Newton at sharp clock edges under
* the project's gear settings (doc/notes/seq-transient-nan.md), so the
* whole-circuit transients integrate with trap and a tighter tolerance.
.option method=trap reltol=1e-5 trtol=1
.tran 50n 40u uic
.control
run
meas tran ia avg i(vdda) from=30u to=40u
meas tran id avg i(vddd) from=30u to=40u
meas tran io avg i(viout) from=30u to=40u
let pd_total = -(ia + id) * 1e9
let ia_na = -ia * 1e9
let id_na = -id * 1e9
let io_na = io * 1e9
echo "pd_na = $&pd_total"
echo "ipd_vdda_na = $&ia_na"
echo "ipd_vddd_na = $&id_na"
echo "iout_pd_na = $&io_na"
meas tran ready_max max v(ready) from=2u to=40u
echo "ready_pd_v = $&ready_max"

* largest HV gate voltage on the enable lines
let vgmax = 0
foreach line ben benb fen fenb
  let peak = vecmax(v(xdut.$line))
  if peak > vgmax
    let vgmax = peak
  end
end
echo "hv_gate_max_v = $&vgmax"
.endc
.end
