* ==========================================================================
*  d3l12_1.cdl : d3l12_1, Y = A + B, the LVS reference
* ==========================================================================
.SUBCKT d3l12_1 A B VGND VNB VPB VPWR Y
* pull-up halves from VPWR to yb: VPWR-A-B-yb through p1, VPWR-B-A-yb through p2
XMP0 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP1 yb B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2 yb A p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* pull-down
XMN0 yb A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN1 yb B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* output inverter
XMNI Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMPI Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
.ENDS
