# ==========================================================================
#  paint.tcl : boxes, paint and labels in um
# ==========================================================================

namespace eval selda {
    variable layers [dict create \
        nwell nwell  pwell pwell \
        ndiff ndiff  pdiff pdiff  ntap nsubdiff  ptap psubdiff \
        poly poly    nfet nfet    scnfet scnfet  pfethvt pfethvt  scpfethvt scpfethvt \
        ndiffc ndiffc  pdiffc pdiffc  ntapc nsubdiffcont  ptapc psubdiffcont  polyc polycont \
        li1 locali   li1res rli1  met1res rmetal1  met2res rmetal2  met3res rmetal3 \
        mcon mcon    met1 metal1    via via1  met2 metal2  via2 via2  met3 metal3 \
        comment comment]
    variable metals {li1 met1 met2 met3}
}

# --------------------------------------------------------------------------
#  Units
# --------------------------------------------------------------------------

# um to Magic internal units (5 nm)
proc selda::i {um} {
    return [expr {int(round($um / 0.005))}]
}

# internal units to um
proc selda::um {units} {
    return [expr {double(round($units * 5)) / 1000.0}]
}

proc selda::rect_um {rect} {
    lmap value $rect {selda::um $value}
}

proc selda::rect_i {rect} {
    lmap value $rect {selda::i $value}
}

# --------------------------------------------------------------------------
#  Options
# --------------------------------------------------------------------------

# Parse -name value pairs against a dict of defaults; unknown options fail
proc selda::options {command defaults arguments} {
    if {[llength $arguments] % 2} {
        error "selda::$command: option '[lindex $arguments end]' has no value"
    }
    set result $defaults
    foreach {key value} $arguments {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $defaults $name]} {
            error "selda::$command: unknown option '$key' (known: [join [lmap k [dict keys $defaults] {string cat - $k}] {, }])"
        }
        dict set result $name $value
    }
    return $result
}

proc selda::require_number {command option value {min ""} {max ""}} {
    if {![string is double -strict $value]} {
        error "selda::$command: $option '$value' is not a number"
    }
    if {$min ne "" && $value < $min} {
        error "selda::$command: $option $value is under $min"
    }
    if {$max ne "" && $value > $max} {
        error "selda::$command: $option $value is over $max"
    }
}

proc selda::require_point {command option value} {
    if {[llength $value] != 2 || ![string is double -strict [lindex $value 0]] \
            || ![string is double -strict [lindex $value 1]]} {
        error "selda::$command: $option '$value' is not a point {x y}"
    }
}

# --------------------------------------------------------------------------
#  Painting (rectangles are {x1 y1 x2 y2}, internal units inside selda)
# --------------------------------------------------------------------------

proc selda::magic_type {layer} {
    variable layers
    if {![dict exists $layers $layer]} {
        error "selda: unknown layer '$layer'"
    }
    return [dict get $layers $layer]
}

proc selda::box_i {rect} {
    lassign $rect x1 y1 x2 y2
    box values ${x1}i ${y1}i ${x2}i ${y2}i
}

proc selda::paint_i {layer rect} {
    set type [magic_type $layer]
    lassign $rect x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "selda: empty $layer rectangle $rect"
    }
    box_i $rect
    paint $type
    return [dict create layer $layer rect [rect_um $rect]]
}

# Paint one rectangle given in um
proc selda::rect {layer x1 y1 x2 y2} {
    return [paint_i $layer [rect_i [list $x1 $y1 $x2 $y2]]]
}

# Grow a rectangle by d on every side (internal units)
proc selda::grow {rect d} {
    lassign $rect x1 y1 x2 y2
    list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]
}

# Widen a rectangle about its centre to at least the given size (internal units)
proc selda::at_least {rect width height} {
    lassign $rect x1 y1 x2 y2
    if {$x2 - $x1 < $width} {
        set extra [expr {$width - ($x2 - $x1)}]
        set x1 [expr {$x1 - $extra / 2}]
        set x2 [expr {$x1 + $width}]
    }
    if {$y2 - $y1 < $height} {
        set extra [expr {$height - ($y2 - $y1)}]
        set y1 [expr {$y1 - $extra / 2}]
        set y2 [expr {$y1 + $height}]
    }
    list $x1 $y1 $x2 $y2
}

# Lengthen a rectangle at both ends along x (or y) until its area exceeds a minimum in um2
proc selda::area_at_least {rect area {axis x}} {
    lassign $rect x1 y1 x2 y2
    set needed [expr {$area / 0.000025}]
    while {($x2 - $x1) * ($y2 - $y1) <= $needed} {
        if {$axis eq "x"} {
            incr x1 -1
            incr x2 1
        } else {
            incr y1 -1
            incr y2 1
        }
    }
    list $x1 $y1 $x2 $y2
}

proc selda::union {rects} {
    set box [lindex $rects 0]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lassign $box bx1 by1 bx2 by2
        set box [list [expr {min($x1,$bx1)}] [expr {min($y1,$by1)}] \
                      [expr {max($x2,$bx2)}] [expr {max($y2,$by2)}]]
    }
    return $box
}

# --------------------------------------------------------------------------
#  Labels and ports
# --------------------------------------------------------------------------

# A port label on metal or well; -shape abutment marks a rail that neighbours share
proc selda::label_port {name layer rect args} {
    set option [options label_port {index "" class inout use signal shape ""} $args]
    if {[lsearch -exact {input output inout bidirectional} [dict get $option class]] < 0} {
        error "selda::label_port: -class '[dict get $option class]' is not input, output, inout or bidirectional"
    }
    set type [magic_type $layer]
    box_i [rect_i $rect]
    label $name c $type
    if {[dict get $option index] eq ""} {
        port make
    } else {
        port make [dict get $option index]
    }
    port class [dict get $option class]
    port use [dict get $option use]
    if {[dict get $option shape] ne ""} {
        port shape [dict get $option shape]
    }
    return [dict create name $name layer $layer rect $rect]
}

# Open a fresh, empty cell for editing
proc selda::fresh {name} {
    # Magic passes a dotted name of load to Tcl's library loader
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "selda: cell name '$name' is not letters, digits and _"
    }
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        load $name -silent
        select top cell
        select area
        delete
        foreach key {FIXED_BBOX MASKHINTS_NSDM MASKHINTS_PSDM MASKHINTS_HVTP LEFclass LEFsite LEFsymmetry} {
            catch {property $key {}}
        }
    } else {
        cellname create $name
        load $name -silent
    }
    tech unlock scnfet
    tech unlock scpfethvt
    return $name
}
