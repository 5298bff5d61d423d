# ==========================================================================
#  fet.tcl : multi-finger MOSFETs with contacted diffusion
# ==========================================================================

# Contact cuts along a span (internal units): returns {start length count}
proc selda::cut_row {low high cut space} {
    set count [expr {($high - $low + $space) / ($cut + $space)}]
    if {$count < 1} {
        return {}
    }
    set length [expr {$count * $cut + ($count - 1) * $space}]
    set start [expr {$low + ($high - $low - $length) / 2}]
    return [list $start $length $count]
}

# Model name that Magic extracts and the schematics use (R3)
proc selda::fet_model {type w sc} {
    if {$type eq "pfet_01v8_hvt"} {
        return sky130_fd_pr__pfet_01v8_hvt
    }
    if {$sc && $w < [rule nfet_min_w]} {
        return sky130_fd_pr__special_nfet_01v8
    }
    return sky130_fd_pr__nfet_01v8
}

proc selda::fet {name args} {
    set option [options fet {type "" w "" l 0.15 nf 1 shared drain at {0 0} sc auto gate top contacts "" extra ""} $args]
    dict with option {}

    # Arguments (nothing is painted until all are good)
    switch -- $type {
        nfet_01v8     { set polarity n }
        pfet_01v8_hvt { set polarity p }
        "" { error "selda::fet: -type is required (nfet_01v8 or pfet_01v8_hvt)" }
        default { error "selda::fet: -type '$type' is not nfet_01v8 or pfet_01v8_hvt" }
    }
    if {$w eq ""} {
        error "selda::fet: -w is required"
    }
    require_number fet -w $w
    require_number fet -l $l
    if {![string is integer -strict $nf] || $nf < 1 || $nf > 12} {
        error "selda::fet: -nf '$nf' is not a whole number from 1 to 12"
    }
    if {[i $l] != [i [rule poly_width]]} {
        error "selda::fet: -l $l is not 0.15 (the library draws L = 0.15 um only)"
    }
    if {[lsearch -exact {drain source none} $shared] < 0} {
        error "selda::fet: -shared '$shared' is not drain, source or none"
    }
    if {[lsearch -exact {top bottom none} $gate] < 0} {
        error "selda::fet: -gate '$gate' is not top, bottom or none"
    }
    require_point fet -at $at
    if {$sc eq "auto"} {
        set sc [expr {$polarity eq "n" && $w < [rule nfet_min_w]}]
    } elseif {$sc ni {0 1}} {
        error "selda::fet: -sc '$sc' is not 0, 1 or auto"
    }
    set minimum [expr {$polarity eq "p" ? [rule pfet_min_w] : ($sc ? [rule sc_min_w] : [rule nfet_min_w])}]
    if {[i $w] < [i $minimum]} {
        error "selda::fet: -w $w is under the $minimum um minimum of $type (difftap.2)"
    }
    set columns [expr {$shared eq "none" ? 2 * $nf : $nf + 1}]
    # Default: one contact column each, and two on an inner source column, which
    # carries two fingers' current (a drain keeps one: its contacts add capacitance)
    if {$contacts eq ""} {
        if {$shared eq "none"} {
            set contacts [lrepeat $columns 1]
        } else {
            set inner_source [expr {$shared eq "drain" ? 0 : 1}]
            for {set column 0} {$column <= $nf} {incr column} {
                lappend contacts [expr {$column > 0 && $column < $nf && $column % 2 == $inner_source ? 2 : 1}]
            }
        }
    }
    if {[llength $contacts] != $columns || [llength [lsearch -all -not -regexp $contacts {^[012]$}]]
            || ($shared eq "none" && "0" in $contacts)} {
        error "selda::fet: -contacts '$contacts' must give 0, 1 or 2 contact columns for each of the $columns diffusion columns"
    }

    # Extra length of each column of a shared stack, to let two neighbouring
    # gates both carry a contact, or to line a stack up with the other row
    if {$extra eq ""} {
        set extra [lrepeat $columns 0]
    } elseif {[llength $extra] != $columns || $shared eq "none"} {
        error "selda::fet: -extra '$extra' must give one length for each of the $columns columns of a shared stack"
    }
    foreach length $extra {
        require_number fet -extra $length 0
    }

    # Dimensions (internal units)
    lassign [lmap value $at {i $value}] x0 y0
    set W [i $w]
    set L [i $l]
    set cut [i [rule licon]]
    set space [i [rule licon_space]]
    set gap [i [rule [expr {$sc ? "licon_scgate_space" : "licon_gate_space"}]]]
    set enclosure [i [rule licon_diff_enc]]
    set past [i [rule diff_past_gate]]
    set endcap [i [rule poly_endcap]]
    set edge [i [rule licon_diff_enc_dir]]
    set li_over [i [rule li_licon_enc_dir]]
    set diffusion [expr {$polarity eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$polarity eq "n" ? "ndiffc" : "pdiffc"}]
    set device [expr {$polarity eq "n" ? ($sc ? "scnfet" : "nfet") : ($sc ? "scpfethvt" : "pfethvt")}]
    set rows [cut_row [expr {$y0 + $edge}] [expr {$y0 + $W - $edge}] $cut $space]
    if {$rows eq ""} {
        error "selda::fet: -w $w leaves no room for a contact"
    }
    lassign $rows cy ch

    # Columns and gates, left to right; a column of m contact columns is m cuts wide
    set x $x0
    set islands {}
    set gates {}
    set column_x {}
    set column_w {}
    set names {}
    if {$shared eq "none"} {
        for {set finger 0} {$finger < $nf} {incr finger} {
            set region [expr {[lindex $contacts [expr {2 * $finger}]] * ($cut + $space) - $space}]
            set region2 [expr {[lindex $contacts [expr {2 * $finger + 1}]] * ($cut + $space) - $space}]
            set gx [expr {$x + $enclosure + $region + $gap}]
            set right [expr {$gx + $L + $gap + $region2 + $enclosure}]
            lappend islands [list $x $y0 $right [expr {$y0 + $W}]]
            lappend column_x [expr {$x + $enclosure}] [expr {$gx + $L + $gap}]
            lappend column_w $region $region2
            lappend gates $gx
            lappend names S D
            set x [expr {$right + [i [rule diff_space]]}]
        }
    } else {
        set first [expr {$shared eq "drain" ? "S" : "D"}]
        set other [expr {$shared eq "drain" ? "D" : "S"}]
        for {set column 0} {$column <= $nf} {incr column} {
            set count [lindex $contacts $column]
            set region [expr {$count * ($cut + $space) - $space}]
            set more [i [lindex $extra $column]]
            # An uncontacted end stops poly.7 past the gate, for a neighbour that brings the contact;
            # an uncontacted inner column keeps the contacted pitch, to line up with the other row
            if {$count == 0} {
                lappend column_x ""
                set x [expr {$x + $more + (($column == 0 || $column == $nf) ? $past : 2 * $gap + $cut)}]
            } elseif {$column == 0} {
                lappend column_x [expr {$x + $enclosure + $more}]
                set x [expr {$x + $enclosure + $more + $region + $gap}]
            } elseif {$column == $nf} {
                lappend column_x [expr {$x + $gap}]
                set x [expr {$x + $gap + $region + $enclosure + $more}]
            } else {
                lappend column_x [expr {$x + $gap + $more / 2}]
                set x [expr {$x + $gap + $more + $region + $gap}]
            }
            lappend column_w $region
            if {$column < $nf} {
                lappend gates $x
                set x [expr {$x + $L}]
            }
            lappend names [expr {$column % 2 ? $other : $first}]
        }
        lappend islands [list $x0 $y0 $x [expr {$y0 + $W}]]
    }

    # Gate contact position
    set top [expr {$y0 + $W}]
    set pc_space [i [rule [expr {$polarity eq "p" ? "licon_pdiff_space" : "pc_diff_space"}]]]
    set poly_y1 [expr {$y0 - $endcap}]
    set poly_y2 [expr {$top + $endcap}]
    set pc ""
    if {$gate ne "none"} {
        set middle [expr {([lindex $gates 0] + [lindex $gates end] + $L) / 2}]
        set pc_x1 [expr {$middle - $cut / 2}]
        if {$gate eq "top"} {
            set pc_y1 [expr {$top + $pc_space}]
        } else {
            set pc_y1 [expr {$y0 - $pc_space - $cut}]
        }
        set pc [list $pc_x1 $pc_y1 [expr {$pc_x1 + $cut}] [expr {$pc_y1 + $cut}]]
        set enc [i [rule licon_poly_enc]]
        set enc_dir [i [rule licon_poly_enc_dir]]
        set bar [list [expr {min([lindex $gates 0], $pc_x1 - $enc_dir)}] [expr {$pc_y1 - $enc}] \
                      [expr {max([lindex $gates end] + $L, $pc_x1 + $cut + $enc_dir)}] [expr {$pc_y1 + $cut + $enc}]]
        if {$gate eq "top"} {
            set poly_y2 [lindex $bar 1]
        } else {
            set poly_y1 [lindex $bar 3]
        }
    }

    # Paint: diffusion, wells, poly, devices, contacts
    foreach island $islands {
        paint_i $diffusion $island
    }
    set bbox [union $islands]
    # A row cell's template carries the well
    if {$polarity eq "p" && !$sc} {
        set well [at_least [grow $bbox [i [rule nwell_pdiff_enc]]] [i [rule nwell_width]] [i [rule nwell_width]]]
        paint_i nwell $well
    }
    set fingers {}
    foreach gx $gates {
        set strip [list $gx $poly_y1 [expr {$gx + $L}] $poly_y2]
        paint_i poly $strip
        paint_i $device [list $gx $y0 [expr {$gx + $L}] $top]
        lappend fingers [dict create layer poly rect [rect_um $strip]]
    }
    set terminals [dict create S {} D {} G {}]
    set column_list {}
    foreach cx $column_x width $column_w net $names {
        if {$cx eq ""} {
            lappend column_list [dict create net "" li {}]
            continue
        }
        set li [list $cx [expr {$cy - $li_over}] [expr {$cx + $width}] [expr {$cy + $ch + $li_over}]]
        while {([lindex $li 3] - [lindex $li 1]) * $width <= [rule li_min_area] / 0.000025} {
            lset li 1 [expr {[lindex $li 1] - 1}]
            lset li 3 [expr {[lindex $li 3] + 1}]
        }
        paint_i li1 $li
        paint_i $contact [list $cx $cy [expr {$cx + $width}] [expr {$cy + $ch}]]
        dict lappend terminals $net [dict create layer li1 rect [rect_um $li]]
        lappend column_list [dict create net $net li [rect_um $li]]
    }
    if {$pc ne ""} {
        paint_i poly $bar
        set pad [list [expr {[lindex $pc 0] - $enc_dir - 1}] [lindex $pc 1] [expr {[lindex $pc 2] + $enc_dir + 1}] [lindex $pc 3]]
        paint_i li1 $pad
        paint_i polyc $pc
        dict set terminals G [list [dict create layer li1 rect [rect_um $pad]]]
        set bbox [union [list $bbox $bar]]
    } else {
        dict set terminals G $fingers
    }

    return [dict create name $name type $type model [fet_model $type $w $sc] \
        w $w l $l nf $nf shared $shared sc $sc gate $gate contacts $contacts extra $extra \
        terminals $terminals columns $column_list fingers $fingers \
        diffusion [lmap island $islands {rect_um $island}] bbox [rect_um $bbox]]
}
