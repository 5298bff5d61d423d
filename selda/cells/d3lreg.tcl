# ==========================================================================
#  d3lreg.tcl : d3lreg, two register C-elements and their completion XNOR
# ==========================================================================

dict set drives d3lreg {1}

namespace eval d3lreg {}

# Contact cut, lower left corner at x y
proc d3lreg::cut {layer x y} {
    set size [selda::rule licon]
    selda::rect $layer $x $y [expr {$x + $size}] [expr {$y + $size}]
}

# Gate contact centred at x in the contact row; -li and -poly give the
# pads' long side, along x or across it
proc d3lreg::gate_contact {x args} {
    set option [selda::options gate_contact {li across poly across} $args]
    set size [selda::rule licon]
    set over [selda::rule li_licon_enc_dir]
    set enc [selda::rule licon_poly_enc]
    set enc_dir [selda::rule licon_poly_enc_dir]
    set y1 [selda::rule pc_y1]
    set y2 [expr {$y1 + $size}]
    set x1 [expr {$x - $size / 2}]
    set x2 [expr {$x + $size / 2}]
    if {[dict get $option poly] eq "across"} {
        selda::rect poly [expr {$x1 - $enc}] [expr {$y1 - $enc_dir}] [expr {$x2 + $enc}] [expr {$y2 + $enc_dir}]
    } else {
        selda::rect poly [expr {$x1 - $enc_dir}] [expr {$y1 - $enc}] [expr {$x2 + $enc_dir}] [expr {$y2 + $enc}]
    }
    selda::rect polyc $x1 $y1 $x2 $y2
    if {[dict get $option li] eq "across"} {
        set pad [list $x1 [expr {$y1 - $over}] $x2 [expr {$y2 + $over}]]
    } else {
        set pad [list [expr {$x1 - $over}] $y1 [expr {$x2 + $over}] $y2]
    }
    selda::rect li1 {*}$pad
    return $pad
}

# mcon and its met1 pad, long along x or y
proc d3lreg::mcon {x y along} {
    set half [expr {[selda::rule mcon] / 2}]
    set enc [selda::rule m1_mcon_enc]
    set enc_dir [selda::rule m1_mcon_enc_dir]
    selda::mcon_at $x $y
    if {$along eq "x"} {
        set pad [list [expr {$x - $half - $enc_dir}] [expr {$y - $half - $enc}] [expr {$x + $half + $enc_dir}] [expr {$y + $half + $enc}]]
    } else {
        set pad [list [expr {$x - $half - $enc}] [expr {$y - $half - $enc_dir}] [expr {$x + $half + $enc}] [expr {$y + $half + $enc_dir}]]
    }
    selda::rect met1 {*}$pad
    return $pad
}

# Minimum met1 wire through a list of points
proc d3lreg::wire {args} {
    set half [expr {[selda::rule m1_width] / 2}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} {
            break
        }
        selda::rect met1 [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Columns of d3lreg_1, left to right, the XNOR, a break, then the register:
#   ndiff  [KO] N [t] X [G] Y [s1] X [n1] Y [s2] X [G] Y [t]
#          [Q0] I [G] K [m0] F [yb0] K [x0] D0 [m0] D0 [G] D1 [m1] D1 [x1] K [yb1] F [m1] K [G] I [Q1]
#   pdiff  [KO] N [P] X [n1] Y [P] X [u2] Y [KO] X [u1] Y [P]
#          [Q0] I [P] K [mp0] F [yb0] K [xp0] D0 [mp0] D0 [P] D1 [mp1] D1 [xp1] K [yb1] F [mp1] K [P] I [Q1]
# X gates take Q1 and Y gates Q0; each bit's F takes its own Q and I its
# yb. The two bits share the rail column between D0 and D1, and one poly
# bridge over the set stacks joins KI's four gates.
# The reset variants put a two-gate stage where each inverter is: NOR
# with RST, or for bit 0 of d3lreg_rd0 a NAND with RSTB, whose inverter
# ends d3lreg_rd0. Nets on met1: n1, VGND from the two columns over t,
# each yb from its riser to its output gate, Q1 from the register to the
# XNOR, and the reset nets.
proc d3lreg {args} {
    set option [selda::options d3lreg {drive 1 reset none} $args]
    set reset [dict get $option reset]
    switch -- $reset {
        none  { lassign {inv inv}    left right }
        zero  { lassign {nor nor}    left right }
        data0 { lassign {nand norinv} left right }
        default { error "selda::d3lreg: -reset '$reset' is not none, zero or data0" }
    }
    selda::rules::locals
    set poly_w  [selda::rule poly_width]
    set endcap  [selda::rule poly_endcap]
    set space   [selda::rule poly_space]
    set past    [selda::rule diff_past_gate]
    set clear   [selda::rule poly_diff_space]
    set site_w  [selda::rule site_width]
    set half    [expr {$licon / 2}]

    # --------------------------------------------------------------------
    #  Gate columns
    # --------------------------------------------------------------------
    # Output stages: Y0 and Y1 take yb, S0 and S1 RST or RSTB, RI is the
    # RSTB inverter. Pitches are 0.36 over a bare column and 0.42 over a
    # contact, wider where the diffusion steps or where neighbouring gate
    # contacts, or p contacts under a li1 run, need the room.
    set plan {N 0.395 X1 0.52 Y2 0.42 X3 0.475 Y4 0.42 X5 0.42 Y6 0.42}
    switch -- $left {
        inv     { lappend plan Y0 0.97 Ka 0.535 }
        default { lappend plan Y0 0.97 S0 0.48 Ka 0.50 }
    }
    lappend plan F0 0.50 Kb 0.42 D0a 0.36 D0b 0.42 D1a 0.42 D1b 0.42 Kc 0.36 F1 0.42 Kd 0.50
    switch -- $right {
        inv    { lappend plan Y1 0.535;                set margin 0.435 }
        nor    { lappend plan S1 0.50 Y1 0.48;         set margin 0.515 }
        norinv { lappend plan S1 0.50 Y1 0.48 RI 0.94; set margin 0.585 }
    }
    set x 0
    foreach {name pitch} $plan {
        set x [expr {$x + $pitch}]
        set gl($name) $x
        set gr($name) [expr {$x + $poly_w}]
        set gc($name) [expr {$x + $poly_w / 2}]
    }
    set last [lindex $plan end-1]
    set sites [expr {int(ceil(($gr($last) + $margin) / $site_w - 1e-6))}]
    set frame [selda::template::row -sites $sites]
    set width [dict get $frame width]
    set inner0 [expr {$left eq "inv" ? "Y0" : "S0"}]
    set inner1 [expr {$right eq "inv" ? "Y1" : "S1"}]

    # --------------------------------------------------------------------
    #  Rows
    # --------------------------------------------------------------------
    set n_x   0.235
    set n_st  0.5
    set n_inv 0.275
    set p_y   1.485
    set p_top(N) [expr {$p_y + 0.85}]
    set p_top(A) [expr {$p_y + 0.90}]
    set p_top(O) [expr {$p_y + 0.57}]
    set p_top(S) [expr {$p_y + 0.60}]
    set p_top(I) [expr {$p_y + 0.96}]
    set p_top(R) [expr {$p_y + 1.00}]
    set p_top(V) [expr {$p_y + 0.60}]
    set nfet  {-type nfet_01v8 -shared source -sc 1 -gate none}
    set pfet  {-type pfet_01v8_hvt -shared source -sc 1 -gate none}

    # --------------------------------------------------------------------
    #  Devices
    # --------------------------------------------------------------------
    # Columns are drawn bare and contacted below. Where the diffusion
    # steps, each side stops 0.25 past its own gate (poly.7) and 0.075
    # short of the other (poly.4); bare columns at 0.36 come from devices
    # whose ends overlap. The outer ends of the NOR and NAND stages reach
    # 0.03 further, so that their contacts may sit 0.04 from the
    # diffusion's edge along y (licon.5c).
    set devices {}
    set start [expr {$gl(N) - $past - 0.01}]
    lappend devices [selda::fet MNX {*}$nfet -w 0.65 -nf 7 -at [list $start $n_x] \
        -contacts {0 0 0 0 0 0 0 0} -extra {0.01 0.10 0 0.055 0 0 0 0.01}]
    lappend devices [selda::fet MPN {*}$pfet -w 0.85 -nf 1 -at [list $start $p_y] \
        -contacts {0 0} -extra {0.01 0}]
    lappend devices [selda::fet MPA {*}$pfet -w 0.90 -nf 2 -at [list [expr {$gl(X1) - $past}] $p_y] \
        -contacts {0 0 0}]
    lappend devices [selda::fet MPO {*}$pfet -w 0.57 -nf 4 -at [list [expr {$gl(X3) - $past}] $p_y] \
        -contacts {0 0 0 0 0} -extra {0 0 0 0 0.01}]
    set step0 [expr {$gl(Ka) - $gr($inner0) - $past - $clear}]
    set step1 [expr {$gl($inner1) - $gr(Kd) - $past - $clear}]
    set pair0 [expr {$left eq "inv" ? 0 : $gl(S0) - $gr(Y0) - 0.27}]
    set pair1 [expr {$right eq "inv" ? 0 : $gl(Y1) - $gr(S1) - 0.27}]
    foreach row {N P} {
        set type [expr {$row eq "N" ? $nfet : $pfet}]
        set y_stack [expr {$row eq "N" ? $n_st : $p_y}]
        set w_stack [expr {$row eq "N" ? 0.36 : 0.60}]
        switch -- $left {
            inv {
                set y [expr {$row eq "N" ? $n_inv : $p_y}]
                lappend devices [selda::fet M${row}I0 {*}$type -w [expr {$row eq "N" ? 0.60 : 0.96}] -nf 1 \
                    -at [list [expr {$gl(Y0) - $past - 0.01}] $y] -contacts {0 0} -extra [list 0.01 $step0]]
            }
            nor - nand {
                if {$left eq "nor"} {
                    set y [expr {$row eq "N" ? $n_inv : $p_y}]
                    set w [expr {$row eq "N" ? 0.60 : 1.00}]
                } else {
                    set y [expr {$row eq "N" ? $n_x : $p_y}]
                    set w [expr {$row eq "N" ? 0.65 : 0.96}]
                }
                lappend devices [selda::fet M${row}R0 {*}$type -w $w -nf 2 \
                    -at [list [expr {$gl(Y0) - $past - 0.03}] $y] -contacts {0 0 0} -extra [list 0.03 $pair0 $step0]]
            }
        }
        lappend devices [selda::fet M${row}S0 {*}$type -w $w_stack -nf 3 \
            -at [list [expr {$gl(Ka) - $past}] $y_stack] -contacts {0 0 0 0} \
            -extra [list 0 [expr {$gl(F0) - $gr(Ka) - 0.27}] 0 0]]
        lappend devices [selda::fet M${row}S1 {*}$type -w $w_stack -nf 4 \
            -at [list [expr {$gl(D0a) - $past}] $y_stack] -contacts {0 0 0 0 0}]
        lappend devices [selda::fet M${row}S2 {*}$type -w $w_stack -nf 3 \
            -at [list [expr {$gl(Kc) - $past}] $y_stack] -contacts {0 0 0 0} \
            -extra [list 0 0 [expr {$gl(Kd) - $gr(F1) - 0.27}] 0]]
        set at [expr {$gl($inner1) - $past - $step1}]
        switch -- $right {
            inv {
                set y [expr {$row eq "N" ? $n_inv : $p_y}]
                lappend devices [selda::fet M${row}I1 {*}$type -w [expr {$row eq "N" ? 0.60 : 0.96}] -nf 1 \
                    -at [list $at $y] -contacts {0 0} -extra [list $step1 0.01]]
            }
            nor {
                set y [expr {$row eq "N" ? $n_inv : $p_y}]
                lappend devices [selda::fet M${row}R1 {*}$type -w [expr {$row eq "N" ? 0.60 : 1.00}] -nf 2 \
                    -at [list $at $y] -contacts {0 0 0} -extra [list $step1 $pair1 0.03]]
            }
            norinv {
                if {$row eq "N"} {
                    lappend devices [selda::fet MNR1 {*}$type -w 0.60 -nf 3 -at [list $at $n_inv] \
                        -contacts {0 0 0 0} -extra [list $step1 $pair1 [expr {$gl(RI) - $gr(Y1) - 0.27}] 0.03]]
                } else {
                    lappend devices [selda::fet MPR1 {*}$type -w 1.00 -nf 2 -at [list $at $p_y] \
                        -contacts {0 0 0} -extra [list $step1 $pair1 0.01]]
                    lappend devices [selda::fet MPRI {*}$type -w 0.60 -nf 1 \
                        -at [list [expr {$gl(RI) - $past - 0.01}] $p_y] -contacts {0 0} -extra {0.01 0.03}]
                }
            }
        }
    }

    # --------------------------------------------------------------------
    #  Poly: straight gates, Y bridged over the XNOR's pull-up and K over
    #  the register's
    # --------------------------------------------------------------------
    set y_bridge1 [expr {$p_top(A) + $clear}]
    set y_bridge2 [expr {$y_bridge1 + $poly_w}]
    set k_bridge1 [expr {$p_top(S) + $endcap + $space}]
    set k_bridge2 [expr {$k_bridge1 + $poly_w}]
    set bottom(x) [expr {$n_x - $endcap}]
    set bottom(s) [expr {$n_st - $endcap}]
    set bottom(i) [expr {$n_inv - $endcap}]
    set columns [list N x [expr {$p_top(N) + $endcap}] X1 x [expr {$p_top(A) + $endcap}] \
        Y2 x $y_bridge2 X3 x [expr {$p_top(O) + $endcap}] Y4 x $y_bridge2 \
        X5 x [expr {$p_top(O) + $endcap}] Y6 x $y_bridge2]
    switch -- $left {
        inv  { lappend columns Y0 i [expr {$p_top(I) + $endcap}] }
        nor  { lappend columns Y0 i [expr {$p_top(R) + $endcap}] S0 i [expr {$p_top(R) + $endcap}] }
        nand { lappend columns Y0 x [expr {$p_top(I) + $endcap}] S0 x [expr {$p_top(I) + $endcap}] }
    }
    foreach name {Ka Kb Kc Kd} {
        lappend columns $name s $k_bridge2
    }
    foreach name {F0 D0a D0b D1a D1b F1} {
        lappend columns $name s [expr {$p_top(S) + $endcap}]
    }
    switch -- $right {
        inv     { lappend columns Y1 i [expr {$p_top(I) + $endcap}] }
        default { lappend columns S1 i [expr {$p_top(R) + $endcap}] Y1 i [expr {$p_top(R) + $endcap}] }
    }
    if {$right eq "norinv"} {
        lappend columns RI i [expr {$p_top(V) + $endcap}]
    }
    foreach {name foot top} $columns {
        selda::rect poly $gl($name) $bottom($foot) $gr($name) $top
    }
    selda::rect poly $gl(Y2) $y_bridge1 $gr(Y6) $y_bridge2
    selda::rect poly $gl(Ka) $k_bridge1 $gr(Kd) $k_bridge2

    # --------------------------------------------------------------------
    #  Gate contacts
    # --------------------------------------------------------------------
    # N's sits 0.04 right of its gate, clear of KO's edge strip, and Y's
    # is off the end of gate Y6, in the break.
    set pad(N)  [d3lreg::gate_contact [expr {$gc(N) + 0.04}]]
    set pad(X1) [d3lreg::gate_contact $gc(X1) -li along]
    set pad(X3) [d3lreg::gate_contact $gc(X3) -li along]
    set pad(X5) [d3lreg::gate_contact $gc(X5) -li along]
    set y_x [expr {$gr(Y6) + 0.10 + $enc_dir + $half}]
    set pad(Y)  [d3lreg::gate_contact $y_x -li along -poly along]
    selda::rect poly $gl(Y6) [expr {$pc_y1 - $enc}] [expr {$y_x - $half}] [expr {$pc_y2 + $enc}]
    set gates {Y0 Ka F0 F1 Y1}
    if {$left ne "inv"} {
        lappend gates S0
    }
    if {$right ne "inv"} {
        lappend gates S1
    }
    if {$right eq "norinv"} {
        lappend gates RI
    }
    foreach name $gates {
        set pad($name) [d3lreg::gate_contact $gc($name)]
    }
    foreach {bit a b} {0 D0a D0b 1 D1a D1b} {
        set centre [expr {($gl($a) + $gr($b)) / 2}]
        selda::rect poly $gl($a) [expr {$pc_y1 - $enc}] $gr($b) [expr {$pc_y2 + $enc}]
        set pad(D$bit) [d3lreg::gate_contact $centre -li along -poly along]
    }

    # --------------------------------------------------------------------
    #  Diffusion contacts
    # --------------------------------------------------------------------
    # li1 runs along the rows: t under the XNOR's pull-down contacts, m
    # under each reset stack, mp over each set stack, KO and Q0 (and Q1 or
    # yb1) under the pull-up contacts, and Q over the NOR stages' pull-down
    # contacts. A contact beside a run has its li1 pad across the run.
    set low_y    [expr {$n_x + 0.10}]
    set high_y   [expr {$low_y + $licon + $li_space}]
    set inv_y    [expr {$n_inv + 0.06}]
    set stack_y  [expr {$n_st + 0.04}]
    set yb_y     [expr {$n_st + (0.36 - $licon) / 2}]
    set nor_low  [expr {$n_inv + 0.04}]
    set nor_high [expr {$nor_low + $licon + $li_space}]
    set p_cut    1.835
    set q_cut    2.0
    set strap_n  [list [expr {$rail_li + $li_space}] [expr {$rail_li + $li_space + $li_width}]]
    set strap_p  [list [expr {$height - $rail_li - $li_space - $li_width}] [expr {$height - $rail_li - $li_space}]]
    set run_p    [list [expr {$pc_y2 + $li_over + $li_space}] [expr {$pc_y2 + $li_over + $li_space + $li_width}]]
    set after  {{name} {upvar gr gr gap gap; expr {$gr($name) + $gap}}}
    set before {{name} {upvar gl gl gap gap licon licon; expr {$gl($name) - $gap - $licon}}}
    set middle {{a b} {upvar gl gl gr gr half half; expr {($gr($a) + $gl($b)) / 2 - $half}}}

    set col(KO)  [expr {$start + 0.04}]
    set col(ta)  [apply $before X1]
    set col(Ga)  [apply $middle X1 Y2]
    set col(Pa)  [apply $middle N X1]
    set col(Pb)  [apply $after Y2]
    set col(n1)  [apply $middle X3 Y4]
    set col(KOb) [apply $middle Y4 X5]
    set col(Gb)  [apply $middle X5 Y6]
    set col(tb)  [apply $after Y6]
    set col(O0)  [apply $before Y0]
    set col(G0)  [apply $after $inner0]
    set col(m0)  [apply $after Ka]
    set col(yb0) [apply $after F0]
    set col(m0b) [apply $middle D0a D0b]
    set col(G1)  [apply $middle D0b D1a]
    set col(m1)  [apply $middle D1a D1b]
    set col(yb1) [apply $before F1]
    set col(m1b) [apply $before Kd]
    set col(G2)  [apply $before $inner1]
    set col(O1)  [apply $after Y1]
    if {$left ne "inv"} {
        set col(M0) [apply $after Y0]
    }
    if {$right ne "inv"} {
        set col(M1) [apply $before Y1]
    }
    if {$right eq "norinv"} {
        set col(PI) [apply $before RI]
        set col(RB) [apply $after RI]
    }

    set ncuts [list KO $low_y ta $low_y Ga $high_y n1 $high_y Gb $high_y tb $low_y \
        G0 $stack_y m0 $stack_y yb0 $yb_y m0b $stack_y G1 $stack_y \
        m1 $stack_y yb1 $yb_y m1b $stack_y G2 $stack_y]
    set pcuts [list KO KO $p_cut Pa Pa $p_cut n1 Ga [expr {$p_cut + 0.08}] \
        Pb Pb $p_cut KOb KOb $p_cut Pc tb [expr {$p_cut - 0.06}] \
        P0 G0 $p_cut m0 m0 $p_cut yb0 yb0 $p_cut m0b m0b $p_cut P1 G1 $p_cut \
        m1 m1 $p_cut yb1 yb1 $p_cut m1b m1b $p_cut P2 G2 $p_cut]
    switch -- $left {
        inv  { lappend ncuts O0 $inv_y; lappend pcuts O0 O0 $q_cut }
        nor  { lappend ncuts O0 $nor_low M0 $nor_high; lappend pcuts O0 O0 $q_cut }
        nand { lappend ncuts O0 $n_inv; lappend pcuts O0 O0 $p_cut M0 M0 $p_cut }
    }
    switch -- $right {
        inv    { lappend ncuts O1 $inv_y; lappend pcuts O1 O1 $q_cut }
        nor    { lappend ncuts O1 $nor_low M1 $nor_high; lappend pcuts O1 O1 $q_cut }
        norinv {
            lappend ncuts O1 $nor_low M1 $nor_high RB $nor_low RBh $nor_high
            lappend pcuts O1 O1 $q_cut PI PI $p_cut RB RB $p_cut
            set col(RBh) $col(RB)
        }
    }
    foreach {name y} $ncuts {
        d3lreg::cut ndiffc $col($name) $y
    }
    foreach {name column y} $pcuts {
        d3lreg::cut pdiffc $col($column) $y
        set pcol($name) $col($column)
        set pcut($name) $y
    }

    # --------------------------------------------------------------------
    #  XNOR wiring
    # --------------------------------------------------------------------
    # KO: edge strip and the run to the OAI's middle
    set ko_strip [list $rail_li $low_y [expr {$rail_li + $li_width}] [expr {$p_cut + $licon}]]
    selda::rect li1 {*}$ko_strip
    selda::rect li1 [expr {$col(KO) - $li_over}] $low_y [expr {$col(KO) + $licon + $li_over}] [expr {$low_y + $licon}]
    selda::rect li1 $col(KO) [lindex $run_p 0] [expr {$col(KO) + $licon}] [expr {$p_cut + $licon + $li_over}]
    selda::rect li1 $rail_li [lindex $run_p 0] [expr {$col(KOb) + $licon}] [lindex $run_p 1]
    selda::rect li1 $col(KOb) [lindex $run_p 0] [expr {$col(KOb) + $licon}] [expr {$p_cut + $licon + $li_over}]

    # t
    selda::rect li1 [expr {$col(ta) - $li_over}] $low_y [expr {$col(tb) + $licon}] [expr {$low_y + $licon}]
    selda::rect li1 $col(tb) [expr {$low_y - $li_over}] [expr {$col(tb) + $licon}] [expr {$low_y + $licon + $li_over}]

    # VGND and VPWR. The two VGND columns over t reach the rail on met1,
    # because t's run passes between them and the rail.
    foreach name {Ga Gb} {
        selda::rect li1 [expr {$col($name) - $li_over}] $high_y [expr {$col($name) + $licon + $li_over}] [expr {$high_y + $licon}]
        set x [expr {$col($name) + $half}]
        d3lreg::mcon $x [expr {$high_y + $half}] y
        d3lreg::wire $x 0 $x [expr {$high_y + $half}]
    }
    foreach name {Pa Pb} {
        selda::rect li1 [expr {$pcol($name) - $li_over}] $p_cut [expr {$pcol($name) + $licon + $li_over}] [expr {$p_cut + $licon}]
        selda::rect li1 $pcol($name) $p_cut [expr {$pcol($name) + $licon}] $height
    }
    selda::rect li1 $pcol(Pc) [expr {$pcut(Pc) - $li_over}] [expr {$pcol(Pc) + $licon}] $height

    # n1 on met1
    selda::rect li1 [expr {$col(n1) - $li_over}] $high_y [expr {$col(n1) + $licon + $li_over}] [expr {$high_y + $licon}]
    selda::rect li1 $pcol(n1) [expr {$pcut(n1) - $li_over}] [expr {$pcol(n1) + $licon}] [expr {$pcut(n1) + $licon + $li_over}]
    set track1 0.51
    set track4 1.53
    set track5 1.87
    set track6 2.21
    set n1_n [expr {$col(n1) + $half}]
    set n1_p [expr {$pcol(n1) + $half}]
    set n1_g [expr {([lindex $pad(N) 0] + [lindex $pad(N) 2]) / 2}]
    set pc_mid [expr {($pc_y1 + $pc_y2) / 2}]
    d3lreg::mcon $n1_n [expr {$high_y + $half}] y
    d3lreg::mcon $n1_p [expr {$pcut(n1) + $half}] x
    d3lreg::mcon $n1_g $pc_mid y
    d3lreg::wire $n1_n [expr {$high_y + $half}] $n1_n $track5 $n1_g $track5 $n1_g $pc_mid

    # X along the contact row
    selda::rect li1 [lindex $pad(X1) 0] $pc_y1 [lindex $pad(X5) 2] $pc_y2

    # --------------------------------------------------------------------
    #  Bit 0's output stage: Q0 rises to a strip in the break, which joins
    #  the XNOR's Y pad and runs under the pull-up contacts to F0
    # --------------------------------------------------------------------
    set q0_x1 [expr {$col(tb) + $licon + $li_space}]
    set q0_x2 [expr {$q0_x1 + $li_width}]
    switch -- $left {
        inv {
            set q0_strip [list $q0_x1 $inv_y $q0_x2 [expr {$q_cut + $licon}]]
            selda::rect li1 $q0_x1 $inv_y [expr {$col(O0) + $licon + $li_over}] [expr {$inv_y + $licon}]
        }
        nor {
            # Q0's pull-down column lies between the gates; its li1 runs over
            # Y0 and the VGND contact at the stage's outer end
            set q0_strip [list $q0_x1 $nor_high $q0_x2 [expr {$q_cut + $licon}]]
            selda::rect li1 $q0_x1 $nor_high [expr {$col(M0) + $licon + $li_over}] [expr {$nor_high + $licon}]
            selda::rect li1 [expr {$col(O0) - $li_over}] $nor_low [expr {$col(O0) + $licon + $li_over}] [expr {$nor_low + $licon}]
            selda::rect li1 $col(O0) 0 [expr {$col(O0) + $licon}] [expr {$nor_low + $licon}]
        }
        nand {
            # Q0's pull-up column lies between the gates and reaches Q0's run
            # from above; VPWR at the stage's outer end
            set q0_strip [list $q0_x1 $n_inv $q0_x2 [lindex $run_p 1]]
            selda::rect li1 $q0_x1 $n_inv [expr {$col(O0) + $licon + $li_over}] [expr {$n_inv + $licon}]
            selda::rect li1 [expr {$col(O0) - $li_over}] $p_cut [expr {$col(O0) + $licon + $li_over}] [expr {$p_cut + $licon}]
            selda::rect li1 $col(O0) $p_cut [expr {$col(O0) + $licon}] $height
            selda::rect li1 $col(M0) [lindex $run_p 0] [expr {$col(M0) + $licon}] [expr {$p_cut + $licon + $li_over}]
        }
    }
    selda::rect li1 {*}$q0_strip
    if {$left ne "nand"} {
        selda::rect li1 $q0_x1 [expr {$q_cut - $li_over}] [expr {$col(O0) + $licon}] [expr {$q_cut + $licon + $li_over}]
    }
    selda::rect li1 [lindex $pad(Y) 0] $pc_y1 $q0_x2 $pc_y2
    selda::rect li1 $q0_x1 [lindex $run_p 0] [lindex $pad(F0) 2] [lindex $run_p 1]
    selda::rect li1 [lindex $pad(F0) 0] [lindex $pad(F0) 3] [lindex $pad(F0) 2] [lindex $run_p 1]

    # --------------------------------------------------------------------
    #  Bit 1's output stage
    # --------------------------------------------------------------------
    set strip_x1 [expr {$width - $rail_li - $li_width}]
    set strip_x2 [expr {$width - $rail_li}]
    switch -- $right {
        inv {
            set q1_strip [list $strip_x1 $inv_y $strip_x2 [expr {$q_cut + $licon}]]
            selda::rect li1 {*}$q1_strip
            selda::rect li1 [expr {$col(O1) - $li_over}] $inv_y $strip_x2 [expr {$inv_y + $licon}]
            selda::rect li1 $col(O1) [expr {$q_cut - $li_over}] $strip_x2 [expr {$q_cut + $licon + $li_over}]
            selda::rect li1 [lindex $pad(F1) 0] [lindex $run_p 0] $strip_x2 [lindex $run_p 1]
            selda::rect li1 [lindex $pad(F1) 0] [lindex $pad(F1) 3] [lindex $pad(F1) 2] [lindex $run_p 1]
        }
        nor - norinv {
            # Q1 over the pull-down contacts from the stage's middle column to
            # a strip past Y1, at the cell's edge or, before the RSTB
            # inverter, in the pull-up's break
            if {$right eq "nor"} {
                set q1_strip [list $strip_x1 $nor_high $strip_x2 [expr {$q_cut + $licon}]]
            } else {
                # wide enough to hold an hd track
                set x1 [expr {[lindex $pad(Y1) 2] + $li_space}]
                set x0 [selda::rule track_x0]
                set dx [selda::rule track_x_pitch]
                set track_x [expr {$x0 + $dx * ceil(($x1 - $x0) / $dx - 1e-6)}]
                set x2 [expr {max($x1 + $li_width, $track_x + 0.01)}]
                set q1_strip [list $x1 $nor_high $x2 [expr {$q_cut + $licon}]]
            }
            selda::rect li1 {*}$q1_strip
            selda::rect li1 [expr {$col(M1) - $li_over}] $nor_high [lindex $q1_strip 2] [expr {$nor_high + $licon}]
            selda::rect li1 $col(O1) [expr {$q_cut - $li_over}] [lindex $q1_strip 2] [expr {$q_cut + $licon + $li_over}]
            selda::rect li1 [expr {$col(O1) - $li_over}] $nor_low [expr {$col(O1) + $licon + $li_over}] [expr {$nor_low + $licon}]
            selda::rect li1 $col(O1) 0 [expr {$col(O1) + $licon}] [expr {$nor_low + $licon}]
        }
    }

    # --------------------------------------------------------------------
    #  C-elements
    # --------------------------------------------------------------------
    # m under the reset stack, mp over the set stack
    foreach {a b} {m0 m0b m1 m1b} {
        foreach name [list $a $b] {
            selda::rect li1 $col($name) [lindex $strap_n 0] [expr {$col($name) + $licon}] [expr {$stack_y + $licon + $li_over}]
        }
        selda::rect li1 $col($a) [lindex $strap_n 0] [expr {$col($b) + $licon}] [lindex $strap_n 1]
        foreach name [list $a $b] {
            set y1 [expr {$name in {m0 m1b} ? $p_cut : $p_cut - $li_over}]
            selda::rect li1 $pcol($name) $y1 [expr {$pcol($name) + $licon}] [lindex $strap_p 1]
        }
        selda::rect li1 $pcol($a) [lindex $strap_p 0] [expr {$pcol($b) + $licon}] [lindex $strap_p 1]
    }
    # contacts over a run keep their li1 along x
    foreach name {m0 m1b} {
        selda::rect li1 [expr {$pcol($name) - $li_over}] $p_cut [expr {$pcol($name) + $licon + $li_over}] [expr {$p_cut + $licon}]
        selda::rect li1 $pcol($name) $p_cut [expr {$pcol($name) + $licon}] [lindex $strap_p 1]
    }

    # VGND and VPWR
    foreach name {G0 G1 G2} {
        selda::rect li1 $col($name) 0 [expr {$col($name) + $licon}] [expr {$stack_y + $licon + $li_over}]
    }
    foreach name {P0 P2} {
        selda::rect li1 [expr {$pcol($name) - $li_over}] $p_cut [expr {$pcol($name) + $licon + $li_over}] [expr {$p_cut + $licon}]
        selda::rect li1 $pcol($name) $p_cut [expr {$pcol($name) + $licon}] $height
    }
    selda::rect li1 $pcol(P1) [expr {$p_cut - $li_over}] [expr {$pcol(P1) + $licon}] $height

    # yb: both stack contacts on a riser over the next K gate. Bit 0's
    # joins its output stage's gate on met1; bit 1's on met1 too when Q1
    # runs under the pull-up contacts, else on li1 in that run's place.
    foreach {bit riser side} {0 Kb left 1 Kc right} {
        set r1 [expr {$gc($riser) - $li_width / 2}]
        set r2 [expr {$r1 + $li_width}]
        selda::rect li1 $r1 $yb_y $r2 [expr {$p_cut + $licon}]
        if {$side eq "left"} {
            selda::rect li1 [expr {$col(yb$bit) - $li_over}] $yb_y $r2 [expr {$yb_y + $licon}]
            selda::rect li1 [expr {$col(yb$bit) - $li_over}] $p_cut $r2 [expr {$p_cut + $licon}]
        } else {
            selda::rect li1 $r1 $yb_y [expr {$col(yb$bit) + $licon + $li_over}] [expr {$yb_y + $licon}]
            selda::rect li1 $r1 $p_cut [expr {$col(yb$bit) + $licon + $li_over}] [expr {$p_cut + $licon}]
        }
    }
    set gate_x [expr {([lindex $pad(Y0) 0] + [lindex $pad(Y0) 2]) / 2}]
    d3lreg::mcon $gate_x $pc_mid y
    d3lreg::mcon $gc(Kb) $track5 x
    d3lreg::wire $gate_x $pc_mid $gate_x $track5 $gc(Kb) $track5
    if {$right eq "inv"} {
        set gate_x [expr {([lindex $pad(Y1) 0] + [lindex $pad(Y1) 2]) / 2}]
        d3lreg::mcon $gate_x $pc_mid y
        d3lreg::mcon $gc(Kc) $track4 x
        d3lreg::wire $gate_x $pc_mid $gate_x $track4 $gc(Kc) $track4
    } else {
        selda::rect li1 [expr {$gc(Kc) - $li_width / 2}] [lindex $run_p 0] [lindex $pad(Y1) 2] [lindex $run_p 1]
        selda::rect li1 [lindex $pad(Y1) 0] [lindex $pad(Y1) 3] [lindex $pad(Y1) 2] [lindex $run_p 1]
    }

    # --------------------------------------------------------------------
    #  Q1 to the XNOR's X strap, on met1 above the register, with a drop to
    #  F1 where Q1 has no li1 run to it
    # --------------------------------------------------------------------
    set x_tap [expr {[lindex $pad(X5) 0] - 0.14}]
    set q1_tap [expr {$col(O1) + $half}]
    d3lreg::mcon $x_tap $pc_mid y
    d3lreg::mcon $q1_tap [expr {$q_cut + $half}] y
    d3lreg::wire $x_tap $pc_mid $x_tap $track6 $q1_tap $track6 $q1_tap [expr {$q_cut + $half}]
    if {$right ne "inv"} {
        d3lreg::mcon $gc(F1) $pc_mid y
        d3lreg::wire $gc(F1) $track6 $gc(F1) $pc_mid
    }

    # --------------------------------------------------------------------
    #  Reset: RST across the cell on met1 along the bottom, or RSTB
    #  from its inverter at the right edge to bit 0's NAND
    # --------------------------------------------------------------------
    switch -- $reset {
        zero {
            foreach name {S0 S1} {
                d3lreg::mcon $gc($name) $pc_mid y
            }
            d3lreg::wire $gc(S0) $pc_mid $gc(S0) $track1 $gc(S1) $track1 $gc(S1) $pc_mid
        }
        data0 {
            # RSTB: the inverter's output column joined at the cell's edge,
            # and on met1 from its upper pull-down contact to bit 0's NAND
            selda::rect li1 $strip_x1 $nor_low $strip_x2 [expr {$p_cut + $licon}]
            foreach y [list $nor_low $nor_high $p_cut] {
                selda::rect li1 [expr {$col(RB) - $li_over}] $y $strip_x2 [expr {$y + $licon}]
            }
            selda::rect li1 $pcol(PI) [expr {$p_cut - $li_over}] [expr {$pcol(PI) + $licon}] $height
            set rb_tap [expr {$col(RB) + $half}]
            set rb_pad [d3lreg::mcon $rb_tap [expr {$nor_high + $half}] x]
            selda::rect met1 [lindex $rb_pad 0] [expr {$track1 - [selda::rule m1_width] / 2}] [lindex $rb_pad 2] [lindex $rb_pad 1]
            d3lreg::mcon $gc(S0) $pc_mid y
            d3lreg::wire $rb_tap $track1 $gc(S0) $track1 $gc(S0) $pc_mid
            # RST: the NOR's gate and the inverter's, above the contact row
            foreach name {S1 RI} {
                d3lreg::mcon $gc($name) $pc_mid y
            }
            d3lreg::wire $gc(S1) $pc_mid $gc(S1) $track4 $gc(RI) $track4 $gc(RI) $pc_mid
        }
    }

    # --------------------------------------------------------------------
    #  Pins on hd track crossings
    # --------------------------------------------------------------------
    set k_pin [list [lindex $pad(Ka) 0] $pc_y1 [expr {[lindex $pad(F0) 0] - $li_space}] $pc_y2]
    selda::rect li1 {*}$k_pin
    set pins {}
    lappend pins [selda::template::pin D0 $pad(D0)]
    lappend pins [selda::template::pin D1 $pad(D1)]
    lappend pins [selda::template::pin KI $k_pin]
    lappend pins [selda::template::pin KO $ko_strip -class output]
    lappend pins [selda::template::pin Q0 [list [lindex $pad(Y) 0] $pc_y1 $q0_x2 $pc_y2] -class output]
    lappend pins [selda::template::pin Q1 $q1_strip -class output]
    if {$reset ne "none"} {
        lappend pins [selda::template::pin RST $pad(S1)]
    }
    return [dict create sites $sites width $width pins $pins devices $devices]
}
