* trim: step and range of the start-up trim word T
* ============================================================================
* trim.sp    trim word T from -32 to +31 with identical sensors
* ============================================================================
* A rising T adds units to the nitride channel and takes them from the oxide
* channel, which lowers the nitride source against the oxide source and
* raises IOUT, as a rising nitride threshold does. Every step is therefore
* positive, and a step is taken input-referred, against the change of IOUT
* for a 5.5 mV nitride threshold (benches/offset.sp).
.include benches/readout.sp

Vdda    vdda 0 dc {vdd} pwl(0 0 2u {vdd})
Vdds    vdds 0 dc {vddd} pwl(0 0 2u {vddd})
Vphn    phn  0 7
Vpho    pho  0 7
Vvg     vg   0 1.5
Viout   iout vg 0
Xro     vdda vdds 0 ref phn pho iout vn vo ns os nd od vn2 vn2c t0 t1 t2 t3 t4 t5
+       readout
Xref    ref reftrim

* trim word (benches/trim_word.ngs)
.include benches/trim_ramp.inc

.control
* The trim's switched-off units settle slowly in the cold, where a 10 us
* power-up left Newton without an operating point at ss_3v0_m20C.
set equilibrium_cold_stop = 40u
source benches/equilibrium.ngs

* ----------------------------------------------------------------------------
* pH 7, both sources at 0.8 V, T = 0
* ----------------------------------------------------------------------------
* Every analysis starts a plot of its own, so the figures carried from one
* to the next are kept as variables.
source benches/servo.ngs
op
set iout_zero = "$&i(viout)"

* ----------------------------------------------------------------------------
* Every code from -32 to +31, swept in from T = 0 in two sweeps, one to
* each end (benches/trim_word.ngs)
* ----------------------------------------------------------------------------
* The sweeps go before the sensitivity's operating point at pH 7.1: at
* ss_3v0_m20C a ramp that followed it lost its first point.
set trim_zero = $iout_zero
set trim_code = 0
source benches/trim_word.ngs
set trim_list = ( $trim_iout )
while $trim_code < 63
  let trim_next = $trim_code + 1
  set trim_code = "$&trim_next"
  source benches/trim_word.ngs
  set trim_list = ( $trim_list $trim_iout )
end

* sensitivity to the nitride threshold, 5.5 mV, at T = 0
alter vphn dc = 7.1
op
let sens = (i(viout) - $iout_zero) / 5.5m
set sens = "$&sens"
let sens_us = sens * 1e6
echo "sens_us = $&sens_us"

* steps and both ends, input-referred
set trim_code = 0
foreach trim_value $trim_list
  let shift = ($trim_value - $iout_zero) / $sens * 1000
  if $trim_code > 0
    let step = shift - $shift_last
    echo "step_mv = $&step"
  end
  set shift_last = "$&shift"
  if $trim_code = 0
    echo "range_low_mv = $&shift"
  end
  if $trim_code = 63
    echo "range_high_mv = $&shift"
  end
  let trim_next = $trim_code + 1
  set trim_code = "$&trim_next"
end
.endc
.end
