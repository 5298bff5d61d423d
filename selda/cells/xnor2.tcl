# ==========================================================================
#  xnor2.tcl : xnor2, Y = !(A ^ B) from a NAND2 and an OAI21
# ==========================================================================

dict set drives xnor2 {1}

# Columns, left to right (gates 0.43 0.85 | 1.82 2.24 2.66):
#   ndiff  [VGND] A [s] B [n1]  [t] B [VGND] A [t] N [Y]
#   pdiff  [VPWR] A [n1] B [VPWR]  [VPWR] B [u] A [Y] N [VPWR]
# A is next to VGND in the NAND's stack and B next to VPWR in the OAI's
# series pull-up, so that each input has one outer and one inner device.
# A's gates are joined by a poly bridge over the pull-ups, B's by a strip
# across the middle. n1 and the second Y column are joined on met1.
proc xnor2 {args} {
    set option [selda::options xnor2 {drive 1} $args]
    set frame [selda::template::row -sites 7]
    selda::rules::locals
    set width [dict get $frame width]
    set n_y 0.27
    set n_w 0.42
    set p_y 1.485
    set p_w 0.60

    # Devices; the OAI's VGND column between B and A is contacted below
    set nand_n [selda::fet MN -type nfet_01v8 -w 0.60 -nf 2 -shared source -sc 1 -gate none \
        -at [list 0.17 $n_y] -contacts {1 0 1}]
    set nand_p [selda::fet MP -type pfet_01v8_hvt -w $p_w -nf 2 -shared source -sc 1 -gate none \
        -at [list 0.17 $p_y] -contacts {1 1 1}]
    set oai_n  [selda::fet MNO -type nfet_01v8 -w $n_w -nf 3 -shared source -sc 1 -gate none \
        -at [list 1.56 $n_y] -contacts {1 0 1 1}]
    set oai_p  [selda::fet MPO -type pfet_01v8_hvt -w $p_w -nf 3 -shared source -sc 1 -gate none \
        -at [list 1.56 $p_y] -contacts {1 0 1 1}]
    lassign [lmap finger [concat [dict get $nand_n fingers] [dict get $oai_n fingers]] {dict get $finger rect}] \
        a1 b1 b2 a2 gn
    set p_top [lindex [dict get [lindex [dict get $nand_p fingers] 0] rect] 3]
    set nand_n_cols [dict get $nand_n columns]
    set nand_p_cols [dict get $nand_p columns]
    set oai_n_cols [dict get $oai_n columns]
    set oai_p_cols [dict get $oai_p columns]

    # Gates straight through both rows; A bridged over the pull-ups
    set bridge_y1 [expr {$p_top + [selda::rule poly_space]}]
    set bridge_y2 [expr {$bridge_y1 + [selda::rule poly_width]}]
    foreach gate [list $b1 $b2 $gn] {
        lassign $gate x1 y1 x2
        selda::rect poly $x1 $y1 $x2 $p_top
    }
    foreach gate [list $a1 $a2] {
        lassign $gate x1 y1 x2
        selda::rect poly $x1 $y1 $x2 $bridge_y2
    }
    selda::rect poly [lindex $a1 0] $bridge_y1 [lindex $a2 2] $bridge_y2

    # Gate contacts: A and N centred on their gates, B on a strip across the middle
    set centre {rect {expr {([lindex $rect 0] + [lindex $rect 2] - [selda::rule licon]) / 2}}}
    set contacts [dict create A [apply $centre $a1] B 1.47 N [apply $centre $gn]]
    set pads [dict create]
    dict for {name x} $contacts {
        selda::rect polyc $x $pc_y1 [expr {$x + $licon}] $pc_y2
        selda::rect poly [expr {$x - $enc}] [expr {$pc_y1 - $enc_dir}] [expr {$x + $licon + $enc}] [expr {$pc_y2 + $enc_dir}]
        dict set pads $name [list [expr {$x - $li_over}] $pc_y1 [expr {$x + $licon + $li_over}] $pc_y2]
    }
    selda::rect poly [lindex $b1 0] [expr {$pc_y1 - $enc_dir}] [lindex $b2 2] [expr {$pc_y2 + $enc_dir}]
    # B's stub up and down the gap between the NAND and the OAI stands in for
    # the poly that A's bridge carries, so that the two inputs load alike
    set nand_x2 [lindex [lindex [dict get $nand_n diffusion] 0] 2]
    set stub_x1 [expr {$nand_x2 + [selda::rule poly_diff_space]}]
    selda::rect poly $stub_x1 [lindex $b1 1] [expr {$stub_x1 + [selda::rule poly_width]}] $p_top
    # A's pad reaches the track at x = 0.69
    lassign [dict get $pads A] x1 y1 x2 y2
    dict set pads A [list $x1 $y1 [expr {[selda::rule track_x0] + [selda::rule track_x_pitch] + $li_width / 2}] $y2]
    dict for {name pad} $pads {
        selda::rect li1 {*}$pad
    }

    # Rails
    set vgnd_x1 [expr {[lindex $b2 2] + $gap}]
    set cut_y1 [expr {$n_y + ($n_w - $licon) / 2}]
    selda::rect ndiffc $vgnd_x1 $cut_y1 [expr {$vgnd_x1 + $licon}] [expr {$cut_y1 + $licon}]
    # across, not along: its top stays level with the cut, under the t strap
    selda::rect li1 [expr {$vgnd_x1 - $li_over}] 0 [expr {$vgnd_x1 + $licon + $li_over}] [expr {$cut_y1 + $licon}]
    lassign [dict get [lindex $nand_n_cols 0] li] x1 y1 x2 y2
    selda::rect li1 $x1 0 $x2 $y2
    foreach rect [list [dict get [lindex $nand_p_cols 0] li] [dict get [lindex $nand_p_cols 2] li] \
                       [dict get [lindex $oai_p_cols 0] li] [dict get [lindex $oai_p_cols 3] li]] {
        lassign $rect x1 y1 x2 y2
        selda::rect li1 $x1 $y1 $x2 $height
    }

    # t: both columns joined over the OAI's pull-down, clear of the VGND column
    set link_y1 [expr {$cut_y1 + $licon + $li_space}]
    set link_y2 [expr {$link_y1 + $li_width}]
    foreach column {0 2} {
        lassign [dict get [lindex $oai_n_cols $column] li] x1 y1 x2 y2
        selda::rect li1 $x1 $y1 $x2 $link_y2
    }
    selda::rect li1 [lindex [dict get [lindex $oai_n_cols 0] li] 0] $link_y1 \
        [lindex [dict get [lindex $oai_n_cols 2] li] 2] $link_y2

    # met1 rows: clear of the rails, over li1 drawn apart, so cuts go in bare
    set low_y [expr {[selda::rule rail_width] / 2 + $m1_space + $m1_dir + $cut / 2}]
    set top_y2 [expr {$height - [selda::rule rail_width] / 2 - $m1_space}]
    set top_y1 [expr {$top_y2 - $m1_w}]

    # n1: NAND outputs to the OAI's gate, over the top
    set n1_n [dict get [lindex $nand_n_cols 2] li]
    set n1_p [dict get [lindex $nand_p_cols 1] li]
    set nx [expr {([lindex $n1_n 0] + [lindex $n1_n 2]) / 2}]
    set px [expr {([lindex $n1_p 0] + [lindex $n1_p 2]) / 2}]
    set py [expr {([lindex $n1_p 1] + [lindex $n1_p 3]) / 2}]
    lassign [dict get $pads N] gx1 gy1 gx2 gy2
    set gx [expr {($gx1 + $gx2) / 2}]
    set gy [expr {($gy1 + $gy2) / 2}]
    selda::mcon_at $nx $low_y
    selda::mcon_at $px $py
    selda::mcon_at $gx $gy
    selda::rect met1 [expr {$nx - $m1_w / 2}] [expr {$low_y - $cut / 2 - $m1_dir}] [expr {$nx + $m1_w / 2}] $top_y2
    selda::rect met1 [expr {$px - $m1_w / 2}] [expr {$py - $cut / 2 - $m1_dir}] [expr {$px + $m1_w / 2}] $top_y2
    selda::rect met1 [expr {$gx - $m1_w / 2}] [expr {$gy - $cut / 2 - $m1_dir}] [expr {$gx + $m1_w / 2}] $top_y2
    selda::rect met1 [expr {$px - $m1_w / 2}] $top_y1 [expr {$gx + $m1_w / 2}] $top_y2

    # Y: the pull-up's column, reached over gate A, down to the pull-down's
    set y_p [dict get [lindex $oai_p_cols 2] li]
    set y_n [dict get [lindex $oai_n_cols 3] li]
    set yx [expr {[lindex $a2 0] - $li_space + $cut / 2 - 0.01}]
    set yy [expr {([lindex $y_p 1] + [lindex $y_p 3]) / 2}]
    selda::rect li1 [expr {$yx - $cut / 2}] [expr {$yy - $cut / 2}] [lindex $y_p 2] [expr {$yy + $cut / 2}]
    set ox [expr {([lindex $y_n 0] + [lindex $y_n 2]) / 2}]
    selda::mcon_at $yx $yy
    selda::mcon_at $ox $low_y
    selda::rect met1 [expr {$yx - $m1_w / 2}] [expr {$low_y - $cut / 2 - $m1_enc}] [expr {$yx + $m1_w / 2}] [expr {$yy + $cut / 2 + $m1_dir}]
    selda::rect met1 [expr {$yx - $m1_w / 2}] [expr {$low_y - $cut / 2 - $m1_enc}] [expr {$ox + $cut / 2 + $m1_dir}] [expr {$low_y + $cut / 2 + $m1_enc}]

    # Pins on hd track crossings
    set pins {}
    lappend pins [selda::template::pin A [dict get $pads A]]
    lappend pins [selda::template::pin B [dict get $pads B]]
    lappend pins [selda::template::pin Y $y_n -class output]
    return [dict create sites 7 width $width pins $pins \
        devices [list $nand_n $nand_p $oai_n $oai_p]]
}
