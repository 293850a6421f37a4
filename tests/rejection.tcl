# ============================================================================
# rejection.tcl    tests of the common-mode, supply and compliance benches
# ============================================================================
# Sourced from tests/run.tcl, whose helpers it uses. Each stand-in gives
# IOUT = 50 uS (VO - VN) plus a known term in the reference, the supply or
# the virtual ground (tests/cases), so every figure is computed by hand.

# ngspice reads an index past the end of a vector as its last point, with
# no more than a warning, so every case fails on one.
proc clean {name text} {
    report "$name indices in range" [expr {![regexp {(upper|lower) limit \S+ should be} $text]}] \
        "the log holds an index out of range"
}

# ----------------------------------------------------------------------------
# Common mode: the worse end on either side
# ----------------------------------------------------------------------------
set text [run_bench cmrr_up benches/cmrr.sp tests/cases/readout_common_a.sp]
clean cmrr_up $text
expect cmrr_up $text {
    sens_us        50        1e-4
    cm_up_mv       0.01      1e-5
    cm_down_mv     0.03      1e-5
    cmrr_db        64.437    2e-3
}
set text [run_bench cmrr_down benches/cmrr.sp tests/cases/readout_common_b.sp]
clean cmrr_down $text
expect cmrr_down $text {
    cm_up_mv       0.03      1e-5
    cm_down_mv     0.01      1e-5
    cmrr_db        64.437    2e-3
}
set text [run_bench cmrr_flat benches/cmrr.sp tests/cases/readout_line.sp]
clean cmrr_flat $text
expect cmrr_flat $text {
    cmrr_db        missing   0
}
set text [run_bench cmrr_no_equilibrium benches/cmrr.sp tests/cases/readout_no_equilibrium.sp]
clean cmrr_no_equilibrium $text
expect cmrr_no_equilibrium $text {
    cm_up_mv       missing   0
    cm_down_mv     missing   0
    cmrr_db        missing   0
}

# ----------------------------------------------------------------------------
# Supply: DC span, and AC referred by the input's own AC transfer
# ----------------------------------------------------------------------------
set text [run_bench psrr_known benches/psrr.sp tests/cases/readout_supply.sp]
clean psrr_known $text
expect psrr_known $text {
    sens_us        50        1e-4
    sens_1k_us     50        1e-4
    supply_mv      0.36      1e-5
    supply_span_mv 0.405     1e-5
    psrr_dc_db     63.414    2e-3
    psrr_1k_db     64.435    2e-3
    psrr_100k_db   57.124    2e-3
}
# from either end of the range, where one sweep covers it; at 3.6 V the
# supply path is 90 nS
set text [run_bench psrr_from_low benches/psrr.sp tests/cases/readout_supply.sp replace {} 3.0]
clean psrr_from_low $text
expect psrr_from_low $text {
    supply_mv      0.36      1e-5
    supply_span_mv 0.405     1e-5
    psrr_dc_db     63.414    2e-3
    psrr_1k_db     64.435    2e-3
}
set text [run_bench psrr_from_high benches/psrr.sp tests/cases/readout_supply.sp replace {} 3.6]
clean psrr_from_high $text
expect psrr_from_high $text {
    supply_mv      0.36      1e-5
    supply_span_mv 0.405     1e-5
    psrr_dc_db     63.414    2e-3
    psrr_1k_db     54.894    2e-3
}
set text [run_bench psrr_flat benches/psrr.sp tests/cases/readout_line.sp]
clean psrr_flat $text
expect psrr_flat $text {
    psrr_dc_db     missing   0
    psrr_1k_db     missing   0
}
set text [run_bench psrr_no_equilibrium benches/psrr.sp tests/cases/readout_no_equilibrium.sp]
clean psrr_no_equilibrium $text
expect psrr_no_equilibrium $text {
    supply_mv      missing   0
    psrr_dc_db     missing   0
    psrr_1k_db     missing   0
    psrr_100k_db   missing   0
}

# ----------------------------------------------------------------------------
# Output compliance: the worst of six, either sign
# ----------------------------------------------------------------------------
set text [run_bench compliance_high benches/compliance.sp tests/cases/readout_ground_a.sp]
clean compliance_high $text
expect compliance_high $text {
    sens_us          50      1e-4
    vg_ph7_high_mv   0.056   1e-5
    vg_ph7_low_mv   -0.024   1e-5
    vg_ph4_high_mv   0.032   1e-5
    vg_ph4_low_mv    0       1e-5
    vg_ph10_high_mv  0.08    1e-5
    vg_ph10_low_mv  -0.048   1e-5
    compliance_mv    0.08    1e-5
}
set text [run_bench compliance_low benches/compliance.sp tests/cases/readout_ground_b.sp]
clean compliance_low $text
expect compliance_low $text {
    vg_ph7_high_mv   0.024   1e-5
    vg_ph7_low_mv   -0.056   1e-5
    vg_ph4_high_mv   0.048   1e-5
    vg_ph4_low_mv   -0.08    1e-5
    vg_ph10_high_mv  0       1e-5
    vg_ph10_low_mv  -0.032   1e-5
    compliance_mv   -0.08    1e-5
}
set text [run_bench compliance_no_equilibrium benches/compliance.sp tests/cases/readout_no_equilibrium.sp]
clean compliance_no_equilibrium $text
expect compliance_no_equilibrium $text {
    vg_ph7_high_mv   missing 0
    compliance_mv    missing 0
}
