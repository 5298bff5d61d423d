* ==========================================================================
*  d3l22_1.cdl : d3l22_1, Y = A B, the LVS reference
* ==========================================================================
.SUBCKT d3l22_1 A B VGND VNB VPB VPWR Y
* pull-down halves from VGND to yb: VGND-B-A-yb through x1, VGND-A-B-yb through x2
XMN0 x1 B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN1 yb A x1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN2 yb B x2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN3 x2 A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* pull-up
XMP0 yb A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP1 yb B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XMNI Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMPI Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
.ENDS
