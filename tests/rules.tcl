# ============================================================================
# rules.tcl    known-answer tests of the LU.b and spacing checker
# ============================================================================
# Run from the project root. Each case writes its own small GDS file under
# build/rules/cases and holds the checker's verdict and figures to the
# answer worked out from the drawn geometry.
set root   [pwd]
set script [file join $root scripts rules.tcl]
source $script

set folder [file join $root build rules cases]
file mkdir $folder
source [file join $root tests report.tcl]
set rules_mark [report_begin]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
# a case whose body raises an error is a miss, not the end of the run
proc case {name body} {
    if {[catch {uplevel 1 $body} message]} {
        report $name 0 "error: $message"
    }
}

# GDS layer/datatype of the kit
array set number {
    Activ 1/0  nSD.block 7/21  pSD 14/0  NWell 31/0  PWell.block 46/21  IND 27/0
    Metal1 8/0  Metal3 30/0  TopMetal2 134/0
}

proc dbu {um} { expr {round($um * 1000)} }

# rectangle in um on a named layer
proc box {name x0 y0 x1 y1} {
    global number
    lassign [split $number($name) /] layer datatype
    list rect $layer $datatype [dbu $x0] [dbu $y0] [dbu $x1] [dbu $y1]
}

# one top cell "top", or a list of {NAME ELEMENTS} cells
proc write_case {name elements {cells {}}} {
    global folder
    set path [file join $folder $name.gds]
    if {$cells eq {}} { set cells [list [list top $elements]] }
    gds::write $path $cells
    return $path
}

proc check_case {name elements} {
    rules::check [write_case $name $elements]
}

proc lu_violations {result} { dict get $result lu_b violations }
proc spacing_violations {result} { dict get $result spacing violations }

# exit status and output of the command line
proc run_command {args} {
    global script
    set status [catch {exec tclsh $script {*}$args 2>@1} output options]
    if {$status == 0} { return [list 0 $output] }
    set code [lindex [dict get $options -errorcode] 0]
    if {$code eq "CHILDSTATUS"} { return [list [lindex [dict get $options -errorcode] 2] $output] }
    return [list -1 $output]
}

proc expect_refused {name args} {
    lassign [run_command {*}$args] status output
    report $name [expr {$status == 2 && [string match "*RULES NOT CHECKED*" $output]}] \
        "exit $status: [string range $output 0 300]"
}

# one spacing violation with these figures
proc expect_spacing {name result rule space width run} {
    set found [spacing_violations $result]
    if {[llength $found] != 1} {
        report $name 0 "[llength $found] violations, 1 expected: $found"
        return
    }
    set violation [lindex $found 0]
    report $name [expr {[dict get $violation rule] eq $rule
                        && [near [dict get $violation space] $space 0.0005]
                        && [near [dict get $violation width] $width 0.0005]
                        && [near [dict get $violation run] $run 0.0005]}] \
        "expected $rule space $space width $width run $run, found $violation"
}

proc expect_clean {name result} {
    set found [concat [lu_violations $result] [spacing_violations $result]]
    report $name [expr {[llength $found] == 0}] "violations: $found"
}

# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
set tie_left  [list [box Activ 0 0 1 1] [box pSD -0.5 -0.5 1.5 1.5]]
set tie_right [list [box Activ 40 0 41 1] [box pSD 39.5 -0.5 41.5 1.5]]

case lu_19um_tie_left {
    expect_clean lu_19um_tie_left [check_case lu_19um_tie_left [concat $tie_left [list [box Activ 18 0 20 1]]]]
}
case lu_21um_tie_left {
    set found [lu_violations [check_case lu_21um_tie_left [concat $tie_left [list [box Activ 20 0 22 1]]]]]
    set violation [lindex $found 0]
    report lu_21um_tie_left [expr {[llength $found] == 1 && [near [dict get $violation distance] 21 0.002]
                                   && [near [dict get $violation x] 22 0.002]}] "found $found"
}
case lu_19um_tie_right {
    expect_clean lu_19um_tie_right [check_case lu_19um_tie_right [concat $tie_right [list [box Activ 21 0 23 1]]]]
}
case lu_21um_tie_right {
    set found [lu_violations [check_case lu_21um_tie_right [concat $tie_right [list [box Activ 19 0 21 1]]]]]
    set violation [lindex $found 0]
    report lu_21um_tie_right [expr {[llength $found] == 1 && [near [dict get $violation distance] 21 0.002]
                                    && [near [dict get $violation x] 19 0.002]}] "found $found"
}
case lu_no_tie {
    set found [lu_violations [check_case lu_no_tie [list [box Activ 0 0 2 1]]]]
    report lu_no_tie [expr {[llength $found] == 1 && [dict get [lindex $found 0] distance] eq "none"}] "found $found"
}
case lu_inside_nwell {
    expect_clean lu_inside_nwell [check_case lu_inside_nwell [list [box Activ 0 0 2 1] [box NWell -1 -1 3 2]]]
}
case lu_nsd_block_is_not_n_plus {
    expect_clean lu_nsd_block_is_not_n_plus \
        [check_case lu_nsd_block_is_not_n_plus [list [box Activ 0 0 2 1] [box nSD.block -1 -1 3 2]]]
}
case lu_tie_inside_nwell_does_not_count {
    set found [lu_violations [check_case lu_tie_inside_nwell_does_not_count \
        [list [box Activ 0 0 1 1] [box pSD -0.5 -0.5 1.5 1.5] [box NWell -1 -1 2 2] [box Activ 5 0 6 1]]]]
    report lu_tie_inside_nwell_does_not_count \
        [expr {[llength $found] == 1 && [dict get [lindex $found 0] distance] eq "none"}] "found $found"
}

# farthest corner (13, 17) from the tie corner (1, 1): 12-16-20 exactly
case lu_euclidean_20um_holds {
    expect_clean lu_euclidean_20um_holds [check_case lu_euclidean_20um_holds [concat $tie_left [list [box Activ 10 10 13 17]]]]
}
# farthest corner (16, 16): 15 um each way, 21.213 um straight
case lu_euclidean_21um_fails {
    set found [lu_violations [check_case lu_euclidean_21um_fails [concat $tie_left [list [box Activ 10 10 16 16]]]]]
    report lu_euclidean_21um_fails [expr {[llength $found] == 1
        && [near [dict get [lindex $found 0] distance] [expr {15 * sqrt(2)}] 0.002]}] "found $found"
}

# a strip between two ties 39 um apart: no corner test on the whole strip
# holds, each point is within 19.5 um of one tie
case lu_two_ties_share {
    expect_clean lu_two_ties_share \
        [check_case lu_two_ties_share [concat $tie_left $tie_right [list [box Activ 2 0 39 1]]]]
}
# ties 44 um apart: the middle of the strip is 22 um from both
case lu_two_ties_gap {
    set tie_far [list [box Activ 45 0 46 1] [box pSD 44.5 -0.5 46.5 1.5]]
    set found [lu_violations [check_case lu_two_ties_gap [concat $tie_left $tie_far [list [box Activ 2 0 44 1]]]]]
    set violation [lindex $found 0]
    report lu_two_ties_gap [expr {[llength $found] == 1 && [near [dict get $violation distance] 22 0.002]
                                  && [near [dict get $violation x] 23 0.002]}] "found $found"
}

case lu_pwell_block {
    expect_clean lu_pwell_block [check_case lu_pwell_block [list [box Activ 0 0 2 1] [box PWell.block -1 -1 3 2]]]
}

# Ties with corners at (0, 0) and (20.001, 0) um: their 20 um circles cross
# 0.2 nm above the top edge of the N+ area at y = 17.32 um, so every point
# holds, but between the two database units astride the crossing no tie
# reaches both corners of a piece. The floor leaves it undecided, and
# undecided fails.
case lu_undecided_fails {
    set found [lu_violations [check_case lu_undecided_fails [list \
        [box Activ -1 -1 0 0] [box pSD -1.5 -1.5 0.5 0.5] \
        [box Activ 20.001 -1 21.001 0] [box pSD 19.501 -1.5 21.501 0.5] \
        [box Activ 8 15 12 17.32]]]]
    set violation [lindex $found 0]
    report lu_undecided_fails [expr {[llength $found] == 1 && [dict get $violation status] eq "undecided"
                                     && [near [dict get $violation distance] 20 0.002]}] "found $found"
}

# butted tie: pSD over the first 1 um of a 30 um Activ
case lu_butted_tie_29um {
    set found [lu_violations [check_case lu_butted_tie_29um [list [box Activ 0 0 30 1] [box pSD -0.5 -0.5 1 1.5]]]]
    report lu_butted_tie_29um [expr {[llength $found] == 1
        && [near [dict get [lindex $found 0] distance] 29 0.002]}] "found $found"
}

# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------
# two horizontal lines: the first WIDE tall from y = 0, the second NARROW
# tall at GAP above it, over x ranges of their own
proc pair {layer wide narrow gap {wide_x {0 2}} {narrow_x {0 2}} {narrow_first 0}} {
    set low  [box $layer [lindex $wide_x 0] 0 [lindex $wide_x 1] $wide]
    set high [box $layer [lindex $narrow_x 0] [expr {$wide + $gap}] [lindex $narrow_x 1] [expr {$wide + $gap + $narrow}]]
    expr {$narrow_first ? [list $high $low] : [list $low $high]}
}

proc spacing_cases {layer rule space width run} {
    set wide [expr {$width + 0.01}]
    set under [expr {$space - 0.01}]
    set over [expr {$space + 0.01}]
    set length [expr {2 * $run}]
    set x [list 0 $length]
    foreach order {0 1} label {wide_first wide_second} {
        set name ${rule}_under_$label
        case $name {
            expect_spacing $name [check_case $name [pair $layer $wide 0.2 $under $x $x $order]] \
                $rule $under $wide $length
        }
        set name ${rule}_over_$label
        case $name {
            expect_clean $name [check_case $name [pair $layer $wide 0.2 $over $x $x $order]]
        }
    }
    set name ${rule}_short_run
    case $name {
        set start [expr {$run / 2}]
        expect_clean $name [check_case $name [pair $layer $wide 0.2 $under $x [list $start [expr {$start + $run - 0.01}]]]]
    }
    set name ${rule}_narrow_line
    case $name {
        expect_clean $name [check_case $name [pair $layer [expr {$width - 0.01}] 0.2 $under $x $x]]
    }
}

# Metal1 and Metal3: 0.2 um partner; TopMetal2: 2 um partner
spacing_cases Metal1 M1.e 0.22 0.3 1.0
spacing_cases Metal3 M3.e 0.24 0.39 1.0

set tm2_x {0 100}
foreach {name order} {TM2.bR_under_wide_first 0 TM2.bR_under_wide_second 1} {
    case $name {
        expect_spacing $name [check_case $name [pair TopMetal2 6 2 4.99 $tm2_x $tm2_x $order]] TM2.bR 4.99 6 100
    }
}
foreach {name order} {TM2.bR_over_wide_first 0 TM2.bR_over_wide_second 1} {
    case $name {
        expect_clean $name [check_case $name [pair TopMetal2 6 2 5.01 $tm2_x $tm2_x $order]]
    }
}
case TM2.bR_short_run {
    expect_clean TM2.bR_short_run [check_case TM2.bR_short_run [pair TopMetal2 6 2 4.99 $tm2_x {20 69.99}]]
}
case TM2.bR_narrow_line {
    expect_clean TM2.bR_narrow_line [check_case TM2.bR_narrow_line [pair TopMetal2 4.99 2 4.99 $tm2_x $tm2_x]]
}
case TM2.bR_inside_IND {
    expect_clean TM2.bR_inside_IND \
        [check_case TM2.bR_inside_IND [concat [pair TopMetal2 6 2 4.99 $tm2_x $tm2_x] [list [box IND -10 -10 110 20]]]]
}

# 0.6 um beside lines wider than 10 um over more than 10 um
foreach {layer rule} {Metal1 M1.f Metal3 M3.f} {
    set name ${rule}_0.55um
    case $name {
        expect_spacing $name [check_case $name [pair $layer 12 0.5 0.55 {0 20} {0 20}]] $rule 0.55 12 20
    }
    set name ${rule}_0.65um
    case $name {
        expect_clean $name [check_case $name [pair $layer 12 0.5 0.65 {0 20} {0 20}]]
    }
    set name ${rule}_short_run
    case $name {
        expect_clean $name [check_case $name [pair $layer 12 0.5 0.55 {0 20} {5 14.99}]]
    }
    set name ${rule}_narrow_line
    case $name {
        expect_clean $name [check_case $name [pair $layer 9.99 0.5 0.55 {0 20} {0 20}]]
    }
}

# known answers of one Metal1 pair, 0.2 um apart over 3 um
case m1_known_answer_0.20um {
    expect_spacing m1_known_answer_0.20um [check_case m1_known_answer_0.20um [pair Metal1 0.5 0.2 0.2 {0 3} {1 5}]] \
        M1.e 0.2 0.5 2
}
case m1_known_answer_location {
    set violation [lindex [spacing_violations [rules::check [file join $folder m1_known_answer_0.20um.gds]]] 0]
    report m1_known_answer_location [expr {[near [dict get $violation x] 2 0.0005]
                                           && [near [dict get $violation y] 0.6 0.0005]}] "found $violation"
}

# vertical lines: the same pair turned
case m1_vertical_lines {
    expect_spacing m1_vertical_lines \
        [check_case m1_vertical_lines [list [box Metal1 0 0 0.31 3] [box Metal1 0.51 1 0.71 5]]] M1.e 0.2 0.31 2
}

# two wide lines: one violation, not one per side
case m1_two_wide_lines {
    expect_spacing m1_two_wide_lines [check_case m1_two_wide_lines [pair Metal1 0.5 0.5 0.2 {0 3} {0 3}]] \
        M1.e 0.2 0.5 3
}

# notch of one region: prongs 0.5 um wide, 0.2 um apart, 2.5 um of run
case m1_notch {
    expect_spacing m1_notch [check_case m1_notch [list [box Metal1 0 0 1.2 0.5] [box Metal1 0 0.5 0.5 3] \
                                                       [box Metal1 0.7 0.5 1.2 3]]] M1.e 0.2 0.5 2.5
}

# a 0.1 um line in the gap: the wide line faces that line at 0.05 um, and
# the far line is shielded
case m1_shielded_line {
    set found [spacing_violations [check_case m1_shielded_line \
        [list [box Metal1 0 0 3 0.5] [box Metal1 0 0.55 3 0.65] [box Metal1 0 0.7 3 0.9]]]]
    report m1_shielded_line [expr {[llength $found] == 1 && [near [dict get [lindex $found 0] space] 0.05 0.0005]}] \
        "found $found"
}

# both cases at once: 0.2 um beside a 12 um line over 20 um
case m1_e_and_f {
    set found [spacing_violations [check_case m1_e_and_f [pair Metal1 12 0.5 0.2 {0 20} {0 20}]]]
    set rules [lsort [lmap violation $found {dict get $violation rule}]]
    report m1_e_and_f [expr {$rules eq {M1.e M1.f}}] "found $found"
}

# ----------------------------------------------------------------------------
# GDS reading and flattening
# ----------------------------------------------------------------------------
# child: a 2 x 0.5 um Metal1 line; placed reflected and turned by 90 degrees
# at (10, 0) it covers x 10..10.5, y 0..2
case gds_reflection_and_rotation {
    set path [write_case gds_reflection_and_rotation {} [list \
        [list child [list [box Metal1 0 0 2 0.5]]] \
        [list top [list [list sref child [dbu 10] 0 1 90 1]]]]]
    set library [gds::read $path]
    set shapes [gds::flatten $library [gds::top $library] {8/0}]
    set region [rules::region_from_polygons [dict get $shapes 8/0]]
    report gds_reflection_and_rotation [expr {[rules::rects $region] eq [list [list 10000 0 10500 2000]]}] \
        "flattened to [rules::rects $region]"
}
case gds_array_and_magnification {
    set path [write_case gds_array_and_magnification {} [list \
        [list child [list [box Metal1 0 0 1 1]]] \
        [list top [list [list aref child 3 2 [list 0 0 [dbu 30] 0 0 [dbu 20]] 0 0 1] \
                        [list sref child 0 [dbu 50] 0 180 2]]]]]
    set library [gds::read $path]
    set polygons [dict get [gds::flatten $library top {8/0}] 8/0]
    set rects [lsort [rules::rects [rules::region_from_polygons $polygons]]]
    set expected [lsort {{0 0 1000 1000} {10000 0 11000 1000} {20000 0 21000 1000}
                         {0 10000 1000 11000} {10000 10000 11000 11000} {20000 10000 21000 11000}
                         {-2000 48000 0 50000}}]
    report gds_array_and_magnification [expr {[llength $polygons] == 7 && $rects eq $expected}] "flattened to $rects"
}
# square-ended path, 0.2 um wide, bent at (1, 0)
case gds_path_square_ends {
    set path [write_case gds_path_square_ends [list [list path 8 0 200 2 [list 0 0 1000 0 1000 1000]]]]
    set library [gds::read $path]
    set region [rules::region_from_polygons [dict get [gds::flatten $library top {8/0}] 8/0]]
    report gds_path_square_ends [expr {$region eq {{-100 900 {-100 100}} {900 1100 {-100 1100}}}}] "region $region"
}
# text, box and node records are skipped; the wide line sits in a reflected child
case gds_hierarchical_violation {
    set path [write_case gds_hierarchical_violation {} [list \
        [list wide [list [box Metal1 0 0 3 0.5] [list text 8 0 0 0 VSS] [list box 8 0 0 0 100 100]]] \
        [list top [list [list sref wide 0 [dbu 0.5] 1 0 1] [box Metal1 0 0.7 3 0.9]]]]]
    set found [spacing_violations [rules::check $path]]
    report gds_hierarchical_violation [expr {[llength $found] == 1 && [near [dict get [lindex $found 0] space] 0.2 0.0005]
                                             && [near [dict get [lindex $found 0] y] 0.6 0.0005]}] "found $found"
}

# ----------------------------------------------------------------------------
# Command line and input
# ----------------------------------------------------------------------------
case cli_pass {
    lassign [run_command [file join $folder M1.e_over_wide_first.gds]] status output
    report cli_pass [expr {$status == 0 && [string match "*RULES PASS*" $output]}] "exit $status: $output"
}
case cli_fail {
    lassign [run_command [file join $folder lu_21um_tie_left.gds] top] status output
    report cli_fail [expr {$status == 1 && [regexp {(?n)^LU\.b\s+FAIL\s+1 violation} $output]
                           && [string match "*RULES FAIL*" $output]}] "exit $status: $output"
}
case input_missing_file {
    expect_refused input_missing_file [file join $folder no_such_file.gds]
}
case input_truncated {
    set channel [open [file join $folder M1.e_under_wide_first.gds] rb]
    set data [read $channel]
    close $channel
    set path [file join $folder truncated.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
    expect_refused input_truncated $path
}
case input_text_file {
    set path [file join $folder text.gds]
    set channel [open $path w]
    puts $channel "this is not a layout"
    close $channel
    expect_refused input_text_file $path
}
case input_missing_top_cell {
    expect_refused input_missing_top_cell [file join $folder M1.e_over_wide_first.gds] no_such_cell
}
case input_two_top_cells {
    set path [write_case two_tops {} [list [list one [list [box Metal1 0 0 1 1]]] [list two [list [box Metal1 0 0 1 1]]]]]
    expect_refused input_two_top_cells $path
    lassign [run_command $path two] status output
    report input_two_top_cells_named [expr {$status == 0}] "exit $status: $output"
}
case input_unknown_record {
    set channel [open [file join $folder M1.e_over_wide_first.gds] rb]
    set data [read $channel]
    close $channel
    set path [file join $folder unknown_record.gds]
    set channel [open $path wb]
    puts -nonewline $channel "[string range $data 0 end-4][binary format Scc 4 0x60 0][string range $data end-3 end]"
    close $channel
    expect_refused input_unknown_record $path
}
case input_non_manhattan_boundary {
    expect_refused input_non_manhattan_boundary \
        [write_case non_manhattan [list [list boundary 8 0 {0 0 1000 0 1000 1000 500 1500}]]]
}
case input_rotation_45 {
    expect_refused input_rotation_45 [write_case rotation_45 {} [list \
        [list child [list [box Metal1 0 0 1 1]]] [list top [list [list sref child 0 0 0 45 1]]]]]
}
case input_round_path {
    expect_refused input_round_path [write_case round_path [list [list path 8 0 200 1 {0 0 1000 0}]]]
}
case input_empty_top_cell {
    expect_refused input_empty_top_cell [write_case empty_top {} [list \
        [list child [list [list text 8 0 0 0 VDD]]] [list top [list [list sref child 0 0]]]]]
}

# ----------------------------------------------------------------------------
# Size
# ----------------------------------------------------------------------------
# 30 x 30 tiles of 20 um: a tie and an N+ area, a pMOS Activ in NWell,
# Metal1 to Metal5 lines at safe spaces; TopMetal2 straps on top
case layout_600um {
    set tile [list [box Activ 1 1 2 2] [box pSD 0.5 0.5 2.5 2.5] [box Activ 4 1 10 3] \
                   [box NWell 12 0 20 10] [box Activ 14 2 18 4] [box pSD 13.5 1.5 18.5 4.5] \
                   [box Metal1 0 5 20 5.5] [box Metal1 0 5.8 20 6.0] [box Metal1 3 7 3.2 19] \
                   [list rect 10 0 0 [dbu 8] [dbu 20] [dbu 8.6]] [list rect 10 0 [dbu 1] [dbu 9] [dbu 19] [dbu 9.2]] \
                   [box Metal3 5 0 5.5 20] [box Metal3 5.8 0 6 20] \
                   [list rect 50 0 0 [dbu 12] [dbu 20] [dbu 12.4]] [list rect 67 0 [dbu 9] 0 [dbu 9.4] [dbu 20]]]
    set straps {}
    for {set i 0} {$i < 40} {incr i} {
        lappend straps [box TopMetal2 [expr {$i * 15}] 0 [expr {$i * 15 + 8}] 600]
    }
    set path [write_case layout_600um {} [list [list tile $tile] \
        [list top [concat [list [list aref tile 30 30 [list 0 0 [dbu 600] 0 0 [dbu 600]]]] $straps]]]]
    set start [clock milliseconds]
    lassign [run_command $path] status output
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "layout_600um: [expr {30 * 30 * [llength $tile] + 40}] shapes checked in $seconds s"
    report layout_600um [expr {$status == 0}] "exit $status in $seconds s: [string range $output 0 600]"
}

# 6636 shapes at random places: 1000 lines on each of Metal1 to Metal5,
# 1000 Activ areas (four in ten under pSD, two in ten in NWell), 60
# TopMetal2 lines. The counts are the checker's own; the same file run
# through KLayout's separation check with shielding off (and, for LU.b,
# the kit's deck) flagged no place that the checker does not.
case layout_600um_random {
    expr {srand(7)}
    set shapes {}
    foreach layer {8 10 30 50 67} {
        for {set i 0} {$i < 1000} {incr i} {
            set x [expr {int(rand() * 600000)}]
            set y [expr {int(rand() * 600000)}]
            if {rand() < 0.5} {
                set width [expr {200 + int(rand() * 800)}]
                set height [expr {1000 + int(rand() * 30000)}]
            } else {
                set height [expr {200 + int(rand() * 800)}]
                set width [expr {1000 + int(rand() * 30000)}]
            }
            lappend shapes [list rect $layer 0 $x $y [expr {$x + $width}] [expr {$y + $height}]]
        }
    }
    for {set i 0} {$i < 1000} {incr i} {
        set x [expr {int(rand() * 600000)}]
        set y [expr {int(rand() * 600000)}]
        lappend shapes [list rect 1 0 $x $y [expr {$x + 500 + int(rand() * 5000)}] [expr {$y + 500 + int(rand() * 5000)}]]
        if {rand() < 0.4} {
            lappend shapes [list rect 14 0 [expr {$x - 300}] [expr {$y - 300}] [expr {$x + 1000}] [expr {$y + 1000}]]
        }
        if {rand() < 0.2} {
            lappend shapes [list rect 31 0 [expr {$x - 3000}] [expr {$y - 3000}] [expr {$x + 10000}] [expr {$y + 10000}]]
        }
    }
    for {set i 0} {$i < 60} {incr i} {
        set x [expr {int(rand() * 600000)}]
        set y [expr {int(rand() * 600000)}]
        lappend shapes [list rect 134 0 $x $y [expr {$x + 2000 + int(rand() * 8000)}] [expr {$y + 20000 + int(rand() * 100000)}]]
    }
    set path [write_case layout_600um_random $shapes]
    set start [clock milliseconds]
    lassign [run_command $path] status output
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "layout_600um_random: [llength $shapes] shapes checked in $seconds s"
    set counts {}
    foreach rule {LU.b M1.e M2.e M3.e M4.e M5.e M1.f TM2.bR} {
        lappend counts $rule [regexp -all -line "^    $rule " $output]
    }
    report layout_600um_random [expr {$status == 1
        && $counts eq {LU.b 193 M1.e 14 M2.e 13 M3.e 12 M4.e 11 M5.e 11 M1.f 0 TM2.bR 3}}] \
        "exit $status in $seconds s, counts $counts"
}

report_end rules $rules_mark
