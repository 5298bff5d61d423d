* fet_n_nf2_split : nfet test layout, 2 finger(s) of W 0.36 um
.subckt fet_n_nf2_split D G S B
XM1 D G S B sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XM2 D G S B sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
.ends
