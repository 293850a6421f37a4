# ============================================================================
# noise.tcl    noise bench against a stand-in of known noise
# ============================================================================
# Sourced from tests/run.tcl, whose run_bench and expect it uses. The
# stand-in's answers are worked out in tests/cases/readout_noise.sp; a
# density divided by the sensitivity the wrong way, a factor of 2 in
# power or the sensors' noise left in all move a figure out of tolerance.
set noise_mark [report_begin]

set text [run_bench noise_known benches/noise.sp tests/cases/readout_noise.sp]
expect noise_known $text {
    sens_us            50        1e-4
    density_1hz_nv     142.006   0.05
    density_100hz_nv   19.1249   0.005
    density_10khz_nv   12.9522   0.002
    floor_nv           12.8826   0.002
    corner_hz          120.365   0.2
    integral_uv        0.393338  2e-4
    bench_models_uv    0.126894  1e-4
}

# no stand-in, a stand-in without the bench sensors, and one whose output
# does not see the input: no figure is printed
set text [run_bench noise_missing benches/noise.sp tests/cases/no_such_file.sp]
expect noise_missing $text {
    density_1hz_nv     missing   0
    corner_hz          missing   0
    integral_uv        missing   0
}
set text [run_bench noise_no_sensors benches/noise.sp tests/cases/readout_line.sp]
expect noise_no_sensors $text {
    density_1hz_nv     missing   0
    density_10khz_nv   missing   0
    corner_hz          missing   0
    integral_uv        missing   0
}
set text [run_bench noise_dead benches/noise.sp tests/cases/readout_noise_dead.sp]
expect noise_dead $text {
    density_1hz_nv     missing   0
    floor_nv           missing   0
    corner_hz          missing   0
    integral_uv        missing   0
}

report_end noise $noise_mark
