# ==========================================================================
#  d3l12.tcl : d3l12, Y = A + B from a split NOR2 stack and an inverter
# ==========================================================================

dict set drives d3l12 {1}

# Columns, left to right (x of gates, um):
#   pdiff  [VPWR] A [p1] B [yb] A [p2] B [VPWR] I [Y]     gates 0.43 0.85 1.27 1.69 2.175
#   ndiff  [VGND] A [yb]          [yb] B [VGND] I [Y]
# The NOR2 pull-up is split into a VPWR-A-B-yb half and a VPWR-B-A-yb half
# that share yb, so that the inner nodes p1 and p2 draw the same charge
# whichever input of a token arrives first. The gates interleave A B A B:
#   A: gates 0 and 2, joined by a poly bridge over the pull-up; gate 0 runs
#      on down to A's nfet
#   B: gates 1 and 3, joined by a poly bar in the contact row that passes
#      under the end of gate 2; gate 3 runs on down to B's nfet
# With both inputs joined in poly, yb leaves its pull-up column on li1 over
# gate 2 and the bar, and reaches both nfets and the inverter's gate without met1.
proc d3l12 {args} {
    set option [selda::options d3l12 {drive 1} $args]
    set frame [selda::template::row -sites 6]
    selda::rules::locals
    set poly_space [selda::rule poly_space]
    set poly_width [selda::rule poly_width]

    # Devices. The inverter's nfet is 0.45 um, not hd's 0.65: the split pull-up
    # already lets Y fall well ahead of or2_1, and the smaller gate on yb speeds the rise.
    set nor_p [selda::fet MP -type pfet_01v8_hvt -w 0.42 -nf 4 -shared source -sc 1 -gate none \
        -at {0.17 1.485} -contacts {1 0 1 0 0}]
    set inv_p [selda::fet MPI -type pfet_01v8_hvt -w 0.96 -nf 1 -sc 1 -gate none -at {1.915 1.485}]
    set nor_a [selda::fet MNA -type nfet_01v8 -w 0.36 -nf 1 -shared source -sc 1 -gate none \
        -at {0.17 0.275} -contacts {1 1}]
    set nor_b [selda::fet MNB -type nfet_01v8 -w 0.36 -nf 1 -shared source -sc 1 -gate none \
        -at {1.43 0.275} -contacts {1 0}]
    set inv_n [selda::fet MNI -type nfet_01v8 -w 0.45 -nf 1 -sc 1 -gate none -at {1.915 0.275}]
    set gates [lmap finger [concat [dict get $nor_p fingers] [dict get $inv_p fingers]] {dict get $finger rect}]
    lassign $gates g0 g1 g2 g3 g4
    set a_n [dict get [lindex [dict get $nor_a fingers] 0] rect]
    set b_n [dict get [lindex [dict get $nor_b fingers] 0] rect]
    set i_n [dict get [lindex [dict get $inv_n fingers] 0] rect]
    set p_top [lindex $g0 3]

    # Poly: A bridged over the pull-up, B barred under gate 2's end.
    # The bridge is 0.305 um tall, not 0.15, so that A's pin carries as much as
    # B's, which yb couples into through the bar, gate 3's neighbour I and li1.
    set bridge_y1 [expr {$p_top + $poly_space}]
    set bridge_y2 [expr {$bridge_y1 + 0.305}]
    selda::rect poly [lindex $g0 0] [lindex $a_n 1] [lindex $g0 2] $bridge_y2
    selda::rect poly [lindex $g2 0] [lindex $g2 1] [lindex $g2 2] $bridge_y2
    selda::rect poly [lindex $g0 0] $bridge_y1 [lindex $g2 2] $bridge_y2
    set bar_y2 [expr {[lindex $g2 1] - $poly_space}]
    set bar_y1 [expr {$bar_y2 - $poly_width}]
    selda::rect poly [lindex $g1 0] $bar_y1 [lindex $g1 2] [lindex $g1 3]
    selda::rect poly [lindex $g3 0] [lindex $b_n 1] [lindex $g3 2] [lindex $g3 3]
    selda::rect poly [lindex $g1 0] $bar_y1 [lindex $g3 2] $bar_y2
    selda::rect poly [lindex $g4 0] [lindex $i_n 1] [lindex $g4 2] [lindex $g4 3]

    # Gate contacts in the hd poly contact row: A left of gate 0, B on gate 1, I on gate 4
    set centre {rect {expr {([lindex $rect 0] + [lindex $rect 2] - [selda::rule licon]) / 2}}}
    set contacts [dict create A 0.155 B [apply $centre $g1] I [apply $centre $g4]]
    set pads [dict create]
    dict for {name x} $contacts {
        selda::rect polyc $x $pc_y1 [expr {$x + $licon}] $pc_y2
        selda::rect poly [expr {$x - $enc}] [expr {$pc_y1 - $enc_dir}] [expr {$x + $licon + $enc}] [expr {$pc_y2 + $enc_dir}]
        dict set pads $name [list $x [expr {$pc_y1 - $li_over}] [expr {$x + $licon}] [expr {$pc_y2 + $li_over}]]
    }
    selda::rect poly [expr {[dict get $contacts A] - $enc}] [expr {$pc_y1 - $enc_dir}] [lindex $g0 2] [expr {$pc_y2 + $enc_dir}]
    # B's pad reaches the track at x = 0.69
    lassign [dict get $pads B] x1 y1 x2 y2
    dict set pads B [list [expr {[selda::rule track_x0] + [selda::rule track_x_pitch] - $li_width / 2}] $y1 $x2 $y2]
    dict for {name pad} $pads {
        selda::rect li1 {*}$pad
    }

    # li1 wiring: rail columns
    foreach rect [list [dict get [lindex [dict get $nor_a columns] 0] li] [dict get [lindex [dict get $inv_n columns] 0] li]] {
        lassign $rect x1 y1 x2 y2
        selda::rect li1 $x1 0 $x2 $y2
    }
    foreach rect [list [dict get [lindex [dict get $nor_p columns] 0] li] [dict get [lindex [dict get $inv_p columns] 0] li]] {
        lassign $rect x1 y1 x2 y2
        selda::rect li1 $x1 $y1 $x2 $height
    }

    # yb on li1: a riser over gate 2 from the pull-up column, clear of B's pad,
    # a run along the contact row to I, and a run along the nfets' columns
    lassign [dict get [lindex [dict get $nor_p columns] 2] li] px1 py1 px2 py2
    lassign [dict get [lindex [dict get $nor_a columns] 1] li] ax1 ay1 ax2 ay2
    lassign [dict get [lindex [dict get $nor_b columns] 0] li] bx1 by1 bx2 by2
    lassign [dict get $pads B] padx1 pady1 padx2 pady2
    lassign [dict get $pads I] ix1 iy1 ix2 iy2
    set riser_x1 [expr {$padx2 + $li_space}]
    set run_y2 $ay2
    set run_y1 [expr {$ay2 - $li_width}]
    selda::rect li1 $riser_x1 $run_y1 [expr {$riser_x1 + $li_width}] $py2
    selda::rect li1 $riser_x1 [expr {$iy2 - $li_width}] $ix1 $iy2
    selda::rect li1 $ax1 $run_y1 $bx2 $run_y2

    # Y: both output columns, joined at the right edge, clear of the inverter's gate contact
    set output [selda::template::output_strip -n $inv_n -p $inv_p -column 1 -side right -width [dict get $frame width]]

    # Pins on hd track crossings
    set pins {}
    lappend pins [selda::template::pin A [dict get $pads A]]
    lappend pins [selda::template::pin B [dict get $pads B]]
    lappend pins [selda::template::pin Y $output -class output]
    return [dict create sites 6 width [dict get $frame width] pins $pins \
        devices [list $nor_p $inv_p $nor_a $nor_b $inv_n]]
}
