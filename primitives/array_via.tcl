# ==========================================================================
#  array_via.tcl : every stack, one and two cuts, in a row
# ==========================================================================
# Centres 1.05 um apart: the widest pad (met3 over two via2 cuts, 0.73 um) plus m3.2
set pitch 1.05
set index 0
foreach {from to} {li1 met1 li1 met2 li1 met3 met1 met2 met1 met3 met2 met3} {
    foreach cuts {1 2} {
        set ports [selda::test::via_block $from $to $cuts [expr {$index * $pitch}]]
        incr index
        selda::test::label_ports $ports {A B} $index
    }
}
