* noise: input-referred noise of the output current at pH 7, bench sensors excluded
* ============================================================================
* noise.sp    input-referred noise of the enabled readout
* ============================================================================
* The noise of IOUT into the 1.5 V virtual ground, sensed through Viout by
* the noiseless Hsense at 1 V/A, is referred to the differential threshold
* by the sensitivity of the two-point sweep of offset.sp. The bench models
* of benches/isfet.sp (both sensors and the reference replica) make noise
* of their own. Their contributions are taken out of the total in squares,
* so every figure is the readout's noise alone.
.include benches/readout.sp

Vdda    vdda 0 dc {vdd} pwl(0 0 2u {vdd})
Vdds    vdds 0 dc {vddd} pwl(0 0 2u {vddd})
Vphn    phn  0 dc 7 ac 1
Vpho    pho  0 7
Vvg     vg   0 1.5
Viout   iout vg 0
Xro     vdda vdds 0 ref phn pho iout vn vo ns os nd od vn2 vn2c t0 t1 t2 t3 t4 t5
+       readout
Xref    ref reftrim
Hsense  sense 0 Viout 1

* trim word at T = 0
.include benches/trim_ramp.inc

.control
source benches/equilibrium.ngs

* pH 7 with both sources at 0.8 V, and the sensitivity to 5.5 mV of
* nitride threshold
source benches/servo.ngs
dc vphn 7 7.1 0.1
let sens = (i(viout)[1] - i(viout)[0]) / 5.5m
let sens_us = sens * 1e6
echo "sens_us = $&sens_us"
set sens = "$&sens"

* ----------------------------------------------------------------------------
* Spectrum, 0.1 Hz to 1 MHz, 10 points a decade
* ----------------------------------------------------------------------------
* The bench models' share is read from ngspice's per-generator vectors,
* and a name that is missing voids every figure. Point k lies at 0.1 Hz
* times 10^(k/10).
noise v(sense) vphn dec 10 0.1 1meg 1
setplot previous
let bench_sq = onoise_m.xro.xsn.xcore.mfet^2 + onoise_r.xro.xsn.xcore.rd^2
+            + onoise_r.xro.xsn.xcore.rs^2
+            + onoise_m.xro.xso.xcore.mfet^2 + onoise_r.xro.xso.xcore.rd^2
+            + onoise_r.xro.xso.xcore.rs^2
+            + onoise_m.xref.xreplica.xcore.mfet^2
+            + onoise_r.xref.xreplica.xcore.rd^2
+            + onoise_r.xref.xreplica.xcore.rs^2
let density = sqrt(onoise_spectrum^2 - bench_sq) / $sens * 1e9
let density_1hz_nv   = density[10]
let density_100hz_nv = density[30]
let density_10khz_nv = density[50]
let floor_nv         = vecmin(density[0,60])
set wr_singlescale
wrdata noise_density.txt density
echo "density_1hz_nv = $&density_1hz_nv"
echo "density_100hz_nv = $&density_100hz_nv"
echo "density_10khz_nv = $&density_10khz_nv"
echo "floor_nv = $&floor_nv"

* 1/f corner: the first frequency where the density squared falls to twice
* the white floor. The floor is the lowest density up to 100 kHz, because
* the output rises by a few percent before it rolls off above 200 kHz. The
* excess over the floor is interpolated as a power of frequency, which is
* exact for a 1/f^a tail.
let floor_sq = floor_nv^2
let excess = density^2 - floor_sq
let corner_index = 0
let point = 1
while point < 60
  if corner_index = 0
    if excess[point] < floor_sq
      let corner_index = point
    end
  end
  let point = point + 1
end
if corner_index > 0
  let excess_low  = excess[corner_index - 1]
  let excess_high = excess[corner_index]
  let freq_low    = frequency[corner_index - 1]
  let freq_high   = frequency[corner_index]
  if excess_high > 0
    let corner_hz = freq_low * (freq_high / freq_low)^(ln(floor_sq / excess_low) / ln(excess_high / excess_low))
    echo "corner_hz = $&corner_hz"
  end
end

* ----------------------------------------------------------------------------
* Integral, 0.1 Hz to 100 Hz
* ----------------------------------------------------------------------------
noise v(sense) vphn dec 10 0.1 100 1
let bench_total_sq = onoise_total_m.xro.xsn.xcore.mfet^2
+                  + onoise_total_r.xro.xsn.xcore.rd^2
+                  + onoise_total_r.xro.xsn.xcore.rs^2
+                  + onoise_total_m.xro.xso.xcore.mfet^2
+                  + onoise_total_r.xro.xso.xcore.rd^2
+                  + onoise_total_r.xro.xso.xcore.rs^2
+                  + onoise_total_m.xref.xreplica.xcore.mfet^2
+                  + onoise_total_r.xref.xreplica.xcore.rd^2
+                  + onoise_total_r.xref.xreplica.xcore.rs^2
let integral_uv = sqrt(onoise_total^2 - bench_total_sq) / $sens * 1e6
let bench_models_uv = sqrt(bench_total_sq) / $sens * 1e6
echo "integral_uv = $&integral_uv"
echo "bench_models_uv = $&bench_models_uv"
.endc
