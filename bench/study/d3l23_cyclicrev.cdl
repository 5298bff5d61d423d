* ==========================================================================
*  d3l23_cyclicrev.cdl : cyclic terms, the pull-up in the other order
* ==========================================================================
* The pull-down is the cyclic one. The pull-up holds VPWR-B-A-yb,
* VPWR-C-B-yb and VPWR-A-C-yb, and its strip starts at yb so that its
* gates line up with the pull-down's.
.SUBCKT d3l23_1 A B C VGND VNB VPB VPWR Y
* pull-down
* strip n 0.36 : VGND A x1 B yb A x3 C VGND B x2 C yb
XMN0 x1 A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0486 as=0.0936 pd=0.63 ps=1.24
XMN1 yb B x1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0486 as=0.0486 pd=0.63 ps=0.63
XMN2 x3 A yb VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0486 as=0.0486 pd=0.63 ps=0.63
XMN3 VGND C x3 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0486 as=0.0486 pd=0.63 ps=0.63
XMN4 x2 B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0486 as=0.0486 pd=0.63 ps=0.63
XMN5 yb C x2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0936 as=0.0486 pd=1.24 ps=0.63
* pull-up
* strip p 0.42 : yb A u1 B VPWR A u3 C yb B u2 C VPWR
XMP0 u1 A yb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.1092 pd=0.69 ps=1.36
XMP1 VPWR B u1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMP2 u3 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMP3 yb C u3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMP4 u2 B yb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMP5 VPWR C u2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1092 as=0.0567 pd=1.36 ps=0.69
* output inverter
* strip n 0.6 : VGND yb Y
XMN6 Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.156 as=0.156 pd=1.72 ps=1.72
* strip p 0.96 : VPWR yb Y
XMP6 Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15 ad=0.2496 as=0.2496 pd=2.44 ps=2.44
.ENDS
