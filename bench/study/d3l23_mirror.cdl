* ==========================================================================
*  d3l23_mirror.cdl : the mirror majority, (A B) | (C (A | B))
* ==========================================================================
* The A B stack puts A next to the rail, and C sits next to yb over the
* (A | B) pair. The pull-up has the same shape.
.SUBCKT d3l23_1 A B C VGND VNB VPB VPWR Y
* pull-down
* strip n 0.36 : VGND A x1 B yb C x2 B VGND A x2
XMN0 x1 A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0486 as=0.0936 pd=0.63 ps=1.24
XMN1 yb B x1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0486 as=0.0486 pd=0.63 ps=0.63
XMN2 x2 C yb VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0486 as=0.0486 pd=0.63 ps=0.63
XMN3 VGND B x2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0486 as=0.0486 pd=0.63 ps=0.63
XMN4 x2 A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0936 as=0.0486 pd=1.24 ps=0.63
* pull-up
* strip p 0.42 : VPWR A u1 B yb C u2 B VPWR A u2
XMP0 u1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.1092 pd=0.69 ps=1.36
XMP1 yb B u1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMP2 u2 C yb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMP3 VPWR B u2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMP4 u2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1092 as=0.0567 pd=1.36 ps=0.69
* output inverter
* strip n 0.6 : VGND yb Y
XMN5 Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.156 as=0.156 pd=1.72 ps=1.72
* strip p 0.96 : VPWR yb Y
XMP5 Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15 ad=0.2496 as=0.2496 pd=2.44 ps=2.44
.ENDS
