# ============================================================================
# run.tcl    tests of the project's own measurements
# ============================================================================
# Each bench case runs a bench deck of the project with its circuit replaced
# by a stand-in of known answer (tests/cases), in ngspice, and holds the
# figures that the deck prints to that answer. Run from the project root.
source [file join [file dirname [info script]] .. scripts sweep_table.tcl]

if {[auto_execok ngspice] eq ""} {
    puts stderr "ngspice not found: the tests cannot run"
    exit 1
}

set root   [pwd]
set folder [file join $root build tests]
file mkdir $folder
source [file join [file dirname [info script]] report.tcl]
set run_mark [report_begin]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
# The bench deck with its first include replaced by a stand-in (or, for a
# deck that takes its cells from signoff, with stand-in cells added), under
# the corner header that signoff would give it. Each case runs in a folder
# of its own, because the DC benches write their seeded decks beside them,
# and finds the project's ngspice scripts through the source path. The
# supply is 3.3 V unless a case gives that of another corner.
proc run_bench {name deck standin {mode replace} {params {}} {vdd 3.3}} {
    global root folder
    set source [open [file join $root $deck] r]
    set text [read $source]
    close $source
    # a deck .param set as a row's "at" sets it
    foreach {param value} $params {
        if {![regsub "(?n)^\\.param\\s+$param\\s*=.*$" $text ".param $param = $value" text]} {
            error "$deck has no .param $param"
        }
    }
    if {$mode eq "replace"} {
        set count [regsub {(?n)^\.include\s+\S+} $text ".include $standin" text]
        if {$count == 0} { error "$deck has no include to replace" }
    } else {
        regsub {^[^\n]*\n} $text "&.include $standin\n" text
    }
    regsub -all {(?n)^\.include\s+(?!/)(\S+)} $text ".include $root/\\1" text

    set run_folder [file join $folder $name]
    file delete -force $run_folder
    file mkdir $run_folder
    set init [open [file join $run_folder .spiceinit] w]
    puts $init "setcs sourcepath = ( \$sourcepath $root )"
    close $init

    set run [file join $run_folder run.sp]
    set out [open $run w]
    regexp {^[^\n]*\n} $text title
    puts $out "${title}.temp 27\n.param vdd=$vdd\n.param vddd=1.2\n.param clk_period=1u\n[string range $text [string length $title] end]"
    close $out
    set log [file join $folder $name.log]
    set ::env(SPICE_USERINIT_DIR) $run_folder
    # line-buffered, so that ngspice's notes on stderr never split a figure
    catch {exec sh -c "cd '$run_folder' && stdbuf -oL ngspice -b run.sp" >& $log}
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

# Every value printed as "name = number"; a name printed without a number
# gets "missing".
proc figures {text} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+)\s*=\s*(\S*)\s*$} $line -> key value]} {
            if {![string is double -strict $value]} { set value missing }
            dict lappend found $key $value
        }
    }
    return $found
}

# Checks each {figure expected tolerance} against every value printed under
# that name, in order; "missing" expects no number.
proc expect {name text checks} {
    set found [figures $text]
    foreach {figure expected tolerance} $checks {
        set values [expr {[dict exists $found $figure] ? [dict get $found $figure] : {}}]
        set index [expr {[regexp {#(\d+)$} $figure -> n] ? $n : 0}]
        regsub {#\d+$} $figure {} key
        set values [expr {[dict exists $found $key] ? [dict get $found $key] : {}}]
        set value [lindex $values $index]
        if {$expected eq "missing"} {
            report "$name $figure" [expr {$value eq "" || $value eq "missing"}] "printed $value"
        } else {
            report "$name $figure" [near $value $expected $tolerance] "printed '$value', expected $expected +- $tolerance"
        }
    }
}

# ----------------------------------------------------------------------------
# channel bench: sign of the gain, straight-line residue, knee
# ----------------------------------------------------------------------------
set text [run_bench channel_line benches/channel.sp tests/cases/readout_line.sp]
expect channel_line $text {
    gain#0         0.995    1e-4
    gain#1         1.005    1e-4
    linearity_mv#0 0        1e-3
    linearity_mv#1 0.63889  2e-3
    is2_knee_v     0.297    1e-3
}
set text [run_bench channel_swapped benches/channel.sp tests/cases/readout_swapped.sp]
expect channel_swapped $text {
    gain#0        -1        1e-4
    gain#1        -1        1e-4
}
set text [run_bench channel_no_knee benches/channel.sp tests/cases/readout_flat_sink.sp]
expect channel_no_knee $text {
    is2_knee_v     missing  0
    is2_margin_v   missing  0
}

# ----------------------------------------------------------------------------
# offset and drift benches: referral to the input, both signs
# ----------------------------------------------------------------------------
set text [run_bench offset_line benches/offset.sp tests/cases/readout_line.sp]
expect offset_line $text {
    offset_mv      0.5025   2e-3
}
set text [run_bench offset_swapped benches/offset.sp tests/cases/readout_swapped.sp]
expect offset_swapped $text {
    offset_mv     -0.5      2e-3
}
set text [run_bench drift_known benches/drift.sp tests/cases/readout_drift.sp]
expect drift_known $text {
    trim_drift_mv  missing  0
    drift_mv       0.10385  2e-4
    diff_cold_mv   0.44812  2e-4
    diff_hot_mv    0.55197  2e-4
    cm_up_mv       0.01     1e-5
    cm_down_mv     0.03     1e-5
    cmrr_db        64.437   2e-3
}
# ----------------------------------------------------------------------------
# supply bench: VDDA current at the corner and both ends, largest of three
# ----------------------------------------------------------------------------
set text [run_bench supply_warm benches/supply.sp tests/cases/readout_supply_warm.sp]
expect supply_warm $text {
    idda_ma          0.5      1e-6
    idda_cold_ma     0.406    1e-6
    idda_hot_ma      0.616    1e-6
    idda_max_ma      0.616    1e-6
    idda_max_temp_c  85       0
}
set text [run_bench supply_cold benches/supply.sp tests/cases/readout_supply_cold.sp]
expect supply_cold $text {
    idda_cold_ma     0.594    1e-6
    idda_hot_ma      0.384    1e-6
    idda_max_ma      0.594    1e-6
    idda_max_temp_c  -20      0
}
set text [run_bench supply_missing benches/supply.sp tests/cases/no_such_file.sp]
expect supply_missing $text {
    idda_ma          missing  0
    idda_max_ma      missing  0
}

set text [run_bench offset_missing benches/offset.sp tests/cases/no_such_file.sp]
expect offset_missing $text {
    offset_mv      missing  0
}

# trim search: the word found, the offset left, the carry steps; offsets
# beyond each end fail the search and leave T at zero
set text [run_bench trim_known benches/offset.sp tests/cases/readout_trim_known.sp]
expect trim_known $text {
    offset_mv        0.603015  2e-4
    trim_word       -3         0
    trim_fail        0         0
    trim_offset_mv  -0.150754  2e-4
    carry_step_mv    0.251256  2e-4
}
set text [run_bench trim_carry benches/offset.sp tests/cases/readout_trim_carry.sp]
expect trim_carry $text {
    trim_word       -3         0
    trim_fail        0         0
    trim_offset_mv  -0.025126  2e-4
    carry_step_mv    0.125628  2e-4
}
set text [run_bench trim_high benches/offset.sp tests/cases/readout_trim_high.sp]
expect trim_high $text {
    trim_word        0         0
    trim_fail        1         0
    trim_offset_mv  10.050251  2e-3
}
set text [run_bench trim_low benches/offset.sp tests/cases/readout_trim_low.sp]
expect trim_low $text {
    trim_word        0         0
    trim_fail        1         0
    trim_offset_mv -10.050251  2e-3
}

set text [run_bench trim_drift benches/drift.sp tests/cases/readout_trim_drift.sp replace {trim_search 1}]
expect trim_drift $text {
    drift_mv          0.083078  2e-4
    drift_trim_word  -3         0
    drift_trim_fail   0         0
    trim_cold_mv     -0.191501  2e-4
    trim_hot_mv      -0.108423  2e-4
    trim_drift_mv     0.083078  2e-4
}

# trim bench: every step of the word in order, and both ends
set text [run_bench trim_steps benches/trim.sp tests/cases/readout_trim_carry.sp]
expect trim_steps $text {
    step_mv#0        0.251256  2e-4
    step_mv#30       0.251256  2e-4
    step_mv#31       0.125628  2e-4
    step_mv#32       0.251256  2e-4
    step_mv#62       0.251256  2e-4
    range_low_mv    -7.914573  2e-3
    range_high_mv    7.788945  2e-3
}
report "trim_steps one step per code" \
    [expr {[llength [dict get [figures $text] step_mv]] == 63}] "[llength [dict get [figures $text] step_mv]] steps"

# a stand-in with no equilibrium: the operating point fails and is never
# taken from ngspice's transient fallback
set text [run_bench offset_no_equilibrium benches/offset.sp tests/cases/readout_no_equilibrium.sp]
expect offset_no_equilibrium $text {
    offset_mv      missing  0
}
report "offset_no_equilibrium operating point fails" \
    [regexp {could not be simulated} $text] "no failed operating point in the log"
report "offset_no_equilibrium no transient operating point" \
    [expr {![regexp {Transient op} $text]}] "the log holds a transient operating point"

# noise bench: densities, corner and integral of a known spectrum
source tests/noise.tcl

# cal bench: calibrating wake-up, the word and flag read from the pins
set text [run_bench cal_known benches/cal.sp tests/cases/amiph_cal.sp]
expect cal_known $text {
    cal_wake_us      185.005  0.01
    cal_word          -3      0
    cal_fail           0      0
    cal_error_mv      -0.04   1e-3
    cal_residual_mv   -0.02   1e-3
    cal_sens_us       50      0.01
}
set text [run_bench cal_failed benches/cal.sp tests/cases/amiph_cal_fail.sp]
expect cal_failed $text {
    cal_word           0      0
    cal_fail           1      0
}
set text [run_bench cal_never benches/cal.sp tests/cases/amiph_cal_never.sp]
expect cal_never $text {
    cal_wake_us        missing 0
    cal_error_mv       missing 0
}

# ----------------------------------------------------------------------------
# vi bench: Gm and zero-input current, at both supply ends
# ----------------------------------------------------------------------------
set text [run_bench vi_known benches/vi.sp tests/cases/cells_vi.sp prepend]
expect vi_known $text {
    gm_us          48       0.01
    iout0_mv       0.5      1e-3
    iout0_mv_3v0   0.4375   1e-3
    iout0_mv_3v6   0.5625   1e-3
}

# ----------------------------------------------------------------------------
# follower bench: phase margin of two known loops, in the bench's order
# ----------------------------------------------------------------------------
# unity frequency and phase margin of A0/((1 + jf/f1)(1 + jf/f2)) by bisection
proc two_pole {f2} {
    set low 1.0
    set high 1e8
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set gain [expr {1e5 / sqrt((1 + ($f / 2.5)**2) * (1 + ($f / $f2)**2))}]
        if {$gain > 1} { set low $f } else { set high $f }
    }
    set pi [expr {acos(-1)}]
    set margin [expr {180 - (atan($f / 2.5) + atan($f / $f2)) * 180 / $pi}]
    return [list [expr {$f / 1000}] $margin]
}
lassign [two_pole 400e3] gbw2 pm2
lassign [two_pole 150e3] gbw1 pm1
set text [run_bench follower_known benches/follower.sp tests/cases/cells_two_pole.sp prepend]
expect follower_known $text [list \
    pm_deg#0  $pm2  0.2 \
    pm_deg#1  $pm1  0.2 \
    pm_deg#2  $pm2  0.2 \
    pm_deg#3  $pm1  0.2 \
    gbw_khz#0 $gbw2 [expr {$gbw2 * 0.01}] \
    gbw_khz#1 $gbw1 [expr {$gbw1 * 0.01}] \
    gbw_khz#2 $gbw2 [expr {$gbw2 * 0.01}] \
    gbw_khz#3 $gbw1 [expr {$gbw1 * 0.01}]]

# ----------------------------------------------------------------------------
# top and sweep benches: wake-up, error at READY, slope, currents, worst gate
# ----------------------------------------------------------------------------
foreach {case peak} {a 2.96 b 3.05} {
    set text [run_bench top_$case benches/top.sp tests/cases/amiph_top_$case.sp]
    expect top_$case $text [list \
        wake_us       38.005   0.01 \
        error_mv      0.39968  2e-3 \
        ua_per_ph     1.25     1e-4 \
        active_ma     0.62     1e-4 \
        ivddd_ua      20       1e-3 \
        source_nit_v  0.79     1e-6 \
        hv_gate_max_v $peak    1e-6 \
        settle_us     29.50064 1e-3 \
        fol_en_us     8.50035  1e-3]
}
set text [run_bench sweep_line benches/sweep.sp tests/cases/amiph_sweep.sp]
expect sweep_line $text {
    ua_per_ph           1.25    1e-4
    wake_us             35.005  0.01
    error_mv            0.14988 2e-3
}

# power-down entered from READY: the windows after the entry and the last
set text [run_bench powerdown_windows benches/powerdown.sp tests/cases/amiph_powerdown.sp]
expect powerdown_windows $text {
    entry_after_ready_us  10.0     0.02
    pd_0us_na             1000.7   0.2
    pd_10us_na            152      0.1
    pd_20us_na            122      0.1
    pd_30us_na            112      0.1
    pd_40us_na            102      0.1
    pd_na                 102      0.1
    ipd_vddd_na           2        1e-3
    iout_pd_na            0        1e-6
    ready_pd_v            0        1e-6
    hv_gate_max_v         3.10     1e-6
}
set text [run_bench powerdown_never benches/powerdown.sp tests/cases/amiph_powerdown_never.sp]
expect powerdown_never $text {
    pd_10us_na            missing  0
    pd_na                 missing  0
}

# ----------------------------------------------------------------------------
# bias bench: a bias that settles in one time constant
# ----------------------------------------------------------------------------
set text [run_bench bias_settles benches/bias.sp tests/cases/bias_settles.sp]
expect bias_settles $text {
    start_us                  2.302585  0.01
    end_off_equilibrium_pct   0         1e-3
    is2_fraction_at_ok#0      0.9       2e-3
    is2_fraction_at_ok#1      0.9       2e-3
    rset_drop_v#0             0.4       1e-4
    rset_drop_v#1             0.4       1e-4
    is2_less_is1_ua#0         35        0.01
    is2_less_is1_ua#1         35        0.01
    ibf_ua                    5         1e-3
    ibvi_ua                   10        1e-3
    active_ua                 60        0.01
}
report "bias settles by Newton from the seed" \
    [expr {![regexp {Transient op|could not be simulated} $text]}] "no Newton operating point"

# ----------------------------------------------------------------------------
# A bias still 5 % under its equilibrium prints no start-up time
# ----------------------------------------------------------------------------
set text [run_bench bias_settles_low benches/bias.sp tests/cases/bias_settles_low.sp]
expect bias_settles_low $text {
    start_us                  missing   0
    end_off_equilibrium_pct   4.8976    0.01
    is2_fraction_at_ok#0      0.946349  2e-3
    is2_less_is1_ua#0         33.2858   0.02
}

# ----------------------------------------------------------------------------
# A settled bias whose bias_ok never rises prints no start-up time
# ----------------------------------------------------------------------------
set text [run_bench bias_no_ok benches/bias.sp tests/cases/bias_no_ok.sp]
expect bias_no_ok $text {
    start_us                  missing   0
    is2_fraction_at_ok        missing   0
    end_off_equilibrium_pct   0         1e-3
    active_ua                 60        0.01
}

# ----------------------------------------------------------------------------
# Garbled and missing inputs print nothing
# ----------------------------------------------------------------------------
foreach {name standin} {garbled tests/cases/bias_garbled.sp missing tests/cases/no_such_file.sp} {
    set text [run_bench bias_$name benches/bias.sp $standin]
    expect bias_$name $text {
        start_us             missing  0
        is2_fraction_at_ok   missing  0
        active_ua            missing  0
    }
}

# ----------------------------------------------------------------------------
# order bench: supply faults, READY during dips, excursion while READY is high
# ----------------------------------------------------------------------------
# The two stand-ins differ only in the order of the spikes within each dip.
foreach case {a b} {
    set text [run_bench order_$case benches/order.sp tests/cases/amiph_order_$case.sp]
    expect order_$case $text {
        sens_us               50.040   1e-3
        vddd_absent_idda_na   50       1e-3
        vddd_absent_ben_v     0.02     1e-6
        vddd_absent_fen_v     0.03     1e-6
        vdda_absent_ready_v   0.05     1e-6
        vdda_return_wake_us   35.005   1e-3
        vdda_return_error_mv  0.19984  1e-4
        dip_2v0_ready_v       0.03     1e-6
        dip_2v0_ready_low_us  0.305    1e-3
        dip_2v0_excursion_mv  0.79936  1e-4
        dip_2v0_rewake_us     27.505   1e-3
        dip_2v0_error_mv     -0.19984  1e-4
        dip_1v5_ready_v       0.04     1e-6
        dip_1v5_ready_low_us  0.205    1e-3
        dip_1v5_excursion_mv  0.59952  1e-4
        dip_1v5_rewake_us     29.505   1e-3
        dip_1v5_error_mv      0.49960  1e-4
        step_ready_min_v      1.1      1e-6
        step_excursion_mv     0.89928  1e-4
    }
}
set text [run_bench order_never benches/order.sp tests/cases/amiph_order_never.sp]
expect order_never $text {
    vdda_return_wake_us   missing  0
    dip_2v0_ready_low_us  missing  0
    dip_2v0_rewake_us     missing  0
    dip_1v5_rewake_us     missing  0
}

# ----------------------------------------------------------------------------
# slew bench: excursion while READY is high in a slow VDDA fall
# ----------------------------------------------------------------------------
# The two stand-ins differ only in the order of the spikes in the fall.
foreach case {a b} {
    set text [run_bench slew_$case benches/slew.sp tests/cases/amiph_slew_$case.sp]
    expect slew_$case $text {
        wake_us                33.005   1e-3
        sens_us                50.040   1e-3
        fall_start_ready_v     1.2      1e-6
        fall_ready_low_us      4.305    1e-3
        fall_ready_low_vdda_v  3.08475  1e-4
        fall_excursion_mv      0.79936  1e-4
    }
}
set text [run_bench slew_late benches/slew.sp tests/cases/amiph_slew_late.sp]
expect slew_late $text {
    sens_us            missing  0
    fall_excursion_mv  missing  0
}
set text [run_bench slew_stays benches/slew.sp tests/cases/amiph_slew_stays.sp]
expect slew_stays $text {
    fall_ready_low_us      missing  0
    fall_ready_low_vdda_v  missing  0
}

# ----------------------------------------------------------------------------
# Common-mode, supply and compliance benches
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] rejection.tcl]

# ----------------------------------------------------------------------------
# sweep table reader
# ----------------------------------------------------------------------------
set points [sweep_table::read tests/cases/sweep_good.log]
report "sweep_table good" [expr {[llength $points] == 10 && [near [lindex $points 6] 9.18 1e-9]
                                 && [near [lindex $points 1] -3.741 1e-9]}] "read $points"
set points [sweep_table::read build/tests/sweep_line.log]
report "sweep_table from the sweep bench" [expr {[near [lindex $points 8] 10.01 1e-9]
                                 && [near [lindex $points 9] 3.7625 1e-6]}] "read $points"
foreach bad {sweep_short sweep_garbled no_such_log} {
    report "sweep_table $bad fails" [catch {sweep_table::read tests/cases/$bad.log}] "no error"
}

# ----------------------------------------------------------------------------
# Sequencer: READY with the clock stopped, and the paths of bias_ok_n
# ----------------------------------------------------------------------------
source tests/seq.tcl
source tests/model.tcl
source [file join [file dirname [info script]] flow.tcl]
source tests/logic.tcl
source tests/devices.tcl
source tests/merge.tcl

# ----------------------------------------------------------------------------
# Datasheet figures
# ----------------------------------------------------------------------------
source tests/datasheet.tcl

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------
report_end all $run_mark
