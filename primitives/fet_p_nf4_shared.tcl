# ==========================================================================
#  fet_p_nf4_shared.tcl : pfet test layout, 4 fingers, shared diffusion
# ==========================================================================
set ports [selda::test::fet_block p 4 drain 0]
selda::test::label_ports $ports {D G S B}
selda::test::boundary
