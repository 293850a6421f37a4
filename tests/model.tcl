# ============================================================================
# model.tcl    tests of the model bench's own measurements
# ============================================================================
# The procedures of benches/model.tcl on logs of known content
# (tests/cases/model_*), and the Icarus half of the bench on parameter
# lists of known answer. Run from the project root, alone or sourced from
# tests/run.tcl, whose report and counters it then shares.
set model_root   [pwd]
set model_folder [file join $model_root build tests model]
set model_cases  [file join $model_root tests cases]
file mkdir $model_folder
source [file join $model_root benches model.tcl]

source [file join $model_root tests report.tcl]
set model_mark [report_begin]

proc model_text {name} {
    global model_cases
    set channel [open [file join $model_cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc model_near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

# fails: the script must raise an error whose message matches the pattern
proc model_fails {name script pattern} {
    set caught [catch {uplevel 1 $script} message]
    report "model $name fails" [expr {$caught && [regexp -- $pattern $message]}] \
        [expr {$caught ? "wrong error: $message" : "no error, gave $message"}]
}

# ----------------------------------------------------------------------------
# Figures of a deck's log
# ----------------------------------------------------------------------------
set model_names {gain_nit gain_oxi iout_401_ua ua_per_ph_transistors drift_uv_per_k}
set model_values [model::figures [model_text model_readout.log] $model_names]
report "model figures read" [expr {
    [model_near [dict get $model_values gain_nit] 0.999937 1e-9]
    && [model_near [dict get $model_values iout_401_ua] -4.23024 1e-9]
    && [model_near [dict get $model_values ua_per_ph_transistors] 1.26253 1e-9]
    && [model_near [dict get $model_values drift_uv_per_k] 0.0033368 1e-12]}] "read $model_values"
model_fails "figure only in a measure line" {
    model::figures [model_text model_readout.log] t_ok
} {t_ok was not printed}

model_fails "figure without a value" {
    model::figures [model_text model_readout_missing.log] $model_names
} {drift_uv_per_k is '', not a number}
model_fails "garbled figure" {
    model::figures [model_text model_readout_garbled.log] $model_names
} {gain_nit is '0.99q937'}
model_fails "figure printed twice" {
    model::figures [model_text model_readout_twice.log] $model_names
} {gain_oxi was printed 2 times}
model_fails "figure never printed" {
    model::figures [model_text model_readout.log] {gm_us}
} {gm_us was not printed}
model_fails "empty log" {
    model::figures "" {gm_us}
} {gm_us was not printed}

# ----------------------------------------------------------------------------
# Faults in a log
# ----------------------------------------------------------------------------
report "model clean DC log has no fault" \
    [expr {[llength [model::faults [model_text model_readout.log] 1]] == 0}] \
    [model::faults [model_text model_readout.log] 1]
set model_found [model::faults [model_text model_vi_fallback.log] 1]
report "model transient operating point in a DC deck is a fault" \
    [expr {[llength $model_found] == 1 && [string match "*Transient op started*" [lindex $model_found 0]]}] \
    "found '$model_found'"
report "model transient operating point outside a DC deck is no fault" \
    [expr {[llength [model::faults [model_text model_vi_fallback.log] 0]] == 0}] "found a fault"
set model_found [model::faults [model_text model_wake_measure.log] 0]
report "model failed measure is a fault" \
    [expr {[llength $model_found] == 2 && [string match "Error: measure*" [lindex $model_found 0]]}] \
    "found '$model_found'"

# ----------------------------------------------------------------------------
# Agreement and the model's equation
# ----------------------------------------------------------------------------
report "model agreement equal" [model_near [model::agreement 1.26253 1.26253] 0 1e-12] "not 0"
report "model agreement small" \
    [model_near [model::agreement 1.26291 1.26253] 0.0300983 1e-6] [model::agreement 1.26291 1.26253]
report "model agreement factor of two" [model_near [model::agreement 2.50 1.25] 100 1e-9] \
    [model::agreement 2.50 1.25]
report "model agreement half" [model_near [model::agreement 1.25 2.50] -50 1e-9] \
    [model::agreement 1.25 2.50]
report "model agreement swapped sign" [model_near [model::agreement -1.25 1.25] -200 1e-9] \
    [model::agreement -1.25 1.25]
model_fails "agreement against zero" { model::agreement 1.25 0 } {zero}
model_fails "agreement of a missing value" { model::agreement "" 1.25 } {not a number}

# 50 uS over 0.33 V less 0.18012 V in 6 pH
report "model equation" [model_near [model::equation 50 1 1] 1.249 1e-9] [model::equation 50 1 1]
report "model equation, channels swapped" [model_near [model::equation 50 -1 -1] -1.249 1e-9] \
    [model::equation 50 -1 -1]

# ----------------------------------------------------------------------------
# Parameters, header and the Icarus log
# ----------------------------------------------------------------------------
set model_figures [dict create gain_nit 0.99 gain_oxi 0.98 vds_v 0.4 gm_us 50 iout0_na 0.1 \
    drift_uv_per_k 0.2 vdds_us 0.03 bias_us 1.4 settle1_us 13.5 settle10_us 8.4 \
    vdda_trip_v 2.42 idda_ma 0.65 iddd_static_ua 0.15 iddd_seq_ua 0.5 idda_pd_na 3.7 \
    iddd_pd_na 0.005 trim_step_mv 0.26]
set model_parameters [model::parameters $model_figures 85]
report "model parameters" [expr {[dict get $model_parameters GAIN_OXI] == 0.98
    && [dict get $model_parameters TEMP_C] == 85
    && [model_near [dict get $model_parameters IDDD_UA] 0.65 1e-12]
    && [dict get $model_parameters TRIM_STEP_MV] == 0.26
    && [llength $model_parameters] == 34}] "gave $model_parameters"
model_fails "parameters without a figure" {
    model::parameters [dict remove $model_figures bias_us] 27
} {bias_us}

set model_lines [split [string trim [model::header_text tt_3v3_27C 3.3 1.2 $model_parameters]] \n]
report "model header first line" \
    [expr {[lindex $model_lines 0] eq "// generated by benches/model.tcl at corner tt_3v3_27C"}] [lindex $model_lines 0]
report "model header one line a parameter" [expr {[llength $model_lines] == 4 + 17
    && [regexp {^\s+\.GAIN_NIT\s+\(0\.99\), \\$} [lindex $model_lines 4]]
    && [regexp {^\s+\.IDDD_PD_NA\s+\(0\.005\)$} [lindex $model_lines end]]}] [join $model_lines |]

set model_slope [model::icarus_slope [model_text model_icarus.log]]
report "model Icarus log" [model_near $model_slope [expr {(3.346393840 + 4.231064204) / 6}] 1e-9] $model_slope
model_fails "Icarus without READY" { model::icarus_slope [model_text model_icarus_never.log] } {READY never rose}
model_fails "Icarus garbled" { model::icarus_slope [model_text model_icarus_garbled.log] } {not a number}
model_fails "Icarus empty" { model::icarus_slope "" } {did not finish}

report "model Icarus trim read" [expr {[model::icarus_trim [model_text model_icarus_trim.log]] eq {-7 0}}] \
    [model::icarus_trim [model_text model_icarus_trim.log]]
model_fails "Icarus trim word out of range" {
    model::icarus_trim [model_text model_icarus_trim_range.log]
} {outside -32 to 31}
model_fails "Icarus trim missing" { model::icarus_trim [model_text model_icarus.log] } {model_trim_word was not printed}

report "model CPU time read" [expr {[model::cpu_seconds [file join $model_cases model_cpu.txt]] eq "65.6"}] \
    [model::cpu_seconds [file join $model_cases model_cpu.txt]]
foreach model_case {model_cpu_short.txt no_such_file.txt} {
    report "model CPU time of $model_case unknown" \
        [expr {[model::cpu_seconds [file join $model_cases $model_case]] eq "unknown"}] "read a time"
}

# ----------------------------------------------------------------------------
# The model in Icarus against its own equation
# ----------------------------------------------------------------------------
# With settled channels the model's output per pH is Gm times the sensors'
# differential shift: 1.249 uA/pH at 50 uS and unit gains, twice that at
# 100 uS, and the negative with the gains' signs swapped.
if {[auto_execok iverilog] eq "" || [auto_execok vvp] eq ""} {
    report "model icarus found" 0 "iverilog or vvp not found: the model checks cannot run"
} else {
    foreach {model_case gm gain expected} {
        unit      50   1.0  1.249
        double   100   1.0  2.498
        swapped   50  -1.0 -1.249
    } {
        set model_run [file join $model_folder $model_case]
        file delete -force $model_run
        file mkdir $model_run
        set model_header [open [file join $model_run params.svh] w]
        puts -nonewline $model_header [model::header_text test 3.3 1.2 \
            [list GM_US $gm GAIN_NIT $gain GAIN_OXI $gain TEMP_C 27]]
        close $model_header
        if {[catch {lindex [model::run_icarus $model_run] 0} model_slope]} {
            report "model in Icarus, $model_case" 0 $model_slope
        } else {
            report "model in Icarus, $model_case" [model_near $model_slope $expected 1e-5] \
                "gave $model_slope uA/pH, expected $expected"
        }
    }

    # The calibrating wake-up nulls the converter's offset: 80 nA at 50 uS
    # is 1.6 mV, which lies between T = -7 and -6 at 0.25 mV a step and
    # between -4 and -3 at 0.5 mV. A step of the wrong sign fails the search.
    foreach {model_case step expected} {
        quarter   0.25 {-7 0}
        half      0.5  {-4 0}
        negative -0.25 {0 1}
    } {
        set model_run [file join $model_folder trim_$model_case]
        file delete -force $model_run
        file mkdir $model_run
        set model_header [open [file join $model_run params.svh] w]
        puts -nonewline $model_header [model::header_text test 3.3 1.2 \
            [list GM_US 50 IOUT0_NA 80 TRIM_STEP_MV $step TEMP_C 27]]
        close $model_header
        if {[catch {lrange [model::run_icarus $model_run] 1 2} model_trim]} {
            report "model search in Icarus, $model_case step" 0 $model_trim
        } else {
            report "model search in Icarus, $model_case step" [expr {$model_trim eq $expected}] \
                "gave word and CAL_FAIL $model_trim, expected $expected"
        }
    }

    # VDDA under the trip: the model never wakes, and the bench must say so
    set model_run [file join $model_folder no_ready]
    file delete -force $model_run
    file mkdir $model_run
    set model_header [open [file join $model_run params.svh] w]
    puts -nonewline $model_header [model::header_text test 2.0 1.2 [list VDDA_TRIP_V 2.4]]
    close $model_header
    model_fails "Icarus below the trip" { model::run_icarus $model_run } {READY never rose}
}

# ----------------------------------------------------------------------------
# Fixture less the run's cells
# ----------------------------------------------------------------------------
set model_names [model::subckt_names [file join $model_cases model_fixture.sp]]
report "model subcircuit names through an include" [expr {$model_names eq {dup inner keep}}] "read $model_names"
set model_text [model::fixture [file join $model_cases model_fixture.sp] {dup}]
report "model fixture less a defined cell" [expr {
    [regexp -nocase {\.subckt inner } $model_text] && [regexp {\.subckt keep } $model_text]
    && ![regexp {\.subckt dup } $model_text] && [regexp {X1 A B dup} $model_text]
    && ![regexp -line {^\.include} $model_text]}] $model_text
set model_text [model::fixture [file join $model_cases model_fixture.sp] {}]
report "model fixture with nothing defined" [expr {[regexp {\.subckt dup } $model_text]}] $model_text
model_fails "fixture with a missing include" {
    model::fixture [file join $model_cases model_fixture_missing.sp] {}
} {model_fixture_none.sp}
model_fails "fixture with a subcircuit left open" {
    model::fixture [file join $model_cases model_fixture_open.sp] {}
} {without .ends}

# ----------------------------------------------------------------------------
# Trim step deck on a behavioural fixture
# ----------------------------------------------------------------------------
# benches/model_trim.sp runs on tests/cases/model_trim_readout.sp in place of
# the readout, whose steps above and below T = 0 are set apart so that the
# deck's two steps and their mean are told from each other.
proc model_trim_deck {name up down {strip ""}} {
    global model_root model_folder model_cases
    set root [file join $model_folder trim_$name]
    file delete -force $root
    file mkdir [file join $root benches] [file join $root init] [file join $root run]
    set channel [open [file join $model_cases model_trim_readout.sp] r]
    set text [string map [list STEP_UP $up STEP_DOWN $down] [read $channel]]
    close $channel
    if {$strip ne ""} {
        regsub $strip $text {} text
    }
    set channel [open [file join $root benches readout.sp] w]
    puts -nonewline $channel $text
    close $channel
    foreach file {isfet.sp equilibrium.ngs servo.ngs trim_word.ngs} {
        file copy [file join $model_root benches $file] [file join $root benches $file]
    }
    set channel [open [file join $root init .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "setcs sourcepath = ( \$sourcepath '$root' )"
    close $channel

    set saved [expr {[info exists ::env(SPICE_USERINIT_DIR)] ? $::env(SPICE_USERINIT_DIR) : ""}]
    set ::env(SPICE_USERINIT_DIR) [file join $root init]
    set cells [file join $model_cases model_trim_cells.sp]
    set tokens [list \$SIGNOFF_HEADER [file join $model_cases model_trim_header.sp] \
                     \$SIGNOFF_NETLIST $cells \$ROOT $root]
    lappend tokens {*}[model::readout_token $root [file join $root run] $cells]
    set failed [catch {model::simulate trim [file join $root run] $tokens} result]
    if {$saved eq ""} {
        unset ::env(SPICE_USERINIT_DIR)
    } else {
        set ::env(SPICE_USERINIT_DIR) $saved
    }
    if {$failed} {
        error $result
    }
    set channel [open [file join $root run trim run.log] r]
    set text [read $channel]
    close $channel
    return [model::figures $text {trim_step_mv trim_step_up_mv trim_step_down_mv}]
}

if {[auto_execok ngspice] eq "" || [auto_execok stdbuf] eq ""} {
    report "model ngspice found" 0 "ngspice or stdbuf not found: the trim deck checks cannot run"
} else {
    foreach {model_case up down} {
        apart     0.3   0.2
        swapped  -0.25 -0.25
    } {
        if {[catch {model_trim_deck $model_case $up $down} model_steps]} {
            report "model trim deck, $model_case" 0 $model_steps
            continue
        }
        set model_mean [expr {($up + $down) / 2.0}]
        report "model trim deck, $model_case" [expr {
            [model_near [dict get $model_steps trim_step_mv] $model_mean 1e-6]
            && [model_near [dict get $model_steps trim_step_up_mv] $up 1e-6]
            && [model_near [dict get $model_steps trim_step_down_mv] $down 1e-6]}] \
            "read $model_steps, expected $model_mean from $up and $down"
    }
    model_fails "trim deck on a fixture without the word" {
        model_trim_deck no_word 0.25 0.25 {\n\+ T0 T1 T2 T3 T4 T5}
    } {ngspice}
}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------
report_end model $model_mark
