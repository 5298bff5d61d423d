* ==========================================================================
*  th33_1.cdl : th33_1, the three-input C-element, the LVS reference
* ==========================================================================
.SUBCKT th33_1 A B C VGND VNB VPB VPWR Y
* reset network, yb to VGND: (A | B | C) then (A B C in series | Y)
XMN0 m A VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMN1 m B VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMN2 m C VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMN3 x1 C m VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMN4 x2 B x1 VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMN5 yb A x2 VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMN6 yb Y m VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
* set network, VPWR to yb: its dual
XMP0 mp A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP1 mp B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP2 mp C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP3 xp1 C mp VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP4 xp2 B xp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP5 yb A xp2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP6 yb Y mp VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* output inverter
XMNI Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMPI Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
.ENDS
