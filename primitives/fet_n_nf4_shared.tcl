# ==========================================================================
#  fet_n_nf4_shared.tcl : nfet test layout, 4 fingers, shared diffusion
# ==========================================================================
set ports [selda::test::fet_block n 4 drain 0]
selda::test::label_ports $ports {D G S B}
selda::test::boundary
