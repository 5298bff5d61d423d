* tap_n : ntap strip tying the body of a pfet
.subckt tap_n D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
