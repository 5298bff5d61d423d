* ==========================================================================
*  d3l23_cyclic.cdl : product terms, each input once next to the rail
* ==========================================================================
* VGND-A-B-yb, VGND-B-C-yb and VGND-C-A-yb, and the pull-up in the same
* order, so that renaming A B C to B C A maps the cell onto itself. Both
* rows carry the gates A B A C B C.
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
* strip p 0.42 : VPWR A u1 B yb A u3 C VPWR B u2 C yb
XMP0 u1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.1092 pd=0.69 ps=1.36
XMP1 yb B u1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMP2 u3 A yb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMP3 VPWR C u3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMP4 u2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMP5 yb C u2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1092 as=0.0567 pd=1.36 ps=0.69
* output inverter
* strip n 0.6 : VGND yb Y
XMN6 Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.156 as=0.156 pd=1.72 ps=1.72
* strip p 0.96 : VPWR yb Y
XMP6 Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15 ad=0.2496 as=0.2496 pd=2.44 ps=2.44
.ENDS
