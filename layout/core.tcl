# ============================================================================
# core.tcl    common-centroid core of both channels
# ============================================================================

# ----------------------------------------------------------------------------
# Unit sizes
# ----------------------------------------------------------------------------
# W is a drawn piece's total width over its ng fingers, each finger 10 um
# at most, the kit's fitted range. The count is per channel for Is1, Is2,
# Rset and the trim, per input side for the pairs and per amplifier for the
# rest; a unit of several pieces draws them in parallel, one row each, in
# the same pattern. In a stack of two the fingers take turns between the
# two gates around an inner node, so each gate has half the piece's W. The
# output PMOS (8/4 um, m=24 and m=10 in the schematic) is drawn as units
# of 8 um fingers. A trim unit is a stack of four fingers, one gate each,
# with inner nodes that stay in the diffusion.
#                        generator  W (um)  L (um)  ng  count  pieces  stack
set size(is1)           {pmos      18      7.2     2   4      1       1}   ;# vds_source XM1 to XM4
set size(is1_cascode)   {pmos      20      2       2   4      1       1}   ;# vds_source XM5 to XM8
set size(rset)          {rppd      4       76.6    1   4      1       1}   ;# vds_source XR1 to XR4
set size(is2)           {nmos      37.5    9.5     4   4      6       2}   ;# sink_is2 XM1A to XM4B
set size(is2_cascode)   {nmos      50      3       8   4      2       1}   ;# sink_is2 XM5 to XM8
set size(pair2)         {pmos      16.25   10      2   4      2       1}   ;# A2 XMP1A to XMP2D
set size(pair1)         {pmos      16.25   10      2   4      2       1}   ;# A1 XMP1A to XMP2D
set size(mirror)        {nmos      22.5    10      3   2      2       1}   ;# XMN3A1 to XMN4B2
set size(out2)          {nmos      200     2       25  1      1       1}   ;# A2 XMN6
set size(out1)          {nmos      118     2       16  1      1       1}   ;# A1 XMN6
set size(load2)         {pmos      96      4       12  2      1       1}   ;# A2 XMPO
set size(load1)         {pmos      80      4       10  1      1       1}   ;# A1 XMPO
set size(bias)          {pmos      8       4       1   1      1       1}   ;# XMPB
set size(pullup)        {pmos      1       1       1   1      1       1}   ;# XMUP1
set size(tail)          {pmos      8       4       1   2      1       1}   ;# XMPT1, XMPT2
set size(switch)        {nmos      2       1       1   1      1       1}   ;# XMSW
set size(clamp_n1)      {nmos      2       1       1   1      1       1}   ;# XMC1
set size(clamp_out)     {nmos      4       1       1   1      1       1}   ;# XMC2
set size(zero2)         {rppd      2       20      1   1      1       1}   ;# A2 XRZ
set size(zero1)         {rppd      2       60      1   1      1       1}   ;# A1 XRZ
set size(miller2)       {cmim      70      70      1   5      1       1}   ;# A2 XCC
set size(miller1)       {cmim      70      70      1   1      1       1}   ;# A1 XCC
set size(trim_unit)     {nmos      3.84    10      4   64     1       4}   ;# trim_dac XMU0A to XMU63D
set size(trim_switch)   {nmos      1       1       1   64     1       1}   ;# XMS0 to XMS63
set size(trim_sum)      {nmos      20      3       4   1      1       1}   ;# XMSC
set size(trim_split)    {pmos      4       10      2   30     1       2}   ;# XMPM1 to XMPN2
set size(trim_pcascode) {pmos      2       2       1   30     1       1}   ;# XMPCM, XMPCA, XMPCN
set size(trim_diode)    {nmos      19      10      2   2      1       2}   ;# XMND1, XMND2
set size(trim_sink)     {nmos      18.86   10      2   2      1       2}   ;# XMNO1, XMNO2
set size(trim_ncascode) {nmos      8       3       2   4      1       1}   ;# XMNCD, XMNCO

# ----------------------------------------------------------------------------
# Drawing rules (um)
# ----------------------------------------------------------------------------
set gap        2.0      ;# between unit outlines, wells of other nets included
set axis_gap   4.0
set track      0.4      ;# Metal3
set pitch      0.8
set clearance  1.0      ;# unit outline to its nearest track
set margin     1.0      ;# row edge to its outermost track
set spine      0.4      ;# Metal4
set spine_step 1.2
set strap      2.0      ;# Metal5 and TopMetal1 to the capacitors

# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------
array set port {
    nit,D   NIT_D   nit,FB  NIT_FB  nit,S  NIT_S  nit,OUT VN  nit,OUTFB VN_FB
    nit,IB2 IBF1    nit,IB1 IBF2
    oxi,D   OXI_D   oxi,FB  OXI_FB  oxi,S  OXI_S  oxi,OUT VO  oxi,OUTFB VO_FB
    oxi,IB2 IBF3    oxi,IB1 IBF4
    nit,B0  U0      nit,B1  U1      nit,B2 U2     nit,B3  U3      nit,B4 U4
    nit,B5  U5
    oxi,B0  UB0     oxi,B1  UB1     oxi,B2 UB2    oxi,B3  UB3     oxi,B4 UB4
    oxi,B5  UB5
}
set globals {VSS VDDA EN ENB VP1 VP1C VN2 VN2C PULLUP_GATE}
set channel_spines {
    A S D FB OUT OUTFB IB2 IB1
    a2_PB a2_TAIL a2_NM a2_N1 a2_NZ a1_PB a1_TAIL a1_NM a1_N1 a1_NZ
    SUM PG PGC NG B0 B1 B2 B3 B4 B5
}

proc net {channel name} {
    if {[info exists ::port($channel,$name)]} { return $::port($channel,$name) }
    if {$name in $::globals} { return $name }
    return ${channel}_$name
}

# A2 copies node A to the drain, A1 buffers the source
proc amp_net {channel amp name} {
    set pins [dict get {
        2 {IB IB2 INP A INN FB    OUT D}
        1 {IB IB1 INP S INN OUTFB OUT OUT}
    } $amp]
    if {[dict exists $pins $name]} { return [net $channel [dict get $pins $name]] }
    net $channel a${amp}_$name
}

# the sixth trim bit is held off in the nitride channel and on with EN in
# the oxide one
proc trim_bit {channel bit} {
    if {$bit == 6} { return [expr {$channel eq "nit" ? "VSS" : "EN"}] }
    net $channel B$bit
}

proc tied {rail} { list D $rail G $rail S $rail B $rail P $rail M $rail I $rail }

# ----------------------------------------------------------------------------
# Unit cells
# ----------------------------------------------------------------------------
# Each unit is a cell of its own, centred on its origin, with a guard ring
# as its well or substrate tie. The S/D vias stop short of the gate's Metal2
# strip, which they would otherwise reach within 0.11 um (M2.b). The ring
# keeps 0.45 um from the gate on the side without gate contacts: at the
# generator's 0.22 um its pSD fails pSD.i1 and pSD.j1.
proc make_unit {name} {
    lassign $::size($name) generator w l ng count
    load $name -silent
    box values 0 0 0 0
    switch $generator {
        nmos - pmos {
            set finger [expr {double($w) / $ng}]
            set cover  [expr {int(100 * ($finger - 0.4) / ($finger - 0.15))}]
            set device sg13g2::sg13_hv_$generator
            ${device}_draw [dict merge [${device}_defaults] [list w $finger l $l nf $ng \
                guard 1 set_y_to_guard 0.45 topc 1 botc 0 conn_gates 1 viagate 100 \
                viasrc +$cover viadrn +$cover doports 0]]
        }
        rppd {
            sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] \
                [list w $w l $l bar 0 guard 0 doports 0]]
        }
        cmim {
            sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
                [list w $w l $l ny $count doports 0]]
        }
    }
    save $name

    # places of the pins
    select top cell
    set outline [box values]
    dict set ::unit($name) outline $outline
    lassign $outline x0 y0 x1 y1
    switch $generator {
        nmos - pmos {
            # the generator's finger step is L and twice 0.19 um to the contacts
            set step  [expr {$l + 0.38}]
            set first [expr {-$ng / 2.0 * $step}]
            set columns {}
            for {set k 0} {$k <= $ng} {incr k} { lappend columns [expr {$first + $k * $step}] }
            dict set ::unit($name) columns $columns
            dict set ::unit($name) column_bottom [lindex [extent m2 $first 0.05 $y0 0] 1]
            set middle [expr {$first + $step / 2}]
            lassign [extent m2 $middle 0.05 $y0 $y1] - gate_bottom - gate_top
            dict set ::unit($name) gate [list $middle [expr {($gate_bottom + $gate_top) / 2}]]
            # the ring's Metal1 is 0.16 um wide
            lassign [extent m1 0 $x1 $y0 $y1] ring_x ring_y
            dict set ::unit($name) ring [list [expr {$ring_x + 0.08}] $ring_y]
        }
        rppd {
            lassign [extent m2 0 $x1 0 $y1] - bottom - top
            dict set ::unit($name) top [expr {($bottom + $top) / 2}]
            lassign [extent m2 0 $x1 $y0 0] - bottom - top
            dict set ::unit($name) bottom [expr {($bottom + $top) / 2}]
        }
    }
}

# one layer's paint in a window, x given as centre and half width
proc extent {layer x half y0 y1} {
    box values [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

proc width {name}  { lassign [dict get $::unit($name) outline] x0 - x1; expr {$x1 - $x0} }
proc height {name} { lassign [dict get $::unit($name) outline] - y0 - y1; expr {$y1 - $y0} }

proc snap {value} { format %.3f [expr {round($value * 200) / 200.0}] }

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# A row holds units {cell nets} bottom-aligned. Sources, drains, bulks and
# lower resistor ends drop on Metal2 to Metal3 tracks under the row; gates
# and upper resistor ends rise to tracks over it.
set rows {}
set pins {}
set patches {}

# centre: units centred on the axis; sides: the nitride channel's units
# from the axis outwards, drawn again in mirror image for the oxide
proc add_row {centre {sides no_sides}} {
    set row [llength $::rows]
    set placed {}
    set step 0
    foreach item $centre { set step [expr {max($step, [width [lindex $item 0]] + $::gap)}] }
    set x [expr {-$step * ([llength $centre] - 1) / 2.0}]
    foreach item $centre {
        lappend placed [list {*}$item [snap $x]]
        set x [expr {$x + $step}]
    }
    set start [expr {max($::axis_gap / 2, $step * [llength $centre] / 2.0)}]
    foreach channel {nit oxi} sign {-1 1} {
        set x $start
        foreach item [{*}$sides $channel] {
            set half [expr {[width [lindex $item 0]] / 2}]
            lappend placed [list {*}$item [snap [expr {$sign * ($x + $half)}]]]
            set x [expr {$x + 2 * $half + $::gap}]
        }
    }
    lappend ::rows $placed
    foreach item $placed { unit_pins $row {*}$item }
}

proc no_sides {channel} { return {} }

# units side by side at their own widths, centred on the axis
proc add_packed {units} {
    set total [expr {-$::gap}]
    foreach item $units { set total [expr {$total + [width [lindex $item 0]] + $::gap}] }
    set x [expr {-$total / 2}]
    set placed {}
    foreach item $units {
        set half [expr {[width [lindex $item 0]] / 2}]
        lappend placed [list {*}$item [snap [expr {$x + $half}]]]
        set x [expr {$x + 2 * $half + $::gap}]
    }
    set row [llength $::rows]
    lappend ::rows $placed
    foreach item $placed { unit_pins $row {*}$item }
}

# pins of a placed unit, y from its row's base line
proc unit_pins {row name nets x} {
    set base [expr {-[lindex [dict get $::unit($name) outline] 1]}]
    if {[lindex $::size($name) 0] eq "rppd"} {
        pin $row up   [dict get $nets P] $x [expr {$base + [dict get $::unit($name) top]}] pad
        pin $row down [dict get $nets M] $x [expr {$base + [dict get $::unit($name) bottom]}] pad
        return
    }
    set bottom [expr {$base + [dict get $::unit($name) column_bottom]}]
    set terminals [dict get {1 {D S} 2 {D I S I} 4 {D - - - S}} [lindex $::size($name) 6]]
    set k 0
    foreach column [dict get $::unit($name) columns] {
        set terminal [lindex $terminals [expr {$k % [llength $terminals]}]]
        if {$terminal eq "-" && [dict exists $nets I]} { set terminal I }
        if {$terminal ne "-"} {
            pin $row down [dict get $nets $terminal] [expr {$x + $column}] $bottom column
        } else {
            lappend ::patches [list $row [snap [expr {$x + $column}]] $bottom]
        }
        incr k
    }
    lassign [dict get $::unit($name) gate] gate_x gate_y
    pin $row up [dict get $nets G] [expr {$x + $gate_x}] [expr {$base + $gate_y}] gate
    lassign [dict get $::unit($name) ring] ring_x ring_y
    pin $row down [dict get $nets B] [expr {$x + $ring_x}] [expr {$base + $ring_y}] ring
}

proc pin {row zone net x y kind} {
    lappend ::pins [list $row $zone $net [snap $x] $y $kind]
}

# two rows of a cross-coupled pattern, n units each of channels A and B
proc centroid {n} {
    set first ""
    for {set i 0} {$i < $n} {incr i} { append first [expr {$i % 4 in {0 3} ? "A" : "B"}] }
    list $first [string map {A B B A} $first]
}

# two rows, n units of each input side: A and B nitride, C and D oxide
proc centroid4 {n} {
    set first [string range [string repeat ABCDDCBA $n] 0 [expr {2 * $n - 1}]]
    list $first [string map {A D B C C B D A} $first]
}

# a script once for each piece of a unit, each piece a row of its own
proc pieces {name script} {
    for {set piece 0} {$piece < [lindex $::size($name) 5]} {incr piece} {
        uplevel 1 $script
    }
}

# a pattern string of an array with a dummy (d) at each end
proc array_row {name pattern nets_of} {
    set units {}
    set position 0
    foreach letter [split $pattern ""] {
        lappend units [list $name [{*}$nets_of $letter $position]]
        incr position
    }
    add_row $units
}

# ----------------------------------------------------------------------------
# Nets of the matched arrays
# ----------------------------------------------------------------------------
proc is2_nets {row letter position} {
    if {$letter eq "d"} { return [tied VSS] }
    set channel [expr {$letter eq "A" ? "nit" : "oxi"}]
    list D [net $channel X$row$position] I [net $channel INNER$row$position] G VN2 S VSS B VSS
}

proc is2_cascode_nets {row letter position} {
    if {$letter eq "d"} { return [tied VSS] }
    set channel [expr {$letter eq "A" ? "nit" : "oxi"}]
    list D [net $channel S] G VN2C S [net $channel X$row$position] B VSS
}

proc is1_nets {row letter position} {
    if {$letter eq "d"} { return [tied VDDA] }
    set channel [expr {$letter eq "A" ? "nit" : "oxi"}]
    list D [net $channel Y$row$position] G VP1 S VDDA B VDDA
}

proc is1_cascode_nets {row letter position} {
    if {$letter eq "d"} { return [tied VDDA] }
    set channel [expr {$letter eq "A" ? "nit" : "oxi"}]
    list D [net $channel A] G VP1C S [net $channel Y$row$position] B VDDA
}

# INN to NM on sides A and C, INP to N1 on B and D; the well is the tail
proc pair_nets {amp letter position} {
    if {$letter eq "d"} { return [tied VDDA] }
    set channel [expr {$letter in {A B} ? "nit" : "oxi"}]
    set tail [amp_net $channel $amp TAIL]
    if {$letter in {A C}} {
        list D [amp_net $channel $amp NM] G [amp_net $channel $amp INN] S $tail B $tail
    } else {
        list D [amp_net $channel $amp N1] G [amp_net $channel $amp INP] S $tail B $tail
    }
}

# the k-th Rset unit of a channel joins nodes k and k+1 from A to S,
# lower and upper ends taking turns
proc rset_units {pattern} {
    array set seen {A 0 B 0}
    set units {}
    foreach letter [split $pattern ""] {
        if {$letter eq "d"} {
            lappend units [list rset [tied VSS]]
            continue
        }
        set channel [expr {$letter eq "A" ? "nit" : "oxi"}]
        set k $seen($letter)
        set ends [list [rset_node $channel $k] [rset_node $channel [expr {$k + 1}]]]
        if {$k % 2} { set ends [lreverse $ends] }
        lappend units [list rset [list M [lindex $ends 0] P [lindex $ends 1]]]
        incr seen($letter)
    }
    return $units
}

proc rset_node {channel k} {
    if {$k == 0} { return [net $channel A] }
    if {$k == [lindex $::size(rset) 4]} { return [net $channel S] }
    net $channel R$k
}

# ----------------------------------------------------------------------------
# Nets of the followers
# ----------------------------------------------------------------------------
proc zero_units {channel} {
    lmap amp {2 1} {
        list zero$amp [list P [amp_net $channel $amp NZ] M [amp_net $channel $amp N1]]
    }
}

# cascoded mirror, copies A and B in turn: level 1 on top, 2 below
proc mirror_units {amp level channel} {
    set units {}
    set gate [amp_net $channel $amp NM]
    for {set copy 0} {$copy < [lindex $::size(mirror) 4]} {incr copy} {
        foreach side [expr {$copy % 2 ? {N1 NM} : {NM N1}}] {
            set drain   [amp_net $channel $amp $side]
            set between [amp_net $channel $amp ${side}S]
            if {$level == 1} {
                lappend units [list mirror [list D $drain G $gate S $between B VSS]]
            } else {
                lappend units [list mirror [list D $between G $gate S VSS B VSS]]
            }
        }
    }
    return $units
}

proc nmos_units {channel} {
    set units {}
    foreach amp {2 1} {
        set n1  [amp_net $channel $amp N1]
        set out [amp_net $channel $amp OUT]
        set pb  [amp_net $channel $amp PB]
        lappend units \
            [list out$amp   [list D $out G $n1  S VSS B VSS]] \
            [list switch    [list D $pb  G EN   S [amp_net $channel $amp IB] B VSS]] \
            [list clamp_n1  [list D $n1  G ENB  S VSS B VSS]] \
            [list clamp_out [list D $out G ENB  S VSS B VSS]]
    }
    return $units
}

# the power-down pull-up beside the diode it overrides
proc pmos_units {amp channel} {
    set pb [amp_net $channel $amp PB]
    set units [list [list bias   [list D $pb G $pb         S VDDA B VDDA]] \
                    [list pullup [list D $pb G PULLUP_GATE S VDDA B VDDA]]]
    foreach name [list tail load$amp] drain [list TAIL OUT] {
        set nets [list D [amp_net $channel $amp $drain] G $pb S VDDA B VDDA]
        for {set k 0} {$k < [lindex $::size($name) 4]} {incr k} {
            lappend units [list $name $nets]
        }
    }
    return $units
}

# ----------------------------------------------------------------------------
# Nets of the trim
# ----------------------------------------------------------------------------
# The trim array has 32 rows of 4 units, the channels on a checkerboard.
# Each channel's cells pair up by a half turn about the array's centre,
# and the oxide channel's cells mirror the nitride ones across the columns,
# so each bit of either channel, given whole pairs, has its centroid at the
# centre. The nitride pairs, counted along the rows of the lower half, take
# their bits in a ruler sequence (bit 5 on every other pair, bit 4 on every
# other one left, and so on). The single units of bits 0 and 6 share the
# pair next to the centre, bit 0 in the lower half.
set trim_rows    32
set trim_columns 4

proc trim_cell {row column} {
    set last_row    [expr {$::trim_rows - 1}]
    set last_column [expr {$::trim_columns - 1}]
    set channel [expr {($row + $column) % 2 ? "oxi" : "nit"}]
    if {$channel eq "oxi"} { set column [expr {$last_column - $column}] }
    set upper [expr {$row > $last_row / 2}]
    if {$upper} {
        set row    [expr {$last_row - $row}]
        set column [expr {$last_column - $column}]
    }
    set index [expr {2 * $row + $column / 2}]
    set last  [expr {$::trim_rows * $::trim_columns / 4 - 1}]
    if {$index == $last - 1} { return [list $channel [expr {$upper ? 6 : 0}]] }
    set count [expr {$index == $last ? $last : $index + 1}]
    set bit 5
    while {$count % 2 == 0} {
        set count [expr {$count / 2}]
        incr bit -1
    }
    list $channel $bit
}

# a trim row: a stack and its switch in each column, dummies at the ends
proc trim_units {row} {
    set units [list [list trim_unit [tied VSS]]]
    for {set column 0} {$column < $::trim_columns} {incr column} {
        lassign [trim_cell $row $column] channel bit
        set source [net $channel T${row}_$column]
        lappend units \
            [list trim_unit   [list D [net $channel SUM] G VN2 S $source B VSS]] \
            [list trim_switch [list D $source G [trim_bit $channel $bit] S VSS B VSS]]
    }
    lappend units [list trim_unit [tied VSS]]
}

# PMOS splitter, one finger of each level per unit: M the master (PG),
# A the leg into node A, N the leg into the NMOS diode, 15 : 4 : 11
set trim_split {MNMNM AMNMA NMNMN NMMMN AMNMA MNMNM}

proc trim_leg {channel letter} {
    lmap name [dict get {M {PG PMMID PGC} A {PXA PAMID A} N {PXN PNMID NG}} $letter] {
        net $channel $name
    }
}

proc trim_split_units {pattern channel} {
    lmap letter [split $pattern ""] {
        lassign [trim_leg $channel $letter] drain inner -
        list trim_split [list D $drain I $inner S VDDA G [net $channel PG] B VDDA]
    }
}

# the cascodes in the same order, two rows, the pull-ups after the second
proc trim_cascode_units {half channel} {
    set patterns [lrange $::trim_split [expr {3 * $half}] [expr {3 * $half + 2}]]
    set units [lmap letter [split [join $patterns ""] ""] {
        lassign [trim_leg $channel $letter] source - drain
        list trim_pcascode [list D $drain G [net $channel PGC] S $source B VDDA]
    }]
    if {$half} {
        foreach drain {PG PGC} {
            lappend units [list pullup [list D [net $channel $drain] G PULLUP_GATE S VDDA B VDDA]]
        }
    }
    return $units
}

# NMOS diode (D) and sink into S (O), each of two units
proc trim_mirror_units {channel} {
    lmap letter {D O O D} {
        if {$letter eq "D"} {
            list trim_diode [list D [net $channel XND] I [net $channel NDMID] S VSS G [net $channel NG] B VSS]
        } else {
            list trim_sink  [list D [net $channel XNO] I [net $channel NOMID] S VSS G [net $channel NG] B VSS]
        }
    }
}

proc trim_ncascode_units {channel} {
    set units [lmap letter {D O O D} {
        if {$letter eq "D"} {
            list trim_ncascode [list D [net $channel NG] G VN2C S [net $channel XND] B VSS]
        } else {
            list trim_ncascode [list D [net $channel S] G VN2C S [net $channel XNO] B VSS]
        }
    }]
    lappend units [list trim_sum [list D [net $channel PGC] G VN2C S [net $channel SUM] B VSS]]
}

# ----------------------------------------------------------------------------
# Floorplan, bottom to top
# ----------------------------------------------------------------------------
# Magic would load a unit left by an earlier run and draw over it.
file mkdir build/layout
file delete {*}[glob -nocomplain build/layout/*.mag]
cd build/layout
foreach name [array names size] { make_unit $name }

set row 0
foreach pattern [centroid [lindex $size(is2) 4]] {
    foreach name {is2 is2_cascode} {
        pieces $name { array_row $name d${pattern}d [list ${name}_nets $row] }
    }
    incr row
}

set pattern [join [centroid [lindex $size(rset) 4]] ""]
add_row [rset_units d${pattern}d] zero_units

foreach pattern [centroid [lindex $size(is1) 4]] {
    array_row is1         d${pattern}d [list is1_nets $row]
    array_row is1_cascode d${pattern}d [list is1_cascode_nets $row]
    incr row
}

foreach amp {1 2} {
    foreach pattern [centroid4 [lindex $size(pair$amp) 4]] {
        pieces pair$amp { array_row pair$amp d${pattern}d [list pair_nets $amp] }
    }
}

foreach amp {1 2} {
    foreach tier {2 1} {
        pieces mirror { add_row {} [list mirror_units $amp $tier] }
    }
}
add_row {} nmos_units
add_row {} [list pmos_units 2]
add_row {} [list pmos_units 1]

add_row {} trim_mirror_units
add_row {} trim_ncascode_units
foreach pattern $trim_split { add_row {} [list trim_split_units $pattern] }
foreach half {0 1} { add_row {} [list trim_cascode_units $half] }
for {set row 0} {$row < $trim_rows} {incr row} { add_packed [trim_units $row] }

# ----------------------------------------------------------------------------
# Spines
# ----------------------------------------------------------------------------
# Metal4 spines join a net's tracks: ports and a channel's nets beside the
# rows on its own side, globals on both sides, and a net that is local to
# an array over the pin it first meets.
set half 0
foreach placed $rows {
    foreach item $placed {
        lassign $item name - x
        set half [expr {max($half, abs($x) + [width $name] / 2)}]
    }
}
set edge [expr {$half + 3 * $gap}]
set spines [dict create]
set k 0
foreach name [concat $globals $channel_spines] {
    foreach channel {nit oxi} sign {-1 1} {
        dict lappend spines [net $channel $name] [snap [expr {$sign * ($edge + $k * $spine_step)}]]
    }
    incr k
}
set outer [expr {$edge + $k * $spine_step}]

set zones   [dict create]
set pin_xs  [dict create]
set pin_rows [dict create]
foreach item $pins {
    lassign $item row zone net x
    dict lappend zones    $net $row$zone
    dict lappend pin_xs   $net $x
    dict lappend pin_rows $net $row
}

# A local spine takes the first pin of its net that keeps 1 um from every
# local spine placed before it over the same rows. Two arrays whose first
# units line up would otherwise share one x.
set taken {}
dict for {net where} $zones {
    if {[dict exists $spines $net] || [llength [lsort -unique $where]] < 2} { continue }
    set low  [tcl::mathfunc::min {*}[dict get $pin_rows $net]]
    set high [tcl::mathfunc::max {*}[dict get $pin_rows $net]]
    set chosen ""
    foreach x [dict get $pin_xs $net] {
        set free 1
        foreach other $taken {
            lassign $other other_x other_low other_high
            if {abs($x - $other_x) < 1.0 && $low <= $other_high && $other_low <= $high} {
                set free 0
                break
            }
        }
        if {$free} {
            set chosen $x
            break
        }
    }
    if {$chosen eq ""} { error "no free x for the spine of $net" }
    dict set spines $net [list $chosen]
    lappend taken [list $chosen $low $high]
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
# spans {net x0 x1} of one zone share a level where they leave 1 um free
proc levels {spans} {
    set ends {}
    set found [dict create]
    foreach item [lsort -real -index 1 $spans] {
        lassign $item net x0 x1
        set level 0
        while {$level < [llength $ends] && [lindex $ends $level] > $x0 - 1.0} { incr level }
        if {$level == [llength $ends]} { lappend ends $x1 } else { lset ends $level $x1 }
        dict set found $net $level
    }
    list $found [llength $ends]
}

set pin_x   [dict create]
set spans   [dict create]
set span_of [dict create]
foreach item $pins {
    lassign $item row zone net x
    dict lappend pin_x $row,$zone,$net $x
}
dict for {key xs} $pin_x {
    lassign [split $key ,] row zone net
    if {[dict exists $spines $net]} { lappend xs {*}[dict get $spines $net] }
    set span [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
    dict lappend spans $row,$zone [list $net {*}$span]
    dict set span_of $key $span
}

# rows stacked from y = 0
set y 0
for {set row 0} {$row < [llength $rows]} {incr row} {
    foreach zone {down up} {
        set spans_here [expr {[dict exists $spans $row,$zone] ? [dict get $spans $row,$zone] : {}}]
        lassign [levels $spans_here] level($row,$zone) count($zone)
    }
    set tall 0
    foreach item [lindex $rows $row] { set tall [expr {max($tall, [height [lindex $item 0]])}] }
    set base [snap [expr {$y + $margin + $track / 2 + max(0, $count(down) - 1) * $pitch
                          + ($count(down) ? $clearance : 0)}]]
    set base_of($row) $base
    set track_y($row,down) [expr {$base - $clearance}]
    set track_y($row,up)   [expr {$base + $tall + $clearance}]
    set y [expr {$base + $tall + $margin
                 + ($count(up) ? $clearance + ($count(up) - 1) * $pitch + $track / 2 : 0)}]
}
set top $y

proc track_at {row zone net} {
    set level [dict get $::level($row,$zone) $net]
    set sign [expr {$zone eq "down" ? -1 : 1}]
    snap [expr {$::track_y($row,$zone) + $sign * $level * $::pitch}]
}

# ----------------------------------------------------------------------------
# Units, stubs and tracks
# ----------------------------------------------------------------------------
proc rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]] [snap [expr {min($y0, $y1)}]] \
        [snap [expr {max($x0, $x1)}]] [snap [expr {max($y0, $y1)}]]
    paint $layer
}

# The kit's via procedures read the box in internal units.
proc via {number x y {size 0.2}} {
    set half [expr {$size / 2}]
    box values [snap [expr {$x - $half}]] [snap [expr {$y - $half}]] \
        [snap [expr {$x + $half}]] [snap [expr {$y + $half}]]
    units internal
    sg13g2::via${number}_draw
    units microns
}

# units
load core -silent
for {set row 0} {$row < [llength $rows]} {incr row} {
    foreach item [lindex $rows $row] {
        lassign $item name - x
        set y [snap [expr {$base_of($row) - [lindex [dict get $unit($name) outline] 1]}]]
        getcell $name child 0 0 parent $x $y
    }
}

# stubs, a ring reached on a Metal1 tab below it
foreach item $pins {
    lassign $item row zone net x y kind
    set y [expr {$base_of($row) + $y}]
    set to [track_at $row $zone $net]
    switch $kind {
        ring {
            rect m1 [expr {$x - 0.2}] [expr {$y + 0.16}] [expr {$x + 0.2}] [expr {$y - 0.8}]
            set y [expr {$y - 0.5}]
            via 1 $x $y
        }
        column { set y [expr {$y + 0.2}] }
    }
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $to
    via 2 $x $to
}

# An inner node of a stack keeps its via stack alone, which is below the
# Metal2 minimum area (M2.d) without a patch.
foreach item $patches {
    lassign $item row x y
    set y [expr {$base_of($row) + $y}]
    rect m2 [expr {$x - 0.1}] [expr {$y + 0.2}] [expr {$x + 0.1}] [expr {$y - 0.6}]
}

# tracks and their vias to the spines
set reach [dict create]
dict for {key span} $span_of {
    lassign [split $key ,] row zone net
    set y [track_at $row $zone $net]
    rect m3 [lindex $span 0] [expr {$y - $track / 2}] [lindex $span 1] [expr {$y + $track / 2}]
    if {[dict exists $spines $net]} {
        foreach x [dict get $spines $net] {
            via 3 $x $y
            dict lappend reach $net,$x $y
        }
    }
}

# ----------------------------------------------------------------------------
# Miller capacitors
# ----------------------------------------------------------------------------
# Each amplifier's capacitors are one cell, outside the spines. The bottom
# plate (Metal5) and the top plate (TopMetal1) reach their spines on straps,
# the top one through TopVia1 and Via4.
set y [expr {$top / 2 - ([height miller2] + [height miller1] + $gap) / 2}]
foreach amp {2 1} {
    set name miller$amp
    lassign [dict get $unit($name) outline] x0 y0 x1 y1
    set centre [snap [expr {$y - $y0}]]
    foreach channel {nit oxi} sign {-1 1} {
        set x [snap [expr {$sign * ($outer + $gap - $x0)}]]
        getcell $name child 0 0 parent $x $centre
        set inner [expr {$x - $sign * $x1}]

        set net [amp_net $channel $amp OUT]
        set spine_x [lindex [dict get $spines $net] 0]
        set at [snap [expr {$centre - 10}]]
        rect m5 [expr {$inner + $sign}] [expr {$at - $strap / 2}] [expr {$spine_x - $sign}] [expr {$at + $strap / 2}]
        via 4 $spine_x $at
        dict lappend reach $net,$spine_x $at

        set net [amp_net $channel $amp NZ]
        set spine_x [lindex [dict get $spines $net] 0]
        set at [snap [expr {$centre + 10}]]
        rect m6 [expr {$inner + 2 * $sign}] [expr {$at - $strap / 2}] [expr {$spine_x - $sign}] [expr {$at + $strap / 2}]
        via 5 $spine_x $at 0.62
        via 4 $spine_x $at
        dict lappend reach $net,$spine_x $at
    }
    set y [expr {$y + $y1 - $y0 + $gap}]
}

# ----------------------------------------------------------------------------
# Spines and port labels
# ----------------------------------------------------------------------------
dict for {key ys} $reach {
    lassign [split $key ,] net x
    set low  [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    rect m4 [expr {$x - $spine / 2}] $low [expr {$x + $spine / 2}] $high
    set spine_top($net,$x) $high
}

foreach name [concat $globals [lmap key [array names port] {set port($key)}]] {
    set x [lindex [dict get $spines $name] 0]
    set high $spine_top($name,$x)
    box values [snap [expr {$x - 0.1}]] [snap [expr {$high - 0.5}]] [snap [expr {$x + 0.1}]] [snap [expr {$high - 0.3}]]
    label $name c m4
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
save core
gds write core_magic.gds
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "core: %.1f x %.1f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
quit -noprompt
