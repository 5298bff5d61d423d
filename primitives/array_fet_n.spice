* array_fet_n : every nfet variant in a row
.subckt array_fet_n D1 G1 S1 D2 G2 S2 D3 G3 S3 D4 G4 S4 D5 G5 S5 D6 G6 S6 D7 G7 S7 B
XM1_1 D1 G1 S1 B sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XM2_1 D2 G2 S2 B sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XM2_2 D2 G2 S2 B sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XM3_1 D3 G3 S3 B sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XM3_2 D3 G3 S3 B sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XM4_1 D4 G4 S4 B sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XM4_2 D4 G4 S4 B sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XM4_3 D4 G4 S4 B sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XM5_1 D5 G5 S5 B sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XM5_2 D5 G5 S5 B sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XM5_3 D5 G5 S5 B sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XM6_1 D6 G6 S6 B sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XM6_2 D6 G6 S6 B sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XM6_3 D6 G6 S6 B sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XM6_4 D6 G6 S6 B sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XM7_1 D7 G7 S7 B sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XM7_2 D7 G7 S7 B sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XM7_3 D7 G7 S7 B sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XM7_4 D7 G7 S7 B sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
.ends
