* model_trim: input-referred step of the start-up trim word, for the model
* ============================================================================
* model_trim.sp    trim step at DC, deck of benches/model.tcl
* ============================================================================
* benches/model.tcl writes this deck as run.sp in a folder of its own, with
* the readout fixture of benches/readout.sp less the cells that the run
* defines.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $READOUT

* ----------------------------------------------------------------------------
* Readout at pH 7, trim word as bit levels from 0 to 1
* ----------------------------------------------------------------------------
Vdda    vdda 0 dc {vdd} pwl(0 0 2u {vdd})
Vdds    vdds 0 dc {vddd} pwl(0 0 2u {vddd})
Vphn    phn  0 7
Vpho    pho  0 7
Vvg     vg   0 1.5
Viout   iout vg 0

* trim word: each bit ramps with vtramp to the value of its vte source
* (benches/trim_word.ngs)
Vtramp  tramp 0 0
Vte0    te0 0 0
Vte1    te1 0 0
Vte2    te2 0 0
Vte3    te3 0 0
Vte4    te4 0 0
Vte5    te5 0 0
Bt0     t0 0 V = V(te0) * V(tramp)
Bt1     t1 0 V = V(te1) * V(tramp)
Bt2     t2 0 V = V(te2) * V(tramp)
Bt3     t3 0 V = V(te3) * V(tramp)
Bt4     t4 0 V = V(te4) * V(tramp)
Bt5     t5 0 V = V(te5) * V(tramp)
Xro     vdda vdds 0 ref phn pho iout vn vo ns os nd od vn2 vn2c t0 t1 t2 t3 t4 t5 readout
Xref    ref reftrim

.control
* The trim's switched-off units settle slowly in the cold, where a 10 us
* power-up left Newton without an operating point at ss_3v0_m20C.
set equilibrium_cold_stop = 40u
source benches/equilibrium.ngs

* T = 0, both sources at 0.8 V
source benches/servo.ngs
op
let zero = i(viout)
set zero = "$&zero"

* T = +1 and T = -1, each ramped in from T = 0, before the sensitivity's
* operating point at pH 7.1, after which a ramp lost its first point at
* ss_3v0_m20C
set trim_zero = $zero
set trim_code = 33
source benches/trim_word.ngs
set iout_up = $trim_iout
set trim_code = 31
source benches/trim_word.ngs
set iout_down = $trim_iout

* sensitivity to the nitride threshold, moved by 5.5 mV
alter vphn dc = 7.1
op
let sens = (i(viout) - $zero) / 5.5m
let up = ($iout_up - $zero) / sens * 1000
let down = ($zero - $iout_down) / sens * 1000

* A positive step raises IOUT with T, as a rising nitride threshold does.
let step = (up + down) / 2
echo "trim_step_up_mv = $&up"
echo "trim_step_down_mv = $&down"
echo "trim_step_mv = $&step"
.endc
.end
