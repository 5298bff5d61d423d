* via_met1_met2 : met1 to met2 stack between resistor arms
.subckt via_met1_met2 A B
RA A C sky130_fd_pr__res_generic_m1 w=0.14 l=1
RB C B sky130_fd_pr__res_generic_m2 w=0.14 l=1
.ends
