# ============================================================================
# logic.tcl    logic bench of amiph in Icarus and Verilator
# ============================================================================
# Run from the project root. When sourced, it defines the readers alone.
namespace eval logic {
    variable read_sources {}
}

# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
# The count of a bench log is read from its one "failures = N" line, and
# must agree with the FAIL lines printed above it.
proc logic::bench_count {text} {
    if {[regexp -line {^TIMEOUT.*$} $text line]} {
        error $line
    }
    set lines [regexp -all -inline -line {^\s*failures\M.*$} $text]
    if {[llength $lines] != 1} {
        error "[llength $lines] failures lines, one expected"
    }
    if {![regexp {^failures = (\d+)$} [string trimright [lindex $lines 0]] -> count]} {
        error "garbled failures line '[lindex $lines 0]'"
    }
    set listed [llength [regexp -all -inline -line {^FAIL .*$} $text]]
    if {$listed != $count} {
        error "a count of $count against $listed FAIL lines"
    }
    return $count
}

# The warnings of a Verilator lint log. Any %Error other than the closing
# count of warnings means the lint did not run through.
proc logic::lint_count {text} {
    set warnings [regexp -all -inline -line {^%Warning-[\w-]+:.*$} $text]
    set closing ""
    foreach line [regexp -all -inline -line {^%Error.*$} $text] {
        if {![regexp {^%Error: Exiting due to (\d+) warning\(s\)\s*$} $line -> closing]} {
            error "Verilator: $line"
        }
    }
    if {$closing ne "" && $closing != [llength $warnings]} {
        error "Verilator counts $closing warnings, the log holds [llength $warnings]"
    }
    if {$closing eq "" && [llength $warnings] > 0} {
        error "[llength $warnings] warnings without Verilator's closing count"
    }
    return [llength $warnings]
}

# Line numbers of lint_off directives without a written reason, which is a
# comment after the directive on its line or a comment line right above it.
proc logic::bare_lint_offs {text} {
    set bare {}
    set above ""
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[regexp {verilator\s+lint_off} $line]} {
            regsub {/\*\s*verilator\s+lint_off[^*]*\*/} $line {} rest
            regsub {//\s*verilator\s+lint_off\s+\S+} $rest {} rest
            set said [regexp {//.*\w} $rest]
            set before [expr {[regexp {^\s*//.*\w} $above] && ![regexp {verilator\s+lint_} $above]}]
            if {!$said && !$before} {
                lappend bare $number
            }
        }
        if {[string trim $line] ne ""} {
            set above $line
        }
    }
    return $bare
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
proc logic::stop {message} {
    puts stderr "logic.tcl: $message"
    exit 1
}

proc logic::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs a command with its output in a log, and returns {status text}.
proc logic::run {log args} {
    set status 0
    if {[catch {exec {*}$args >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            logic::stop "[lindex $args 0] did not run: $message"
        }
    }
    return [list $status [logic::read_file $log]]
}

# Compiles and runs one Icarus bench, prints its case and FAIL lines under
# its name, and returns its count.
proc logic::simulate {folder top sources} {
    set image [file join $folder $top.vvp]
    set log   [file join $folder $top.log]
    file delete -force $image
    lassign [logic::run [file join $folder $top.compile.log] iverilog -g2012 -o $image -s $top {*}$sources] status text
    if {$status != 0 || ![file exists $image]} {
        logic::stop "$top did not compile, see [file join $folder $top.compile.log]"
    }
    lassign [logic::run $log vvp -n $image] status text
    if {$status != 0} {
        logic::stop "$top stopped with exit status $status, see $log"
    }
    if {[catch {logic::bench_count $text} count]} {
        logic::stop "$top: $count, see $log"
    }
    foreach line [split $text "\n"] {
        if {[regexp {^(case |FAIL |  \w)} $line]} {
            puts "$top: [string trim $line]"
        }
    }
    return $count
}

# Lints one top, and returns and prints its warnings and the bare lint_off
# lines of the sources not yet read.
proc logic::lint {folder top sources options} {
    variable read_sources
    set log [file join $folder lint_$top.log]
    lassign [logic::run $log verilator --lint-only -Wall {*}$options --top-module $top {*}$sources] status text
    if {[catch {logic::lint_count $text} count]} {
        logic::stop "lint of $top: $count, see $log"
    }
    if {$status != 0 && $count == 0} {
        logic::stop "lint of $top stopped with exit status $status and no warning, see $log"
    }
    foreach line [regexp -all -inline -line {^%Warning-[\w-]+:.*$} $text] {
        puts "lint $top: $line"
    }
    foreach source $sources {
        if {$source in $read_sources} {
            continue
        }
        lappend read_sources $source
        foreach number [logic::bare_lint_offs [logic::read_file $source]] {
            puts "lint $top: $source:$number: lint_off without a written reason"
            incr count
        }
    }
    return $count
}

proc logic::main {} {
    foreach tool {iverilog vvp verilator} {
        if {[auto_execok $tool] eq ""} {
            logic::stop "$tool not found"
        }
    }
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join build logic]}]
    file mkdir $folder
    set model {model/amiph.sv model/isfet.sv rtl/seq.sv}
    foreach source [concat $model benches/logic_tb.sv benches/logic_reset.sv] {
        if {![file exists $source]} {
            logic::stop "$source missing"
        }
    }

    # Icarus benches
    set bench [logic::simulate $folder logic_tb    [concat benches/logic_tb.sv $model]]
    set reset [logic::simulate $folder logic_reset [concat benches/logic_reset.sv $model]]

    # Verilator lint
    # Verilator takes the model's real ports, and its delays with --timing,
    # so the model is linted whole, with seq inside it.
    set lint 0
    incr lint [logic::lint $folder seq   {rtl/seq.sv} {}]
    incr lint [logic::lint $folder amiph {model/amiph.sv rtl/seq.sv} {--timing}]
    incr lint [logic::lint $folder isfet {model/isfet.sv} {--timing}]

    puts "bench_failures = $bench"
    puts "reset_failures = $reset"
    puts "lint_failures = $lint"
    puts "failures = [expr {$bench + $reset + $lint}]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    logic::main
}
