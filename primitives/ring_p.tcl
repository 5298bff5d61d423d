# ==========================================================================
#  ring_p.tcl : ptap ring around a nfet
# ==========================================================================
set ports [selda::test::ring_block n 0 0 cellbox]
selda::test::label_ports $ports {D G S B}
selda::test::boundary
