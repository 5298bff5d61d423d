# ==========================================================================
#  fet_p_nf4_split.tcl : pfet test layout, 4 fingers, one island a finger
# ==========================================================================
set ports [selda::test::fet_block p 4 none 0]
selda::test::label_ports $ports {D G S B}
selda::test::boundary
