# ==========================================================================
#  common.tcl : building blocks of the step-1 test layouts
# ==========================================================================

namespace eval selda::test {
    variable width {n 0.36 p 0.42}
    # resistor arms of the via test layouts, um
    variable arm 1.0
}

proc selda::test::type {polarity} {
    return [expr {$polarity eq "n" ? "nfet_01v8" : "pfet_01v8_hvt"}]
}

# One FET with its body tap and straps; returns its ports and extent.
# flip 1 mirrors it about the x axis (gate contact below, tap above).
proc selda::test::fet_block {polarity nf shared x {flip 0} {suffix ""} {tap_width ""}} {
    variable width
    set w [dict get $width $polarity]
    # Contact columns as selda::fet draws them by default, so that sign-off judges what a user gets
    set fet [selda::fet M$suffix -type [type $polarity] -w $w -nf $nf -shared $shared \
        -at [list $x 0] -gate [expr {$flip ? "bottom" : "top"}]]
    lassign [dict get $fet bbox] bx1 by1 bx2 by2
    lassign [lindex [dict get $fet diffusion] 0] dx1 dy1
    set dx2 [lindex [lindex [dict get $fet diffusion] end] 2]
    set columns [dict get $fet columns]

    # Drain strap on li1 on the far side from the gate contact
    set sources [lmap column $columns {expr {[dict get $column net] eq "S" ? [dict get $column li] : [continue]}}]
    set drains [lmap column $columns {expr {[dict get $column net] eq "D" ? [dict get $column li] : [continue]}}]
    set li_space [selda::rule li_space]
    set li_width [selda::rule li_width]
    if {$flip} {
        set edge [tcl::mathfunc::max {*}[lmap rect [concat $sources $drains] {lindex $rect 3}]]
        set bar_y1 [expr {$edge + $li_space}]
        set bar_y2 [expr {$bar_y1 + $li_width}]
    } else {
        set edge [tcl::mathfunc::min {*}[lmap rect [concat $sources $drains] {lindex $rect 1}]]
        set bar_y2 [expr {$edge - $li_space}]
        set bar_y1 [expr {$bar_y2 - $li_width}]
    }
    set drain_port [list li1 [lindex $drains 0]]
    if {[llength $drains] > 1} {
        foreach rect $drains {
            lassign $rect x1 y1 x2 y2
            selda::rect li1 $x1 [expr {min($y1, $bar_y1)}] $x2 [expr {max($y2, $bar_y2)}]
        }
        set drain_rect [list [lindex $drains 0 0] $bar_y1 [lindex $drains end 2] $bar_y2]
        selda::rect li1 {*}$drain_rect
        set drain_port [list li1 $drain_rect]
    }

    # Source strap on met1 straight over the contacts, so that it adds no li1 to the source
    set source_port [list li1 [lindex $sources 0]]
    if {[llength $sources] > 1} {
        foreach rect $sources {
            lassign $rect x1 y1 x2 y2
            selda::via li1 met1 -at [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
        }
        lassign [lindex $sources 0] x1 y1 x2 y2
        set cy [expr {($y1 + $y2) / 2}]
        set source_rect [list [expr {$x1 - 0.06}] [expr {$cy - 0.13}] [expr {[lindex $sources end 2] + 0.06}] [expr {$cy + 0.13}]]
        selda::rect met1 {*}$source_rect
        set source_port [list met1 $source_rect]
    }

    # Body tap beyond the drain strap, diffusion spacing from the device
    set kind [expr {$polarity eq "n" ? "ptap" : "ntap"}]
    set tap_height [selda::um [selda::tap_height]]
    set margin [selda::rule licon_diff_enc_dir]
    if {$flip} {
        set tap_y [expr {$dy1 + $w + [selda::rule diff_space]}]
        if {[llength $drains] > 1} {
            set tap_y [expr {max($tap_y, $bar_y2 + $li_space - $margin)}]
        }
    } else {
        set tap_y [expr {$dy1 - [selda::rule diff_space] - $tap_height}]
        if {[llength $drains] > 1} {
            set tap_y [expr {min($tap_y, $bar_y1 - $li_space - $tap_height + $margin)}]
        }
    }
    if {$tap_width eq ""} {
        set tap_width [expr {$dx2 - $dx1}]
    }
    set tap [selda::tap $kind -width $tap_width -at [list $dx1 $tap_y]]
    set extent [selda::rect_i [list $bx1 [expr {min($by1, $tap_y)}] [expr {max($bx2, $dx1 + $tap_width)}] [expr {max($by2, $tap_y + $tap_height)}]]]
    if {$polarity eq "p"} {
        selda::paint_i nwell [selda::grow $extent [selda::i [selda::rule nwell_pdiff_enc]]]
    }

    set gate [dict get [lindex [dict get $fet terminals G] 0] rect]
    return [dict create \
        D $drain_port G [list li1 $gate] S $source_port \
        B [list li1 [dict get [lindex [dict get $tap terminals tap] 0] rect]] \
        extent [selda::rect_um $extent]]
}

# One FET inside a tap ring; around is cellbox or empty for the FET's own box
proc selda::test::ring_block {polarity x {flip 0} {around ""}} {
    variable width

    # In a row, x is the left edge of the ring (of its well for a pfet)
    set offset 0.0
    if {$around eq ""} {
        set offset [expr {[selda::rule diff_space] + [selda::um [selda::tap_height]]}]
        if {$polarity eq "p"} {
            set offset [expr {$offset + [selda::rule nwell_pdiff_enc] + [selda::rule nwell_ntap_enc]}]
        }
    }
    set fet [selda::fet M -type [type $polarity] -w [dict get $width $polarity] -at [list [expr {$x + $offset}] 0] \
        -gate [expr {$flip ? "bottom" : "top"}]]
    if {$around eq ""} {
        set around [dict get $fet bbox]
        if {$polarity eq "p"} {
            set around [selda::rect_um [selda::grow [selda::rect_i $around] [selda::i [selda::rule nwell_pdiff_enc]]]]
        }
    }
    set ring [selda::ring [expr {$polarity eq "n" ? "ptap" : "ntap"}] -around $around]
    set terminals [dict get $fet terminals]
    return [dict create \
        D [list li1 [dict get [lindex [dict get $terminals D] 0] rect]] \
        S [list li1 [dict get [lindex [dict get $terminals S] 0] rect]] \
        G [list li1 [dict get [lindex [dict get $terminals G] 0] rect]] \
        B [list li1 [dict get [lindex [dict get $ring terminals tap] 0] rect]] \
        extent [expr {$polarity eq "p" ? [dict get $ring nwell] : [dict get $ring bbox]}]]
}

# A via stack between two resistor arms, each with a plain pad at both ends:
# A on the lower layer below the stack, B on the upper one above it
proc selda::test::via_block {from to cuts x} {
    variable arm
    set via [selda::via $from $to -at [list $x 0] -cuts $cuts]
    set ports {}
    foreach {name layer direction} [list A $from -1 B $to 1] {
        lassign [dict get [lindex [dict get $via terminals $layer] 0] rect] x1 y1 x2 y2
        set width [selda::rule [dict get {li1 li_res_width met1 m1_width met2 m2_width met3 m3_width} $layer]]
        set area [selda::rule [dict get {li1 li_min_area met1 m1_min_area met2 m2_min_area met3 m3_min_area} $layer]]
        set side [expr {max($width, 0.005 * ceil(sqrt($area) / 0.005 + 1))}]
        set near [expr {$direction < 0 ? $y1 : $y2}]
        set start [expr {$near + $direction * $side}]
        selda::rect $layer [expr {$x - $side / 2}] [expr {min($near, $start)}] [expr {$x + $side / 2}] [expr {max($near, $start)}]
        set end [expr {$start + $direction * $arm}]
        selda::rect ${layer}res [expr {$x - $width / 2}] [expr {min($start, $end)}] [expr {$x + $width / 2}] [expr {max($start, $end)}]
        set far [expr {$end + $direction * $side}]
        set pad [list [expr {$x - $side / 2}] [expr {min($end, $far)}] [expr {$x + $side / 2}] [expr {max($end, $far)}]]
        selda::rect $layer {*}$pad
        dict set ports $name [list $layer $pad]
    }
    return $ports
}

proc selda::test::label_ports {ports names {suffix ""}} {
    foreach name $names {
        lassign [dict get $ports $name] layer rect
        selda::label_port $name$suffix $layer $rect
    }
}

# The boundary of a test layout: its whole extent, which also sizes areaid.standardc
proc selda::test::boundary {} {
    set box [selda::cell_box]
    snap internal
    property FIXED_BBOX $box
    snap lambda
    return $box
}
