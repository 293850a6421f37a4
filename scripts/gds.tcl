# ============================================================================
# gds.tcl    GDS II reading, flattening and writing
# ============================================================================
namespace eval gds {
    variable record_names {
        0x00 HEADER     0x01 BGNLIB     0x02 LIBNAME    0x03 UNITS
        0x04 ENDLIB     0x05 BGNSTR     0x06 STRNAME    0x07 ENDSTR
        0x08 BOUNDARY   0x09 PATH       0x0a SREF       0x0b AREF
        0x0c TEXT       0x0d LAYER      0x0e DATATYPE   0x0f WIDTH
        0x10 XY         0x11 ENDEL      0x12 SNAME      0x13 COLROW
        0x14 TEXTNODE   0x15 NODE       0x16 TEXTTYPE   0x17 PRESENTATION
        0x18 SPACING    0x19 STRING     0x1a STRANS     0x1b MAG
        0x1c ANGLE      0x1d UINTEGER   0x1e USTRING    0x1f REFLIBS
        0x20 FONTS      0x21 PATHTYPE   0x22 GENERATIONS 0x23 ATTRTABLE
        0x24 STYPTABLE  0x25 STRTYPE    0x26 ELFLAGS    0x27 ELKEY
        0x28 LINKTYPE   0x29 LINKKEYS   0x2a NODETYPE   0x2b PROPATTR
        0x2c PROPVALUE  0x2d BOX        0x2e BOXTYPE    0x2f PLEX
        0x30 BGNEXTN    0x31 ENDEXTN    0x32 TAPENUM    0x33 TAPECODE
        0x34 STRCLASS   0x35 RESERVED   0x36 FORMAT     0x37 MASK
        0x38 ENDMASKS   0x39 LIBDIRSIZE 0x3a SRFNAME    0x3b LIBSECUR
    }
    variable names
    variable codes
    foreach {code name} $record_names {
        set names([expr {$code}]) $name
        set codes($name) [expr {$code}]
    }

    # records allowed by context
    variable library_records {
        BGNLIB LIBNAME UNITS REFLIBS FONTS ATTRTABLE GENERATIONS FORMAT MASK
        ENDMASKS LIBDIRSIZE SRFNAME LIBSECUR BGNSTR ENDLIB
    }
    variable element_starts {BOUNDARY PATH SREF AREF TEXT NODE BOX}
    variable element_records {
        LAYER DATATYPE WIDTH PATHTYPE BGNEXTN ENDEXTN XY SNAME STRANS MAG
        ANGLE COLROW TEXTTYPE PRESENTATION STRING NODETYPE BOXTYPE ELFLAGS
        PLEX PROPATTR PROPVALUE ENDEL
    }
}

# ----------------------------------------------------------------------------
# Eight-byte reals
# ----------------------------------------------------------------------------
# excess-64, base-16 exponent and a 56-bit fraction
proc gds::real_decode {bits} {
    set sign     [expr {($bits >> 63) & 1}]
    set exponent [expr {($bits >> 56) & 0x7f}]
    set fraction [expr {$bits & 0xffffffffffffff}]
    set value [expr {$fraction / 72057594037927936.0 * pow(16.0, $exponent - 64)}]
    return [expr {$sign ? -$value : $value}]
}

proc gds::real_encode {value} {
    if {$value == 0} { return [binary format W 0] }
    set sign [expr {$value < 0}]
    set magnitude [expr {abs(double($value))}]
    set exponent 64
    while {$magnitude >= 1.0} {
        set magnitude [expr {$magnitude / 16.0}]
        incr exponent
    }
    while {$magnitude < 0.0625} {
        set magnitude [expr {$magnitude * 16.0}]
        incr exponent -1
    }
    set fraction [expr {round($magnitude * 72057594037927936.0)}]
    if {$fraction >= 72057594037927936} {
        set fraction [expr {$fraction / 16}]
        incr exponent
    }
    return [binary format W [expr {($sign << 63) | ($exponent << 56) | $fraction}]]
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
# Returns a dict: dbu_um, top-level cell order (cells) and per cell its
# elements, each one of
#   boundary LAYER DATATYPE XY
#   path     LAYER DATATYPE WIDTH PATHTYPE BGNEXTN ENDEXTN XY
#   sref     NAME REFLECT MAG ANGLE XY
#   aref     NAME REFLECT MAG ANGLE COLUMNS ROWS XY
# with TEXT, NODE and BOX elements dropped.
proc gds::read {path} {
    variable names
    variable library_records
    variable element_starts
    variable element_records

    if {![file isfile $path]} { error "$path: no such file" }
    set channel [open $path rb]
    set data [::read $channel]
    close $channel
    set size [string length $data]
    if {$size < 6} { error "$path: not a GDS II file ($size bytes)" }

    # HEADER first
    binary scan $data Sucucu length type datatype
    if {$length != 6 || $type != 0x00 || $datatype != 2} {
        error "$path: not a GDS II file (no HEADER record at the start)"
    }

    set position 0
    set context library
    set dbu_um {}
    set cells [dict create]
    set order {}
    set ended 0
    # records
    while {$position < $size} {
        if {$position + 4 > $size} { error "$path: truncated at byte $position" }
        binary scan $data "@${position}SuSu" length code
        set type [expr {$code >> 8}]
        if {$length < 4 || $length % 2} {
            error "$path: bad record length $length at byte $position"
        }
        if {$position + $length > $size} {
            error "$path: truncated at byte $position (record of $length bytes)"
        }
        if {![info exists names($type)]} {
            error [format "%s: unknown record type 0x%02x at byte %d" $path $type $position]
        }
        set name $names($type)
        set body [expr {$position + 4}]
        set count [expr {$length - 4}]
        set at $position
        incr position $length

        switch -- $context {
            library {
                if {$name eq "HEADER" && $at == 0} { continue }
                if {$name ni $library_records} {
                    error "$path: record $name out of place at byte $at"
                }
                switch -- $name {
                    UNITS {
                        binary scan $data "@${body}WuWu" user meters
                        set dbu_um [expr {[real_decode $meters] * 1e6}]
                        if {$dbu_um <= 0} { error "$path: database unit $dbu_um um" }
                    }
                    BGNSTR {
                        if {$dbu_um eq ""} { error "$path: structure before UNITS at byte $at" }
                        set context structure
                        set cell {}
                        set elements {}
                    }
                    ENDLIB {
                        set ended 1
                        break
                    }
                }
            }
            structure {
                if {$name eq "STRNAME"} {
                    binary scan $data "@${body}a$count" cell
                    set cell [string trimright $cell "\0"]
                    if {[dict exists $cells $cell]} { error "$path: cell $cell defined twice" }
                } elseif {$name eq "ENDSTR"} {
                    if {$cell eq ""} { error "$path: structure without a name at byte $at" }
                    dict set cells $cell $elements
                    lappend order $cell
                    set context library
                } elseif {$name eq "STRCLASS"} {
                    continue
                } elseif {$name in $element_starts} {
                    set context element
                    set element [dict create kind $name at $at]
                } else {
                    error "$path: record $name out of place at byte $at"
                }
            }
            element {
                if {$name ni $element_records} {
                    error "$path: record $name out of place at byte $at"
                }
                switch -- $name {
                    LAYER - DATATYPE - PATHTYPE {
                        binary scan $data "@${body}S" value
                        dict set element $name $value
                    }
                    WIDTH - BGNEXTN - ENDEXTN {
                        binary scan $data "@${body}I" value
                        dict set element $name $value
                    }
                    XY {
                        if {$count % 8} { error "$path: XY of $count bytes at byte $at" }
                        binary scan $data "@${body}I[expr {$count / 4}]" value
                        dict set element XY $value
                    }
                    SNAME {
                        binary scan $data "@${body}a$count" value
                        dict set element SNAME [string trimright $value "\0"]
                    }
                    STRANS {
                        binary scan $data "@${body}Su" value
                        dict set element STRANS $value
                    }
                    MAG - ANGLE {
                        binary scan $data "@${body}Wu" value
                        dict set element $name [real_decode $value]
                    }
                    COLROW {
                        binary scan $data "@${body}SS" columns rows
                        dict set element COLROW [list $columns $rows]
                    }
                    ENDEL {
                        set item [element_finish $path $cell $element]
                        if {$item ne ""} { lappend elements $item }
                        set context structure
                    }
                }
            }
        }
    }
    if {!$ended} { error "$path: truncated (no ENDLIB record)" }
    if {$order eq {}} { error "$path: no cells" }
    return [dict create dbu_um $dbu_um cells $cells order $order path $path]
}

# element list entry from its records
proc gds::element_finish {path cell element} {
    set kind [dict get $element kind]
    set where "$path: $kind in cell $cell at byte [dict get $element at]"
    if {$kind in {TEXT NODE BOX}} { return {} }
    if {![dict exists $element XY]} { error "$where has no XY" }
    set xy [dict get $element XY]
    set points [expr {[llength $xy] / 2}]

    switch -- $kind {
        BOUNDARY - PATH {
            foreach field {LAYER DATATYPE} {
                if {![dict exists $element $field]} { error "$where has no $field" }
            }
            set layer [dict get $element LAYER]
            set datatype [dict get $element DATATYPE]
            if {$kind eq "BOUNDARY"} {
                if {$points < 4} { error "$where has $points points" }
                return [list boundary $layer $datatype $xy]
            }
            set width    [expr {[dict exists $element WIDTH] ? [dict get $element WIDTH] : 0}]
            set pathtype [expr {[dict exists $element PATHTYPE] ? [dict get $element PATHTYPE] : 0}]
            set begin    [expr {[dict exists $element BGNEXTN] ? [dict get $element BGNEXTN] : 0}]
            set end      [expr {[dict exists $element ENDEXTN] ? [dict get $element ENDEXTN] : 0}]
            if {$points < 1} { error "$where has no points" }
            return [list path $layer $datatype $width $pathtype $begin $end $xy]
        }
        SREF - AREF {
            if {![dict exists $element SNAME]} { error "$where has no SNAME" }
            set strans [expr {[dict exists $element STRANS] ? [dict get $element STRANS] : 0}]
            if {$strans & 0x0006} { error "$where uses absolute magnification or angle" }
            set reflect [expr {($strans & 0x8000) != 0}]
            set mag   [expr {[dict exists $element MAG] ? [dict get $element MAG] : 1.0}]
            set angle [expr {[dict exists $element ANGLE] ? [dict get $element ANGLE] : 0.0}]
            set name [dict get $element SNAME]
            if {$kind eq "SREF"} {
                if {$points != 1} { error "$where has $points points, 1 expected" }
                return [list sref $name $reflect $mag $angle $xy]
            }
            if {![dict exists $element COLROW]} { error "$where has no COLROW" }
            if {$points != 3} { error "$where has $points points, 3 expected" }
            lassign [dict get $element COLROW] columns rows
            if {$columns < 1 || $rows < 1} { error "$where has $columns x $rows instances" }
            return [list aref $name $reflect $mag $angle $columns $rows $xy]
        }
    }
}

# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------
proc gds::top {library {name {}}} {
    set cells [dict get $library cells]
    set path [dict get $library path]
    if {$name ne ""} {
        if {![dict exists $cells $name]} { error "$path: no cell $name" }
        return $name
    }
    set used [dict create]
    dict for {cell elements} $cells {
        foreach element $elements {
            if {[lindex $element 0] in {sref aref}} { dict set used [lindex $element 1] 1 }
        }
    }
    set tops {}
    foreach cell [dict get $library order] {
        if {![dict exists $used $cell]} { lappend tops $cell }
    }
    if {[llength $tops] != 1} {
        error "$path: [llength $tops] top cells ([join $tops {, }]); name one"
    }
    return [lindex $tops 0]
}

# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------
# Returns a dict from "LAYER/DATATYPE" (only those in keys) to a list of
# Manhattan polygons {x y x y ...} in database units, without the closing
# point. A non-Manhattan shape on a wanted layer is an error.
proc gds::flatten {library top keys} {
    variable flat
    variable visiting
    array unset flat
    array unset visiting
    set wanted [dict create]
    foreach key $keys { dict set wanted $key 1 }
    return [flatten_cell $library $top $wanted]
}

proc gds::flatten_cell {library cell wanted} {
    variable flat
    variable visiting
    if {[info exists flat($cell)]} { return $flat($cell) }
    set path [dict get $library path]
    set dbu [dict get $library dbu_um]
    if {[info exists visiting($cell)]} { error "$path: cell $cell contains itself" }
    set visiting($cell) 1
    if {![dict exists $library cells $cell]} { error "$path: cell $cell is placed but not defined" }

    set shapes [dict create]
    foreach element [dict get $library cells $cell] {
        switch -- [lindex $element 0] {
            boundary {
                lassign $element - layer datatype xy
                set key $layer/$datatype
                if {![dict exists $wanted $key]} { continue }
                dict lappend shapes $key [boundary_polygon $xy "$path: cell $cell, layer $key" $dbu]
            }
            path {
                lassign $element - layer datatype width pathtype begin end xy
                set key $layer/$datatype
                if {![dict exists $wanted $key]} { continue }
                foreach polygon [path_polygons $width $pathtype $begin $end $xy \
                                     "$path: cell $cell, layer $key" $dbu] {
                    dict lappend shapes $key $polygon
                }
            }
            sref - aref {
                set child [flatten_cell $library [lindex $element 1] $wanted]
                if {[dict size $child] == 0} { continue }
                foreach transform [placements $element "$path: cell $cell, instance of [lindex $element 1]"] {
                    dict for {key polygons} $child {
                        foreach polygon $polygons {
                            dict lappend shapes $key [transform_polygon $transform $polygon "$path: cell $cell"]
                        }
                    }
                }
            }
        }
    }
    unset visiting($cell)
    set flat($cell) $shapes
    return $shapes
}

# point in um for messages
proc gds::location {x y dbu} {
    format "(%.3f, %.3f) um" [expr {$x * $dbu}] [expr {$y * $dbu}]
}

# boundary without closing or repeated points
proc gds::boundary_polygon {xy where dbu} {
    if {[lindex $xy 0] == [lindex $xy end-1] && [lindex $xy 1] == [lindex $xy end]} {
        set xy [lrange $xy 0 end-2]
    }
    set polygon {}
    set previous_x [lindex $xy end-1]
    set previous_y [lindex $xy end]
    foreach {x y} $xy {
        if {$x == $previous_x && $y == $previous_y} { continue }
        if {$x != $previous_x && $y != $previous_y} {
            error "$where: non-Manhattan edge from [location $previous_x $previous_y $dbu] to [location $x $y $dbu]"
        }
        lappend polygon $x $y
        set previous_x $x
        set previous_y $y
    }
    return $polygon
}

# One rectangle per segment. Interior joints extend both segments by half the
# width, which fills the outer corner of a square bend as GDS II requires.
proc gds::path_polygons {width pathtype begin end xy where dbu} {
    if {$width < 0} { error "$where: path with absolute width" }
    if {$width % 2} { error "$where: path of odd width $width (half a database unit)" }
    if {$pathtype == 1} { error "$where: path with round ends is not Manhattan" }
    if {$pathtype ni {0 2 4}} { error "$where: path type $pathtype" }
    set half [expr {$width / 2}]
    switch -- $pathtype {
        0 { set begin 0; set end 0 }
        2 { set begin $half; set end $half }
    }
    set points {}
    foreach {x y} $xy {
        if {[llength $points] && $x == [lindex $points end-1] && $y == [lindex $points end]} { continue }
        lappend points $x $y
    }
    set segments [expr {[llength $points] / 2 - 1}]
    if {$width == 0 || $segments < 1} { return {} }

    set polygons {}
    for {set i 0} {$i < $segments} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x0 y0 x1 y1
        set first_extension [expr {$i == 0 ? $begin : $half}]
        set last_extension  [expr {$i == $segments - 1 ? $end : $half}]
        if {$x0 != $x1 && $y0 != $y1} {
            error "$where: non-Manhattan path segment from [location $x0 $y0 $dbu] to [location $x1 $y1 $dbu]"
        }
        if {$y0 == $y1} {
            if {$x0 < $x1} {
                set low  [expr {$x0 - $first_extension}]
                set high [expr {$x1 + $last_extension}]
            } else {
                set low  [expr {$x1 - $last_extension}]
                set high [expr {$x0 + $first_extension}]
            }
            if {$high <= $low} { continue }
            set bottom [expr {$y0 - $half}]
            set top    [expr {$y0 + $half}]
            lappend polygons [list $low $bottom $high $bottom $high $top $low $top]
        } else {
            if {$y0 < $y1} {
                set low  [expr {$y0 - $first_extension}]
                set high [expr {$y1 + $last_extension}]
            } else {
                set low  [expr {$y1 - $last_extension}]
                set high [expr {$y0 + $first_extension}]
            }
            if {$high <= $low} { continue }
            set left  [expr {$x0 - $half}]
            set right [expr {$x0 + $half}]
            lappend polygons [list $left $low $right $low $right $high $left $high]
        }
    }
    return $polygons
}

# Transform {a b c d tx ty}: x' = a x + b y + tx, y' = c x + d y + ty.
# Reflection about x comes first, then magnification, rotation, offset.
proc gds::placements {element where} {
    lassign $element kind name reflect mag angle
    set quarter [expr {$angle / 90.0}]
    if {abs($quarter - round($quarter)) > 1e-9} {
        error "$where: rotation by $angle degrees is not Manhattan"
    }
    set turns [expr {round($quarter) % 4}]
    lassign [lindex {{1 0} {0 1} {-1 0} {0 -1}} $turns] cosine sine
    set flip [expr {$reflect ? -1 : 1}]
    if {$mag <= 0} { error "$where: magnification $mag" }
    if {$mag == 1} {
        set scale 1
    } elseif {$mag == round($mag)} {
        set scale [expr {round($mag)}]
    } else {
        set scale $mag
    }
    set a [expr {$scale * $cosine}]
    set b [expr {-$scale * $sine * $flip}]
    set c [expr {$scale * $sine}]
    set d [expr {$scale * $cosine * $flip}]

    if {$kind eq "sref"} {
        lassign [lindex $element 5] tx ty
        return [list [list $a $b $c $d $tx $ty]]
    }
    lassign [lrange $element 5 7] columns rows xy
    lassign $xy x0 y0 x1 y1 x2 y2
    foreach {value divisor} [list [expr {$x1 - $x0}] $columns [expr {$y1 - $y0}] $columns \
                                 [expr {$x2 - $x0}] $rows [expr {$y2 - $y0}] $rows] {
        if {$value % $divisor} { error "$where: array pitch is not a whole database unit" }
    }
    set column_x [expr {($x1 - $x0) / $columns}]
    set column_y [expr {($y1 - $y0) / $columns}]
    set row_x    [expr {($x2 - $x0) / $rows}]
    set row_y    [expr {($y2 - $y0) / $rows}]
    set transforms {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend transforms [list $a $b $c $d \
                [expr {$x0 + $column * $column_x + $row * $row_x}] \
                [expr {$y0 + $column * $column_y + $row * $row_y}]]
        }
    }
    return $transforms
}

# placed polygon, checked on the grid
proc gds::transform_polygon {transform polygon where} {
    lassign $transform a b c d tx ty
    set out {}
    if {[string is integer -strict $a] && [string is integer -strict $b]} {
        foreach {x y} $polygon {
            lappend out [expr {$a * $x + $b * $y + $tx}] [expr {$c * $x + $d * $y + $ty}]
        }
        return $out
    }
    foreach {x y} $polygon {
        foreach value [list [expr {$a * $x + $b * $y + $tx}] [expr {$c * $x + $d * $y + $ty}]] {
            set whole [expr {round($value)}]
            if {abs($value - $whole) > 1e-6} { error "$where: magnified shape off the database grid" }
            lappend out $whole
        }
    }
    return $out
}

# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------
# cells: list of {NAME ELEMENTS}, coordinates in database units, elements
#   rect     LAYER DATATYPE X0 Y0 X1 Y1
#   boundary LAYER DATATYPE {x y ...}                      (closed here)
#   path     LAYER DATATYPE WIDTH PATHTYPE {x y ...} ?BGNEXTN ENDEXTN?
#   sref     NAME X Y ?REFLECT ANGLE MAG?
#   aref     NAME COLUMNS ROWS {x0 y0 x1 y1 x2 y2} ?REFLECT ANGLE MAG?
#   text     LAYER TEXTTYPE X Y STRING
#   box      LAYER BOXTYPE X0 Y0 X1 Y1
proc gds::write {path cells {dbu_um 0.001}} {
    set stamp {2025 1 1 0 0 0 2025 1 1 0 0 0}
    set out [record HEADER S 600]
    append out [record BGNLIB S12 [list $stamp]]
    append out [record LIBNAME string amiph]
    append out [record UNITS reals [list $dbu_um [expr {$dbu_um * 1e-6}]]]
    foreach cell $cells {
        lassign $cell name elements
        append out [record BGNSTR S12 [list $stamp]]
        append out [record STRNAME string $name]
        foreach element $elements { append out [element_bytes $element] }
        append out [record ENDSTR]
    }
    append out [record ENDLIB]
    set channel [open $path wb]
    puts -nonewline $channel $out
    close $channel
}

# one record: length, type, data type, body
proc gds::record {name {format {}} {values {}}} {
    variable codes
    switch -- $format {
        ""      { set body "" }
        string  {
            set body $values
            if {[string length $body] % 2} { append body "\0" }
        }
        reals   {
            set body ""
            foreach value $values { append body [real_encode $value] }
        }
        default { set body [binary format $format {*}$values] }
    }
    set datatype [dict get {"" 0 string 6 reals 5 S 2 S12 2 S2 2 I 3 I* 3} $format]
    if {$name eq "STRANS"} { set datatype 1 }
    return [binary format Scc [expr {[string length $body] + 4}] $codes($name) $datatype]$body
}

# one element's records
proc gds::element_bytes {element} {
    set values [lassign $element kind]
    switch -- $kind {
        rect {
            lassign $values layer datatype x0 y0 x1 y1
            return [element_bytes [list boundary $layer $datatype [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1]]]
        }
        boundary {
            lassign $values layer datatype xy
            lappend xy {*}[lrange $xy 0 1]
            return "[record BOUNDARY][record LAYER S $layer][record DATATYPE S $datatype][record XY I* [list $xy]][record ENDEL]"
        }
        path {
            lassign $values layer datatype width pathtype xy begin end
            set out "[record PATH][record LAYER S $layer][record DATATYPE S $datatype]"
            append out [record PATHTYPE S $pathtype][record WIDTH I $width]
            if {$pathtype == 4} { append out [record BGNEXTN I $begin][record ENDEXTN I $end] }
            return "$out[record XY I* [list $xy]][record ENDEL]"
        }
        sref - aref {
            if {$kind eq "sref"} {
                lassign $values name x y reflect angle mag
                set out "[record SREF][record SNAME string $name]"
                set xy [list $x $y]
            } else {
                lassign $values name columns rows xy reflect angle mag
                set out "[record AREF][record SNAME string $name]"
            }
            if {$reflect ne "" && ($reflect || $angle != 0 || $mag != 1)} {
                append out [record STRANS S [expr {$reflect ? 0x8000 : 0}]]
                if {$mag != 1}   { append out [record MAG reals [list $mag]] }
                if {$angle != 0} { append out [record ANGLE reals [list $angle]] }
            }
            if {$kind eq "aref"} { append out [record COLROW S2 [list [list $columns $rows]]] }
            return "$out[record XY I* [list $xy]][record ENDEL]"
        }
        text {
            lassign $values layer texttype x y string
            return "[record TEXT][record LAYER S $layer][record TEXTTYPE S $texttype][record XY I* [list [list $x $y]]][record STRING string $string][record ENDEL]"
        }
        box {
            lassign $values layer boxtype x0 y0 x1 y1
            set xy [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]
            return "[record BOX][record LAYER S $layer][record BOXTYPE S $boxtype][record XY I* [list $xy]][record ENDEL]"
        }
    }
    error "gds::write: unknown element $kind"
}
