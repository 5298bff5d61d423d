* ==========================================================================
*  d3l22_1_magic.spice : d3l22_1 as Magic extracts it, for the strip geometry
* ==========================================================================
* d3l22_1, extracted by Magic
.subckt d3l22_1 A B VGND VNB VPB VPWR Y
X0 x2 B yb VNB sky130_fd_pr__special_nfet_01v8 ad=0.0486 pd=0.63 as=0.0486 ps=0.63 w=0.36 l=0.15
X1 Y yb VGND VNB sky130_fd_pr__nfet_01v8 ad=0.156 pd=1.72 as=0.0915 ps=0.935 w=0.6 l=0.15
X2 x1 B VGND VNB sky130_fd_pr__special_nfet_01v8 ad=0.0486 pd=0.63 as=0.0936 ps=1.24 w=0.36 l=0.15
X3 VGND A x2 VNB sky130_fd_pr__special_nfet_01v8 ad=0.0915 pd=0.935 as=0.0486 ps=0.63 w=0.36 l=0.15
X4 VPWR A yb VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14055 pd=1.295 as=0.0567 ps=0.69 w=0.42 l=0.15
X5 yb B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X6 Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2496 pd=2.44 as=0.14055 ps=1.295 w=0.96 l=0.15
X7 yb A x1 VNB sky130_fd_pr__special_nfet_01v8 ad=0.0486 pd=0.63 as=0.0486 ps=0.63 w=0.36 l=0.15
Cw0 A B 2.1941e-16
Cw1 A VGND 5.25e-17
Cw2 A VNB 1.4621e-16
Cw3 A VPB 5.105e-17
Cw4 A VPWR 3.319e-17
Cw5 A Y 3.02e-18
Cw6 A x2 2.07e-18
Cw7 A yb 1.5158e-16
Cw8 B VGND 4.331e-17
Cw9 B VNB 2.3895e-16
Cw10 B VPB 2.2548e-16
Cw11 B VPWR 6.048e-17
Cw12 B Y 1.66e-18
Cw13 B yb 3.297e-17
Cw14 VGND VNB 3.8312e-16
Cw15 VGND VPB 1.593e-17
Cw16 VGND VPWR 3.886e-17
Cw17 VGND Y 5.583e-17
Cw18 VGND x1 6.94e-18
Cw19 VGND x2 6.89e-18
Cw20 VGND yb 1.5016e-16
Cw21 VNB VPB 6.0476e-16
Cw22 VNB VPWR 3.0968e-16
Cw23 VNB Y 8.92e-17
Cw24 VNB yb 1.8486e-16
Cw25 VPB VPWR 1.3663e-16
Cw26 VPB Y 1.631e-17
Cw27 VPB yb 5.819e-17
Cw28 VPWR Y 7.911e-17
Cw29 VPWR x1 1.06e-18
Cw30 VPWR yb 1.7996e-16
Cw31 Y yb 7.544e-17
Cw32 x1 yb 3.82e-18
Cw33 x2 yb 4.96e-18
.ends d3l22_1
