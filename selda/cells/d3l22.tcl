# ==========================================================================
#  d3l22.tcl : d3l22, Y = A B from a split NAND2 stack and an inverter
# ==========================================================================

dict set drives d3l22 {1}

# Columns, left to right (x of gates, um):
#   ndiff  [VGND] B [x1] A [Yb] B [x2] A [VGND] I [Y]     gates 0.43 0.85 1.27 1.69 2.175
#   pdiff                  [VPWR] B [Yb] A [VPWR] I [Y]
# The NAND2 pull-down is split into a VGND-B-A-Yb half and a VGND-A-B-Yb half
# that share Yb, so that the inner nodes x1 and x2 draw the same charge
# whichever input of a token arrives first. The gates interleave B A B A:
#   B: gates 0 and 2, joined by a poly bridge over the pull-up
#   A: gate 1, inside the B loop, and gate 3, joined by li1 over gate 2
#   Yb: trapped under the A strap, so it reaches the pull-up and the
#       inverter's gate on met1
proc d3l22 {args} {
    set option [selda::options d3l22 {drive 1} $args]
    set frame [selda::template::row -sites 6]
    selda::rules::locals

    # Devices
    set nand_n [selda::fet MN -type nfet_01v8 -w 0.36 -nf 4 -shared source -sc 1 -gate none \
        -at {0.17 0.275} -contacts {1 0 1 0 0}]
    set inv_n  [selda::fet MNI -type nfet_01v8 -w 0.60 -nf 1 -sc 1 -gate none -at {1.915 0.275}]
    set nand_p [selda::fet MP -type pfet_01v8_hvt -w 0.42 -nf 2 -shared source -sc 1 -gate none \
        -at {1.01 1.485} -contacts {1 1 0}]
    set inv_p  [selda::fet MPI -type pfet_01v8_hvt -w 0.96 -nf 1 -sc 1 -gate none -at {1.915 1.485}]
    set gates [lmap finger [concat [dict get $nand_n fingers] [dict get $inv_n fingers]] {dict get $finger rect}]
    lassign $gates g0 g1 g2 g3 g4
    set p_top [lindex [dict get [lindex [dict get $nand_p fingers] 0] rect] 3]
    set p_inv_top [lindex [dict get [lindex [dict get $inv_p fingers] 0] rect] 3]

    # Poly: B (gates 0 and 2) joined over the pull-up, A (gate 3) through the pull-up
    set bridge_y1 [expr {$p_top + [selda::rule poly_space]}]
    set bridge_y2 [expr {$bridge_y1 + [selda::rule poly_width]}]
    selda::rect poly [lindex $g0 0] [lindex $g0 1] [lindex $g0 2] $bridge_y2
    selda::rect poly [lindex $g2 0] [lindex $g2 1] [lindex $g2 2] $bridge_y2
    selda::rect poly [lindex $g0 0] $bridge_y1 [lindex $g2 2] $bridge_y2
    selda::rect poly [lindex $g3 0] [lindex $g3 1] [lindex $g3 2] $p_top
    selda::rect poly [lindex $g1 0] [lindex $g1 1] [lindex $g1 2] [expr {$pc_y2 + $enc_dir}]
    selda::rect poly [lindex $g4 0] [lindex $g4 1] [lindex $g4 2] $p_inv_top

    # Gate contacts in the hd poly contact row: B left of gate 0, A on gates 1
    # and 3, I on gate 4, each centred on its gate
    set centre {rect {expr {([lindex $rect 0] + [lindex $rect 2] - [selda::rule licon]) / 2}}}
    set contacts [dict create B 0.155 A1 [apply $centre $g1] A3 [apply $centre $g3] I [apply $centre $g4]]
    set pads [dict create]
    dict for {name x} $contacts {
        selda::rect polyc $x $pc_y1 [expr {$x + $licon}] $pc_y2
        selda::rect poly [expr {$x - $enc}] [expr {$pc_y1 - $enc_dir}] [expr {$x + $licon + $enc}] [expr {$pc_y2 + $enc_dir}]
        dict set pads $name [list $x [expr {$pc_y1 - $li_over}] [expr {$x + $licon}] [expr {$pc_y2 + $li_over}]]
    }
    selda::rect poly [expr {[dict get $contacts B] - $enc}] [expr {$pc_y1 - $enc_dir}] [lindex $g0 2] [expr {$pc_y2 + $enc_dir}]
    dict for {name pad} $pads {
        selda::rect li1 {*}$pad
    }
    # A: one li1 strap from gate 1 to gate 3, over gate 2
    set strap [list [dict get $contacts A1] $pc_y1 [expr {[dict get $contacts A3] + $licon}] $pc_y2]
    selda::rect li1 {*}$strap

    # li1 wiring: VGND and VPWR columns to the rails
    set n_cols [dict get $nand_n columns]
    set p_cols [dict get $nand_p columns]
    foreach rect [list [dict get [lindex $n_cols 0] li] [dict get [lindex [dict get $inv_n columns] 0] li]] {
        lassign $rect x1 y1 x2 y2
        selda::rect li1 $x1 0 $x2 $y2
    }
    foreach rect [list [dict get [lindex $p_cols 0] li] [dict get [lindex [dict get $inv_p columns] 0] li]] {
        lassign $rect x1 y1 x2 y2
        selda::rect li1 $x1 $y1 $x2 $height
    }

    # Yb on met1: pull-down output, pull-up output and the inverter's gate
    set m1_gap [expr {$m1_space + [selda::rule rail_width] / 2}]
    set cut_half [expr {$cut / 2}]
    lassign [dict get [lindex $n_cols 2] li] nx1 ny1 nx2 ny2
    lassign [dict get [lindex $p_cols 1] li] px1 py1 px2 py2
    lassign [dict get $pads I] ix1 iy1 ix2 iy2
    set down [selda::via li1 met1 -at [list [expr {($nx1 + $nx2) / 2}] [expr {$m1_gap + $m1_enc + $cut_half}]]]
    set up   [selda::via li1 met1 -at [list [expr {($px1 + $px2) / 2}] [expr {($py1 + $py2) / 2}]]]
    set gate [selda::via li1 met1 -at [list [expr {($ix1 + $ix2) / 2}] [expr {($iy1 + $iy2) / 2}]]]
    lassign [dict get [lindex [dict get $down layers] end] rect] dx1 dy1 dx2 dy2
    lassign [dict get [lindex [dict get $up layers] end] rect] ux1 uy1 ux2 uy2
    lassign [dict get [lindex [dict get $gate layers] end] rect] gx1 gy1 gx2 gy2
    selda::rect met1 [expr {$dx1 + $m1_enc}] $dy1 [expr {$dx1 + $m1_enc + $m1_w}] $uy2
    selda::rect met1 [expr {$dx1 + $m1_enc}] $uy1 [expr {$gx2 - $m1_enc}] $uy2
    selda::rect met1 [expr {$gx2 - $m1_w - $m1_enc}] $gy1 [expr {$gx2 - $m1_enc}] $uy2

    # Y: both output columns, joined at the right edge, clear of the inverter's gate contact
    set output [selda::template::output_strip -n $inv_n -p $inv_p -column 1 -side right -width [dict get $frame width]]

    # Pins on hd track crossings
    set pins {}
    lappend pins [selda::template::pin A $strap]
    lappend pins [selda::template::pin B [dict get $pads B]]
    lappend pins [selda::template::pin Y $output -class output]
    return [dict create sites 6 width [dict get $frame width] pins $pins \
        devices [list $nand_n $inv_n $nand_p $inv_p]]
}
