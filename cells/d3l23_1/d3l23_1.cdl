* ==========================================================================
*  d3l23_1.cdl : d3l23_1, Y = AB + AC + BC, the LVS reference
* ==========================================================================
.SUBCKT d3l23_1 A B C VGND VNB VPB VPWR Y
* pull-down terms from VGND to yb: VGND-A-B-yb, VGND-B-C-yb, VGND-C-A-yb
XMN0 x1 A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN1 yb B x1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN2 x2 B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN3 yb C x2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN4 x3 C VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN5 yb A x3 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* pull-up terms from VPWR to yb, in the same order
XMP0 u1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP1 yb B u1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2 u2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3 yb C u2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 u3 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP5 yb A u3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XMNI Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMPI Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
.ENDS
