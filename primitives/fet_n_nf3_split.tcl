# ==========================================================================
#  fet_n_nf3_split.tcl : nfet test layout, 3 fingers, one island a finger
# ==========================================================================
set ports [selda::test::fet_block n 3 none 0]
selda::test::label_ports $ports {D G S B}
selda::test::boundary
