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
* Readout at pH 7, trim word from the VDDS domain
* ----------------------------------------------------------------------------
Vdda    vdda 0 dc {vdd} pwl(0 0 2u {vdd})
Vdds    vdds 0 dc {vddd} pwl(0 0 2u {vddd})
Vphn    phn  0 7
Vpho    pho  0 7
Vvg     vg   0 1.5
Viout   iout vg 0
Vt0     t0   0 0
Vt1     t1   0 0
Vt2     t2   0 0
Vt3     t3   0 0
Vt4     t4   0 0
Vt5     t5   0 0
Xro     vdda vdds 0 ref phn pho iout vn vo ns os nd od vn2 vn2c t0 t1 t2 t3 t4 t5 readout
Xref    ref reftrim

.control
source benches/equilibrium.ngs

* T = 0, both sources at 0.8 V
source benches/servo.ngs
op
let zero = i(viout)
let high = v(vdds)
set zero = "$&zero"
set high = "$&high"

* sensitivity to the nitride threshold, moved by 5.5 mV
alter vphn dc = 7.1
op
let sens = (i(viout) - $zero) / 5.5m
set sens = "$&sens"
alter vphn dc = 7

* T = +1
alter vt0 dc = $high
op
let up = (i(viout) - $zero) / $sens * 1000
set up = "$&up"

* T = -1, every bit high
foreach bit vt1 vt2 vt3 vt4 vt5
  alter $bit dc = $high
end
op
let down = ($zero - i(viout)) / $sens * 1000

* A positive step raises IOUT with T, as a rising nitride threshold does.
let step = ($up + down) / 2
echo "trim_step_up_mv = $up"
echo "trim_step_down_mv = $&down"
echo "trim_step_mv = $&step"
.endc
.end
