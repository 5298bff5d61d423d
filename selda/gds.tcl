# ==========================================================================
#  gds.tcl : reads shape extents per layer from a GDS stream
# ==========================================================================

namespace eval selda::gds {}

# GDS 8-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa
proc selda::gds::real8 {bytes} {
    binary scan $bytes Wu whole
    set first [expr {$whole >> 56}]
    set mantissa $whole
    set sign [expr {$first & 0x80 ? -1.0 : 1.0}]
    set exponent [expr {($first & 0x7f) - 64}]
    set mantissa [expr {$mantissa & 0x00ffffffffffffff}]
    return [expr {$sign * $mantissa / pow(2, 56) * pow(16, $exponent)}]
}

# Rectangles (bounding boxes of boundaries and boxes) of each "layer/datatype"
# in one structure, in um; the structure defaults to the only or last one
proc selda::gds::shapes {path {structure ""}} {
    if {![file isfile $path]} {
        error "selda::gds: no file $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set position 0
    set size [string length $data]
    set scale ""
    set shapes [dict create]
    set current ""
    set layer ""
    set datatype 0
    set element ""
    while {$position + 4 <= $size} {
        binary scan $data @${position}Sucucu length record kind
        if {$length < 4 || $position + $length > $size} {
            error "selda::gds: $path is cut short or garbled at byte $position"
        }
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        incr position $length
        switch -- $record {
            3 { set scale [real8 [string range $body 8 15]] }
            6 { set current [string trimright $body "\0"]; dict set shapes $current {} }
            8 - 45 { set element shape }
            12 { set element text }
            13 { binary scan $body S layer }
            14 - 46 { binary scan $body S datatype }
            16 {
                if {$element ne "shape"} { continue }
                binary scan $body I* points
                set xs {}
                set ys {}
                foreach {x y} $points { lappend xs $x; lappend ys $y }
                set xs [lsort -integer $xs]
                set ys [lsort -integer $ys]
                set rect [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]
                set key "$layer/$datatype"
                set list {}
                if {[dict exists $shapes $current $key]} {
                    set list [dict get $shapes $current $key]
                }
                dict set shapes $current $key [linsert $list end $rect]
            }
            17 { set element "" }
            4 { set ended 1; break }
        }
    }
    if {![info exists ended]} {
        error "selda::gds: $path is cut short: no ENDLIB record"
    }
    if {$scale eq ""} {
        error "selda::gds: $path has no UNITS record"
    }
    if {$structure eq ""} {
        set structure [lindex [dict keys $shapes] end]
    }
    if {![dict exists $shapes $structure]} {
        error "selda::gds: $path has no structure $structure"
    }
    set um [expr {$scale * 1e6}]
    set result [dict create]
    dict for {key rects} [dict get $shapes $structure] {
        dict set result $key [lmap rect $rects {
            lmap value $rect {expr {double(round($value * $um * 1000)) / 1000.0}}
        }]
    }
    return $result
}

# Extent of one layer, in um, or an empty list
proc selda::gds::extent {shapes key} {
    if {![dict exists $shapes $key]} {
        return {}
    }
    set box [lindex [dict get $shapes $key] 0]
    foreach rect [dict get $shapes $key] {
        lassign $rect x1 y1 x2 y2
        lassign $box bx1 by1 bx2 by2
        set box [list [expr {min($x1,$bx1)}] [expr {min($y1,$by1)}] [expr {max($x2,$bx2)}] [expr {max($y2,$by2)}]]
    }
    return $box
}
