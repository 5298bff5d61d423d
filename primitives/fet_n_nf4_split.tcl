# ==========================================================================
#  fet_n_nf4_split.tcl : nfet test layout, 4 fingers, one island a finger
# ==========================================================================
set ports [selda::test::fet_block n 4 none 0]
selda::test::label_ports $ports {D G S B}
selda::test::boundary
