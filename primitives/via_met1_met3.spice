* via_met1_met3 : met1 to met3 stacks, one and two cuts, between resistor arms
.subckt via_met1_met3 A1 B1 A2 B2
RA1 A1 C1 sky130_fd_pr__res_generic_m1 w=0.14 l=1
RB1 C1 B1 sky130_fd_pr__res_generic_m3 w=0.3 l=1
RA2 A2 C2 sky130_fd_pr__res_generic_m1 w=0.14 l=1
RB2 C2 B2 sky130_fd_pr__res_generic_m3 w=0.3 l=1
.ends
