* ==========================================================================
*  d3l34_1.cdl : d3l34_1, Y = ABC + ABD + ACD + BCD, the LVS reference
* ==========================================================================
.SUBCKT d3l34_1 A B C D VGND VNB VPB VPWR Y
* pull-down, yb to VGND: A B (C | D) in series, and C D (A | B) in series
XMN0 x3 A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN1 VGND B x3 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN2 x2 B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN3 x1 A x2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN4 x4 C x3 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN5 yb D x4 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN6 x1 D yb VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN7 yb C x1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* pull-up, VPWR to yb: (C | D | A B in series) then (A | B | D C in series)
XMP0 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMP1 m B p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMP2 yb B m VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMP3 m A yb VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMP4 VPWR C m VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMP5 m D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMP6 p1 D m VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMP7 yb C p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
* output inverter
XMNI Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMPI Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
.ENDS
