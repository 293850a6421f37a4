# ============================================================================
# model.tcl    real-number model parameters and agreement at one corner
# ============================================================================
# Run by signoff from the project root, once for each corner. Sourced by
# tests/model.tcl for its procedures alone.

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # figures that each deck must print, and the DC decks
    variable decks {
        vi      {gm_us iout0_na}
        readout {vds_v idda_ma gain_nit gain_oxi ph_first ph_last iout_401_ua
                 iout_1001_ua ua_per_ph_transistors gm_secant_us drift_uv_per_k}
        wake    {idda_pd_na iddd_pd_na vdds_us vdds_90_us bias_us settle1_us
                 settle10_us band_end_mv iddd_static_ua ok_level_before_walk_v
                 vdda_trip_v}
        seq     {seq_bias_en_us iddd_seq_ua}
        trim    {trim_step_mv}
    }
    variable dc_decks {vi readout trim}

    # threshold shifts of the two sensor models from pH 4.01 to 10.01 (V)
    variable shift_nit [expr {55e-3 * 6.0}]
    variable shift_oxi [expr {30e-3 * 6.0 + 1e-3 * (3.01 * 3.01 - 2.99 * 2.99)}]
}

# ----------------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------------
# Lines of a log that void its results. A DC deck must find every operating
# point by Newton, gmin or source stepping, never by the transient fallback.
proc model::faults {text dc} {
    set patterns {
        {^\s*(Error|ERROR|Fatal|FATAL)\y}
        {error:}
        {simulation\(s\) aborted}
        {Timestep too small}
        {could not be simulated}
        {no such vector}
        {failed!}
        {is not a valid}
        {Unable to (open|find)}
        {Undefined parameter}
        {Too (few|many) parameters}
    }
    if {$dc} { lappend patterns {Transient op started} }
    set found {}
    foreach line [split $text "\n"] {
        foreach pattern $patterns {
            if {[regexp -nocase -- $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

# The value printed as "name = number" for each name; a name printed never,
# twice, or without a finite number is an error.
proc model::figures {text names {source log}} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S*)\s*$} $line -> key value]} {
            dict lappend found [string tolower $key] $value
        }
    }
    set values [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$source: $name was not printed"
        }
        set printed [dict get $found $name]
        if {[llength $printed] != 1} {
            error "$source: $name was printed [llength $printed] times"
        }
        set value [lindex $printed 0]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
            error "$source: $name is '$value', not a number"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

# ----------------------------------------------------------------------------
# Model parameters and agreement
# ----------------------------------------------------------------------------
# Deviation of the model's output per pH from the transistors', in percent
proc model::agreement {model transistors} {
    foreach value [list $model $transistors] {
        if {![string is double -strict $value]} {
            error "agreement of '$model' against '$transistors': not a number"
        }
    }
    if {$transistors == 0} {
        error "agreement: the transistors' output per pH is zero"
    }
    return [expr {100.0 * ($model / $transistors - 1.0)}]
}

# Output per pH that the model's equation gives for the two sensors (uA/pH)
proc model::equation {gm_us gain_nit gain_oxi} {
    variable shift_nit
    variable shift_oxi
    return [expr {$gm_us * ($gain_nit * $shift_nit - $gain_oxi * $shift_oxi) / 6.0}]
}

# The model's parameters from the figures of the four decks, in the order
# of model/amiph.sv. IDDD_UA is the enabled blocks' static VDDD draw plus
# the sequencer's, counting with the clock running.
proc model::parameters {figures temp} {
    set parameters {}
    foreach {name figure} {
        GAIN_NIT       gain_nit
        GAIN_OXI       gain_oxi
        VDS_V          vds_v
        GM_US          gm_us
        IOUT0_NA       iout0_na
        DRIFT_UV_PER_K drift_uv_per_k
        TEMP_C         {}
        TRIM_STEP_MV   trim_step_mv
        VDDS_US        vdds_us
        BIAS_US        bias_us
        SETTLE1_US     settle1_us
        SETTLE10_US    settle10_us
        VDDA_TRIP_V    vdda_trip_v
        IDDA_MA        idda_ma
        IDDD_UA        {}
        IDDA_PD_NA     idda_pd_na
        IDDD_PD_NA     iddd_pd_na
    } {
        if {$name eq "TEMP_C"} {
            set value $temp
        } elseif {$name eq "IDDD_UA"} {
            set value [expr {[dict get $figures iddd_static_ua] + [dict get $figures iddd_seq_ua]}]
        } else {
            set value [dict get $figures $figure]
        }
        lappend parameters $name $value
    }
    return $parameters
}

# params.svh: the supplies and the parameter list, one line a parameter
proc model::header_text {corner vdda vddd parameters} {
    set lines [list "// generated by benches/model.tcl at corner $corner" \
                   "`define MODEL_VDDA $vdda" "`define MODEL_VDDD $vddd" \
                   "`define MODEL_PARAMETERS \\"]
    set count [expr {[llength $parameters] / 2}]
    set index 0
    foreach {name value} $parameters {
        incr index
        set end [expr {$index < $count ? ", \\" : ""}]
        lappend lines [format "    .%-15s (%.10g)%s" $name $value $end]
    }
    return "[join $lines \n]\n"
}

# {word failed} of the calibrating wake-up in the Icarus bench's log
proc model::icarus_trim {text} {
    set values [figures $text {model_trim_word model_cal_fail} Icarus]
    set word [dict get $values model_trim_word]
    set failed [dict get $values model_cal_fail]
    if {$word != round($word) || $word < -32 || $word > 31} {
        error "Icarus: trim word $word outside -32 to 31"
    }
    if {$failed != 0 && $failed != 1} {
        error "Icarus: CAL_FAIL read as $failed"
    }
    return [list [expr {int($word)}] [expr {int($failed)}]]
}

# The output per pH of the model from the Icarus bench's log (uA/pH)
proc model::icarus_slope {text} {
    if {![string match "*MODEL DONE*" $text]} {
        set reason [expr {[regexp -line {^READY .*$} $text line] ? $line : "the bench did not finish"}]
        error "Icarus: $reason"
    }
    set values [figures $text {ready_us model_iout_401_ua model_iout_1001_ua} Icarus]
    return [expr {([dict get $values model_iout_1001_ua] - [dict get $values model_iout_401_ua]) / 6.0}]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
proc model::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: benches/model.tcl runs under signoff"
    }
    return $::env($name)
}

# ----------------------------------------------------------------------------
# Fixture
# ----------------------------------------------------------------------------
# Subcircuit names defined in a netlist and in the files it includes
proc model::subckt_names {path} {
    set names {}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        } elseif {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> included]} {
            set included [file join [file dirname $path] $included]
            lappend names {*}[subckt_names $included]
        }
    }
    return [lsort -unique $names]
}

# A fixture's text with its includes in place, less every subcircuit that
# the run's cells define already. ngspice takes the first of two
# definitions on its first parse, but stopped with a segmentation fault
# when the equilibrium script parsed such a deck again.
proc model::fixture {path defined} {
    if {[catch {open $path r} channel]} {
        error "fixture $path: $channel"
    }
    set text [read $channel]
    close $channel
    set lines {}
    set skip 0
    set open 0
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set open 1
            set skip [expr {[string tolower $name] in $defined}]
        }
        if {$skip} {
            # a cell of the run's own
        } elseif {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> included]} {
            lappend lines "* $line" [fixture [file join [file dirname $path] $included] $defined]
        } else {
            lappend lines $line
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set open 0
            set skip 0
        }
    }
    if {$open} { error "fixture $path: a subcircuit without .ends" }
    return [join $lines "\n"]
}

# Writes the readout fixture of ROOT/benches/readout.sp into the folder for
# the cells of the netlist, and returns the token of its path.
proc model::readout_token {root folder netlist} {
    set text [fixture [file join $root benches readout.sp] [subckt_names $netlist]]
    set path [file join $folder readout_fixture.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return [list \$READOUT $path]
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# Writes benches/model_NAME.sp as run.sp in a folder of its own (the DC
# decks' equilibrium script parses run.sp again), runs ngspice there, and
# returns the figures that the deck must print.
proc model::simulate {name folder tokens} {
    variable root
    variable decks
    variable dc_decks
    set source [open [file join $root benches model_$name.sp] r]
    set text [string map $tokens [read $source]]
    close $source
    regsub {^[^\n]*} $text "* run.sp generated by benches/model.tcl from benches/model_$name.sp" text
    if {[regexp {\$(SIGNOFF_\w+|ROOT|GM_US|READOUT)\y} $text token]} {
        error "model_$name.sp: $token left in the deck"
    }

    set run_folder [file join $folder $name]
    file delete -force $run_folder
    file mkdir $run_folder
    set deck [open [file join $run_folder run.sp] w]
    puts -nonewline $deck $text
    close $deck

    # the shell's times gives ngspice's CPU time
    set log [file join $run_folder run.log]
    set failed [catch {exec sh -c "cd '$run_folder' && stdbuf -oL ngspice -b run.sp >run.log 2>&1; status=\$?; times >cpu.txt; exit \$status"} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    puts "model: $name deck, [cpu_seconds [file join $run_folder cpu.txt]] s of CPU"

    if {$failed} {
        error "ngspice on model_$name.sp stopped: [lindex [split $message \n] 0]; see $log"
    }
    set faults [faults $text [expr {$name in $dc_decks}]]
    if {[llength $faults]} {
        error "ngspice on model_$name.sp: [lindex $faults 0]; see $log"
    }
    return [figures $text [dict get $decks $name] $log]
}

# user and system time of the shell's children, from the second line of times
proc model::cpu_seconds {path} {
    if {[catch {open $path r} channel]} { return unknown }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set parts [lindex $lines 1]
    if {[llength $parts] != 2} { return unknown }
    set total 0.0
    foreach part $parts {
        if {![regexp {^(\d+)m([\d.]+)s$} $part -> minutes seconds]} { return unknown }
        set total [expr {$total + 60 * $minutes + $seconds}]
    }
    return [format %.1f $total]
}

proc model::run_icarus {folder} {
    variable root
    set image [file join $folder model.vvp]
    set log [file join $folder icarus.log]
    set sources [lmap path {model/model_tb.sv model/amiph.sv model/isfet.sv rtl/seq.sv} {
        file join $root $path
    }]
    if {[catch {exec iverilog -g2012 -I $folder -o $image {*}$sources >& $log}]} {
        error "Icarus did not compile the model; see $log"
    }
    if {[catch {exec vvp -n $image >>& $log}]} {
        error "Icarus stopped; see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return [list [icarus_slope $text] {*}[icarus_trim $text]]
}

proc model::main {} {
    variable root
    set corner  [setting SIGNOFF_CORNER]
    set folder  [setting SIGNOFF_DIR]
    set vdda    [setting SIGNOFF_VDD]
    set vddd    [setting SIGNOFF_VDDD]
    set temp    [setting SIGNOFF_TEMP]
    set tokens  [list \$SIGNOFF_HEADER [setting SIGNOFF_HEADER] \
                      \$SIGNOFF_NETLIST [setting SIGNOFF_NETLIST] \$ROOT $root]
    lappend tokens {*}[readout_token $root $folder [setting SIGNOFF_NETLIST]]
    foreach tool {ngspice stdbuf iverilog vvp} {
        if {[auto_execok $tool] eq ""} { error "$tool not found" }
    }

    # block measurements on the transistors
    set figures [simulate vi $folder $tokens]
    lappend tokens \$GM_US [dict get $figures gm_us]
    foreach name {readout wake seq trim} {
        set figures [dict merge $figures [simulate $name $folder $tokens]]
    }
    foreach {name value} {ph_first 4.01 ph_last 10.01} {
        if {abs([dict get $figures $name] - $value) > 1e-9} {
            error "the readout deck ran from pH [dict get $figures ph_first] to [dict get $figures ph_last]"
        }
    }
    if {[dict get $figures ok_level_before_walk_v] >= 0} {
        error "bias_ok was already lost before VDDA was walked down"
    }
    if {[dict get $figures seq_bias_en_us] > 3.75} {
        error "the sequencer raised bias_en at [dict get $figures seq_bias_en_us] us, after its current window began"
    }

    # the model at the same corner
    set parameters [parameters $figures $temp]
    set header [open [file join $folder params.svh] w]
    puts -nonewline $header [header_text $corner $vdda $vddd $parameters]
    close $header
    lassign [run_icarus $folder] model_slope trim_word cal_failed
    set transistors [dict get $figures ua_per_ph_transistors]

    # figures
    puts [format "agreement_pct = %.6g" [agreement $model_slope $transistors]]
    puts [format "ua_per_ph_model = %.6g" $model_slope]
    puts [format "ua_per_ph_transistors = %.6g" $transistors]
    puts [format "ua_per_ph_equation = %.6g" [equation [dict get $figures gm_us] \
        [dict get $figures gain_nit] [dict get $figures gain_oxi]]]
    foreach {name value} $parameters {
        if {$name ne "TEMP_C"} {
            puts [format "%s = %.6g" [string tolower $name] $value]
        }
    }
    foreach name {gm_secant_us iout_401_ua iout_1001_ua vdds_90_us iddd_static_ua iddd_seq_ua} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
    puts "model_trim_word = $trim_word"
    puts "model_cal_fail = $cal_failed"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
