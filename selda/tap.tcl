# ==========================================================================
#  tap.tcl : substrate and well taps, strips and rings
# ==========================================================================

proc selda::tap_kind {command kind} {
    switch -- $kind {
        ntap { return [list ntap ntapc 1] }
        ptap { return [list ptap ptapc 0] }
        default { error "selda::$command: tap kind '$kind' is not ntap or ptap" }
    }
}

# Height of a tap strip: one contact with licon.5c margins
proc selda::tap_height {} {
    return [expr {[i [rule licon]] + 2 * [i [rule licon_diff_enc_dir]]}]
}

proc selda::tap {kind args} {
    lassign [tap_kind tap $kind] diffusion contact well
    set option [options tap {width "" at {0 0}} $args]
    set width [dict get $option width]
    if {$width eq ""} {
        error "selda::tap: -width is required"
    }
    require_number tap -width $width
    require_point tap -at [dict get $option at]
    set cut [i [rule licon]]
    set end [i [rule licon_tap_enc_dir]]
    set W [i $width]
    if {$W < $cut + 2 * $end} {
        error "selda::tap: -width $width is under [um [expr {$cut + 2 * $end}]] um, one contact with licon.7 ends"
    }

    lassign [lmap value [dict get $option at] {i $value}] x0 y0
    set H [tap_height]
    set strip [list $x0 $y0 [expr {$x0 + $W}] [expr {$y0 + $H}]]
    lassign [cut_row [expr {$x0 + $end}] [expr {$x0 + $W - $end}] $cut [i [rule licon_space]]] cx length count
    set cy [expr {$y0 + [i [rule licon_diff_enc_dir]]}]

    paint_i $diffusion $strip
    set result [dict create kind $kind width $width contacts $count]
    if {$well} {
        set nwell [at_least [grow $strip [i [rule nwell_ntap_enc]]] [i [rule nwell_width]] [i [rule nwell_width]]]
        paint_i nwell $nwell
        dict set result nwell [rect_um $nwell]
    }
    set li [list $x0 $cy [expr {$x0 + $W}] [expr {$cy + $cut}]]
    paint_i li1 $li
    paint_i $contact [list $cx $cy [expr {$cx + $length}] [expr {$cy + $cut}]]
    dict set result terminals [dict create tap [list [dict create layer li1 rect [rect_um $li]]]]
    dict set result bbox [rect_um $strip]
    return $result
}

# Bounding box of the edit cell's paint, in internal units; Magic gives an empty cell a 1x1 box,
# so emptiness is asked of the paint itself
proc selda::cell_box {} {
    box values -1000000 -1000000 1000000 1000000
    select area
    set found [join [what -list] ""]
    select clear
    if {$found eq ""} {
        error "selda::ring: -around cellbox, but the edit cell is empty"
    }
    select top cell
    set box [box values]
    select clear
    return $box
}

proc selda::ring {kind args} {
    lassign [tap_kind ring $kind] diffusion contact well
    set option [options ring {around "" gap 0.27} $args]
    set around [dict get $option around]
    require_number ring -gap [dict get $option gap] [rule diff_space]
    if {$around eq "cellbox"} {
        set inner [cell_box]
    } elseif {[string is list $around] && [llength $around] == 4
            && [llength [lmap value $around {expr {[string is double -strict $value] ? $value : [continue]}}]] == 4
            && [lindex $around 2] > [lindex $around 0] && [lindex $around 3] > [lindex $around 1]} {
        set inner [rect_i $around]
    } else {
        error "selda::ring: -around '$around' is not cellbox or a box {x1 y1 x2 y2} with x2 > x1 and y2 > y1"
    }

    set gap [i [dict get $option gap]]
    set H [tap_height]
    set cut [i [rule licon]]
    set space [i [rule licon_space]]
    set end [i [rule licon_tap_enc_dir]]
    set margin [i [rule licon_diff_enc_dir]]
    lassign [grow $inner $gap] ix1 iy1 ix2 iy2
    lassign [grow [list $ix1 $iy1 $ix2 $iy2] $H] ox1 oy1 ox2 oy2
    set sides [list \
        [list $ox1 $oy1 $ox2 $iy1] [list $ox1 $iy2 $ox2 $oy2] \
        [list $ox1 $iy1 $ix1 $iy2] [list $ix2 $iy1 $ox2 $iy2]]

    # Contacts: along the bottom and top strips past licon.7 ends, then the sides clear of them
    set cuts {}
    foreach y [list [expr {$oy1 + $margin}] [expr {$iy2 + $margin}]] {
        lassign [cut_row [expr {$ox1 + $end}] [expr {$ox2 - $end}] $cut $space] start length
        lappend cuts [list $start $y [expr {$start + $length}] [expr {$y + $cut}]]
    }
    set low [expr {$oy1 + $margin + $cut + $space}]
    set high [expr {$oy2 - $margin - $cut - $space}]
    set row [cut_row $low $high $cut $space]
    if {$row ne ""} {
        lassign $row start length
        foreach x [list [expr {$ox1 + $margin}] [expr {$ix2 + $margin}]] {
            lappend cuts [list $x $start [expr {$x + $cut}] [expr {$start + $length}]]
        }
    }

    foreach side $sides {
        paint_i $diffusion $side
    }
    set result [dict create kind $kind]
    if {$well} {
        set nwell [grow [list $ox1 $oy1 $ox2 $oy2] [i [rule nwell_ntap_enc]]]
        paint_i nwell $nwell
        dict set result nwell [rect_um $nwell]
    }
    set strips {}
    foreach side $sides {
        paint_i li1 $side
        lappend strips [dict create layer li1 rect [rect_um $side]]
    }
    foreach rect $cuts {
        paint_i $contact $rect
    }
    dict set result terminals [dict create tap $strips]
    dict set result inner [rect_um [list $ix1 $iy1 $ix2 $iy2]]
    dict set result bbox [rect_um [list $ox1 $oy1 $ox2 $oy2]]
    return $result
}
