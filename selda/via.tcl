# ==========================================================================
#  via.tcl : contact stacks between li1 and met3
# ==========================================================================

namespace eval selda {
    # cut layer between each metal and the next: drawn cut, spacing, drawn border
    variable cut_levels {
        li1  {mcon mcon       mcon_space  0}
        met1 {via  via1       via1_space  m1_via1_enc}
        met2 {via2 via2       via2_space  m2_via2_enc}
    }
}

proc selda::via {from to args} {
    variable metals
    variable cut_levels
    set low [lsearch -exact $metals $from]
    set high [lsearch -exact $metals $to]
    if {$low < 0} {
        error "selda::via: layer '$from' is not one of $metals"
    }
    if {$high < 0} {
        error "selda::via: layer '$to' is not one of $metals"
    }
    if {$high <= $low} {
        error "selda::via: layer '$to' is not above '$from'"
    }
    set option [options via {at "" cuts 1} $args]
    set at [dict get $option at]
    set cuts [dict get $option cuts]
    require_point via -at $at
    if {![string is integer -strict $cuts] || $cuts < 1 || $cuts > 8} {
        error "selda::via: -cuts '$cuts' is not a whole number from 1 to 8"
    }
    lassign [lmap value $at {i $value}] cx cy

    # Cut rows, centred on the point
    set drawn {}
    for {set level $low} {$level < $high} {incr level} {
        lassign [dict get $cut_levels [lindex $metals $level]] layer rule_cut rule_space rule_border
        set size [i [rule $rule_cut]]
        set border [expr {$rule_border eq "0" ? 0 : [i [rule $rule_border]]}]
        set width [expr {$cuts * $size + ($cuts - 1) * [i [rule $rule_space]] + 2 * $border}]
        set height [expr {$size + 2 * $border}]
        set x1 [expr {$cx - $width / 2}]
        set y1 [expr {$cy - $height / 2}]
        lappend drawn [list $layer [list $x1 $y1 [expr {$x1 + $width}] [expr {$y1 + $height}]] $size $border]
    }

    # Pads: each metal encloses the cuts below and above it
    set enclosure {
        li1  {mcon {0 0}}
        met1 {mcon {m1_mcon_enc m1_mcon_enc_dir} via {0 m1_via1_enc_dir}}
        met2 {via {0 m2_via1_enc_dir} via2 {0 m2_via2_enc_dir}}
        met3 {via2 {m3_via2_enc m3_via2_enc}}
    }
    set minimum {li1 {li_width li_min_area} met1 {m1_width m1_min_area} met2 {m2_width m2_min_area} met3 {m3_width m3_min_area}}
    set pads {}
    for {set level $low} {$level <= $high} {incr level} {
        set metal [lindex $metals $level]
        set parts {}
        foreach item [list [expr {$level - 1}] $level] {
            if {$item < $low || $item >= $high} {
                continue
            }
            lassign [lindex $drawn [expr {$item - $low}]] layer rect size border
            set rules [dict get $enclosure $metal]
            if {![dict exists $rules $layer]} {
                continue
            }
            lassign [dict get $rules $layer] across along
            set dy [expr {$across eq "0" ? 0 : [i [rule $across]]}]
            set dx [expr {$along eq "0" ? 0 : [i [rule $along]]}]
            # via1 and via2 are drawn with their border, which already counts as enclosure
            set dx [expr {max(0, $dx - $border)}]
            set dy [expr {max(0, $dy - $border)}]
            lassign $rect x1 y1 x2 y2
            lappend parts [list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
        lassign [dict get $minimum $metal] width_rule area_rule
        set pad [at_least [union $parts] [i [rule $width_rule]] [i [rule $width_rule]]]
        set pad [area_at_least $pad [rule $area_rule] [expr {$metal eq "li1" ? "y" : "x"}]]
        lappend pads $metal $pad
    }

    set result [dict create from $from to $to cuts $cuts]
    set layers {}
    foreach {metal pad} $pads {
        paint_i $metal $pad
        lappend layers [dict create layer $metal rect [rect_um $pad]]
    }
    foreach item $drawn {
        lassign $item layer rect
        paint_i $layer $rect
    }
    dict set result layers $layers
    dict set result terminals [dict create $from [list [lindex $layers 0]] $to [list [lindex $layers end]]]
    dict set result bbox [rect_um [union [dict values $pads]]]
    return $result
}

# A bare mcon centred on a point, where the li1 and met1 around it are drawn apart
proc selda::mcon_at {x y} {
    set half [expr {[rule mcon] / 2}]
    return [rect mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}
