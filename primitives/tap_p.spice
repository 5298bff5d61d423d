* tap_p : ptap strip tying the body of a nfet
.subckt tap_p D G S B
XM1 D G S B sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
.ends
