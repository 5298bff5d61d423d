# ==========================================================================
#  views.tcl : writes the mag, GDS, LEF and SPICE views of a cell
# ==========================================================================

proc selda::views {name args} {
    set option [options views {dir "" lef 1} $args]
    set top [dict get $option dir]
    if {$top eq ""} {
        set top [file join $::selda::home build]
    }
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        error "selda::views: no cell '$name' in this session"
    }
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
