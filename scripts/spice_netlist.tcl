# ============================================================================
# spice_netlist.tcl    gate netlist to SPICE on the kit's cells
# ============================================================================
namespace eval spice_netlist {}

# kit port order
# The kit's cell netlists end in VDD VSS after the Verilog ports, and
# neither Yosys nor OpenROAD knows that order, so each instance is written
# from its named connections in the order of the kit's own .subckt line.
# Returns {cell {ports devices}}, devices being the count of element lines.
proc spice_netlist::kit_cells {path} {
    set channel [open $path r]
    set lines [split [::read $channel] "\n"]
    close $channel

    set cells [dict create]
    set cell ""
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell list]} {
            dict set cells $cell [list [regexp -all -inline {\S+} $list] 0]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set cell ""
        } elseif {$cell ne "" && [regexp {^[A-Za-z]} $line]} {
            lassign [dict get $cells $cell] ports devices
            dict set cells $cell [list $ports [incr devices]]
        }
    }
    return $cells
}

# A Verilog name as a SPICE node: escapes, brackets and other marks become
# underscores, trailing ones dropped.
proc spice_netlist::net_name {word} {
    set word [string trim $word]
    regsub {^\\} $word {} word
    regsub -all {[^A-Za-z0-9_]} $word _ word
    return [string trimright $word _]
}

proc spice_netlist::flat_text {text} {
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {\(\*.*?\*\)} $text {} text
    regsub -all {\s+} $text { } text
    return $text
}

# The ports of a module, in the order of its header. A bus declared as
# [HIGH:LOW] becomes one port a bit, NAME_LOW first, as its nets are named.
proc spice_netlist::module_ports {text module} {
    set text [flat_text $text]
    if {![regexp "module $module ?\\((\[^)\]*)\\)" $text -> header]} {
        error "no module $module"
    }
    set ports {}
    foreach port [split $header ,] {
        set port [string trim $port]
        set range "(?:input|output|inout) (?:wire )?\\\[(\\d+):(\\d+)\\\] ?[regsub -all {\W} $port {\\&}] ?;"
        if {[regexp $range $text -> high low]} {
            if {$high < $low} { error "bus $port runs \[$high:$low\]; LSB first expected at the right" }
            for {set bit $low} {$bit <= $high} {incr bit} {
                lappend ports [net_name "$port\[$bit\]"]
            }
        } else {
            lappend ports [net_name $port]
        }
    }
    return $ports
}

proc spice_netlist::resolve {alias net} {
    while {[dict exists $alias $net]} { set net [dict get $alias $net] }
    return $net
}

# ----------------------------------------------------------------------------
# Subcircuit
# ----------------------------------------------------------------------------
# The lines of subcircuit module from a flat gate netlist (text), with the
# ports in the order given, VDD VSS appended, and on every net a wire load
# of [{*}$load net] (a value such as 2f, or "" for none). A cell whose kit
# netlist holds no device (a fill cell) is left out.
proc spice_netlist::subckt {text cells module ports load} {
    set text [flat_text $text]

    set alias [dict create]
    foreach {whole left right} [regexp -all -inline {assign (\S+) = (\S+) ?;} $text] {
        dict set alias [net_name $left] [net_name $right]
    }
    dict for {left right} $alias {
        if {[lsearch $ports $left] >= 0} {
            error "port $left is an alias of $right; add a buffer"
        }
    }

    # instances
    set lines [list ".subckt $module [join $ports { }] VDD VSS"]
    set names [dict create]
    set count 0
    foreach {whole cell name body} [regexp -all -inline {(sg13g2_\w+) (\S+) \(([^;]*)\) ?;} $text] {
        if {![dict exists $cells $cell]} { error "no kit netlist for $cell" }
        lassign [dict get $cells $cell] order devices
        if {$devices == 0} { continue }
        set pins [dict create]
        foreach {all pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] {
            set node [net_name $net]
            set source [string trim $net]
            if {[dict exists $names $node] && [dict get $names $node] ne $source} {
                error "nets [dict get $names $node] and $source both become $node"
            }
            dict set names $node $source
            dict set pins $pin [resolve $alias $node]
        }
        set nodes {}
        foreach pin $order {
            if {$pin eq "VDD" || $pin eq "VSS"} {
                lappend nodes $pin
            } elseif {[dict exists $pins $pin]} {
                lappend nodes [dict get $pins $pin]
            } else {
                lappend nodes "nc_[incr count]"
            }
        }
        lappend lines "X[net_name $name] [join $nodes { }] $cell"
    }

    # wire loads
    set nets {}
    foreach line [lrange $lines 1 end] {
        foreach node [lrange [split $line " "] 1 end-3] {
            if {[lsearch -exact $nets $node] < 0} { lappend nets $node }
        }
    }
    foreach net [lsort $nets] {
        set value [{*}$load $net]
        if {$value ne ""} {
            lappend lines "Xwire_$net $net VSS cparasitic C=$value"
        }
    }
    lappend lines ".ends $module"
    return $lines
}
