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

* trim word as one level, the offset-binary code U (benches/trim_ramp.inc,
* benches/trim_word.ngs); T = 0 at U = 32
.func trim_bit(n, w) {floor(n/w) - 2*floor(n/(2*w))}
.func trim_level(x, w) {trim_bit(floor(x) + 32, w)*(1 - x + floor(x))
+                       + trim_bit(floor(x) + 33, w)*(x - floor(x))}
Vtramp  tramp 0 32
Bt0     t0 0 V = trim_level(V(tramp), 1)
Bt1     t1 0 V = trim_level(V(tramp), 2)
Bt2     t2 0 V = trim_level(V(tramp), 4)
Bt3     t3 0 V = trim_level(V(tramp), 8)
Bt4     t4 0 V = trim_level(V(tramp), 16)
Bt5     t5 0 V = trim_level(V(tramp), 32)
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

* T = +1 and T = -1, each swept in from T = 0, before the sensitivity's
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
