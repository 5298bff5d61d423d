# ==========================================================================
#  fet_p_nf1.tcl : pfet test layout, one finger
# ==========================================================================
set ports [selda::test::fet_block p 1 drain 0]
selda::test::label_ports $ports {D G S B}
selda::test::boundary
