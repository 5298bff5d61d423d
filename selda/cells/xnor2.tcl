# ==========================================================================
#  xnor2.tcl : xnor2, Y = !(A ^ B) from split NAND2 and OAI21 stacks
# ==========================================================================

dict set drives xnor2 {1}

# Columns, left to right (gates 0.47 0.99 1.47 1.89 2.31 2.785 3.205):
#   ndiff  [Y] N [t] B [VGND] A [s1] B [n1] A [s2] B [VGND] A [t]
#   pdiff  [Y] N [VPWR] B [u2] A [Y] B [u1] A [VPWR] B [n1] A [VPWR]
# n1 = !(A B) pulls down through VGND-A-s1-B-n1 and VGND-B-s2-A-n1, and Y
# pulls up through VPWR-A-u1-B-Y and VPWR-B-u2-A-Y, so that each inner node
# charges whichever input arrives first. Every gate is one straight column.
#   B: gates 1 3 5, bridged over the pull-ups, contact on gate 1
#   A: gates 2 4 6, joined by li1 along the contact row
#   Y: li1 along the left edge and over the contact row to the pull-up's
#      middle column
#   n1: the NAND's pull-down column sits between the VGND columns and under
#      A's strap, so it climbs on met1 to a li1 run under the pull-ups, and
#      over Y's run to N's contact, which keeps met1 off B's pad
#   t: the two end columns of the pull-down, on met1 along the bottom, since
#      a li1 run from end to end would close n1's column in
# The pull-down row is 0.65 um throughout: a NAND stack of its own width
# would need two more steps in the diffusion, which 8 sites cannot hold.
# The pull-up steps from 0.85 (N) to 0.57 (OAI) to 0.90 (NAND), each step
# at least 0.075 clear of the narrower gate and 0.25 past the wider one.
proc xnor2 {args} {
    set option [selda::options xnor2 {drive 1} $args]
    set frame [selda::template::row -sites 8]
    selda::rules::locals
    set width [dict get $frame width]
    set n_y 0.235
    set n_w 0.65
    set p_y 1.485
    set endcap [selda::rule poly_endcap]

    # --------------------------------------------------------------------
    #  Devices
    # --------------------------------------------------------------------
    # The pull-down's contacts are drawn below, clear of the rail's li1 and
    # the gate pads; the widened columns make room for three gate contacts
    set pull_down [selda::fet MN -type nfet_01v8 -w $n_w -nf 7 -shared source -sc 1 -gate none \
        -at [list 0.135 $n_y] -contacts {0 0 0 0 0 0 0 0} -extra {0.01 0.10 0.06 0 0 0.055 0 0.01}]
    set n_p [selda::fet MPN -type pfet_01v8_hvt -w 0.85 -nf 1 -shared source -sc 1 -gate none \
        -at [list 0.135 $p_y] -contacts {1 0}]
    set oai_p [selda::fet MPO -type pfet_01v8_hvt -w 0.57 -nf 4 -shared source -sc 1 -gate none \
        -at [list 0.665 $p_y] -contacts {0 0 1 0 0} -extra {0 0.06 0 0 0}]
    set nand_p [selda::fet MPA -type pfet_01v8_hvt -w 0.90 -nf 2 -shared source -sc 1 -gate none \
        -at [list 2.46 $p_y] -contacts {0 1 1}]
    set gates [lmap finger [dict get $pull_down fingers] {dict get $finger rect}]
    set gx [lmap gate $gates {expr {([lindex $gate 0] + [lindex $gate 2]) / 2}}]
    set half [expr {[selda::rule poly_width] / 2}]
    set n_bottom [expr {$n_y - $endcap}]
    set oai_top [expr {$p_y + 0.57 + $endcap}]
    set wide_top [expr {$p_y + 0.85 + $endcap}]
    set nand_top [expr {$p_y + 0.90 + $endcap}]

    # --------------------------------------------------------------------
    #  Poly: B (1 3 5) bridged over the pull-ups, the rest straight
    # --------------------------------------------------------------------
    set bridge_y1 [expr {$p_y + 0.90 + [selda::rule poly_diff_space]}]
    set bridge_y2 [expr {$bridge_y1 + [selda::rule poly_width]}]
    foreach index {0 1 2 3 4 5 6} top [list $wide_top $bridge_y2 $oai_top $bridge_y2 $oai_top $bridge_y2 $nand_top] {
        set x [lindex $gx $index]
        selda::rect poly [expr {$x - $half}] $n_bottom [expr {$x + $half}] $top
    }
    selda::rect poly [expr {[lindex $gx 1] - $half}] $bridge_y1 [expr {[lindex $gx 5] + $half}] $bridge_y2

    # --------------------------------------------------------------------
    #  Gate contacts: N, B, then A on gates 2, 4 and 6
    # --------------------------------------------------------------------
    # N's contact sits 0.04 right of its gate, to keep 0.17 from Y's edge strip
    set pad_y1 [expr {$pc_y1 - $enc_dir}]
    set pad_y2 [expr {$pc_y2 + $enc_dir}]
    set contacts [dict create N [expr {[lindex $gx 0] - $licon / 2 + 0.04}]]
    foreach {name index} {B 1 A2 2 A4 4 A6 6} {
        dict set contacts $name [expr {[lindex $gx $index] - $licon / 2}]
    }
    dict for {name x} $contacts {
        selda::rect polyc $x $pc_y1 [expr {$x + $licon}] $pc_y2
        selda::rect poly [expr {$x - $enc}] $pad_y1 [expr {$x + $licon + $enc}] $pad_y2
    }
    set n_x [dict get $contacts N]
    set b_x [dict get $contacts B]
    set a_x1 [dict get $contacts A2]
    set a_x2 [expr {[dict get $contacts A6] + $licon}]
    set n_pad [list $n_x [expr {$pc_y1 - $li_over}] [expr {$n_x + $licon}] [expr {$pc_y2 + $li_over}]]
    set b_pad [list [expr {$b_x - $li_over}] $pc_y1 [expr {$b_x + $licon + $li_over}] $pc_y2]
    set strap [list $a_x1 $pc_y1 [expr {$a_x2 + $li_over}] $pc_y2]
    selda::rect li1 {*}$n_pad
    selda::rect li1 {*}$b_pad
    selda::rect li1 {*}$strap
    selda::rect li1 $a_x1 [expr {$pc_y1 - $li_over}] [expr {$a_x1 + $licon}] [expr {$pc_y2 + $li_over}]

    # --------------------------------------------------------------------
    #  Pull-down contacts: one cut 0.10 up each column, li1 along y, and a
    #  second cut with li1 along x in columns 4 (n1) and 6 (VGND)
    # --------------------------------------------------------------------
    set low_y1 [expr {$n_y + 0.10}]
    set low_y2 [expr {$low_y1 + $licon}]
    set up_y1 [expr {$low_y2 + $licon}]
    set up_y2 [expr {$up_y1 + $licon}]
    set column_x [list [expr {[lindex [lindex $gates 0] 0] - $gap - $licon}]]
    foreach index {0 1 3 5 6} {
        lappend column_x [expr {[lindex [lindex $gates $index] 2] + $gap}]
    }
    lassign $column_x y_x t_x g_x n1_x v_x t2_x
    set n_li [dict create]
    foreach name {y t g n1 v t2} x $column_x {
        selda::rect ndiffc $x $low_y1 [expr {$x + $licon}] $low_y2
        dict set n_li $name [list $x [expr {$low_y1 - $li_over}] [expr {$x + $licon}] [expr {$low_y2 + $li_over}]]
        selda::rect li1 {*}[dict get $n_li $name]
    }
    foreach x [list $n1_x $v_x] {
        selda::rect ndiffc $x $up_y1 [expr {$x + $licon}] $up_y2
        selda::rect li1 [expr {$x - $li_over}] $up_y1 [expr {$x + $licon + $li_over}] $up_y2
        selda::rect li1 $x $low_y1 [expr {$x + $licon}] $up_y2
    }
    set y_n [dict get $n_li y]
    lset y_n 0 $rail_li
    selda::rect li1 {*}$y_n
    set t_left [dict get $n_li t]
    set t_right [dict get $n_li t2]
    foreach x [list $g_x $v_x] {
        selda::rect li1 $x 0 [expr {$x + $licon}] $low_y2
    }

    # --------------------------------------------------------------------
    #  Pull-up rail columns: cuts high in columns 1 and 5, over the runs
    # --------------------------------------------------------------------
    set run_y1 [expr {$pc_y2 + $li_over + $li_space}]
    set run_y2 [expr {$run_y1 + $li_width}]
    set high_y1 [expr {$run_y2 + $li_space}]
    foreach x [list [expr {[lindex [lindex $gates 0] 2] + $gap}] [expr {[lindex [lindex $gates 4] 2] + $gap}]] {
        selda::rect pdiffc $x $high_y1 [expr {$x + $licon}] [expr {$high_y1 + $licon}]
        selda::rect li1 [expr {$x - $li_over}] $high_y1 [expr {$x + $licon + $li_over}] $height
    }
    lassign [dict get [lindex [dict get $nand_p columns] 2] li] x1 y1 x2 y2
    selda::rect li1 $x1 $y1 $x2 $height

    # --------------------------------------------------------------------
    #  Y: edge strip and a run over the contact row to column 3
    # --------------------------------------------------------------------
    lassign [dict get [lindex [dict get $n_p columns] 0] li] x1 y1 x2 y2
    set output [list $rail_li [lindex $y_n 1] [expr {$rail_li + $li_width}] $y2]
    selda::rect li1 {*}$output
    selda::rect li1 $rail_li $y1 $x2 $y2
    lassign [dict get [lindex [dict get $oai_p columns] 2] li] x1 y1 x2 y2
    selda::rect li1 $rail_li $run_y1 $x2 $run_y2

    # --------------------------------------------------------------------
    #  n1: met1 from the pull-down column up to a run under the pull-ups
    # --------------------------------------------------------------------
    set nx [expr {$n1_x + $licon / 2}]
    set low_cut [expr {$up_y2 - $cut / 2 + 0.015}]
    selda::rect li1 $n1_x $up_y1 [expr {$n1_x + $licon}] [expr {$low_cut + $cut / 2}]
    set high_cut [expr {($run_y1 + $run_y2) / 2}]
    lassign [dict get [lindex [dict get $nand_p columns] 1] li] px1 py1 px2 py2
    selda::rect li1 [expr {$nx - $cut / 2}] $run_y1 $px2 $run_y2
    selda::mcon_at $nx $low_cut
    selda::mcon_at $nx $high_cut
    selda::rect met1 [expr {$nx - $cut / 2 - $m1_dir}] [expr {$low_cut - $cut / 2 - $m1_enc}] \
        [expr {$nx + $cut / 2 + $m1_dir}] [expr {$low_cut + $cut / 2 + $m1_enc}]
    selda::rect met1 [expr {$nx - $m1_w / 2}] [expr {$low_cut - $cut / 2 - $m1_enc}] \
        [expr {$nx + $m1_w / 2}] [expr {$high_cut + $cut / 2 + $m1_dir}]
    # and over Y's run to N's contact, clear of the pads of A and B below
    set gate_x [expr {$n_x + $licon / 2}]
    set gate_y [expr {($pc_y1 + $pc_y2) / 2}]
    selda::mcon_at $gate_x $gate_y
    selda::rect met1 [expr {$gate_x - $m1_w / 2}] [expr {$gate_y - $cut / 2 - $m1_dir}] \
        [expr {$gate_x + $m1_w / 2}] [expr {$high_cut + $cut / 2 + $m1_dir}]
    selda::rect met1 [expr {$gate_x - $m1_w / 2}] [expr {$high_cut + $cut / 2 + $m1_dir - $m1_w}] \
        [expr {$nx + $m1_w / 2}] [expr {$high_cut + $cut / 2 + $m1_dir}]

    # --------------------------------------------------------------------
    #  t: met1 along the bottom, clear of the VGND rail
    # --------------------------------------------------------------------
    set t_y1 [expr {[selda::rule rail_width] / 2 + $m1_space}]
    set t_cut [expr {$t_y1 + $m1_enc + $cut / 2}]
    set ends {}
    foreach rect [list $t_left $t_right] {
        set x [expr {([lindex $rect 0] + [lindex $rect 2]) / 2}]
        selda::mcon_at $x $t_cut
        selda::rect met1 [expr {$x - $cut / 2 - $m1_dir}] $t_y1 [expr {$x + $cut / 2 + $m1_dir}] \
            [expr {$t_cut + $cut / 2 + $m1_enc}]
        lappend ends $x
    }
    selda::rect met1 [expr {[lindex $ends 0] - $cut / 2 - $m1_dir}] $t_y1 \
        [expr {[lindex $ends 1] + $cut / 2 + $m1_dir}] [expr {$t_y1 + [selda::rule m1_width]}]

    # --------------------------------------------------------------------
    #  Pins on hd track crossings
    # --------------------------------------------------------------------
    set pins {}
    lappend pins [selda::template::pin A $strap]
    lappend pins [selda::template::pin B $b_pad]
    lappend pins [selda::template::pin Y $output -class output]
    return [dict create sites 8 width $width pins $pins \
        devices [list $pull_down $n_p $oai_p $nand_p]]
}
