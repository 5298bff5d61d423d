# ==========================================================================
#  array_fet_n.tcl : every nfet variant in a row, neighbours mirrored
# ==========================================================================
set x 0.0
set index 0
set extents {}
foreach {nf shared} {1 drain 2 drain 2 none 3 drain 3 none 4 drain 4 none} {
    incr index
    set ports [selda::test::fet_block n $nf $shared $x [expr {$index % 2 == 0}]]
    selda::test::label_ports $ports {D G S} $index
    if {$index == 1} {
        selda::test::label_ports $ports {B}
    }
    lappend extents [dict get $ports extent]
    set x [expr {[lindex [dict get $ports extent] 2] + [selda::rule diff_space]}]
}
selda::test::boundary
