* ==========================================================================
*  d3l34w22_1.cdl : d3l34w22_1, Y = AB + (A + B)(C + D), the LVS reference
* ==========================================================================
.SUBCKT d3l34w22_1 A B C D VGND VNB VPB VPWR Y
* pull-down: the AB halves VGND-B-A-yb through x1 and yb-B-A-VGND through x2
XMN0 x1 B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN1 yb A x1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN2 x2 B yb VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN3 VGND A x2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* pull-down: (C | D) from VGND to m, (A | B) from m to yb
XMN4 m D VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN5 yb A m VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN6 m B yb VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN7 VGND C m VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* pull-up: the AB halves VPWR-B-A-yb through u1 and yb-B-A-VPWR through u2
XMP0 u1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP1 yb A u1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2 u2 B yb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3 VPWR A u2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* pull-up: the product terms VPWR-D-A-C-yb and yb-D-B-C-VPWR
XMP4 v1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP5 w1 A v1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP6 yb C w1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP7 w2 D yb VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP8 v2 B w2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP9 VPWR C v2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* output inverter
XMNI Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMPI Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
.ENDS
