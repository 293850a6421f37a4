# ============================================================================
# device_range.tcl    MOS sizes against the kit's fitted model range
# ============================================================================
# Usage: tclsh scripts/device_range.tcl NETLIST...
# Sourced by the tests, which call device_range_check on their own cases.

# L range by model, and W per finger (metres)
array set length_range {
    sg13_hv_nmos {0.45e-6 10e-6}
    sg13_hv_pmos {0.40e-6 10e-6}
}
set finger_range {0.3e-6 10e-6}

# SPICE number with its scale suffix, or an error
proc spice_value {text} {
    array set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$} $text - number suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} { return $number }
    expr {$number * $scale([string tolower $suffix])}
}

# one line per element, continuation lines joined
proc netlist_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    split $text "\n"
}

# Returns {devices problems}: the count of MOS devices read and a list of
# findings, one for each device out of range or line not understood.
proc device_range_check {path} {
    global length_range finger_range
    set devices 0
    set problems {}
    set number 0
    foreach line [netlist_lines $path] {
        incr number
        set line [string trim $line]
        if {![regexp -nocase {^x} $line]} { continue }
        if {![regexp -nocase {\msg13_(hv|lv)_(nmos|pmos)\M} $line model]} { continue }
        set model [string tolower $model]
        if {![info exists length_range($model)]} {
            lappend problems "$path:$number $model has no fitted range here"
            continue
        }
        array unset param
        foreach token [lrange [split $line] 1 end] {
            if {[regexp {^(\w+)=(.*)$} $token - key value]} {
                set param([string tolower $key]) $value
            }
        }
        incr devices
        set name [lindex [split $line] 0]
        if {[catch {
            set width  [spice_value $param(w)]
            set length [spice_value $param(l)]
            set fingers [expr {[info exists param(ng)] ? [spice_value $param(ng)] : 1}]
            if {$fingers < 1 || $fingers != round($fingers)} { error "ng=$param(ng)" }
        } message]} {
            lappend problems "$path:$number $name not understood ($message)"
            continue
        }
        lassign $length_range($model) lmin lmax
        lassign $finger_range wmin wmax
        set finger [expr {$width / $fingers}]
        set slack 1e-12
        if {$length < $lmin - $slack || $length > $lmax + $slack} {
            lappend problems [format "%s %s %s L %.3g um outside %.3g to %.3g um" \
                $path $name $model [expr {$length * 1e6}] [expr {$lmin * 1e6}] [expr {$lmax * 1e6}]]
        }
        if {$finger < $wmin - $slack || $finger > $wmax + $slack} {
            lappend problems [format "%s %s %s W per finger %.3g um outside %.3g to %.3g um" \
                $path $name $model [expr {$finger * 1e6}] [expr {$wmin * 1e6}] [expr {$wmax * 1e6}]]
        }
    }
    if {$devices == 0} {
        lappend problems "$path holds no MOS device"
    }
    list $devices $problems
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
if {[info exists argv0] && [file tail $argv0] eq "device_range.tcl"} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh scripts/device_range.tcl NETLIST..."
        exit 1
    }
    set bad 0
    foreach path $argv {
        if {![file readable $path]} {
            puts "FAIL $path: missing"
            incr bad
            continue
        }
        lassign [device_range_check $path] devices problems
        if {[llength $problems]} {
            incr bad
            puts "FAIL $path: $devices devices, [llength $problems] findings"
            foreach problem $problems { puts "  $problem" }
        } else {
            puts "PASS $path: $devices devices inside the model range"
        }
    }
    exit [expr {$bad > 0}]
}
