# ==========================================================================
#  th33.tcl : th33, the static three-input C-element, with an output inverter
# ==========================================================================

dict set drives th33 {1}

# Columns, left to right (gates 0.525 1.01 1.43 2.01 2.37 2.73 3.15 3.57):
#   ndiff  [Y] I [VGND] A [m] F [yb] A [x2] B [x1] C [m] C [VGND] B [m]
#   pdiff  [Y] I [VPWR] A [mp] F [yb] A [xp2] B [xp1] C [mp] C [VPWR] B [mp]
# (A | B | C) runs from the rail to m, and (A B C in series | F) from m to
# yb, F being the feedback gate on Y; the set network is the same in pfets.
# In this gate order no input's two gates straddle another input's, so
# every input is joined in poly:
#   A: gates 1 and 3 bridged over F, contact on gate 3
#   B: gates 4 and 7 bridged over C's two gates, contact on gate 7
#   C: gates 5 and 6 joined by a strip across m, contact on the strip
# Nothing inside the cell is on met1. Each row has one li1 track below and
# one above its contacts where a wire passes contacts of other nets:
#   n below: m from column 2 to 6       n above: yb to I, m from 6 to 8
#   p below: Y to F, mp from 6 to 8     p above: mp from column 2 to 6
# yb crosses between the rows on a riser right of gate 3.
proc th33 {args} {
    set option [selda::options th33 {drive 1} $args]
    set frame [selda::template::row -sites 9]
    selda::rules::locals
    set width [dict get $frame width]
    set past      [selda::rule diff_past_gate]
    set space     [selda::rule poly_space]
    set endcap    [selda::rule poly_endcap]
    set poly_w    [selda::rule poly_width]
    set clearance [selda::rule poly_diff_space]

    # --------------------------------------------------------------------
    #  Rows, and the li1 tracks below and above each row's contacts
    # --------------------------------------------------------------------
    set n_y 0.355
    set n_w 0.45
    set p_y 1.485
    set p_w 0.64
    set n_low  [list [expr {$rail_li + $li_space}] [expr {$rail_li + $li_space + $li_width}]]
    set n_high [list [expr {$pc_y1 - $li_space - $li_width}] [expr {$pc_y1 - $li_space}]]
    set p_low  [list [expr {$pc_y2 + $li_space}] [expr {$pc_y2 + $li_space + $li_width}]]
    set p_high [list [expr {$height - $rail_li - $li_space - $li_width}] [expr {$height - $rail_li - $li_space}]]

    # --------------------------------------------------------------------
    #  Devices
    # --------------------------------------------------------------------
    # The inverter's source is an uncontacted end, cut in below; the stacks
    # start 0.075 past its wider diffusion (poly.4). Each stack row is three
    # devices that overlap on x2 and x1, so gates 3 4 5 sit 0.36 apart; yb's
    # column is 0.16 wider than a contacted one, for the wiring above it.
    set inv_n [selda::fet MNI -type nfet_01v8 -w 0.60 -nf 1 -sc 1 -gate none \
        -at {0.19 0.235} -contacts {1 0} -extra {0 0.01}]
    set inv_p [selda::fet MPI -type pfet_01v8_hvt -w 0.96 -nf 1 -sc 1 -gate none \
        -at [list 0.19 $p_y] -contacts {1 0} -extra {0 0.01}]
    set left_x [expr {[lindex [dict get $inv_n bbox] 2] + $clearance - $past}]
    set stacks {}
    foreach {row type y w} [list N nfet_01v8 $n_y $n_w P pfet_01v8_hvt $p_y $p_w] {
        set left [selda::fet M${row}L -type $type -w $w -nf 3 -shared source -sc 1 -gate none \
            -at [list $left_x $y] -contacts {0 0 0 0} -extra {0 0 0.16 0}]
        set edge [lindex [dict get [lindex [dict get $left fingers] end] rect] 2]
        set middle [selda::fet M${row}M -type $type -w $w -nf 1 -sc 1 -gate none \
            -at [list [expr {$edge + $space - $past}] $y] -contacts {0 0}]
        set edge [lindex [dict get [lindex [dict get $middle fingers] end] rect] 2]
        set right [selda::fet M${row}R -type $type -w $w -nf 3 -shared source -sc 1 -gate none \
            -at [list [expr {$edge + $space - $past}] $y] -contacts {0 1 0 1}]
        lappend stacks $left $middle $right
    }
    lassign $stacks n_left n_middle n_right p_left p_middle p_right
    set gates [lmap finger [concat [dict get $inv_n fingers] [dict get $n_left fingers] \
        [dict get $n_middle fingers] [dict get $n_right fingers]] {dict get $finger rect}]
    set gl [lmap gate $gates {lindex $gate 0}]
    set gr [lmap gate $gates {lindex $gate 2}]
    set gx [lmap gate $gates {expr {([lindex $gate 0] + [lindex $gate 2]) / 2}}]

    set n_bottom [expr {$n_y - $endcap}]
    set p_top [expr {$p_y + $p_w + $endcap}]
    set inv_bottom [lindex [lindex $gates 0] 1]
    set inv_top [lindex [dict get [lindex [dict get $inv_p fingers] 0] rect] 3]

    # --------------------------------------------------------------------
    #  Poly: straight gates, A and B bridged over the pull-up
    # --------------------------------------------------------------------
    set bridge_y1 [expr {$p_top + $space}]
    set bridge_y2 [expr {$bridge_y1 + $poly_w}]
    selda::rect poly [lindex $gl 0] $inv_bottom [lindex $gr 0] $inv_top
    foreach index {1 2 3 4 5 6 7} top [list $bridge_y2 $p_top $bridge_y2 $bridge_y2 $p_top $p_top $bridge_y2] {
        selda::rect poly [lindex $gl $index] $n_bottom [lindex $gr $index] $top
    }
    selda::rect poly [lindex $gl 1] $bridge_y1 [lindex $gr 3] $bridge_y2
    selda::rect poly [lindex $gl 4] $bridge_y1 [lindex $gr 7] $bridge_y2

    # --------------------------------------------------------------------
    #  Gate contacts: I F A B on their gates, C on a strip across m
    # --------------------------------------------------------------------
    # I's contact sits right on its gate, clear of the output strip; A's
    # sits left on gate 3, its poly 0.21 from gate 4 (poly.2).
    set c_x [expr {([lindex $gr 5] + [lindex $gl 6]) / 2}]
    set contacts [dict create \
        I [expr {[lindex $gl 1] - $space - $enc - $licon}] \
        F [expr {[lindex $gx 2] - $licon / 2}] \
        A [expr {[lindex $gr 3] - $enc - $licon}] \
        C [expr {$c_x - $licon / 2}] \
        B [expr {[lindex $gx 7] - $licon / 2}]]
    set pad_y1 [expr {$pc_y1 - $enc_dir}]
    set pad_y2 [expr {$pc_y2 + $enc_dir}]
    set pads [dict create]
    dict for {name x} $contacts {
        selda::rect polyc $x $pc_y1 [expr {$x + $licon}] $pc_y2
        selda::rect poly [expr {$x - $enc}] $pad_y1 [expr {$x + $licon + $enc}] $pad_y2
        dict set pads $name [list [expr {$x - $li_over}] $pc_y1 [expr {$x + $licon + $li_over}] $pc_y2]
        selda::rect li1 {*}[dict get $pads $name]
    }
    selda::rect poly [lindex $gl 5] $pad_y1 [lindex $gr 6] $pad_y2

    # --------------------------------------------------------------------
    #  Diffusion contacts drawn here, each at its row's free height
    # --------------------------------------------------------------------
    # Columns under a passing wire have their li1 across (x) or their cut
    # low enough that li1 along y still clears it; yb's n contact is high,
    # clear of m's track below.
    set column [dict create]
    dict set column 1 [expr {[lindex $gr 0] + $gap}]
    dict set column 2 [expr {[lindex $gr 1] + $gap}]
    dict set column 3 [expr {([lindex $gr 2] + [lindex $gl 3] - $licon) / 2}]
    dict set column 7 [expr {[lindex $gr 6] + $gap}]
    set n_cut_low [expr {[lindex $n_high 0] - $li_space - $licon}]
    set n_cut_high [expr {[lindex $n_low 1] + $li_space}]
    set n_cut_rail [expr {$n_cut_low - $li_over}]
    set p_cut [expr {[lindex $p_low 1] + $li_space + $li_over}]
    foreach {index y1} [list 1 $n_cut_rail 2 $n_cut_low 3 $n_cut_high 7 $n_cut_low] {
        set x [dict get $column $index]
        selda::rect ndiffc $x $y1 [expr {$x + $licon}] [expr {$y1 + $licon}]
    }
    foreach {index y1} [list 1 $p_cut 1 [expr {$p_cut + 2 * $licon}] 2 $p_cut 3 $p_cut 7 $p_cut] {
        set x [dict get $column $index]
        selda::rect pdiffc $x $y1 [expr {$x + $licon}] [expr {$y1 + $licon}]
    }

    # --------------------------------------------------------------------
    #  Rails
    # --------------------------------------------------------------------
    set x [dict get $column 1]
    selda::rect li1 $x 0 [expr {$x + $licon}] [expr {$n_cut_rail + $licon + $li_over}]
    selda::rect li1 $x [expr {$p_cut - $li_over}] [expr {$x + $licon}] $height
    set x [dict get $column 7]
    selda::rect li1 [expr {$x - $li_over}] $n_cut_low [expr {$x + $licon + $li_over}] [expr {$n_cut_low + $licon}]
    selda::rect li1 $x 0 [expr {$x + $licon}] [expr {$n_cut_low + $licon}]
    selda::rect li1 $x [expr {$p_cut - $li_over}] [expr {$x + $licon}] $height

    # --------------------------------------------------------------------
    #  m and mp
    # --------------------------------------------------------------------
    set x2 [dict get $column 2]
    lassign [dict get [lindex [dict get $n_right columns] 1] li] m6_x1 m6_y1 m6_x2 m6_y2
    lassign [dict get [lindex [dict get $n_right columns] 3] li] m8_x1 m8_y1 m8_x2 m8_y2
    selda::rect li1 [expr {$x2 - $li_over}] [lindex $n_low 0] [expr {$x2 + $licon + $li_over}] [expr {$n_cut_low + $licon}]
    selda::rect li1 [expr {$x2 - $li_over}] [lindex $n_low 0] $m6_x2 [lindex $n_low 1]
    selda::rect li1 $m6_x1 [lindex $n_low 0] $m6_x2 [lindex $n_high 1]
    selda::rect li1 $m8_x1 $m8_y1 $m8_x2 [lindex $n_high 1]
    selda::rect li1 $m6_x1 [lindex $n_high 0] $m8_x2 [lindex $n_high 1]

    lassign [dict get [lindex [dict get $p_right columns] 1] li] mp6_x1 mp6_y1 mp6_x2 mp6_y2
    lassign [dict get [lindex [dict get $p_right columns] 3] li] mp8_x1 mp8_y1 mp8_x2 mp8_y2
    selda::rect li1 $x2 [expr {$p_cut - $li_over}] [expr {$x2 + $licon}] [lindex $p_high 1]
    selda::rect li1 $x2 [lindex $p_high 0] $mp6_x2 [lindex $p_high 1]
    selda::rect li1 $mp6_x1 [lindex $p_low 0] $mp6_x2 [lindex $p_high 1]
    selda::rect li1 $mp8_x1 [lindex $p_low 0] $mp8_x2 $mp8_y2
    selda::rect li1 $mp6_x1 [lindex $p_low 0] $mp8_x2 [lindex $p_low 1]

    # --------------------------------------------------------------------
    #  yb: both stack outputs, the riser and the inverter's gate
    # --------------------------------------------------------------------
    set riser_x1 [expr {[lindex [dict get $pads A] 2] + $li_space}]
    set riser_x2 [expr {$riser_x1 + $li_width}]
    set x3 [dict get $column 3]
    set n_top [expr {$n_cut_high + $licon}]
    set p_bottom [expr {$p_cut - $li_over}]
    selda::rect li1 [expr {$x3 - $li_over}] $n_cut_high $riser_x2 $n_top
    selda::rect li1 [expr {$x3 - $li_over}] $n_cut_high [expr {$x3 + $licon + $li_over}] [lindex $n_high 1]
    selda::rect li1 $x3 $p_bottom [expr {$x3 + $licon}] [expr {$p_cut + $licon + $li_over}]
    selda::rect li1 $x3 $p_bottom $riser_x2 [expr {$p_bottom + $li_width}]
    selda::rect li1 $riser_x1 $n_cut_high $riser_x2 [expr {$p_bottom + $li_width}]
    set pad_x2 [lindex [dict get $pads I] 2]
    set drop_x1 [expr {$pad_x2 - $li_width}]
    selda::rect li1 $drop_x1 [lindex $n_high 0] [expr {$x3 + $licon + $li_over}] [lindex $n_high 1]
    selda::rect li1 $drop_x1 [lindex $n_high 0] $pad_x2 $pc_y1

    # --------------------------------------------------------------------
    #  Y: the output strip at the left, and along p's lower track to F
    # --------------------------------------------------------------------
    set output [selda::template::output_strip -n $inv_n -p $inv_p -column 0 -side left -width $width]
    set f_x [expr {[dict get $contacts F] + $licon}]
    lassign [dict get [lindex [dict get $inv_p columns] 0] li] qx1 qy1 qx2
    selda::rect li1 [lindex $output 0] [lindex $p_low 0] $f_x [lindex $p_low 1]
    selda::rect li1 $qx1 [lindex $p_low 0] $qx2 $qy1
    selda::rect li1 [dict get $contacts F] $pc_y2 $f_x [lindex $p_low 1]

    # --------------------------------------------------------------------
    #  Pins on hd track crossings
    # --------------------------------------------------------------------
    set pins {}
    lappend pins [selda::template::pin A [dict get $pads A]]
    lappend pins [selda::template::pin B [dict get $pads B]]
    lappend pins [selda::template::pin C [dict get $pads C]]
    lappend pins [selda::template::pin Y $output -class output]
    return [dict create sites 9 width $width pins $pins \
        devices [list $inv_n $inv_p {*}$stacks]]
}
