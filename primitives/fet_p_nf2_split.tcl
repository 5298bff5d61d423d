# ==========================================================================
#  fet_p_nf2_split.tcl : pfet test layout, 2 fingers, one island a finger
# ==========================================================================
set ports [selda::test::fet_block p 2 none 0]
selda::test::label_ports $ports {D G S B}
selda::test::boundary
