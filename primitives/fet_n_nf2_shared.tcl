# ==========================================================================
#  fet_n_nf2_shared.tcl : nfet test layout, 2 fingers, shared diffusion
# ==========================================================================
set ports [selda::test::fet_block n 2 drain 0]
selda::test::label_ports $ports {D G S B}
selda::test::boundary
