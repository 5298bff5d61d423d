* array_tap : tap strips and rings with their FETs
.subckt array_tap D1 G1 S1 D2 G2 S2 D3 G3 S3 D4 G4 S4 D5 G5 S5 D6 G6 S6 D7 G7 S7 D8 G8 S8 BP BN
XM1 D1 G1 S1 BP sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM2 D2 G2 S2 BP sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM3 D3 G3 S3 BP sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM4 D4 G4 S4 BP sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM5 D5 G5 S5 BN sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XM6 D6 G6 S6 BN sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XM7 D7 G7 S7 BN sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XM8 D8 G8 S8 BN sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
.ends
