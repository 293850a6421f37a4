* trim: step, range and leg ratio of the start-up trim word T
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

* trim word, two's complement, T5 the sign
* Each bit follows one swept code, because an op after an altered bit does
* not converge: the seeding nodesets hold the old state of the flipped level
* shifters. A dc sweep of the code finds each point by Newton from the last.
Vcode   code 0 0
Bword   word 0 V = floor(V(code) + 0.5) + (V(code) < -0.5 ? 64 : 0)
Bt0     t0   0 V = {vddd} * (floor(V(word) / 1) - 2 * floor(V(word) / 2))
Bt1     t1   0 V = {vddd} * (floor(V(word) / 2) - 2 * floor(V(word) / 4))
Bt2     t2   0 V = {vddd} * (floor(V(word) / 4) - 2 * floor(V(word) / 8))
Bt3     t3   0 V = {vddd} * (floor(V(word) / 8) - 2 * floor(V(word) / 16))
Bt4     t4   0 V = {vddd} * (floor(V(word) / 16) - 2 * floor(V(word) / 32))
Bt5     t5   0 V = {vddd} * (floor(V(word) / 32) - 2 * floor(V(word) / 64))

Xro     vdda vdds 0 ref phn pho iout vn vo ns os nd od vn2 vn2c
+       t0 t1 t2 t3 t4 t5 readout
Xref    ref reftrim

.control
source benches/equilibrium.ngs

* ----------------------------------------------------------------------------
* pH 7, both sources at 0.8 V, T = 0
* ----------------------------------------------------------------------------
* Every analysis starts a plot of its own, so the figures carried from one
* to the next are kept as variables.
source benches/servo.ngs
op
set iout_zero = "$&i(viout)"

* Is1 through the four cascodes into A, Is2 through the four out of S
let is1 = @n.xro.xcore.xnit.xis1.xm5.nsg13_hv_pmos[ids] + @n.xro.xcore.xnit.xis1.xm6.nsg13_hv_pmos[ids]
+       + @n.xro.xcore.xnit.xis1.xm7.nsg13_hv_pmos[ids] + @n.xro.xcore.xnit.xis1.xm8.nsg13_hv_pmos[ids]
let is2 = @n.xro.xcore.xnit.xis2.xm5.nsg13_hv_nmos[ids] + @n.xro.xcore.xnit.xis2.xm6.nsg13_hv_nmos[ids]
+       + @n.xro.xcore.xnit.xis2.xm7.nsg13_hv_nmos[ids] + @n.xro.xcore.xnit.xis2.xm8.nsg13_hv_nmos[ids]
set is1_nit = "$&is1"
set is2_nit = "$&is2"
let is1_ua = is1 * 1e6
let is2_ua = is2 * 1e6
echo "is1_nit_ua = $&is1_ua"
echo "is2_nit_ua = $&is2_ua"
let is1 = @n.xro.xcore.xoxi.xis1.xm5.nsg13_hv_pmos[ids] + @n.xro.xcore.xoxi.xis1.xm6.nsg13_hv_pmos[ids]
+       + @n.xro.xcore.xoxi.xis1.xm7.nsg13_hv_pmos[ids] + @n.xro.xcore.xoxi.xis1.xm8.nsg13_hv_pmos[ids]
let is2 = @n.xro.xcore.xoxi.xis2.xm5.nsg13_hv_nmos[ids] + @n.xro.xcore.xoxi.xis2.xm6.nsg13_hv_nmos[ids]
+       + @n.xro.xcore.xoxi.xis2.xm7.nsg13_hv_nmos[ids] + @n.xro.xcore.xoxi.xis2.xm8.nsg13_hv_nmos[ids]
set is1_oxi = "$&is1"
set is2_oxi = "$&is2"

* sensitivity to the nitride threshold, 5.5 mV
alter vphn dc = 7.1
op
let sens = (i(viout) - $iout_zero) / 5.5m
set sens = "$&sens"
let sens_us = sens * 1e6
echo "sens_us = $&sens_us"
alter vphn dc = 7

* ----------------------------------------------------------------------------
* Codes 0 down to -32, then 0 up to +31
* ----------------------------------------------------------------------------
save all @n.xro.xcore.xnit.xtrim.xmpca.nsg13_hv_pmos[ids] @n.xro.xcore.xnit.xtrim.xmnco.nsg13_hv_nmos[ids]
+ @n.xro.xcore.xoxi.xtrim.xmpca.nsg13_hv_pmos[ids] @n.xro.xcore.xoxi.xtrim.xmnco.nsg13_hv_nmos[ids]
set step_min = 1
set step_max = -1
set ends = ( 32 31 )
foreach end $ends
  if $end eq 32
    dc vcode 0 -32 -1
  else
    dc vcode 0 31 1
  end
  let shift = (i(viout) - $iout_zero) / $sens * 1000

  * steps in rising code
  let k = 1
  while k le $end
    if $end eq 32
      let step = shift[$end - k] - shift[$end - k + 1]
    else
      let step = shift[k] - shift[k - 1]
    end
    echo "step_mv = $&step"
    if step lt $step_min
      set step_min = "$&step"
    end
    if step gt $step_max
      set step_max = "$&step"
    end
    let k = k + 1
  end

  * range, and the leg ratio of each channel against T = 0
  let edge = shift[$end]
  if $end eq 32
    echo "range_low_mv = $&edge"
  else
    echo "range_high_mv = $&edge"
  end
  let leg = @n.xro.xcore.xnit.xtrim.xmpca.nsg13_hv_pmos[ids]
  let a_nit = (leg[$end] - leg[0]) / $is1_nit
  let leg = @n.xro.xcore.xnit.xtrim.xmnco.nsg13_hv_nmos[ids]
  let s_nit = (leg[$end] - leg[0]) / $is2_nit
  let leg = @n.xro.xcore.xoxi.xtrim.xmpca.nsg13_hv_pmos[ids]
  let a_oxi = (leg[$end] - leg[0]) / $is1_oxi
  let leg = @n.xro.xcore.xoxi.xtrim.xmnco.nsg13_hv_nmos[ids]
  let s_oxi = (leg[$end] - leg[0]) / $is2_oxi
  let error_nit = (a_nit - s_nit) / s_nit * 100
  let error_oxi = (a_oxi - s_oxi) / s_oxi * 100
  echo "fraction_error_pct = $&error_nit"
  echo "fraction_error_pct = $&error_oxi"
end
echo "step_min_mv = $step_min"
echo "step_max_mv = $step_max"
.endc
.end
