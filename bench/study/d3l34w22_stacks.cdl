* ==========================================================================
*  d3l34w22_stacks.cdl : one series stack a product, planning reference
* ==========================================================================
.SUBCKT d3l34w22 A B C D VGND VNB VPB VPWR Y
* pull-down: A B in series, and (A | B) under (C | D)
* strip n 0.42 : VGND B x A yb
XMN0 x B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1092 pd=0.69 ps=1.36
XMN1 yb A x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.0567 pd=1.36 ps=0.69
* strip n 0.42 : VGND A m C yb D m B VGND
XMN2 m A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1092 pd=0.69 ps=1.36
XMN3 yb C m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMN4 m D yb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMN5 VGND B m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.0567 pd=1.36 ps=0.69
* pull-up: A B in series, and (A | B) over C and D
* strip p 0.6 : VPWR A u B yb
XMP0 u A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.081 as=0.156 pd=0.87 ps=1.72
XMP1 yb B u VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.156 as=0.081 pd=1.72 ps=0.87
* strip p 0.6 : VPWR A v B VPWR
XMP2 v A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.081 as=0.156 pd=0.87 ps=1.72
XMP3 VPWR B v VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.156 as=0.081 pd=1.72 ps=0.87
* strip p 0.6 : v C w D yb
XMP4 w C v VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.081 as=0.156 pd=0.87 ps=1.72
XMP5 yb D w VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.156 as=0.081 pd=1.72 ps=0.87
* output inverter
* strip n 0.6 : VGND yb Y
XMN6 Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.156 as=0.156 pd=1.72 ps=1.72
* strip p 0.96 : VPWR yb Y
XMP6 Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15 ad=0.2496 as=0.2496 pd=2.44 ps=2.44
.ENDS
