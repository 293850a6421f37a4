# ============================================================================
# rules.tcl    own checks of LU.b and wide-line spacing
# ============================================================================
# Usage: tclsh scripts/rules.tcl FILE.gds ?TOPCELL?
# Exit status 0 when both rules hold, 1 when one is violated, 2 when the
# check could not run.
source [file join [file dirname [info script]] gds.tcl]

namespace eval rules {
    # GDS layer/datatype of the kit's layer map and layer properties
    variable layers {
        Activ        1/0
        nSD.block    7/21
        pSD          14/0
        NWell        31/0
        PWell.block  46/21
        IND          27/0
        Metal1       8/0
        Metal2       10/0
        Metal3       30/0
        Metal4       50/0
        Metal5       67/0
        TopMetal2    134/0
    }

    # LU.b reach, the floor below which a piece is not split and the
    # tolerance of the farthest distance reported (um)
    variable lu_reach     20.0
    variable lu_floor     0.001
    variable lu_tolerance 0.002

    # layer  rule  space  width above  run above  (um)
    variable spacing_rules {
        Metal1     M1.e    0.22   0.3    1.0
        Metal1     M1.f    0.6    10.0   10.0
        Metal2     M2.e    0.24   0.39   1.0
        Metal2     M2.f    0.6    10.0   10.0
        Metal3     M3.e    0.24   0.39   1.0
        Metal3     M3.f    0.6    10.0   10.0
        Metal4     M4.e    0.24   0.39   1.0
        Metal4     M4.f    0.6    10.0   10.0
        Metal5     M5.e    0.24   0.39   1.0
        Metal5     M5.f    0.6    10.0   10.0
        TopMetal2  TM2.bR  5.0    5.0    50.0
    }
}

# ----------------------------------------------------------------------------
# Regions
# ----------------------------------------------------------------------------
# A region is a list of slabs {X0 X1 {Y0 Y1 Y0 Y1 ...}}: x ranges in
# increasing order that do not overlap, each with the sorted, disjoint and
# non-touching y intervals covered over the whole range. Neighbouring slabs
# with equal intervals are merged. Zero-width pieces vanish.

proc rules::add_slab {regionVar x0 x1 intervals} {
    upvar $regionVar region
    if {[llength $region]} {
        lassign [lindex $region end] last_x0 last_x1 last_intervals
        if {$last_x1 == $x0 && $last_intervals eq $intervals} {
            lset region end 1 $x1
            return
        }
    }
    lappend region [list $x0 $x1 $intervals]
}

# edges: {X LOW HIGH WEIGHT}; a point is inside where the summed weight of
# the edges on its left, across its height, is positive
proc rules::sweep {edges} {
    set region {}
    set delta [dict create]
    set edges [lsort -integer -index 0 $edges]
    set count [llength $edges]
    set i 0
    set open_x {}
    set open_intervals {}
    while {$i < $count} {
        set x [lindex $edges $i 0]
        if {$open_intervals ne {}} { add_slab region $open_x $x $open_intervals }

        # edges at this x
        while {$i < $count && [lindex $edges $i 0] == $x} {
            lassign [lindex $edges $i] - low high weight
            foreach y [list $low $high] step [list $weight [expr {-$weight}]] {
                dict incr delta $y $step
                if {[dict get $delta $y] == 0} { dict unset delta $y }
            }
            incr i
        }

        # covered intervals
        set sum 0
        set open_intervals {}
        foreach {y step} [lsort -stride 2 -integer $delta] {
            set next [expr {$sum + $step}]
            if {$sum <= 0 && $next > 0} {
                set start $y
            } elseif {$sum > 0 && $next <= 0} {
                lappend open_intervals $start $y
            }
            set sum $next
        }
        set open_x $x
    }
    return $region
}

proc rules::region_from_rects {rects} {
    set edges {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$x1 <= $x0 || $y1 <= $y0} { continue }
        lappend edges [list $x0 $y0 $y1 1] [list $x1 $y0 $y1 -1]
    }
    return [sweep $edges]
}

# Each polygon is weighted by its orientation, so that inside is positive
# whichever way round it was drawn.
proc rules::region_from_polygons {polygons} {
    set edges {}
    foreach polygon $polygons {
        set area 0
        set previous_x [lindex $polygon end-1]
        set previous_y [lindex $polygon end]
        foreach {x y} $polygon {
            incr area [expr {$previous_x * $y - $x * $previous_y}]
            set previous_x $x
            set previous_y $y
        }
        if {$area == 0} { continue }
        set sense [expr {$area > 0 ? 1 : -1}]
        set previous_x [lindex $polygon end-1]
        set previous_y [lindex $polygon end]
        foreach {x y} $polygon {
            if {$x == $previous_x && $y != $previous_y} {
                if {$y < $previous_y} {
                    lappend edges [list $x $y $previous_y $sense]
                } else {
                    lappend edges [list $x $previous_y $y [expr {-$sense}]]
                }
            }
            set previous_x $x
            set previous_y $y
        }
    }
    return [sweep $edges]
}

# region to disjoint rectangles
proc rules::rects {region} {
    set rects {}
    foreach slab $region {
        lassign $slab x0 x1 intervals
        foreach {low high} $intervals { lappend rects [list $x0 $low $x1 $high] }
    }
    return $rects
}

# region with x and y swapped
proc rules::transpose {region} {
    set rects {}
    foreach rect [rects $region] {
        lassign $rect x0 y0 x1 y1
        lappend rects [list $y0 $x0 $y1 $x1]
    }
    return [region_from_rects $rects]
}

proc rules::bbox {region} {
    set low {}
    set high {}
    foreach slab $region {
        set intervals [lindex $slab 2]
        set y0 [lindex $intervals 0]
        set y1 [lindex $intervals end]
        if {$low eq "" || $y0 < $low}   { set low $y0 }
        if {$high eq "" || $y1 > $high} { set high $y1 }
    }
    return [list [lindex $region 0 0] $low [lindex $region end 1] $high]
}

# and, or, not of two interval lists
proc rules::interval_op {op first second} {
    if {$first eq {}} {
        return [expr {$op eq "or" ? $second : {}}]
    }
    if {$second eq {}} {
        return [expr {$op eq "and" ? {} : $first}]
    }
    set count_first [llength $first]
    set count_second [llength $second]
    set i 0
    set j 0
    set inside 0
    set result {}
    while {$i < $count_first || $j < $count_second} {
        set a [expr {$i < $count_first ? [lindex $first $i] : {}}]
        set b [expr {$j < $count_second ? [lindex $second $j] : {}}]
        if {$b eq "" || ($a ne "" && $a <= $b)} {
            set y $a
            incr i
            if {$b eq $a} { incr j }
        } else {
            set y $b
            incr j
        }
        switch -- $op {
            and { set now [expr {($i & 1) && ($j & 1)}] }
            or  { set now [expr {($i & 1) || ($j & 1)}] }
            not { set now [expr {($i & 1) && !($j & 1)}] }
        }
        if {$now != $inside} {
            lappend result $y
            set inside $now
        }
    }
    return $result
}

# and, or, not of two regions, slab by slab
proc rules::boolean {op first second} {
    set xs {}
    foreach slab $first  { lappend xs [lindex $slab 0] [lindex $slab 1] }
    foreach slab $second { lappend xs [lindex $slab 0] [lindex $slab 1] }
    set xs [lsort -integer -unique $xs]
    set result {}
    set i 0
    set j 0
    set count_first [llength $first]
    set count_second [llength $second]
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] {
        while {$i < $count_first && [lindex $first $i 1] <= $x0} { incr i }
        while {$j < $count_second && [lindex $second $j 1] <= $x0} { incr j }
        set a {}
        set b {}
        if {$i < $count_first && [lindex $first $i 0] <= $x0} { set a [lindex $first $i 2] }
        if {$j < $count_second && [lindex $second $j 0] <= $x0} { set b [lindex $second $j 2] }
        set intervals [interval_op $op $a $b]
        if {$intervals ne {}} { add_slab result $x0 $x1 $intervals }
    }
    return $result
}

# Opening by a SIZE square, one axis at a time, with its transpose. A part
# exactly SIZE wide erodes to nothing, so what is left is wider than SIZE.
proc rules::opening {region size} {
    set eroded [transpose [stretch $region -$size]]
    set dilated [transpose [stretch [stretch $eroded -$size] $size]]
    set result [stretch $dilated $size]
    return [list $result [transpose $result]]
}

# interval tops moved by amount
proc rules::stretch {region amount} {
    set result {}
    foreach slab $region {
        lassign $slab x0 x1 intervals
        set moved {}
        foreach {low high} $intervals {
            set high [expr {$high + $amount}]
            if {$high <= $low} { continue }
            if {[llength $moved] && $low <= [lindex $moved end]} {
                lset moved end [expr {max($high, [lindex $moved end])}]
            } else {
                lappend moved $low $high
            }
        }
        if {$moved ne {}} { add_slab result $x0 $x1 $moved }
    }
    return $result
}

# +x and -x edges by x
proc rules::boundary {region} {
    set low_side [dict create]
    set high_side [dict create]
    set count [llength $region]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $region $k] x0 x1 intervals
        set before {}
        if {$k > 0 && [lindex $region [expr {$k - 1}] 1] == $x0} {
            set before [lindex $region [expr {$k - 1}] 2]
        }
        if {$before eq {}} {
            dict set high_side $x0 $intervals
        } else {
            lassign [split_edges $before $intervals] low high
            if {$low ne {}}  { dict set low_side $x0 $low }
            if {$high ne {}} { dict set high_side $x0 $high }
        }
        if {$k == $count - 1 || [lindex $region [expr {$k + 1}] 0] != $x1} {
            dict set low_side $x1 $intervals
        }
    }
    return [list $low_side $high_side]
}

# intervals only before, only after
proc rules::split_edges {before after} {
    set count_before [llength $before]
    set count_after [llength $after]
    set i 0
    set j 0
    set low_inside 0
    set high_inside 0
    set low {}
    set high {}
    while {$i < $count_before || $j < $count_after} {
        set a [expr {$i < $count_before ? [lindex $before $i] : {}}]
        set b [expr {$j < $count_after ? [lindex $after $j] : {}}]
        if {$b eq "" || ($a ne "" && $a <= $b)} {
            set y $a
            incr i
            if {$b eq $a} { incr j }
        } else {
            set y $b
            incr j
        }
        set low_now [expr {($i & 1) && !($j & 1)}]
        set high_now [expr {($j & 1) && !($i & 1)}]
        if {$low_now != $low_inside} {
            lappend low $y
            set low_inside $low_now
        }
        if {$high_now != $high_inside} {
            lappend high $y
            set high_inside $high_now
        }
    }
    return [list $low $high]
}

# connected parts as rectangle lists
proc rules::components {region} {
    set rects {}
    set slab_first {}
    foreach slab $region {
        lappend slab_first [llength $rects]
        lassign $slab x0 x1 intervals
        foreach {low high} $intervals { lappend rects [list $x0 $low $x1 $high] }
    }
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} { lappend parent $i }

    # join across slab borders
    for {set k 1} {$k < [llength $region]} {incr k} {
        if {[lindex $region [expr {$k - 1}] 1] != [lindex $region $k 0]} { continue }
        set i [lindex $slab_first [expr {$k - 1}]]
        set i_end [lindex $slab_first $k]
        set j $i_end
        set j_end [expr {$k + 1 < [llength $region] ? [lindex $slab_first [expr {$k + 1}]] : $count}]
        while {$i < $i_end && $j < $j_end} {
            lassign [lindex $rects $i] - a_low - a_high
            lassign [lindex $rects $j] - b_low - b_high
            if {min($a_high, $b_high) > max($a_low, $b_low)} {
                set root_a [find_root parent $i]
                set root_b [find_root parent $j]
                if {$root_a != $root_b} { lset parent $root_a $root_b }
            }
            if {$a_high < $b_high} { incr i } else { incr j }
        }
    }

    # group by root
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [find_root parent $i] [lindex $rects $i]
    }
    return [dict values $groups]
}

proc rules::find_root {parentVar i} {
    upvar $parentVar parent
    while {[lindex $parent $i] != $i} {
        set up [lindex $parent $i]
        lset parent $i [lindex $parent $up]
        set i $up
    }
    return $i
}

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# rule value in database units
proc rules::to_dbu {um dbu} {
    set value [expr {$um / $dbu}]
    set whole [expr {round($value)}]
    if {abs($value - $whole) > 1e-6 * max(1.0, abs($value))} {
        error "$um um is not a whole number of database units of $dbu um"
    }
    return $whole
}

proc rules::um {value dbu} {
    format %.3f [expr {$value * $dbu}]
}

# flattened shapes of the layers read
proc rules::load {path {top {}}} {
    variable layers
    set library [gds::read $path]
    set top [gds::top $library $top]
    set keys [dict values $layers]
    set shapes [gds::flatten $library $top $keys]
    set total 0
    dict for {key polygons} $shapes { incr total [llength $polygons] }
    if {$total == 0} {
        error "$path: top cell $top has no shapes on the layers the rules read ([join [dict keys $layers] {, }])"
    }
    return [dict create path $path top $top dbu [dict get $library dbu_um] shapes $shapes]
}

# merged region of a named layer
proc rules::layer {layout name} {
    variable layers
    set key [dict get $layers $name]
    set shapes [dict get $layout shapes]
    if {![dict exists $shapes $key]} { return {} }
    return [region_from_polygons [dict get $shapes $key]]
}

proc rules::shape_count {layout name} {
    variable layers
    set shapes [dict get $layout shapes]
    set key [dict get $layers $name]
    expr {[dict exists $shapes $key] ? [llength [dict get $shapes $key]] : 0}
}

# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
# Derivation as in the kit's KLayout deck (common derivations, 7.2 Latch-up):
# pwell is the layout extent less NWell and less PWell.block, N+ Activ is
# Activ not under pSD or nSD.block, the N+ area checked is N+ Activ in pwell
# and the substrate tie is Activ under pSD in pwell. ThickGateOx does not
# enter. The deck's 1 nm ring at the DigiSub border is not modelled.
# The deck passes an N+ shape that touches the grown tie anywhere; the
# specification's rule, checked here, is that every point of it is in reach.

proc rules::lu_regions {layout} {
    set activ [layer $layout Activ]
    set wells [boolean or [layer $layout NWell] [layer $layout PWell.block]]
    set p_implant [layer $layout pSD]
    set n_active [boolean not $activ [boolean or $p_implant [layer $layout nSD.block]]]
    set n_plus [boolean not $n_active $wells]
    set ties [boolean not [boolean and $activ $p_implant] $wells]
    return [list $n_plus $ties]
}

# Returns pass, {fail X Y} or {undecided X Y}. The largest distance from a
# rectangle to a tie rectangle is at one of its corners; the point tested
# for failure is the piece's (rounded down) middle.
proc rules::lu_decide {x0 y0 x1 y1 ties reach_squared floor} {
    set near {}
    foreach tie $ties {
        lassign $tie a b c d
        set dx [expr {$a > $x1 ? $a - $x1 : ($x0 > $c ? $x0 - $c : 0)}]
        set dy [expr {$b > $y1 ? $b - $y1 : ($y0 > $d ? $y0 - $d : 0)}]
        if {$dx * $dx + $dy * $dy > $reach_squared} { continue }
        set far_x [expr {max($a - $x0, $x1 - $c, 0)}]
        set far_y [expr {max($b - $y0, $y1 - $d, 0)}]
        if {$far_x * $far_x + $far_y * $far_y <= $reach_squared} { return pass }
        lappend near $tie
    }
    set middle_x [expr {($x0 + $x1) / 2}]
    set middle_y [expr {($y0 + $y1) / 2}]
    set covered 0
    foreach tie $near {
        lassign $tie a b c d
        set dx [expr {$a > $middle_x ? $a - $middle_x : ($middle_x > $c ? $middle_x - $c : 0)}]
        set dy [expr {$b > $middle_y ? $b - $middle_y : ($middle_y > $d ? $middle_y - $d : 0)}]
        if {$dx * $dx + $dy * $dy <= $reach_squared} {
            set covered 1
            break
        }
    }
    if {!$covered} { return [list fail $middle_x $middle_y] }
    if {$x1 - $x0 <= $floor && $y1 - $y0 <= $floor} { return [list undecided $middle_x $middle_y] }

    # split and recurse
    set xs [expr {$x1 - $x0 > $floor ? [list $x0 $middle_x $x1] : [list $x0 $x1]}]
    set ys [expr {$y1 - $y0 > $floor ? [list $y0 $middle_y $y1] : [list $y0 $y1]}]
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        foreach bottom [lrange $ys 0 end-1] top [lrange $ys 1 end] {
            set result [lu_decide $left $bottom $right $top $near $reach_squared $floor]
            if {$result ne "pass"} { return $result }
        }
    }
    return pass
}

# distance bound and candidate ties
proc rules::lu_bound {x0 y0 x1 y1 ties} {
    set upper {}
    foreach tie $ties {
        lassign $tie a b c d
        set far_x [expr {max($a - $x0, $x1 - $c, 0)}]
        set far_y [expr {max($b - $y0, $y1 - $d, 0)}]
        set far_squared [expr {$far_x * $far_x + $far_y * $far_y}]
        if {$upper eq "" || $far_squared < $upper} { set upper $far_squared }
    }
    set near {}
    foreach tie $ties {
        lassign $tie a b c d
        set dx [expr {$a > $x1 ? $a - $x1 : ($x0 > $c ? $x0 - $c : 0)}]
        set dy [expr {$b > $y1 ? $b - $y1 : ($y0 > $d ? $y0 - $d : 0)}]
        if {$dx * $dx + $dy * $dy <= $upper} { lappend near $tie }
    }
    return [list $upper $near]
}

# binned ties near a piece
proc rules::lu_binned {bins size x0 y0 x1 y1 radius} {
    set found [dict create]
    for {set i [expr {($x0 - $radius) / $size}]} {$i <= ($x1 + $radius) / $size} {incr i} {
        for {set j [expr {($y0 - $radius) / $size}]} {$j <= ($y1 + $radius) / $size} {incr j} {
            if {![dict exists $bins $i,$j]} { continue }
            foreach tie [dict get $bins $i,$j] { dict set found $tie 1 }
        }
    }
    return [dict keys $found]
}

# bound from a widening bin search
proc rules::lu_bound_binned {bins size span ties x0 y0 x1 y1} {
    set radius $size
    while {$radius < $span} {
        set candidates [lu_binned $bins $size $x0 $y0 $x1 $y1 $radius]
        if {$candidates ne {}} {
            set bound [lu_bound $x0 $y0 $x1 $y1 $candidates]
            if {sqrt([lindex $bound 0]) <= $radius} { return $bound }
            set radius [expr {max(2 * $radius, int(ceil(sqrt([lindex $bound 0]))))}]
        } else {
            set radius [expr {2 * $radius}]
        }
    }
    return [lu_bound $x0 $y0 $x1 $y1 $ties]
}

# Largest distance from the pieces to the nearest tie, by branch and bound
# to within TOLERANCE; best holds the squared distance and its point.
proc rules::lu_farthest {items tolerance bestVar} {
    upvar $bestVar best
    foreach item [lsort -integer -decreasing -index 0 $items] {
        lassign $item upper near piece
        if {sqrt($upper) <= sqrt(max(0, [lindex $best 0])) + $tolerance} { continue }
        lassign $piece x0 y0 x1 y1
        set middle_x [expr {($x0 + $x1) / 2}]
        set middle_y [expr {($y0 + $y1) / 2}]

        # corners and middle
        foreach {point_x point_y} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1 $middle_x $middle_y] {
            set nearest {}
            foreach tie $near {
                lassign $tie a b c d
                set dx [expr {$a > $point_x ? $a - $point_x : ($point_x > $c ? $point_x - $c : 0)}]
                set dy [expr {$b > $point_y ? $b - $point_y : ($point_y > $d ? $point_y - $d : 0)}]
                set squared [expr {$dx * $dx + $dy * $dy}]
                if {$nearest eq "" || $squared < $nearest} { set nearest $squared }
            }
            if {$nearest > [lindex $best 0]} { set best [list $nearest $point_x $point_y] }
        }
        if {$x1 - $x0 <= $tolerance && $y1 - $y0 <= $tolerance} { continue }

        # split and recurse
        set xs [expr {$x1 - $x0 > $tolerance ? [list $x0 $middle_x $x1] : [list $x0 $x1]}]
        set ys [expr {$y1 - $y0 > $tolerance ? [list $y0 $middle_y $y1] : [list $y0 $y1]}]
        set children {}
        foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
            foreach bottom [lrange $ys 0 end-1] top [lrange $ys 1 end] {
                lappend children [list {*}[lu_bound $left $bottom $right $top $near] \
                                      [list $left $bottom $right $top]]
            }
        }
        lu_farthest $children $tolerance best
    }
}

# LU.b violations and counts
proc rules::lu_b {layout} {
    variable lu_reach
    variable lu_floor
    variable lu_tolerance
    set dbu [dict get $layout dbu]
    set reach [to_dbu $lu_reach $dbu]
    set reach_squared [expr {$reach * $reach}]
    set floor [expr {max(1, round($lu_floor / $dbu))}]
    set tolerance [expr {max(1, round($lu_tolerance / $dbu))}]
    lassign [lu_regions $layout] n_plus tie_region
    set ties [rects $tie_region]

    # tie bins of the reach
    set bins [dict create]
    foreach tie $ties {
        lassign $tie a b c d
        for {set i [expr {$a / $reach}]} {$i <= $c / $reach} {incr i} {
            for {set j [expr {$b / $reach}]} {$j <= $d / $reach} {incr j} {
                dict lappend bins $i,$j $tie
            }
        }
    }

    set areas [components $n_plus]
    set span $reach
    if {$n_plus ne {}} {
        lassign [bbox [boolean or $n_plus $tie_region]] x0 y0 x1 y1
        set span [expr {2 * max($x1 - $x0, $y1 - $y0, $reach)}]
    }
    # decide each N+ area
    set violations {}
    foreach area $areas {
        set verdict pass
        foreach piece $area {
            lassign $piece x0 y0 x1 y1
            set candidates [lu_binned $bins $reach $x0 $y0 $x1 $y1 $reach]
            set verdict [lu_decide $x0 $y0 $x1 $y1 $candidates $reach_squared $floor]
            if {$verdict ne "pass"} { break }
        }
        if {$verdict eq "pass"} { continue }

        # farthest point of a failing area
        lassign $verdict status x y
        set violation [dict create status $status x [um $x $dbu] y [um $y $dbu]]
        if {$ties eq {}} {
            dict set violation distance none
        } else {
            set items {}
            foreach piece $area {
                lappend items [list {*}[lu_bound_binned $bins $reach $span $ties {*}$piece] $piece]
            }
            set best [list -1 $x $y]
            lu_farthest $items $tolerance best
            lassign $best squared x y
            dict set violation distance [um [expr {sqrt($squared)}] $dbu]
            dict set violation x [um $x $dbu]
            dict set violation y [um $y $dbu]
        }
        lappend violations $violation
    }
    return [dict create violations $violations n_areas [llength $areas] ties [llength [components $tie_region]]]
}

# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------
# As in the kit's deck (5.16 Metal1, 5.17 Metaln, 5.25 TopMetal2), the wide
# part of a layer is its opening by the width (the deck sizes down and up by
# half of it), and on TopMetal2 it is taken outside IND. A facing pair is a
# +x edge and a -x edge of the merged metal with empty space between them;
# the part of its run where the metal behind either edge is wide counts,
# stretch by stretch, when longer than the run limit.

# metal depth behind an edge stretch
proc rules::depth {region starts ends x low high direction} {
    if {$direction < 0} {
        set k [lsearch -integer -sorted -exact $ends $x]
    } else {
        set k [lsearch -integer -sorted -exact $starts $x]
    }
    set reach $x
    while {$k >= 0 && $k < [llength $region]} {
        lassign [lindex $region $k] x0 x1 intervals
        if {($direction < 0 ? $x1 : $x0) != $reach} { break }
        set i [lsearch -integer -sorted -bisect $intervals $low]
        if {$i < 0 || $i % 2 || [lindex $intervals [expr {$i + 1}]] < $high} { break }
        set reach [expr {$direction < 0 ? $x0 : $x1}]
        incr k $direction
    }
    return [expr {abs($reach - $x)}]
}

# facing violations across x
proc rules::facing {region wide space run} {
    lassign [boundary $region] low_side high_side
    lassign [boundary $wide] wide_low wide_high
    set starts {}
    set ends {}
    foreach slab $region {
        lappend starts [lindex $slab 0]
        lappend ends [lindex $slab 1]
    }
    set high_xs [lsort -integer [dict keys $high_side]]
    set found {}
    foreach a [lsort -integer [dict keys $low_side]] {
        set edges_a [dict get $low_side $a]
        set wide_a [expr {[dict exists $wide_low $a] ? [dict get $wide_low $a] : {}}]
        for {set k [expr {[lsearch -integer -sorted -bisect $high_xs $a] + 1}]} {$k < [llength $high_xs]} {incr k} {
            set b [lindex $high_xs $k]
            if {$b - $a >= $space} { break }
            set run_intervals [interval_op and $edges_a [dict get $high_side $b]]
            if {$run_intervals eq {}} { continue }

            # metal inside the gap
            set s [expr {[lsearch -integer -sorted -bisect $ends $a] + 1}]
            while {$run_intervals ne {} && $s < [llength $region] && [lindex $starts $s] < $b} {
                set run_intervals [interval_op not $run_intervals [lindex $region $s 2]]
                incr s
            }
            if {$run_intervals eq {}} { continue }

            # wide stretches longer than the run
            set wide_b [expr {[dict exists $wide_high $b] ? [dict get $wide_high $b] : {}}]
            set stretches {}
            foreach side {-1 1} wide_edges [list $wide_a $wide_b] {
                foreach {low high} [interval_op and $run_intervals $wide_edges] {
                    if {$high - $low <= $run} { continue }
                    set width [depth $region $starts $ends [expr {$side < 0 ? $a : $b}] $low $high $side]
                    lappend stretches [list $low $high $width]
                }
            }
            # one violation per joined stretch
            set merged {}
            foreach stretch [lsort -integer -index 0 $stretches] {
                lassign $stretch low high width
                if {[llength $merged] && $low <= [lindex $merged end 1]} {
                    lassign [lindex $merged end] last_low last_high last_width
                    lset merged end [list $last_low [expr {max($high, $last_high)}] [expr {max($width, $last_width)}]]
                } else {
                    lappend merged $stretch
                }
            }
            foreach stretch $merged {
                lappend found [list $a $b {*}$stretch]
            }
        }
    }
    return $found
}

proc rules::spacing {layout} {
    variable spacing_rules
    set dbu [dict get $layout dbu]
    set violations {}
    set regions [dict create]
    foreach {name rule space width run} $spacing_rules {
        # merged metal, turned, wide source
        if {![dict exists $regions $name]} {
            set metal [layer $layout $name]
            set wide_source $metal
            if {$name eq "TopMetal2"} { set wide_source [boolean not $metal [layer $layout IND]] }
            dict set regions $name [list $metal [transpose $metal] $wide_source]
        }
        lassign [dict get $regions $name] metal turned wide_source
        if {$metal eq {}} { continue }
        set space_dbu [to_dbu $space $dbu]
        set run_dbu [to_dbu $run $dbu]
        lassign [opening $wide_source [to_dbu $width $dbu]] wide wide_turned
        if {$wide eq {}} { continue }

        # both directions
        foreach orientation {across_x across_y} source [list $metal $turned] \
                wide_part [list $wide $wide_turned] {
            foreach hit [facing $source $wide_part $space_dbu $run_dbu] {
                lassign $hit a b low high depth
                if {$orientation eq "across_x"} {
                    set box [list $a $low $b $high]
                } else {
                    set box [list $low $a $high $b]
                }
                lassign $box x0 y0 x1 y1
                lappend violations [dict create layer $name rule $rule limit $space \
                    space [um [expr {$b - $a}] $dbu] width [um $depth $dbu] \
                    run [um [expr {$high - $low}] $dbu] \
                    x [um [expr {($x0 + $x1) / 2.0}] $dbu] y [um [expr {($y0 + $y1) / 2.0}] $dbu] \
                    box [list [um $x0 $dbu] [um $y0 $dbu] [um $x1 $dbu] [um $y1 $dbu]]]
            }
        }
    }
    return [dict create violations $violations]
}

# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------
proc rules::check {path {top {}}} {
    set layout [load $path $top]
    return [dict create layout $layout lu_b [lu_b $layout] spacing [spacing $layout]]
}

proc rules::plural {count word} {
    return "$count $word[expr {$count == 1 ? {} : {s}}]"
}

# report lines and verdict
proc rules::report {result} {
    variable lu_reach
    set layout [dict get $result layout]
    set lines {}

    # LU.b lines
    set lu [dict get $result lu_b]
    set count [llength [dict get $lu violations]]
    set figures "[plural [dict get $lu n_areas] {N+ area}] outside a well, [plural [dict get $lu ties] {substrate tie}]"
    set farthest {}
    foreach violation [dict get $lu violations] {
        set distance [dict get $violation distance]
        if {$distance ne "none" && ($farthest eq "" || $distance > $farthest)} { set farthest $distance }
    }
    if {$farthest ne ""} { append figures ", farthest N+ point $farthest um from a tie" }
    lappend lines [format "%-8s %-5s %-14s %s" LU.b [expr {$count ? "FAIL" : "PASS"}] [plural $count violation] $figures]
    foreach violation [dict get $lu violations] {
        set where "([dict get $violation x], [dict get $violation y]) um"
        set distance [dict get $violation distance]
        if {$distance eq "none"} {
            lappend lines "    LU.b N+ area with no substrate tie in the layout, at $where"
        } elseif {[dict get $violation status] eq "undecided"} {
            lappend lines "    LU.b N+ area undecided at the floor, farthest point $distance um from a tie at $where"
        } else {
            lappend lines "    LU.b N+ point $distance um from the nearest substrate tie (limit $lu_reach) at $where"
        }
    }

    # spacing lines
    set spacing_violations [dict get $result spacing violations]
    set count [llength $spacing_violations]
    set per_layer {}
    foreach name {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal2} {
        lappend per_layer "$name [shape_count $layout $name]"
    }
    set figures "shapes [join $per_layer {, }]"
    set closest {}
    foreach violation $spacing_violations {
        set space [dict get $violation space]
        if {$closest eq "" || $space < $closest} { set closest $space }
    }
    if {$closest ne ""} { append figures ", closest wide-line space $closest um" }
    lappend lines [format "%-8s %-5s %-14s %s" spacing [expr {$count ? "FAIL" : "PASS"}] [plural $count violation] $figures]
    foreach violation $spacing_violations {
        dict with violation {
            lappend lines [format "    %-6s %-9s space %s um (limit %s), width %s um, run %s um at (%s, %s) um" \
                $rule $layer $space $limit $width $run $x $y]
        }
    }

    # final line
    set failed {}
    if {[llength [dict get $lu violations]]} { lappend failed LU.b }
    if {$count} { lappend failed spacing }
    set summary "[dict get $layout path] top [dict get $layout top]"
    if {$failed eq {}} {
        lappend lines "RULES PASS $summary: LU.b and wide-line spacing hold"
    } else {
        lappend lines "RULES FAIL $summary: [join $failed { and }] violated"
    }
    return [list [expr {$failed eq {}}] [join $lines "\n"]]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
proc rules::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: tclsh scripts/rules.tcl FILE.gds ?TOPCELL?"
        return 2
    }
    if {[catch {check {*}$arguments} result]} {
        puts stderr "rules.tcl: $result"
        puts "RULES NOT CHECKED: $result"
        return 2
    }
    lassign [report $result] ok text
    puts $text
    return [expr {$ok ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [rules::main $argv]
}
