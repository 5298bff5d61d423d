# ==========================================================================
#  fet_p_nf3_split.tcl : pfet test layout, 3 fingers, one island a finger
# ==========================================================================
set ports [selda::test::fet_block p 3 none 0]
selda::test::label_ports $ports {D G S B}
selda::test::boundary
