# ============================================================================
# bias.tcl    tests of the bias bench's start-up measurement
# ============================================================================
# The bias bench runs with bias_gen and the core replaced by stand-ins of
# known answer (tests/cases/bias_*.sp), in ngspice, as signoff would run it.
# Run from the project root, alone or sourced from tests/run.tcl.
source [file join [pwd] tests report.tcl]
set bias_mark [report_begin]

if {[auto_execok ngspice] eq ""} {
    report "bias bench tests" 0 "ngspice not found: the tests cannot run"
}

set bias_root   [pwd]
set bias_folder [file join $bias_root build tests bias]
file mkdir $bias_folder

# The bench with its first include replaced by the stand-in, under a
# typical corner header, in a folder of its own (benches/equilibrium.ngs
# writes its seeded deck beside run.sp). Returns the log.
proc bias_run {name standin} {
    global bias_root bias_folder
    set channel [open [file join $bias_root benches bias.sp] r]
    set text [read $channel]
    close $channel
    if {![regsub {(?n)^\.include\s+\S+} $text ".include [file join $bias_root $standin]" text]} {
        error "benches/bias.sp has no include to replace"
    }
    regexp {^[^\n]*\n} $text title
    set run_folder [file join $bias_folder $name]
    file delete -force $run_folder
    file mkdir $run_folder
    set init [open [file join $run_folder .spiceinit] w]
    puts $init "set num_threads=1\nsetcs sourcepath = ( \$sourcepath $bias_root )\noptran 1 1 1 0 10u 0"
    close $init
    set out [open [file join $run_folder run.sp] w]
    puts $out "${title}.temp 27\n.param vdd=3.3\n.param vddd=1.2\n[string range $text [string length $title] end]"
    close $out
    set log [file join $bias_folder $name.log]
    set ::env(SPICE_USERINIT_DIR) $run_folder
    catch {exec sh -c "cd '$run_folder' && ngspice -b run.sp" >& $log}
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

# every value printed as "name = number", in order; "missing" without one
proc bias_figures {text} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+)\s*=\s*(\S*)\s*$} $line -> key value]} {
            if {![string is double -strict $value]} { set value missing }
            dict lappend found $key $value
        }
    }
    return $found
}

# {figure#index expected tolerance}; "missing" expects no number
proc bias_expect {name text checks} {
    set found [bias_figures $text]
    foreach {figure expected tolerance} $checks {
        set index [expr {[regexp {#(\d+)$} $figure -> n] ? $n : 0}]
        regsub {#\d+$} $figure {} key
        set values [expr {[dict exists $found $key] ? [dict get $found $key] : {}}]
        set value [lindex $values $index]
        if {$expected eq "missing"} {
            report "bias $name $figure" [expr {$value eq "" || $value eq "missing"}] "printed $value"
        } else {
            report "bias $name $figure" [near $value $expected $tolerance] \
                "printed '$value', expected $expected +- $tolerance"
        }
    }
}

# ----------------------------------------------------------------------------
# A bias that settles in one time constant
# ----------------------------------------------------------------------------
set text [bias_run settles tests/cases/bias_settles.sp]
bias_expect settles $text {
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
set text [bias_run settles_low tests/cases/bias_settles_low.sp]
bias_expect settles_low $text {
    start_us                  missing   0
    end_off_equilibrium_pct   4.8976    0.01
    is2_fraction_at_ok#0      0.946349  2e-3
    is2_less_is1_ua#0         33.2858   0.02
}

# ----------------------------------------------------------------------------
# A settled bias whose bias_ok never rises prints no start-up time
# ----------------------------------------------------------------------------
set text [bias_run no_ok tests/cases/bias_no_ok.sp]
bias_expect no_ok $text {
    start_us                  missing   0
    is2_fraction_at_ok        missing   0
    end_off_equilibrium_pct   0         1e-3
    active_ua                 60        0.01
}

# ----------------------------------------------------------------------------
# Garbled and missing inputs print nothing
# ----------------------------------------------------------------------------
foreach {name standin} {garbled tests/cases/bias_garbled.sp missing tests/cases/no_such_file.sp} {
    set text [bias_run $name $standin]
    bias_expect $name $text {
        start_us             missing  0
        is2_fraction_at_ok   missing  0
        active_ua            missing  0
    }
}

report_end bias $bias_mark
