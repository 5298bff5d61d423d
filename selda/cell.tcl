# ==========================================================================
#  cell.tcl : builds a library cell from its recipe
# ==========================================================================

namespace eval selda::cells {
    # drives of each recipe, filled in as recipes load
    variable drives [dict create]
}

proc selda::recipe_file {base} {
    return [file join $::selda::home selda cells $base.tcl]
}

proc selda::cell {base args} {
    set option [options cell {drive 1} $args]
    set drive [dict get $option drive]
    if {![regexp {^[a-z0-9]+(_[a-z0-9]+)*$} $base] || ![file isfile [recipe_file $base]]} {
        error "selda::cell: no recipe for cell '$base'"
    }
    if {![dict exists $::selda::cells::drives $base]} {
        namespace eval ::selda::cells [list source [recipe_file $base]]
    }
    if {$drive ni [dict get $::selda::cells::drives $base]} {
        error "selda::cell: $base has no recipe for -drive $drive (drives: [join [dict get $::selda::cells::drives $base] {, }])"
    }

    set name ${base}_$drive
    fresh $name
    set result [::selda::cells::$base -drive $drive]

    # Ports numbered in name order, as in the hd library
    set ports {}
    for {set index [port first]} {$index >= 0 && $index <= [port last]} {incr index} {
        if {![catch {port $index name} port_name]} {
            lappend ports $port_name
        }
    }
    set order 100
    foreach port_name $ports {
        port $port_name index [incr order]
    }
    set order 0
    foreach port_name [lsort -dictionary $ports] {
        port $port_name index [incr order]
    }
    dict set result name $name
    dict set result ports [lsort -dictionary $ports]
    return $result
}
