# ==========================================================================
#  views.tcl : writes the mag, GDS, LEF and SPICE views of a cell
# ==========================================================================

# A cell drawn in this session: its full name, or a base name of which one
# drive is drawn
proc selda::drawn_name {name} {
    set cells [cellname list allcells]
    if {[lsearch -exact $cells $name] >= 0} {
        return $name
    }
    set drives {}
    foreach cell [lsort -dictionary $cells] {
        set tail [string range $cell [string length $name] end]
        if {[string equal -length [string length $name] $name $cell] && [regexp {^_[0-9]+$} $tail]} {
            lappend drives $cell
        }
    }
    switch -- [llength $drives] {
        0 { error "selda::views: no cell '$name' in this session" }
        1 { return [lindex $drives 0] }
        default { error "selda::views: '$name' is drawn in drives [join $drives {, }]; name one" }
    }
}

proc selda::views {name args} {
    set option [options views {dir "" lef 1} $args]
    set top [dict get $option dir]
    if {$top eq ""} {
        set top $::selda::build
    }
    set name [drawn_name $name]
    load $name -silent
    foreach folder {mag gds lef spice ext} {
        file mkdir [file join $top $folder]
    }
    set paths [dict create \
        mag   [file join $top mag $name.mag] \
        gds   [file join $top gds $name.gds] \
        spice [file join $top spice $name.spice]]

    set here [pwd]
    cd [file join $top mag]
    save $name
    cd $here
    gds write [dict get $paths gds]
    if {[dict get $option lef]} {
        dict set paths lef [file join $top lef $name.lef]
        lef write [dict get $paths lef]
    }
    extract path [file join $top ext]
    extract no all
    extract all
    ext2spice lvs
    ext2spice -p [file join $top ext] -o [dict get $paths spice]

    # areaid.standardc (81/4), where written and always in a row cell, equals the cell box (R4)
    set bbox [property FIXED_BBOX]
    if {$bbox ne ""} {
        set expected [lmap value $bbox {expr {double(round($value * 5)) / 1000.0}}]
        set written [gds::extent [gds::shapes [dict get $paths gds] $name] 81/4]
        if {($written ne "" || [property LEFclass] eq "CORE") && $written ne $expected} {
            error "selda::views: areaid.standardc of $name is {$written}, not the cell box {$expected}"
        }
        dict set paths standardc $written
    }
    return $paths
}
