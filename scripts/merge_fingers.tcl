# ============================================================================
# merge_fingers.tcl    the extracted core for simulation, parallel fingers
#                      as one device
# ============================================================================
# tclsh scripts/merge_fingers.tcl FLAT SCHEMATIC OUT
#
# FLAT is a flat netlist of one subcircuit, one MOS finger a line, as
# `signoff extract` writes it from Magic (nets named after the schematic's)
# or as Magic's ext2spice writes it. SCHEMATIC holds the subcircuit of the
# same name (with or without Magic's _flat suffix), whose port order OUT
# takes. OUT is the extracted subcircuit with:
#   - the fingers that share model, w, l and all four nets (drain and source
#     in either order) written as one instance with m equal to their number;
#   - the instances whose four terminals are one net left out;
#   - capacitors of 0 F left out;
#   - nets named only of letters, digits and _ (Magic's # and / replaced);
#   - a 1e15 Ohm resistor to ground on every inner net that only
#     capacitors reach, as the sign-off run's own netlist has, where FLAT
#     has none yet.
# Every other line is copied.
#
# Why it is exact at nominal: the fingers of a group are in parallel and
# identical but for their junction areas and perimeters, and the kit's
# PSP103 scales channel and junctions with mult. Each side's area and
# perimeter are summed over the group and written as the mean a finger,
# so the junctions total the same. An instance with all four terminals on
# one net has no bias across its channel or junctions and carries nothing.
#
# With mismatch the kit draws delvto and factuo once an instance with a
# sigma over sqrt(m w l), so one draw for m fingers has the spread of the
# mean of m draws; its dw and dl (3 nm) are drawn once for the group, a
# wider spread than m draws would give (doc/notes/merged-fingers.md).
#
# A line that cannot be read, a port missing on either side, or a netlist
# with no MOS device stops the script with an error.
# ============================================================================
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh merge_fingers.tcl FLAT SCHEMATIC OUT"
    exit 2
}
lassign $argv flat_path schematic_path out_path

# a SPICE number with an optional scale suffix, in SI units
proc spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
            $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# lines of a SPICE file with the + continuations joined
proc spice_lines {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set joined {}
    foreach line [split $text "\n"] {
        if {[string match {+*} $line] && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

proc net_name {name} {
    return [regsub -all {[^A-Za-z0-9_]} $name _]
}

# ---------------------------------------------------------------------------
# the flat netlist
# ---------------------------------------------------------------------------
set subckt ""
set flat_ports {}
set body {}
set line_no 0
foreach line [spice_lines $flat_path] {
    incr line_no
    # Magic marks a floating net with an inline comment after $
    regsub {\s\$.*$} $line {} line
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
        if {$subckt ne ""} {
            error "$flat_path: more than one subcircuit"
        }
        set subckt [lindex $words 1]
        set flat_ports [lrange $words 2 end]
        continue
    }
    if {[string match {.ends*} $first]} {
        if {$subckt eq ""} {
            error "$flat_path:$line_no: .ends with no .subckt"
        }
        break
    }
    if {$subckt ne "" && [llength $words] > 0 && ![string match {\**} $first]} {
        lappend body [list $line_no $words]
    }
}
if {$subckt eq ""} {
    error "$flat_path: no subcircuit"
}
regsub {_flat$} $subckt {} cell

# ---------------------------------------------------------------------------
# the schematic's port order
# ---------------------------------------------------------------------------
set ports {}
foreach line [spice_lines $schematic_path] {
    set words [regexp -all -inline {\S+} $line]
    if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
        set ports [lrange $words 2 end]
        break
    }
}
if {[llength $ports] == 0} {
    error "$schematic_path: no subcircuit $cell"
}
foreach port $ports {
    if {$port ni $flat_ports} {
        error "$flat_path: port $port of the schematic is not a port of the layout"
    }
}
foreach port $flat_ports {
    if {$port ni $ports} {
        error "$flat_path: port $port of the layout is not in the schematic"
    }
}

# ---------------------------------------------------------------------------
# devices
# ---------------------------------------------------------------------------
set order {}
set groups [dict create]
set other {}
set conducting [dict create]
set cap_nets [dict create]
set fingers 0
set dropped 0
set zero_caps 0
foreach entry $body {
    lassign $entry line_no words
    set first [string tolower [lindex $words 0]]
    if {[string match {x*} $first] && [llength $words] > 5 \
            && [string match {sg13_*mos} [string tolower [lindex $words 5]]]} {
        set nets [lmap n [lrange $words 1 4] {net_name $n}]
        lassign $nets d g s b
        set model [string tolower [lindex $words 5]]
        set params [dict create m 1]
        foreach pair [lrange $words 6 end] {
            if {![regexp {^([^=]+)=(.+)$} $pair -> key value]} {
                error "$flat_path:$line_no: unread parameter '$pair'"
            }
            dict set params [string tolower $key] $value
        }
        foreach key {w l ad as pd ps} {
            if {![dict exists $params $key]} {
                error "$flat_path:$line_no: no $key"
            }
        }
        set m [spice_value [dict get $params m]]
        if {$m != round($m) || $m < 1} {
            error "$flat_path:$line_no: m is not a whole number: $m"
        }
        set m [expr {int(round($m))}]
        incr fingers $m
        if {$d eq $g && $g eq $s && $s eq $b} {
            incr dropped $m
            continue
        }
        foreach n $nets { dict set conducting $n 1 }
        # drain and source in a fixed order, their junctions with them
        if {[string compare $d $s] <= 0} {
            set one $d; set two $s
            set ka1 ad; set kp1 pd; set ka2 as; set kp2 ps
        } else {
            set one $s; set two $d
            set ka1 as; set kp1 ps; set ka2 ad; set kp2 pd
        }
        # any parameter other than the summed ones must agree in a group
        set rest [dict remove $params m w l ad as pd ps]
        set key [list $model $one $g $two $b \
            [dict get $params w] [dict get $params l] $rest]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create n 0 a1 0.0 p1 0.0 a2 0.0 p2 0.0]
        }
        set e [dict get $groups $key]
        dict incr e n $m
        foreach sum {a1 p1 a2 p2} name [list $ka1 $kp1 $ka2 $kp2] {
            dict set e $sum [expr {[dict get $e $sum] \
                + $m * [spice_value [dict get $params $name]]}]
        }
        dict set groups $key $e
    } elseif {[string match {c*} $first]} {
        if {[llength $words] != 4} {
            error "$flat_path:$line_no: unread capacitor"
        }
        lassign $words name n1 n2 value
        if {[spice_value $value] == 0.0} {
            incr zero_caps
            continue
        }
        set n1 [net_name $n1]
        set n2 [net_name $n2]
        dict set cap_nets $n1 1
        dict set cap_nets $n2 1
        lappend other "$name $n1 $n2 $value"
    } elseif {[string match {r*} $first]} {
        if {[llength $words] != 4} {
            error "$flat_path:$line_no: unread resistor"
        }
        lassign $words name n1 n2 value
        set n1 [net_name $n1]
        set n2 [net_name $n2]
        dict set conducting $n1 1
        dict set conducting $n2 1
        lappend other "$name $n1 $n2 $value"
    } elseif {[string match {x*} $first] && [llength $words] > 3} {
        # resistors and MIM capacitors of the kit: nets, then the model
        set index [lsearch -regexp $words {=}]
        if {$index < 0} { set index [llength $words] }
        set model_at [expr {$index - 1}]
        set nets [lmap n [lrange $words 1 [expr {$model_at - 1}]] {net_name $n}]
        foreach n $nets { dict set conducting $n 1 }
        lappend other [join [concat [list [lindex $words 0]] $nets \
            [lrange $words $model_at end]] " "]
    } else {
        error "$flat_path:$line_no: unread line '[join $words " "]'"
    }
}
if {[llength $order] == 0} {
    error "$flat_path: no MOS device was read"
}

# ---------------------------------------------------------------------------
# the merged subcircuit
# ---------------------------------------------------------------------------
set out [list \
    "* $cell, extracted with its parallel fingers merged: generated by" \
    "* scripts/merge_fingers.tcl from $flat_path," \
    "* [expr {$fingers - $dropped}] fingers as [llength $order] instances,\
$dropped shorted dummies and $zero_caps capacitors of 0 F left out" \
    ".subckt $cell [join $ports " "]"]
set index 0
foreach key $order {
    lassign $key model one g two b w l rest
    set e [dict get $groups $key]
    set n [dict get $e n]
    set text [format "XM%d %s %s %s %s %s w=%s l=%s ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
        $index $one $g $two $b $model $w $l \
        [expr {[dict get $e a1] / $n}] [expr {[dict get $e a2] / $n}] \
        [expr {[dict get $e p1] / $n}] [expr {[dict get $e p2] / $n}]]
    dict for {k v} $rest { append text " $k=$v" }
    append text " m=$n"
    lappend out $text
    incr index
}
set out [concat $out $other]
set floating 0
foreach n [lsort [dict keys $cap_nets]] {
    if {![dict exists $conducting $n] && $n ni $ports} {
        lappend out "Rfloat$floating $n 0 1e15"
        incr floating
    }
}
lappend out ".ends $cell"

set f [open $out_path w]
puts $f [join $out "\n"]
close $f
puts "merge_fingers: [expr {$fingers - $dropped}] fingers as [llength $order]\
instances, $dropped shorted dummies left out, $floating floating nets tied by 1e15 Ohm"
