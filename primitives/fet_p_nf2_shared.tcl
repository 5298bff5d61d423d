# ==========================================================================
#  fet_p_nf2_shared.tcl : pfet test layout, 2 fingers, shared diffusion
# ==========================================================================
set ports [selda::test::fet_block p 2 drain 0]
selda::test::label_ports $ports {D G S B}
selda::test::boundary
