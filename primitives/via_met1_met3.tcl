# ==========================================================================
#  via_met1_met3.tcl : met1 to met3 stacks, one cut and two cuts, between resistor arms
# ==========================================================================
set one [selda::test::via_block met1 met3 1 0]
set two [selda::test::via_block met1 met3 2 1.05]
selda::test::label_ports $one {A B} 1
selda::test::label_ports $two {A B} 2
