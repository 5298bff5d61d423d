* fet_p_nf2_shared : pfet test layout, 2 finger(s) of W 0.42 um
.subckt fet_p_nf2_shared D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM2 D G S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
