# ==========================================================================
#  via_li1_met2.tcl : li1 to met2 stack, two cuts, between resistor arms
# ==========================================================================
set ports [selda::test::via_block li1 met2 2 0]
selda::test::label_ports $ports {A B}
