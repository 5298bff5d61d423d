# ==========================================================================
#  fet_p_nf3_shared.tcl : pfet test layout, 3 fingers, shared diffusion
# ==========================================================================
set ports [selda::test::fet_block p 3 drain 0]
selda::test::label_ports $ports {D G S B}
selda::test::boundary
