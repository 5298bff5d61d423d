# ==========================================================================
#  ring_n.tcl : ntap ring around a pfet
# ==========================================================================
set ports [selda::test::ring_block p 0 0 cellbox]
selda::test::label_ports $ports {D G S B}
selda::test::boundary
