# ==========================================================================
#  via_li1_met1.tcl : li1 to met1 stack, two cuts, between resistor arms
# ==========================================================================
set ports [selda::test::via_block li1 met1 2 0]
selda::test::label_ports $ports {A B}
