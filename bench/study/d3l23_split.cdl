* ==========================================================================
*  d3l23_split.cdl : every product term in halves of both orders
* ==========================================================================
* Each term is drawn twice, once in each order, as d3l22_1's stack is.
.SUBCKT d3l23_1 A B C VGND VNB VPB VPWR Y
* pull-down
* strip n 0.36 : VGND B x1 A yb B x2 A VGND C x3 A yb C x4 A VGND C x5 B yb C x6 B VGND
XMN0 x1 B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0486 as=0.0936 pd=0.63 ps=1.24
XMN1 yb A x1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0486 as=0.0486 pd=0.63 ps=0.63
XMN2 x2 B yb VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0486 as=0.0486 pd=0.63 ps=0.63
XMN3 VGND A x2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0486 as=0.0486 pd=0.63 ps=0.63
XMN4 x3 C VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0486 as=0.0486 pd=0.63 ps=0.63
XMN5 yb A x3 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0486 as=0.0486 pd=0.63 ps=0.63
XMN6 x4 C yb VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0486 as=0.0486 pd=0.63 ps=0.63
XMN7 VGND A x4 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0486 as=0.0486 pd=0.63 ps=0.63
XMN8 x5 C VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0486 as=0.0486 pd=0.63 ps=0.63
XMN9 yb B x5 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0486 as=0.0486 pd=0.63 ps=0.63
XMN10 x6 C yb VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0486 as=0.0486 pd=0.63 ps=0.63
XMN11 VGND B x6 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0936 as=0.0486 pd=1.24 ps=0.63
* pull-up
* strip p 0.42 : VPWR B u1 A yb B u2 A VPWR C u3 A yb C u4 A VPWR C u5 B yb C u6 B VPWR
XMP0 u1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.1092 pd=0.69 ps=1.36
XMP1 yb A u1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMP2 u2 B yb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMP3 VPWR A u2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMP4 u3 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMP5 yb A u3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMP6 u4 C yb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMP7 VPWR A u4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMP8 u5 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMP9 yb B u5 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMP10 u6 C yb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMP11 VPWR B u6 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1092 as=0.0567 pd=1.36 ps=0.69
* output inverter
* strip n 0.6 : VGND yb Y
XMN12 Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.156 as=0.156 pd=1.72 ps=1.72
* strip p 0.96 : VPWR yb Y
XMP12 Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15 ad=0.2496 as=0.2496 pd=2.44 ps=2.44
.ENDS
