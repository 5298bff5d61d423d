# ==========================================================================
#  d3l34w22.tcl : d3l34w22, Y = AB + (A + B)(C + D)
# ==========================================================================

dict set drives d3l34w22 {1}

# Gates 0 to 9, then the inverter's (I):
#   pdiff  [VPWR] D [v1] A [w1] C [yb] D [w2] B [v2] C [VPWR] B [u1] A [yb] B [u2] A [VPWR] I [Y]
#   ndiff  [VGND] D [m]  A [   yb    ]  B [m]  C [VGND] B [x1] A [yb] B [x2] A [VGND] I [Y]
# The left part holds the two product-term pull-ups D A C and D B C over
# (C | D) then (A | B) in the pull-down; the right part holds the AB halves.
# Gates 2 and 3 are pull-up only. Gates 1|2, 5|6, 6|7 and 9|I sit 0.50 apart
# instead of 0.42, so that both neighbours carry a contact.
#   D: gates 0 and 3 bridged over the pull-up, contact left of gate 0
#   B: gates 4, 6 and 8 bridged over the pull-up, contact on gate 6
#   C: li1 strap from gate 2 to gate 5, over gates 3 and 4
#   A: li1 strap from gate 7 to gate 9, to gate 1 on met1 above the row
#   m: li1 under the pull-down; yb: met1 below and above, joined at the right
proc d3l34w22 {args} {
    set option [selda::options d3l34w22 {drive 1} $args]
    set frame [selda::template::row -sites 12]
    selda::rules::locals
    set width [dict get $frame width]
    set wide [expr {0.50 - 0.42}]
    set n_y 0.5
    set n_w 0.36
    set p_y 1.485
    set p_w 0.64
    set p_w_halves 0.42

    # Stacks and inverter. The product terms' pull-ups are wider than the AB
    # halves', whose uncontacted first column overlaps the terms' last; the
    # stacks' last column is the inverter's first.
    set terms_p [selda::fet MP -type pfet_01v8_hvt -w $p_w -nf 6 -shared source -sc 1 -gate none \
        -at [list 0.135 $p_y] -contacts {1 0 0 1 0 0 1} -extra [list 0 0 $wide 0 0 0 0]]
    set terms_x2 [lindex [dict get [lindex [dict get $terms_p fingers] end] rect] 2]
    set halves_x [expr {$terms_x2 + 0.50 - [selda::rule poly_width] - [selda::rule diff_past_gate]}]
    set halves_p [selda::fet MPH -type pfet_01v8_hvt -w $p_w_halves -nf 4 -shared source -sc 1 -gate none \
        -at [list $halves_x $p_y] -contacts {0 0 1 0 0} -extra [list 0 $wide 0 0 0]]
    set stack_n [selda::fet MN -type nfet_01v8 -w $n_w -nf 8 -shared source -sc 1 -gate none \
        -at [list 0.135 $n_y] -contacts {1 1 0 1 1 0 1 0 0} \
        -extra [list 0 0 [expr {0.84 + $wide}] 0 $wide $wide 0 0 0]]
    set gates [lmap finger [concat [dict get $terms_p fingers] [dict get $halves_p fingers]] {dict get $finger rect}]
    set last_x2 [lindex $gates end 2]
    set to_gate [expr {[selda::rule licon_diff_enc] + $licon + $gap}]
    set inv_x [expr {$last_x2 + 0.50 - [selda::rule poly_width] - $to_gate}]
    set inv_n [selda::fet MNI -type nfet_01v8 -w 0.60 -nf 1 -sc 1 -gate none -at [list $inv_x 0.275]]
    set inv_p [selda::fet MPI -type pfet_01v8_hvt -w 0.96 -nf 1 -sc 1 -gate none -at [list $inv_x $p_y]]
    lappend gates [dict get [lindex [dict get $inv_n fingers] 0] rect]
    set p_cols [concat [dict get $terms_p columns] [lrange [dict get $halves_p columns] 1 end]]
    set n_cols [dict get $stack_n columns]
    set gx [lmap gate $gates {expr {([lindex $gate 0] + [lindex $gate 2]) / 2}}]
    set n_bottom [expr {$n_y - [selda::rule poly_endcap]}]
    set p_top [expr {$p_y + $p_w + [selda::rule poly_endcap]}]
    set halves_top [expr {$p_y + $p_w_halves + [selda::rule poly_endcap]}]
    set half [expr {[selda::rule poly_width] / 2}]

    # Gates: straight through, pull-up only (2, 3), bridged (0 3 and 4 6 8)
    set bridge_y1 [expr {$p_top + [selda::rule poly_space]}]
    set bridge_y2 [expr {$bridge_y1 + [selda::rule poly_width]}]
    set pad_y1 [expr {$pc_y1 - $enc_dir}]
    set pad_y2 [expr {$pc_y2 + $enc_dir}]
    foreach index {0 1 2 3 4 5 6 7 8 9} {
        set x [lindex $gx $index]
        set top [expr {$index in {0 3 4 6 8} ? $bridge_y2 : ($index > 5 ? $halves_top : $p_top)}]
        set bottom [expr {$index == 2 ? $pad_y1 : ($index == 3 ? $p_y - [selda::rule poly_endcap] : $n_bottom)}]
        selda::rect poly [expr {$x - $half}] $bottom [expr {$x + $half}] $top
    }
    selda::rect poly [expr {[lindex $gx 0] - $half}] $bridge_y1 [expr {[lindex $gx 3] + $half}] $bridge_y2
    selda::rect poly [expr {[lindex $gx 4] - $half}] $bridge_y1 [expr {[lindex $gx 8] + $half}] $bridge_y2
    lassign [lindex $gates 10] x1 y1 x2
    selda::rect poly $x1 $y1 $x2 [lindex [dict get [lindex [dict get $inv_p fingers] 0] rect] 3]

    # Gate contacts: D left of gate 0, C2 and C5, B6, A7 and A9 (li1 along x),
    # I (li1 along y, clear of the Y strip)
    # D's contact keeps a li1 space from A1's pad and still lands on gate 0
    set contacts [dict create D [expr {[lindex $gx 1] - $licon * 1.5 - 2 * $li_over - $li_space}]]
    foreach {name index} {A1 1 C2 2 C5 5 B6 6 A7 7 A9 9 I 10} {
        dict set contacts $name [expr {[lindex $gx $index] - $licon / 2}]
    }
    set pads [dict create]
    dict for {name x} $contacts {
        selda::rect polyc $x $pc_y1 [expr {$x + $licon}] $pc_y2
        selda::rect poly [expr {$x - $enc}] $pad_y1 [expr {$x + $licon + $enc}] $pad_y2
        if {$name eq "I"} {
            dict set pads $name [list $x [expr {$pc_y1 - $li_over}] [expr {$x + $licon}] [expr {$pc_y2 + $li_over}]]
        } else {
            dict set pads $name [list [expr {$x - $li_over}] $pc_y1 [expr {$x + $licon + $li_over}] $pc_y2]
        }
    }
    # D's pad reaches the track at x = 0.23
    lassign [dict get $pads D] x1 y1 x2 y2
    dict set pads D [list [expr {min($x1, [selda::rule track_x0] - 0.01)}] $y1 $x2 $y2]
    dict for {name pad} $pads {
        selda::rect li1 {*}$pad
    }
    set strap_c [list [lindex [dict get $pads C2] 0] $pc_y1 [lindex [dict get $pads C5] 2] $pc_y2]
    set strap_a [list [lindex [dict get $pads A7] 0] $pc_y1 [lindex [dict get $pads A9] 2] $pc_y2]
    selda::rect li1 {*}$strap_c
    selda::rect li1 {*}$strap_a

    # Rails: VGND and VPWR columns
    foreach rect [list [dict get [lindex $n_cols 0] li] [dict get [lindex $n_cols 4] li] \
                       [dict get [lindex [dict get $inv_n columns] 0] li]] {
        lassign $rect x1 y1 x2 y2
        selda::rect li1 $x1 0 $x2 $y2
    }
    foreach rect [list [dict get [lindex $p_cols 0] li] [dict get [lindex $p_cols 6] li] \
                       [dict get [lindex [dict get $inv_p columns] 0] li]] {
        lassign $rect x1 y1 x2 y2
        selda::rect li1 $x1 $y1 $x2 $height
    }

    # yb in the pull-down's long column, under the pull-up's yb; li1 across, clear of m
    lassign [dict get [lindex $p_cols 3] li] yb_x1
    set yb_y1 [expr {$n_y + ($n_w - $licon) / 2}]
    set yb_y2 [expr {$yb_y1 + $licon}]
    selda::rect ndiffc $yb_x1 $yb_y1 [expr {$yb_x1 + $licon}] $yb_y2
    selda::rect li1 [expr {$yb_x1 - $li_over}] $yb_y1 [expr {$yb_x1 + $licon + $li_over}] $yb_y2

    # m: both columns joined under the pull-down
    set under_y2 [expr {$yb_y1 - $li_space}]
    set under_y1 [expr {$under_y2 - $li_width}]
    foreach column {1 3} {
        lassign [dict get [lindex $n_cols $column] li] x1 y1 x2 y2
        selda::rect li1 $x1 $under_y1 $x2 $y2
    }
    selda::rect li1 [lindex [dict get [lindex $n_cols 1] li] 0] $under_y1 \
        [lindex [dict get [lindex $n_cols 3] li] 2] $under_y2

    # met1 rows: A over the pull-up's diffusion, clear of the contact row;
    # yb's upper row above it, and its lower row over the pull-down
    set a_y1 [expr {$pc_y2 + $m1_dir + $m1_space}]
    set a_y2 [expr {$a_y1 + [selda::rule m1_width]}]
    set top_y1 [expr {$a_y2 + $m1_space}]
    set top_y2 [expr {$top_y1 + $cut + 2 * $m1_dir}]
    set top_cut [expr {($top_y1 + $top_y2) / 2}]
    set low_cut [expr {($yb_y1 + $yb_y2) / 2}]
    set low_y1 [expr {$low_cut - $cut / 2 - $m1_dir}]
    set low_y2 [expr {$low_cut + $cut / 2 + $m1_dir}]
    set pad_cut [expr {($pc_y1 + $pc_y2) / 2}]

    # A: gate 1's pad to the strap, over gate 8
    set a_left [lindex $gx 1]
    set a_right [lindex $gx 8]
    foreach x [list $a_left $a_right] {
        selda::mcon_at $x $pad_cut
        selda::rect met1 [expr {$x - $m1_w / 2}] [expr {$pad_cut - $cut / 2 - $m1_dir}] [expr {$x + $m1_w / 2}] $a_y2
    }
    selda::rect met1 [expr {$a_left - $m1_w / 2}] $a_y1 [expr {$a_right + $m1_w / 2}] $a_y2

    # yb: both pull-up columns on the upper row, both pull-down columns on the
    # lower, joined between gate 9 and the inverter and on to its gate
    set up_x [list]
    foreach column {3 8} {
        lassign [dict get [lindex $p_cols $column] li] x1 y1 x2 y2
        selda::rect li1 $x1 $y1 $x2 [expr {$top_cut + $cut / 2 + $li_over}]
        set x [expr {($x1 + $x2) / 2}]
        selda::mcon_at $x $top_cut
        lappend up_x $x
    }
    set down_x [list [expr {$yb_x1 + $licon / 2}]]
    lassign [dict get [lindex $n_cols 6] li] x1 y1 x2 y2
    lappend down_x [expr {($x1 + $x2) / 2}]
    foreach x $down_x {
        selda::mcon_at $x $low_cut
    }
    # The join keeps clear of a router's met1 on A's last track crossing
    set track [lindex [selda::template::track_in A [list [expr {[lindex $strap_a 2] - 0.46}] $pc_y1 [lindex $strap_a 2] $pc_y2]] 0]
    set join_x [expr {$track + $m1_w + $m1_dir + $m1_space}]
    set left [expr {min([lindex $up_x 0], [lindex $down_x 0]) - $m1_w / 2}]
    selda::rect met1 $left $top_y1 [expr {$join_x + $m1_w / 2}] $top_y2
    selda::rect met1 $left $low_y1 [expr {$join_x + $m1_w / 2}] $low_y2
    selda::rect met1 [expr {$join_x - $m1_w / 2}] $low_y1 [expr {$join_x + $m1_w / 2}] $top_y2
    set i_x [expr {[lindex $gx 10]}]
    selda::mcon_at $i_x $pad_cut
    selda::rect met1 [expr {$join_x - $m1_w / 2}] [expr {$pad_cut - $cut / 2 - $m1_dir}] \
        [expr {$i_x + $cut / 2 + $m1_enc}] [expr {$pad_cut + $cut / 2 + $m1_dir}]

    # Y: both inverter outputs on a strip at the right edge
    set output [selda::template::output_strip -n $inv_n -p $inv_p -column 1 -side right -width $width]

    # Pins on hd track crossings
    set pins {}
    lappend pins [selda::template::pin A $strap_a]
    lappend pins [selda::template::pin B [dict get $pads B6]]
    lappend pins [selda::template::pin C $strap_c]
    lappend pins [selda::template::pin D [dict get $pads D]]
    lappend pins [selda::template::pin Y $output -class output]
    return [dict create sites 12 width $width pins $pins \
        devices [list $stack_n $terms_p $halves_p $inv_n $inv_p]]
}
