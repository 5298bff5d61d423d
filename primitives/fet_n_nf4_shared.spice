* fet_n_nf4_shared : nfet test layout, 4 finger(s) of W 0.36 um
.subckt fet_n_nf4_shared D G S B
XM1 D G S B sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XM2 D G S B sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XM3 D G S B sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XM4 D G S B sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
.ends
