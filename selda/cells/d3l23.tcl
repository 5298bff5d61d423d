# ==========================================================================
#  d3l23.tcl : d3l23, Y = AB + AC + BC, with an output inverter
# ==========================================================================

dict set drives d3l23 {1}

# Columns, left to right (gates 0.47 0.97 1.39 1.75 2.17 2.67 | 3.15):
#   ndiff  [yb] C [x2] B [VGND] C [x3] A [yb] B [x1] A [VGND] I [Y]
#   pdiff  [yb] C [u2] B [VPWR] C [u3] A [yb] B [u1] A [VPWR] I [Y]
# The pull-down is VGND-A-B-yb, VGND-B-C-yb and VGND-C-A-yb, each input
# once next to the rail and once next to yb, and the pull-up is the same in
# pfets; the strips are those of the cyclic schematic drawn right to left,
# so that the inverter shares the rail column at the right.
#   C: gates 0 and 2 bridged over the pull-up, contact on gate 0
#   A: gates 3 and 5 bridged over the pull-up, contact on gate 5
#   B: gates 1 and 4, joined by li1 along the contact row over gates 2 and 3
#   yb: a li1 run under the contact row joins the n columns and one over it
#   the p columns; both end on a riser that holds the inverter's gate contact
# Nothing inside the cell is on met1. The rail contacts are drawn here, with
# li1 enclosing them along x, so that yb's runs pass 0.17 from them. Gate
# pitches are 0.36 over an uncontacted node, 0.42 over a contact, and 0.50
# (0.48 beside the inverter) between two gate contacts.
proc d3l23 {args} {
    set option [selda::options d3l23 {drive 1} $args]
    set frame [selda::template::row -sites 8]
    selda::rules::locals
    set width [dict get $frame width]
    set n_y 0.275
    set n_w 0.36
    set p_y 1.565
    set p_w 0.42
    set wide [expr {0.50 - 0.42}]
    set past [selda::rule diff_past_gate]
    set half [expr {[selda::rule poly_width] / 2}]
    set endcap [selda::rule poly_endcap]

    # --------------------------------------------------------------------
    #  Devices
    # --------------------------------------------------------------------
    # Each row is two stacks that overlap on x3 (u3), so that gates 2 and 3
    # sit at the uncontacted pitch; the rail columns' contacts are drawn below.
    set stacks {}
    foreach {row type y w} [list N nfet_01v8 $n_y $n_w P pfet_01v8_hvt $p_y $p_w] {
        set left [selda::fet M${row}L -type $type -w $w -nf 3 -shared source -sc 1 -gate none \
            -at [list 0.135 $y] -contacts {1 0 0 0} -extra [list 0 $wide 0 0]]
        set g2 [dict get [lindex [dict get $left fingers] end] rect]
        set right_x [expr {[lindex $g2 2] + [selda::rule poly_space] - $past}]
        set right [selda::fet M${row}R -type $type -w $w -nf 3 -shared source -sc 1 -gate none \
            -at [list $right_x $y] -contacts {0 1 0 0} -extra [list 0 0 $wide 0]]
        lappend stacks $left $right
    }
    lassign $stacks n_left n_right p_left p_right
    set gates [lmap finger [concat [dict get $n_left fingers] [dict get $n_right fingers]] {dict get $finger rect}]
    set gx [lmap gate $gates {expr {([lindex $gate 0] + [lindex $gate 2]) / 2}}]

    # The inverter's gate is 0.48 from gate 5, for its contact beside A's
    set inv_gx [expr {[lindex $gx 5] + 0.48}]
    set inv_x [expr {$inv_gx - $half - $past}]
    set inv_n [selda::fet MNI -type nfet_01v8 -w 0.60 -nf 1 -shared source -sc 1 -gate none \
        -at [list $inv_x $n_y] -contacts {0 0} -extra {0 0.06}]
    set inv_p [selda::fet MPI -type pfet_01v8_hvt -w 0.96 -nf 1 -shared source -sc 1 -gate none \
        -at [list $inv_x 1.525] -contacts {0 0} -extra {0 0.06}]
    lappend gx $inv_gx

    set p_top [expr {$p_y + $p_w}]
    set n_bottom [expr {$n_y - $endcap}]
    set inv_top [expr {1.525 + 0.96 + $endcap}]

    # --------------------------------------------------------------------
    #  Poly: C (0 2) and A (3 5) bridged over the pull-up
    # --------------------------------------------------------------------
    # The bridges are 0.29 (C) and 0.19 um tall, not 0.15, so that A's and C's
    # pins carry as much as B's, whose strap couples into yb's runs.
    set bridge_y1 [expr {$p_top + $endcap + [selda::rule poly_space]}]
    set c_top $inv_top
    set a_top [expr {$bridge_y1 + 0.19}]
    foreach index {0 1 2 3 4 5 6} top [list $c_top [expr {$p_top + $endcap}] $c_top $a_top \
            [expr {$p_top + $endcap}] $a_top $inv_top] {
        set x [lindex $gx $index]
        selda::rect poly [expr {$x - $half}] $n_bottom [expr {$x + $half}] $top
    }
    selda::rect poly [expr {[lindex $gx 0] - $half}] $bridge_y1 [expr {[lindex $gx 2] + $half}] $c_top
    selda::rect poly [expr {[lindex $gx 3] - $half}] $bridge_y1 [expr {[lindex $gx 5] + $half}] $a_top

    # --------------------------------------------------------------------
    #  Gate contacts: C0 B1 B4 A5 along x, I inside yb's riser
    # --------------------------------------------------------------------
    set pad_y1 [expr {$pc_y1 - $enc_dir}]
    set pad_y2 [expr {$pc_y2 + $enc_dir}]
    set pads [dict create]
    foreach {name index} {C 0 B1 1 B4 4 A 5 I 6} {
        set x [expr {[lindex $gx $index] - $licon / 2}]
        selda::rect polyc $x $pc_y1 [expr {$x + $licon}] $pc_y2
        selda::rect poly [expr {$x - $enc}] $pad_y1 [expr {$x + $licon + $enc}] $pad_y2
        dict set pads $name [list [expr {$x - $li_over}] $pc_y1 [expr {$x + $licon + $li_over}] $pc_y2]
    }
    # C's pad reaches the track at x = 0.23
    lassign [dict get $pads C] x1 y1 x2 y2
    dict set pads C [list [expr {min($x1, [selda::rule track_x0] - $licon / 2)}] $y1 $x2 $y2]
    foreach name {C A} {
        selda::rect li1 {*}[dict get $pads $name]
    }
    set strap [list [lindex [dict get $pads B1] 0] $pc_y1 [lindex [dict get $pads B4] 2] $pc_y2]
    selda::rect li1 {*}$strap

    # --------------------------------------------------------------------
    #  Rail columns: contacts between gates 1|2 and 5|I, li1 to the rails
    # --------------------------------------------------------------------
    set rail_x [list [expr {([lindex $gx 1] + [lindex $gx 2] - $licon) / 2}] \
                     [expr {([lindex $gx 5] + [lindex $gx 6] - $licon) / 2}]]
    set n_cut_y1 [expr {$n_y + ($n_w - $licon) / 2}]
    set p_cut_y1 [expr {$p_top - [selda::rule licon_diff_enc_dir] - $licon}]
    foreach x $rail_x {
        selda::rect ndiffc $x $n_cut_y1 [expr {$x + $licon}] [expr {$n_cut_y1 + $licon}]
        selda::rect li1 [expr {$x - $li_over}] $n_cut_y1 [expr {$x + $licon + $li_over}] [expr {$n_cut_y1 + $licon}]
        selda::rect li1 $x 0 [expr {$x + $licon}] [expr {$n_cut_y1 + $licon}]
        selda::rect pdiffc $x $p_cut_y1 [expr {$x + $licon}] [expr {$p_cut_y1 + $licon}]
        selda::rect li1 [expr {$x - $li_over}] $p_cut_y1 [expr {$x + $licon + $li_over}] [expr {$p_cut_y1 + $licon}]
        selda::rect li1 $x $p_cut_y1 [expr {$x + $licon}] $height
    }

    # --------------------------------------------------------------------
    #  yb: runs under and over the contact row, riser at the inverter's gate
    # --------------------------------------------------------------------
    # Between the rail pads each run steps onto its row's yb contacts, away
    # from B's strap: at 0.17 from the strap all along, B's pin carried 0.13
    # to 0.18 fF more than A's and C's.
    set low_y1 [expr {$n_cut_y1 + $licon + $li_space}]
    set low_y2 [expr {$low_y1 + $li_width}]
    set high_y2 [expr {$p_cut_y1 - $li_space}]
    set high_y1 [expr {$high_y2 - $li_width}]
    lassign [dict get $pads I] ix1 iy1 ix2 iy2
    set riser [list [expr {$ix1 + $li_over}] $low_y1 [expr {$ix2 - $li_over}] $high_y2]
    selda::rect li1 {*}$riser
    set n_pad [dict get [lindex [dict get $n_left columns] 0] li]
    set p_pad [dict get [lindex [dict get $p_left columns] 0] li]
    set first_x [lindex $n_pad 0]
    set n_pad_y2 [lindex $n_pad 3]
    set p_pad_y1 [lindex $p_pad 1]
    set k2 [expr {[lindex $rail_x 0] + $licon + $li_over + $li_space}]
    set k3 [expr {[lindex $rail_x 1] - $li_over - $li_space}]
    set last_x [lindex $riser 2]
    foreach {near_y1 near_y2 away_y1 away_y2} [list $low_y1 $low_y2 [expr {$n_pad_y2 - $li_width}] $n_pad_y2 \
            $high_y1 $high_y2 $p_pad_y1 [expr {$p_pad_y1 + $li_width}]] {
        set y1 [expr {min($near_y1, $away_y1)}]
        set y2 [expr {max($near_y2, $away_y2)}]
        selda::rect li1 $first_x $near_y1 [expr {$k2 + $li_width}] $near_y2
        selda::rect li1 $k2 $away_y1 $k3 $away_y2
        selda::rect li1 [expr {$k3 - $li_width}] $near_y1 $last_x $near_y2
        foreach x [list $first_x $k2 [expr {$k3 - $li_width}]] {
            selda::rect li1 $x $y1 [expr {$x + $li_width}] $y2
        }
    }

    # --------------------------------------------------------------------
    #  Y: inverter contacts 0.17 clear of the rail pads, strip at the right
    # --------------------------------------------------------------------
    set y_x [expr {$inv_gx + $half + 0.10}]
    set y_cuts [list $n_cut_y1 $p_cut_y1 [expr {$p_cut_y1 + 2 * $licon}]]
    foreach y $y_cuts type {ndiffc pdiffc pdiffc} {
        selda::rect $type $y_x $y [expr {$y_x + $licon}] [expr {$y + $licon}]
    }
    set edge [expr {$width - $rail_li}]
    selda::rect li1 [expr {$y_x - $li_over}] $n_cut_y1 $edge [expr {$n_cut_y1 + $licon}]
    selda::rect li1 [expr {$y_x - $li_over}] $p_cut_y1 $edge [expr {[lindex $y_cuts 2] + $licon}]
    set output [list [expr {$edge - $li_width}] $n_cut_y1 $edge [expr {[lindex $y_cuts 2] + $licon}]]
    selda::rect li1 {*}$output

    # --------------------------------------------------------------------
    #  Pins on hd track crossings
    # --------------------------------------------------------------------
    set pins {}
    lappend pins [selda::template::pin A [dict get $pads A]]
    lappend pins [selda::template::pin B $strap]
    lappend pins [selda::template::pin C [dict get $pads C]]
    lappend pins [selda::template::pin Y $output -class output]
    return [dict create sites 8 width $width pins $pins \
        devices [list $n_left $n_right $p_left $p_right $inv_n $inv_p]]
}
