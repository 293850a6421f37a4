# ============================================================================
# logic.tcl    readers of the logic bench on known logs
# ============================================================================
# Run from the project root, alone or sourced from tests/run.tcl, whose
# report and counters it then shares.
set logic_root [pwd]
source [file join $logic_root benches logic.tcl]

source [file join $logic_root tests report.tcl]
set logic_mark [report_begin]

proc logic_case {name} {
    logic::read_file [file join tests cases $name]
}

# Reports a reader's answer against the one expected, or that it failed
# where "error" is expected.
proc logic_expect {name reader file expected} {
    if {[catch {logic_case $file} text]} {
        set text ""
    }
    set broken [catch {$reader $text} answer]
    if {$expected eq "error"} {
        report "logic $name fails" $broken "read $answer"
    } else {
        report "logic $name" [expr {!$broken && $answer eq $expected}] "read '$answer', expected $expected"
    }
}

# ----------------------------------------------------------------------------
# Bench logs
# ----------------------------------------------------------------------------
logic_expect "bench log passing"              logic::bench_count     logic_bench_pass.log       0
logic_expect "bench log with failures"        logic::bench_count     logic_bench_fail.log       2
logic_expect "bench log cut by time-out"      logic::bench_count     logic_bench_timeout.log    error
logic_expect "bench log garbled count"        logic::bench_count     logic_bench_garbled.log    error
logic_expect "bench log two counts"           logic::bench_count     logic_bench_twice.log      error
logic_expect "bench log count against lines"  logic::bench_count     logic_bench_miscount.log   error
logic_expect "bench log missing"              logic::bench_count     logic_no_such.log          error

# ----------------------------------------------------------------------------
# Lint logs and lint_off reasons
# ----------------------------------------------------------------------------
logic_expect "lint log clean"                 logic::lint_count      logic_lint_clean.log       0
logic_expect "lint log with warnings"         logic::lint_count      logic_lint_warnings.log    2
logic_expect "lint log syntax error"          logic::lint_count      logic_lint_error.log       error
logic_expect "lint log short of its count"    logic::lint_count      logic_lint_short.log       error
logic_expect "lint_off without a reason"      logic::bare_lint_offs  logic_lint_off.sv          {19 23 24}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------
report_end logic $logic_mark
