# Noise bench: input-referred noise of the readout

## Bench
`benches/noise.sp` powers up the enabled readout of `benches/readout.sp`
and finds its operating point as the offset bench does, through
`benches/equilibrium.ngs` and then `benches/servo.ngs`, at pH 7 with both
sensor sources at 0.8 V and the trim word at zero. The same two-point
sweep of the nitride input as in `benches/offset.sp` gives the
sensitivity, IOUT per volt of differential threshold. A `.noise` analysis
from 0.1 Hz to 1 MHz, 10 points a decade, then reads IOUT into the 1.5 V
virtual ground as a voltage, since the noiseless current-controlled
source Hsense turns the current in the 0 V source Viout into 1 V/A. Every density
is divided by the sensitivity, so it is referred to the differential
threshold. A second analysis from 0.1 to 100 Hz gives ngspice's own
integral over that band, which is the figure of the `noise` row (at most
25 uV rms at every corner).

The bench prints the following figures.

| Figure | Unit | Meaning |
|---|---|---|
| `sens_us` | uS | IOUT per volt of differential threshold |
| `density_1hz_nv`, `density_100hz_nv`, `density_10khz_nv` | nV/sqrt(Hz) | spot densities, input-referred |
| `floor_nv` | nV/sqrt(Hz) | white floor, the lowest density up to 100 kHz |
| `corner_hz` | Hz | 1/f corner, the first frequency where the density squared is twice the floor's |
| `integral_uv` | uV rms | integral from 0.1 to 100 Hz, input-referred |
| `bench_models_uv` | uV rms | share of the bench models over the same band, left out of every other figure |

The floor is taken as a minimum and not at one frequency, because the
output rises by a few percent between 30 and 200 kHz before it rolls off
(at ss_3v0_m20C the density at 100 kHz is 2.7 % above its lowest value,
at 32 kHz). The corner is interpolated between the two points around it
as a power of frequency in the excess over the floor, which is exact for
a 1/f^a tail.

## Sensors left out
The sensors and the reference replica are bench models from
`benches/isfet.sp`, each a level-1 MOSFET with two 100 Ohm resistors, and
they make noise like any other device. The bench reads their share from
the per-generator density vectors that ngspice writes when `.noise` is
given a summary interval (`onoise_m.xro.xsn.xcore.mfet` and the like, for
`xro.xsn`, `xro.xso` and `xref.xreplica`), and takes it out of the total
in squares, in the spectrum and in the integral alike. Every figure but
`bench_models_uv` therefore excludes the sensors and the replica. A
readout without those instances leaves the vectors undefined, and the
bench then prints no figure. This way was chosen over a noiseless copy of
the sensor model because it leaves `benches/readout.sp` and
`benches/isfet.sp` as every other bench uses them.

## Checks on the simulator
The kit's rppd resistor is an OSDI r3_cmc device, and it does make noise
in ngspice-45 here. A scratch deck of one rppd (w 1 um, l 10 um, res_typ,
27 C) fed by a current source with no DC current gave 2639.17 Ohm in an
AC analysis and a flat density of 6.61416 nV/sqrt(Hz) from 1 Hz to 1 kHz,
whose square is 1.0000014 times 4kTR. With 100 uA through it the same
deck gave 929 nV/sqrt(Hz) at 1 Hz, falling as 1/sqrt(f), so its flicker
noise is modelled too.

```
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27
Iin     0 n dc 0 ac 1
Xr      n 0 0 rppd w=1u l=10u
.control
ac dec 1 1k 1k
let r_ohm = mag(v(n))
set r_ohm = "$&r_ohm"
noise v(n) iin dec 1 1 1k 1
setplot previous
let ratio = onoise_spectrum^2 / (4 * boltz * 300.15 * $r_ohm)
print ratio
.endc
```

The bench must not run with KLU. The same scratch deck with `.option klu`
stops at the noise analysis with "Noise simulation is not (yet) supported
with 'option KLU'" and writes no noise plot. The sign-off configuration
sets no solver, and every analysis of the bench's runs logs "Using SPARSE
1.3 as Direct Linear Solver".

The per-generator integrals that `print all` lists for the kit's OSDI
devices, whose vector names hold spaces, did not add up to the total in a
first run of this bench, some of them larger than the total itself. The
bench reads no OSDI generator by name, and a breakdown of the readout's
noise by device needs another route.

## Known answer
`tests/noise.tcl` runs the bench on the stand-in `tests/cases/readout_noise.sp`.
Its IOUT is 50 uS times the differential source voltage plus 50 uS times
the voltage of a 10 kOhm resistor carrying 10 uA, whose flicker noise
(kf 2e-12, af 2) gives 4kTR + 2e-14/f in V^2/Hz, and the two bench
sensors on ideal 35 uA sinks add their noise to IOUT. The spot densities,
floor, corner and integral are held to the values worked out in the
stand-in, to 0.2 % or better, and `bench_models_uv` to the sensors'
0.1269 uV rms. A missing stand-in, a stand-in without the bench sensors
(`readout_line.sp`) and one whose IOUT does not follow the input
(`readout_noise_dead.sp`, sensitivity zero) must each print no figure.

## Results
The figures below are from the schematic of the leaf blocks with the core
extracted, one run a corner (`signoff sim signoff/amiph.toml noise`).

The `noise` row is met at all four corners, with the integral at most
15.6 uV rms against the row's 25 uV. The share of the sensors and the
replica, left out, is 0.12 to 0.18 uV rms, about 1 % of the integral.

| Corner | Sensitivity (uS) | 1 Hz (nV/rtHz) | 100 Hz (nV/rtHz) | 10 kHz (nV/rtHz) | Floor (nV/rtHz) | Corner (Hz) | 0.1 to 100 Hz (uV rms) | Bench models (uV rms) | Run |
|---|---|---|---|---|---|---|---|---|---|
| tt_3v3_27C | 50.60 | 5012 | 400.5 | 105.1 | 99.74 | 1208 | 12.56 | 0.143 | `build/signoff/noise_tt` |
| ss_3v0_85C | 45.13 | 6221 | 493.4 | 127.0 | 117.0 | 1396 | 15.57 | 0.176 | `build/signoff/noise_ss_hot` |
| ss_3v0_m20C | 46.20 | 3642 | 302.1 | 92.58 | 90.94 | 815 | 9.17 | 0.115 | `build/signoff/noise_ss_cold` |
| ff_3v6_m20C | 57.08 | 4098 | 329.1 | 87.84 | 84.70 | 1107 | 10.27 | 0.118 | `build/signoff/noise_ff_cold` |

Below 100 Hz the density falls a little faster than 1/sqrt(f), from
18.3 uV/sqrt(Hz) at 0.1 Hz to 5.01 at 1 Hz at tt_3v3_27C, so the band's
lowest decade carries the largest part of the integral. Each run's
spectrum is in `noise_density.txt` of its folder under
`spec/noise/<corner>`, and its ngspice took about 30 s beside one other
run.
