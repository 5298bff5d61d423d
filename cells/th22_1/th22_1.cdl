* ==========================================================================
*  th22_1.cdl : th22_1, the C-element Y = AB + Y(A + B), the LVS reference
* ==========================================================================
.SUBCKT th22_1 A B VGND VNB VPB VPWR Y
* reset network, yb to VGND: (A | B) then (A B in series | Y)
XMN0 m A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN1 x A m VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN2 yb B x VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN3 yb Y m VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN4 m B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* set network, VPWR to yb: its dual
XMP0 mp A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMP1 xp A mp VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMP2 yb B xp VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMP3 yb Y mp VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMP4 mp B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
* output inverter
XMNI Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMPI Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
.ENDS
