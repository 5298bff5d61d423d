# ==========================================================================
#  fet_n_nf1.tcl : nfet test layout, one finger
# ==========================================================================
set ports [selda::test::fet_block n 1 drain 0]
selda::test::label_ports $ports {D G S B}
selda::test::boundary
