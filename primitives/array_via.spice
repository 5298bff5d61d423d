* array_via : every stack, one and two cuts, between resistor arms
.subckt array_via A1 B1 A2 B2 A3 B3 A4 B4 A5 B5 A6 B6 A7 B7 A8 B8 A9 B9 A10 B10 A11 B11 A12 B12
RA1 A1 C1 sky130_fd_pr__res_generic_l1 w=0.29 l=1
RB1 C1 B1 sky130_fd_pr__res_generic_m1 w=0.14 l=1
RA2 A2 C2 sky130_fd_pr__res_generic_l1 w=0.29 l=1
RB2 C2 B2 sky130_fd_pr__res_generic_m1 w=0.14 l=1
RA3 A3 C3 sky130_fd_pr__res_generic_l1 w=0.29 l=1
RB3 C3 B3 sky130_fd_pr__res_generic_m2 w=0.14 l=1
RA4 A4 C4 sky130_fd_pr__res_generic_l1 w=0.29 l=1
RB4 C4 B4 sky130_fd_pr__res_generic_m2 w=0.14 l=1
RA5 A5 C5 sky130_fd_pr__res_generic_l1 w=0.29 l=1
RB5 C5 B5 sky130_fd_pr__res_generic_m3 w=0.3 l=1
RA6 A6 C6 sky130_fd_pr__res_generic_l1 w=0.29 l=1
RB6 C6 B6 sky130_fd_pr__res_generic_m3 w=0.3 l=1
RA7 A7 C7 sky130_fd_pr__res_generic_m1 w=0.14 l=1
RB7 C7 B7 sky130_fd_pr__res_generic_m2 w=0.14 l=1
RA8 A8 C8 sky130_fd_pr__res_generic_m1 w=0.14 l=1
RB8 C8 B8 sky130_fd_pr__res_generic_m2 w=0.14 l=1
RA9 A9 C9 sky130_fd_pr__res_generic_m1 w=0.14 l=1
RB9 C9 B9 sky130_fd_pr__res_generic_m3 w=0.3 l=1
RA10 A10 C10 sky130_fd_pr__res_generic_m1 w=0.14 l=1
RB10 C10 B10 sky130_fd_pr__res_generic_m3 w=0.3 l=1
RA11 A11 C11 sky130_fd_pr__res_generic_m2 w=0.14 l=1
RB11 C11 B11 sky130_fd_pr__res_generic_m3 w=0.3 l=1
RA12 A12 C12 sky130_fd_pr__res_generic_m2 w=0.14 l=1
RB12 C12 B12 sky130_fd_pr__res_generic_m3 w=0.3 l=1
.ends
