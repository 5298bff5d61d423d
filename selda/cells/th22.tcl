# ==========================================================================
#  th22.tcl : th22, the static C-element, with an output inverter
# ==========================================================================

dict set drives th22 {1}

# Columns, left to right (gates from x = 0.435, pitch 0.42 in the stacks):
#   ndiff  [Y] I [VGND] A [m] A [x] B [yb] Y [m] B [VGND]
#   pdiff  [Y] I [VPWR] A [mp] A [xp] B [yb] Y [mp] B [VPWR]
# One Euler path serves both networks: (A | B) from the rail to m, then
# (A B in series | Y) from m to yb. The inner nodes m and mp are joined by
# li1 under the reset stack and over the set stack, so the reset stack sits
# 0.225 um higher than in d3l22, and yb's contact in it is drawn here with
# its li1 across rather than along, to clear the strap below.
# B's gates are joined by a poly bridge over the feedback gate; yb and the
# feedback from Y cross the stacks on met1.
proc th22 {args} {
    set option [selda::options th22 {drive 1} $args]
    set frame [selda::template::row -sites 7]
    selda::rules::locals
    set width [dict get $frame width]

    # Devices: the inverter on the left shares its rail column with the stacks
    set inv_n [selda::fet MNI -type nfet_01v8 -w 0.60 -nf 1 -sc 1 -gate none -at {0.175 0.275}]
    set inv_p [selda::fet MPI -type pfet_01v8_hvt -w 0.96 -nf 1 -sc 1 -gate none -at {0.175 1.485}]
    set stack_n [selda::fet MN -type nfet_01v8 -w 0.36 -nf 5 -shared source -sc 1 -gate none \
        -at {0.67 0.5} -contacts {0 1 0 0 1 1}]
    set stack_p [selda::fet MP -type pfet_01v8_hvt -w 0.60 -nf 5 -shared source -sc 1 -gate none \
        -at {0.67 1.485} -contacts {0 1 0 1 1 1}]
    lassign [lmap finger [concat [dict get $inv_n fingers] [dict get $stack_n fingers]] {dict get $finger rect}] \
        g0 g1 g2 g3 g4 g5
    set p_top [lindex [dict get [lindex [dict get $stack_p fingers] 0] rect] 3]
    set n_cols [dict get $stack_n columns]
    set p_cols [dict get $stack_p columns]

    # Gates: straight through both stacks; B (gates 3 and 5) bridged over gate 4
    set bridge_y1 [expr {$p_top + [selda::rule poly_space]}]
    set bridge_y2 [expr {$bridge_y1 + [selda::rule poly_width]}]
    foreach gate [list $g1 $g2 $g4] {
        lassign $gate x1 y1 x2
        selda::rect poly $x1 $y1 $x2 $p_top
    }
    foreach gate [list $g3 $g5] {
        lassign $gate x1 y1 x2
        selda::rect poly $x1 $y1 $x2 $bridge_y2
    }
    selda::rect poly [lindex $g3 0] $bridge_y1 [lindex $g5 2] $bridge_y2
    lassign $g0 x1 y1 x2
    selda::rect poly $x1 $y1 $x2 [lindex [dict get [lindex [dict get $inv_p fingers] 0] rect] 3]

    # Gate contacts in one row: I and Y centred on their gates, A on a strip
    # across m between its two gates, B beside its last gate at the cell's edge
    set centre {rect {expr {([lindex $rect 0] + [lindex $rect 2] - [selda::rule licon]) / 2}}}
    set a_x [lindex [dict get [lindex $n_cols 1] li] 0]
    set b_x [expr {[lindex [dict get [lindex $n_cols 5] li] 0] + 0.02}]
    set contacts [dict create I [apply $centre $g0] A $a_x Y [apply $centre $g4] B $b_x]
    set pads [dict create]
    dict for {name x} $contacts {
        selda::rect polyc $x $pc_y1 [expr {$x + $licon}] $pc_y2
        selda::rect poly [expr {$x - $enc}] [expr {$pc_y1 - $enc_dir}] [expr {$x + $licon + $enc}] [expr {$pc_y2 + $enc_dir}]
        dict set pads $name [list [expr {$x - $li_over}] $pc_y1 [expr {$x + $licon + $li_over}] $pc_y2]
    }
    dict set pads I [list [dict get $contacts I] [expr {$pc_y1 - $li_over}] [expr {[dict get $contacts I] + $licon}] [expr {$pc_y2 + $li_over}]]
    selda::rect poly [lindex $g1 0] [expr {$pc_y1 - $enc_dir}] [lindex $g2 2] [expr {$pc_y2 + $enc_dir}]
    selda::rect poly [lindex $g5 0] [expr {$pc_y1 - $enc_dir}] [expr {$b_x + $licon + $enc}] [expr {$pc_y2 + $enc_dir}]
    dict for {name pad} $pads {
        selda::rect li1 {*}$pad
    }

    # Rails: VGND and VPWR columns
    foreach rect [list [dict get [lindex [dict get $inv_n columns] 1] li] [dict get [lindex $n_cols 5] li]] {
        lassign $rect x1 y1 x2 y2
        selda::rect li1 $x1 0 $x2 $y2
    }
    foreach rect [list [dict get [lindex [dict get $inv_p columns] 1] li] [dict get [lindex $p_cols 5] li]] {
        lassign $rect x1 y1 x2 y2
        selda::rect li1 $x1 $y1 $x2 $height
    }

    # yb's contact in the reset stack, its li1 across to the via over gate 3
    set via_x [expr {([lindex $g2 2] + [lindex $g3 0]) / 2}]
    set yb_x1 [expr {[lindex $g3 2] + $gap}]
    set yb_y1 [expr {0.5 + (0.36 - $licon) / 2}]
    selda::rect ndiffc $yb_x1 $yb_y1 [expr {$yb_x1 + $licon}] [expr {$yb_y1 + $licon}]
    set yb_n [list [expr {$via_x - $cut / 2}] $yb_y1 [expr {$yb_x1 + $licon + $li_over}] [expr {$yb_y1 + $licon}]]
    selda::rect li1 {*}$yb_n

    # m under the reset stack, mp over the set stack
    set under_y2 [expr {$yb_y1 - $li_space}]
    set under_y1 [expr {$under_y2 - $li_width}]
    set over_y2 [expr {$height - $rail_li - $li_space}]
    set over_y1 [expr {$over_y2 - $li_width}]
    foreach column {1 4} {
        lassign [dict get [lindex $n_cols $column] li] x1 y1 x2 y2
        selda::rect li1 $x1 $under_y1 $x2 $y2
        lassign [dict get [lindex $p_cols $column] li] x1 y1 x2 y2
        selda::rect li1 $x1 $y1 $x2 $over_y2
    }
    set left [lindex [dict get [lindex $n_cols 1] li] 0]
    set right [lindex [dict get [lindex $n_cols 4] li] 2]
    selda::rect li1 $left $under_y1 $right $under_y2
    selda::rect li1 $left $over_y1 $right $over_y2

    # yb on met1: both stack outputs, reached over gate 3, and the inverter's gate
    # The li1 pads are drawn already, so the cuts go in bare: a via's own li1
    # pad would grow along y into the m strap and the column below
    set n_cut_y [expr {$yb_y1 + $licon / 2}]
    selda::mcon_at $via_x $n_cut_y
    lassign [dict get [lindex $p_cols 3] li] x1 y1 x2 y2
    set p_cut_y [expr {($y1 + $y2) / 2}]
    selda::rect li1 [expr {$via_x - $cut / 2}] [expr {$p_cut_y - $cut / 2}] $x2 [expr {$p_cut_y + $cut / 2}]
    set p_tap [selda::via li1 met1 -at [list $via_x $p_cut_y]]
    lassign [dict get [lindex [dict get $p_tap layers] end] rect] px1 py1 px2 py2
    lassign [dict get $pads I] ix1 iy1 ix2 iy2
    set gate_tap [selda::via li1 met1 -at [list [expr {($ix1 + $ix2) / 2}] [expr {($iy1 + $iy2) / 2}]]]
    lassign [dict get [lindex [dict get $gate_tap layers] end] rect] tx1 ty1 tx2 ty2
    set column_x1 [expr {$via_x - $m1_w / 2}]
    set low_y1 [expr {$n_cut_y - $cut / 2 - $m1_dir}]
    set low_y2 [expr {$n_cut_y + $cut / 2 + $m1_dir}]
    selda::rect met1 $column_x1 $low_y1 [expr {$column_x1 + $m1_w}] $py2
    set tap_x1 [expr {($tx1 + $tx2 - $m1_w) / 2}]
    selda::rect met1 $tap_x1 $low_y1 [expr {$column_x1 + $m1_w}] $low_y2
    selda::rect met1 $tap_x1 $low_y1 [expr {$tap_x1 + $m1_w}] $ty2

    # Y: both inverter outputs on a strip at the left edge
    set output [selda::template::output_strip -n $inv_n -p $inv_p -column 0 -side left -width $width]
    lassign [dict get [lindex [dict get $inv_p columns] 0] li] qx1

    # Y back to the feedback gate on met1, over the top of the stacks
    set rail_gap [expr {$height - [selda::rule rail_width] / 2 - $m1_space}]
    set top_y2 $rail_gap
    set top_y1 [expr {$top_y2 - $m1_w}]
    set cut_y [expr {($top_y1 + $top_y2) / 2}]
    selda::mcon_at [expr {$qx1 + $cut / 2}] $cut_y
    lassign [dict get $pads Y] yx1 yy1 yx2 yy2
    set feedback_x [expr {($yx1 + $yx2) / 2}]
    set feedback_y [expr {($yy1 + $yy2) / 2}]
    selda::mcon_at $feedback_x $feedback_y
    set fy1 [expr {$feedback_y - $cut / 2 - $m1_dir}]
    set drop_x1 [expr {$feedback_x - $m1_w / 2}]
    selda::rect met1 [expr {$qx1 - $m1_dir}] $top_y1 [expr {$drop_x1 + $m1_w}] $top_y2
    selda::rect met1 $drop_x1 $fy1 [expr {$drop_x1 + $m1_w}] $top_y2

    # Pins on hd track crossings
    set pins {}
    lappend pins [selda::template::pin A [dict get $pads A]]
    lappend pins [selda::template::pin B [dict get $pads B]]
    lappend pins [selda::template::pin Y $output -class output]
    return [dict create sites 7 width $width pins $pins \
        devices [list $inv_n $inv_p $stack_n $stack_p]]
}
