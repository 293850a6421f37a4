* model_seq: sequencer supply current with the clock running, for the model
* ============================================================================
* model_seq.sp    sequencer VDDS current, deck of benches/model.tcl
* ============================================================================
* The sequencer's netlist alone on an ideal VDDS, woken with bias_ok
* present; the current is averaged over three whole clock periods while it
* counts in BIAS. The run stops there, since each microsecond of it costs
* several seconds of CPU.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdds    vdds  0 pwl(0 0 1u {vddd})
Vrst    rst_s 0 pwl(0 0 1.2u 0 1.205u {vddd})
Vclk    clk_s 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
Rrst    rst_s rst 1k
Rclk    clk_s clk 1k
Vpd     pd    0 0
Vok     okn   0 0

* outputs loaded: level shifter inputs, and 1 pF on READY as in the top bench
Cben    bias_en 0 10f
Cfen    fol_en  0 10f
Cready  ready   0 1p

* CAL low and TRIM_IN zero: the wake-up of every bench
Xseq    clk rst pd vdds okn 0 0 0 0 0 0 0 0 bias_en fol_en ready
+       trim0 trim1 trim2 trim3 trim4 trim5 out0 out1 out2 out3 out4 out5 cal_fail
+       vdds 0  seq

* The sequencer's PSP103 transistors lose Newton at sharp clock edges under
* the project's gear settings (doc/notes/seq-transient-nan.md), so this run
* integrates with trap and a tighter tolerance, as the whole-circuit benches.
.option method=trap reltol=1e-5 trtol=1
.tran 50n 6.8u uic
.control
run
meas tran t_bias when v(bias_en) = 0.6 rise=1
meas tran i_count avg i(vdds) from=3.75u to=6.75u
let bias_en_us = t_bias * 1e6
let iddd_seq_ua = -i_count * 1e6
echo "seq_bias_en_us = $&bias_en_us"
echo "iddd_seq_ua = $&iddd_seq_ua"
.endc
.end
