# ==========================================================================
#  d3l34.tcl : d3l34, Y = ABC + ABD + ACD + BCD, with an output inverter
# ==========================================================================

dict set drives d3l34 {1}

# Columns, left to right (gates 0.435 | 0.92 1.34 1.76 2.18 | 3.12 3.54 3.96 4.38):
#   ndiff  [Y] I [VGND] A [x3] B [VGND] B [x2] A [x1]  [x3] C [x4] D [yb] D [x1] C [yb]
#   pdiff  [Y] I [VPWR] A [p2] B [m] B [yb] A [m]      [m] C [VPWR] D [m] D [p1] C [yb]
# The pull-down is yb-(C|D)-x1-A-x2-B-VGND beside yb-D-x4-C-x3-(A|B)-VGND,
# and the pull-up is VPWR-(C | D | A-B)-m-(A | B | D-C)-yb.
# No diffusion path through the whole pull-down can end on VGND, so both
# rows are split into two islands, and the inverter shares the left island's
# rail column. A and C are bridged over the pull-up. The two gates of B,
# and of D, are side by side and joined by a poly bar across the contact
# row, with the contact between them.
# x1 is joined in li1 under the right island, and x3 and yb cross it on
# met1. m is on met1 at the p contacts, with yb's met1 above it.
proc d3l34 {args} {
    set option [selda::options d3l34 {drive 1} $args]
    set frame [selda::template::row -sites 11]
    selda::rules::locals
    set width [dict get $frame width]
    # An n width of 0.36 (the special nfet) keeps ndiff inside nsdm above the x1 strap
    set n_y 0.50
    set n_w 0.36
    set p_y 1.485
    set p_w 0.60

    # --------------------------------------------------------------------
    #  Devices
    # --------------------------------------------------------------------
    set inv_n [selda::fet MNI -type nfet_01v8 -w 0.60 -nf 1 -sc 1 -gate none -at {0.175 0.275}]
    set inv_p [selda::fet MPI -type pfet_01v8_hvt -w 0.96 -nf 1 -sc 1 -gate none -at {0.175 1.485}]
    # The first stack gate keeps poly.4 from the inverter's wider diffusion
    set inv_x2 [lindex [lindex [dict get $inv_n diffusion] 0] 2]
    set first [expr {$inv_x2 + [selda::rule poly_diff_space]}]
    set left_x [expr {$first - [selda::rule diff_past_gate]}]
    set left_n [selda::fet MNL -type nfet_01v8 -w $n_w -nf 4 -shared source -sc 1 -gate none \
        -at [list $left_x $n_y] -contacts {0 1 1 0 1}]
    set left_p [selda::fet MPL -type pfet_01v8_hvt -w $p_w -nf 4 -shared source -sc 1 -gate none \
        -at [list $left_x $p_y] -contacts {0 0 1 1 1}]
    set right_x [expr {[lindex [lindex [dict get $left_n diffusion] 0] 2] + [selda::rule diff_space]}]
    set right_gate [expr {$right_x + [selda::rule licon_diff_enc] + $licon + $gap}]
    set right_n [selda::fet MNR -type nfet_01v8 -w $n_w -nf 4 -shared source -sc 1 -gate none \
        -at [list [expr {$right_gate - [selda::rule diff_past_gate]}] $n_y] -contacts {0 0 0 1 1}]
    set right_p [selda::fet MPR -type pfet_01v8_hvt -w $p_w -nf 4 -shared source -sc 1 -gate none \
        -at [list $right_x $p_y] -contacts {1 1 1 0 1}]

    set finger {fet {lmap item [dict get $fet fingers] {dict get $item rect}}}
    lassign [apply $finger $inv_n] gi
    lassign [concat [apply $finger $left_n] [apply $finger $right_n]] g0 g1 g2 g3 g4 g5 g6 g7
    set inv_top [lindex [apply $finger $inv_p] 0 3]
    set p_top [lindex [apply $finger $left_p] 0 3]
    set n_cols [concat [dict get $left_n columns] [dict get $right_n columns]]
    set p_cols [concat [dict get $left_p columns] [dict get $right_p columns]]
    set column {{cols index} {dict get [lindex $cols $index] li}}
    set middle {rect {expr {([lindex $rect 0] + [lindex $rect 2]) / 2}}}

    # --------------------------------------------------------------------
    #  Poly: gates through both rows, A and C bridged over the pull-up
    # --------------------------------------------------------------------
    set bridge_y1 [expr {$p_top + [selda::rule poly_space]}]
    set bridge_y2 [expr {$bridge_y1 + [selda::rule poly_width]}]
    lassign $gi x1 y1 x2
    selda::rect poly $x1 $y1 $x2 $inv_top
    foreach gate [list $g1 $g2 $g5 $g6] {
        lassign $gate x1 y1 x2
        selda::rect poly $x1 $y1 $x2 $p_top
    }
    foreach gate [list $g0 $g3 $g4 $g7] {
        lassign $gate x1 y1 x2
        selda::rect poly $x1 $y1 $x2 $bridge_y2
    }
    selda::rect poly [lindex $g0 0] $bridge_y1 [lindex $g3 2] $bridge_y2
    selda::rect poly [lindex $g4 0] $bridge_y1 [lindex $g7 2] $bridge_y2

    # Gate contacts, on the bars for B and D
    foreach {left right} [list $g1 $g2 $g5 $g6] {
        selda::rect poly [lindex $left 0] [expr {$pc_y1 - $enc_dir}] [lindex $right 2] [expr {$pc_y2 + $enc_dir}]
    }
    set centre {rect {expr {([lindex $rect 0] + [lindex $rect 2] - [selda::rule licon]) / 2}}}
    set contacts [dict create yb [apply $centre $gi] A [apply $centre $g3] C [apply $centre $g4] \
        B [expr {([lindex $g1 0] + [lindex $g2 2] - $licon) / 2}] \
        D [expr {([lindex $g5 0] + [lindex $g6 2] - $licon) / 2}]]
    set pads [dict create]
    dict for {name x} $contacts {
        selda::rect polyc $x $pc_y1 [expr {$x + $licon}] $pc_y2
        selda::rect poly [expr {$x - $enc}] [expr {$pc_y1 - $enc_dir}] [expr {$x + $licon + $enc}] [expr {$pc_y2 + $enc_dir}]
        dict set pads $name [list [expr {$x - $li_over}] $pc_y1 [expr {$x + $licon + $li_over}] $pc_y2]
    }

    # Input pads reach their nearest hd track. yb's pad is enclosed along y
    # to stay clear of Y, and runs over the rail column to its met1 drop.
    set x0 [selda::rule track_x0]
    set pitch [selda::rule track_x_pitch]
    foreach name {A B C D} {
        lassign [dict get $pads $name] x1 y1 x2 y2
        set track [expr {$x0 + $pitch * round(((($x1 + $x2) / 2) - $x0) / $pitch)}]
        dict set pads $name [list [expr {min($x1, $track - $li_width / 2)}] $y1 [expr {max($x2, $track + $li_width / 2)}] $y2]
    }
    set yb_x [dict get $contacts yb]
    set drop_x [apply $middle [dict get [lindex [dict get $inv_n columns] 1] li]]
    dict set pads yb [list $yb_x [expr {$pc_y1 - $li_over}] [expr {$drop_x + $cut / 2}] [expr {$pc_y2 + $li_over}]]
    dict for {name pad} $pads {
        selda::rect li1 {*}$pad
    }

    # --------------------------------------------------------------------
    #  Rails
    # --------------------------------------------------------------------
    foreach rect [list [dict get [lindex [dict get $inv_n columns] 1] li] [apply $column $n_cols 2]] {
        lassign $rect x1 y1 x2 y2
        selda::rect li1 $x1 0 $x2 $y2
    }
    foreach rect [list [dict get [lindex [dict get $inv_p columns] 1] li] [apply $column $p_cols 6]] {
        lassign $rect x1 y1 x2 y2
        selda::rect li1 $x1 $y1 $x2 $height
    }

    # --------------------------------------------------------------------
    #  Pull-down nodes
    # --------------------------------------------------------------------
    # x3's right column and yb's first one lie over the x1 strap, so their
    # cuts are drawn here with li1 across, level with the cut
    set cut_y1 [expr {$n_y + ($n_w - $licon) / 2}]
    set cut_y2 [expr {$cut_y1 + $licon}]
    set n_cut_y [expr {($cut_y1 + $cut_y2) / 2}]
    selda::rect ndiff $right_x $n_y [lindex $g4 0] [expr {$n_y + $n_w}]
    set cuts [list [expr {$right_x + [selda::rule licon_diff_enc]}] [expr {[lindex $g5 2] + $gap}]]
    foreach x $cuts {
        selda::rect ndiffc $x $cut_y1 [expr {$x + $licon}] $cut_y2
        # Grown to the li.6 area on the left only, because yb's right
        # neighbour is exactly li.3 away
        set x1 [expr {$x - $li_over}]
        set x2 [expr {$x + $licon + $li_over}]
        set x1 [expr {min($x1, $x2 - [selda::rule li_min_area] / $licon - [selda::rule grid])}]
        set rect [list $x1 $cut_y1 $x2 $cut_y2]
        selda::rect li1 {*}$rect
    }
    lassign [lmap x $cuts {expr {$x + $licon / 2}}] x3_far yb_first

    # x1 under the right island
    set strap_y1 [expr {$rail_li + $li_space}]
    set strap_y2 [expr {$strap_y1 + $li_width}]
    set x1_left [apply $column $n_cols 4]
    set x1_right [apply $column $n_cols 8]
    foreach rect [list $x1_left $x1_right] {
        lassign $rect x1 y1 x2 y2
        selda::rect li1 $x1 $strap_y1 $x2 $y2
    }
    selda::rect li1 [lindex $x1_left 0] $strap_y1 [lindex $x1_right 2] $strap_y2

    # x3 on met1 over the left island
    set x3_left [apply $middle [apply $column $n_cols 1]]
    selda::mcon_at $x3_left $n_cut_y
    selda::mcon_at $x3_far $n_cut_y
    selda::rect met1 [expr {$x3_left - $cut / 2 - $m1_dir}] [expr {$n_cut_y - $cut / 2 - $m1_enc}] \
        [expr {$x3_far + $cut / 2 + $m1_dir}] [expr {$n_cut_y + $cut / 2 + $m1_enc}]

    # --------------------------------------------------------------------
    #  Pull-up node m on met1 at the p contacts
    # --------------------------------------------------------------------
    set m_x {}
    foreach index {2 4 5 7} {
        lappend m_x [apply $middle [apply $column $p_cols $index]]
    }
    lassign [apply $column $p_cols 2] x1 y1 x2 y2
    set p_cut_y [expr {($y1 + $y2) / 2}]
    foreach x $m_x {
        selda::mcon_at $x $p_cut_y
    }
    set m_y1 [expr {$p_cut_y - $cut / 2 - $m1_enc}]
    set m_y2 [expr {$p_cut_y + $cut / 2 + $m1_enc}]
    selda::rect met1 [expr {[lindex $m_x 0] - $cut / 2 - $m1_dir}] $m_y1 [expr {[lindex $m_x end] + $cut / 2 + $m1_dir}] $m_y2

    # --------------------------------------------------------------------
    #  yb on met1: the n columns, the p columns from above m, and the
    #  inverter's gate, dropped at the left rail column
    # --------------------------------------------------------------------
    set yb_last [apply $column $n_cols 9]
    set yb_n_x [list $yb_first [apply $middle $yb_last]]
    foreach x $yb_n_x {
        selda::mcon_at $x $n_cut_y
    }
    set top_y1 [expr {$m_y2 + $m1_space}]
    set top_y2 [expr {$top_y1 + $m1_w}]
    set top_y [expr {($top_y1 + $top_y2) / 2}]
    foreach index {3 9} {
        lassign [apply $column $p_cols $index] x1 y1 x2 y2
        selda::rect li1 $x1 $y1 $x2 [expr {$top_y + $cut / 2}]
        selda::mcon_at [expr {($x1 + $x2) / 2}] $top_y
    }
    set pad_y [expr {($pc_y1 + $pc_y2) / 2}]
    selda::mcon_at $drop_x $pad_y
    set last_x [lindex $yb_n_x end]
    selda::rect met1 [expr {[lindex $yb_n_x 0] - $cut / 2 - $m1_dir}] [expr {$n_cut_y - $cut / 2 - $m1_enc}] \
        [expr {$last_x + $cut / 2 + $m1_dir}] [expr {$n_cut_y + $cut / 2 + $m1_enc}]
    selda::rect met1 [expr {$last_x - $m1_w / 2}] [expr {$n_cut_y - $cut / 2 - $m1_enc}] \
        [expr {$last_x + $m1_w / 2}] $top_y2
    selda::rect met1 [expr {$drop_x - $m1_w / 2}] $top_y1 [expr {$last_x + $cut / 2 + $m1_dir}] $top_y2
    selda::rect met1 [expr {$drop_x - $m1_w / 2}] [expr {$pad_y - $cut / 2 - $m1_dir}] \
        [expr {$drop_x + $m1_w / 2}] $top_y2

    # --------------------------------------------------------------------
    #  Y: both inverter outputs on a strip at the left edge
    # --------------------------------------------------------------------
    set output [selda::template::output_strip -n $inv_n -p $inv_p -column 0 -side left -width $width]

    # Pins on hd track crossings
    set pins {}
    foreach name {A B C D} {
        lappend pins [selda::template::pin $name [dict get $pads $name]]
    }
    lappend pins [selda::template::pin Y $output -class output]
    return [dict create sites 11 width $width pins $pins \
        devices [list $inv_n $inv_p $left_n $left_p $right_n $right_p]]
}
