* ==========================================================================
*  d3l23_mirrorab.cdl : mirror majority with the A B stack split
* ==========================================================================
* The A B stack in two halves of opposite order, as d3l22_1's, beside C
* over (A | B).
.SUBCKT d3l23_1 A B C VGND VNB VPB VPWR Y
* pull-down
* strip n 0.36 : VGND B x1 A yb B x2 A VGND
XMN0 x1 B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0486 as=0.0936 pd=0.63 ps=1.24
XMN1 yb A x1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0486 as=0.0486 pd=0.63 ps=0.63
XMN2 x2 B yb VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0486 as=0.0486 pd=0.63 ps=0.63
XMN3 VGND A x2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0936 as=0.0486 pd=1.24 ps=0.63
* strip n 0.36 : yb C x3 A VGND B x3
XMN4 x3 C yb VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0486 as=0.0936 pd=0.63 ps=1.24
XMN5 VGND A x3 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0486 as=0.0486 pd=0.63 ps=0.63
XMN6 x3 B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0936 as=0.0486 pd=1.24 ps=0.63
* pull-up
* strip p 0.42 : VPWR B u1 A yb B u2 A VPWR
XMP0 u1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.1092 pd=0.69 ps=1.36
XMP1 yb A u1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMP2 u2 B yb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMP3 VPWR A u2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1092 as=0.0567 pd=1.36 ps=0.69
* strip p 0.42 : yb C u3 A VPWR B u3
XMP4 u3 C yb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.1092 pd=0.69 ps=1.36
XMP5 VPWR A u3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMP6 u3 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1092 as=0.0567 pd=1.36 ps=0.69
* output inverter
* strip n 0.6 : VGND yb Y
XMN7 Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.156 as=0.156 pd=1.72 ps=1.72
* strip p 0.96 : VPWR yb Y
XMP7 Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15 ad=0.2496 as=0.2496 pd=2.44 ps=2.44
.ENDS
