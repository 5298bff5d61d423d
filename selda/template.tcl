# ==========================================================================
#  template.tcl : the hd row cell (rails, wells, implants, boundary)
# ==========================================================================

namespace eval selda::template {}

# Paint the row frame of a cell N sites wide into the edit cell
proc selda::template::row {args} {
    set option [selda::options template {sites ""} $args]
    set sites [dict get $option sites]
    if {![string is integer -strict $sites] || $sites < 1} {
        error "selda::template: -sites '$sites' is not a whole number of sites"
    }
    set W [expr {$sites * [selda::i [selda::rule site_width]]}]
    set H [selda::i [selda::rule row_height]]
    set rail [expr {[selda::i [selda::rule rail_width]] / 2}]
    set li_half [selda::i [selda::rule rail_li_half]]
    set cut [selda::i [selda::rule mcon]]

    # Rails: met1 0.48 um on li1, mcon at every site as in hd
    foreach {name y use} [list VGND 0 ground VPWR $H power] {
        selda::paint_i met1 [list 0 [expr {$y - $rail}] $W [expr {$y + $rail}]]
        selda::paint_i li1 [list 0 [expr {$y - $li_half}] $W [expr {$y + $li_half}]]
        for {set site 0} {$site < $sites} {incr site} {
            set x [expr {[selda::i [selda::rule track_x0]] + $site * [selda::i [selda::rule site_width]] - $cut / 2}]
            selda::paint_i mcon [list $x [expr {$y - $cut / 2}] [expr {$x + $cut}] [expr {$y + $cut / 2}]]
        }
    }

    # Wells: nwell at hd's extent, pwell only under the VNB label
    set side [selda::i [selda::rule nwell_side]]
    selda::paint_i nwell [list -$side [selda::i [selda::rule nwell_y1]] [expr {$W + $side}] [selda::i [selda::rule nwell_y2]]]
    set label_x [expr {[selda::i [selda::rule track_x0]] - $cut / 2}]
    selda::paint_i pwell [list $label_x -$li_half [expr {$label_x + $cut}] $li_half]

    # Ports: rails, then the wells' labels
    set index 1
    set ports {}
    foreach {name y use} [list VGND 0 ground VPWR $H power] {
        lappend ports [selda::label_port $name met1 [selda::rect_um [list 0 [expr {$y - $rail}] $W [expr {$y + $rail}]]] \
            -index [incr index] -class bidirectional -use $use -shape abutment]
    }
    lappend ports [selda::label_port VNB pwell [selda::rect_um [list $label_x -$li_half [expr {$label_x + $cut}] $li_half]] \
        -index [incr index] -class bidirectional -use ground]
    lappend ports [selda::label_port VPB nwell [selda::rect_um [list $label_x [expr {$H - $li_half}] [expr {$label_x + $cut}] [expr {$H + $li_half}]]] \
        -index [incr index] -class bidirectional -use power]

    # Boundary, implants and the poly contact band (R1, R4): internal units, hd's full-width extents
    set previous [snap]
    snap internal
    property FIXED_BBOX [list 0 0 $W $H]
    foreach {layer y1 y2} {NSDM nsdm_y1 nsdm_y2 PSDM psdm_y1 psdm_y2 HVTP hvtp_y1 hvtp_y2 NPC npc_y1 npc_y2} {
        property MASKHINTS_$layer [list 0 [selda::i [selda::rule $y1]] $W [selda::i [selda::rule $y2]]]
    }
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"
    snap $previous
    return [dict create sites $sites width [selda::um $W] height [selda::um $H] ports $ports]
}

# Nearest hd track crossing inside a rectangle, or an error
proc selda::template::track_in {name rect} {
    lassign $rect x1 y1 x2 y2
    set x0 [selda::rule track_x0]
    set y0 [selda::rule track_y0]
    set dx [selda::rule track_x_pitch]
    set dy [selda::rule track_y_pitch]
    set column [expr {int(ceil(($x1 - $x0) / $dx - 1e-6))}]
    set row [expr {int(ceil(($y1 - $y0) / $dy - 1e-6))}]
    set x [expr {$x0 + $column * $dx}]
    set y [expr {$y0 + $row * $dy}]
    if {$x > $x2 + 1e-6 || $y > $y2 + 1e-6} {
        error "selda: pin $name at {$rect} covers no crossing of the hd li1 tracks"
    }
    return [list $x $y]
}

# A signal pin on li1 that covers at least one hd track crossing
proc selda::template::pin {name rect args} {
    set option [selda::options pin {index "" class input} $args]
    track_in $name $rect
    return [selda::label_port $name li1 $rect -index [dict get $option index] -class [dict get $option class] -use signal]
}

# Y: the output inverter's two drain columns joined by a li1 strip at one
# side of the cell; returns the strip, the cell's output pin
proc selda::template::output_strip {args} {
    set option [selda::options output_strip {n "" p "" column 1 side right width ""} $args]
    dict with option {}
    if {$side ni {left right}} {
        error "selda::output_strip: -side '$side' is not left or right"
    }
    lassign [dict get [lindex [dict get $n columns] $column] li] nx1 ny1 nx2 ny2
    lassign [dict get [lindex [dict get $p columns] $column] li] px1 py1 px2 py2
    set rail_li [selda::rule rail_li_half]
    set li_width [selda::rule li_width]
    if {$side eq "right"} {
        set edge [expr {$width - $rail_li}]
        set strip [list [expr {$edge - $li_width}] $ny1 $edge $py2]
        selda::rect li1 $nx1 $ny1 $edge $ny2
        selda::rect li1 $px1 $py1 $edge $py2
    } else {
        set strip [list $rail_li $ny1 [expr {$rail_li + $li_width}] $py2]
        selda::rect li1 $rail_li $ny1 $nx2 $ny2
        selda::rect li1 $rail_li $py1 $px2 $py2
    }
    selda::rect li1 {*}$strip
    return $strip
}
