# ==========================================================================
#  tap_p.tcl : ptap strip 1.2 um wide, tying the body of a nfet
# ==========================================================================
set ports [selda::test::fet_block n 1 drain 0 0 "" 1.2]
selda::test::label_ports $ports {D G S B}
selda::test::boundary
