* ==========================================================================
*  th33_study.cdl : three-input C-element standing in for th33_1
* ==========================================================================
.SUBCKT th33_study A B C VGND VNB VPB VPWR Y
* reset network, yb to VGND: (A | B | C) then (A B C in series | Y)
* strip n 0.65 : VGND A m B VGND C m
XMN0 m A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 as=0.169 pd=0.92 ps=1.82
XMN1 VGND B m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 as=0.08775 pd=0.92 ps=0.92
XMN2 m C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.08775 pd=1.82 ps=0.92
* strip n 0.65 : m A x1 B x2 C yb Y m
XMN3 x1 A m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 as=0.169 pd=0.92 ps=1.82
XMN4 x2 B x1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 as=0.08775 pd=0.92 ps=0.92
XMN5 yb C x2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 as=0.08775 pd=0.92 ps=0.92
XMN6 m Y yb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.08775 pd=1.82 ps=0.92
* set network, VPWR to yb: its dual
* strip p 1 : VPWR A mp B VPWR C mp
XMP0 mp A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 as=0.26 pd=1.27 ps=2.52
XMP1 VPWR B mp VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 as=0.135 pd=1.27 ps=1.27
XMP2 mp C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.135 pd=2.52 ps=1.27
* strip p 1 : mp A xp1 B xp2 C yb Y mp
XMP3 xp1 A mp VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 as=0.26 pd=1.27 ps=2.52
XMP4 xp2 B xp1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 as=0.135 pd=1.27 ps=1.27
XMP5 yb C xp2 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 as=0.135 pd=1.27 ps=1.27
XMP6 mp Y yb VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.135 pd=2.52 ps=1.27
* output inverter
* strip n 0.6 : VGND yb Y
XMN7 Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.156 as=0.156 pd=1.72 ps=1.72
* strip p 0.96 : VPWR yb Y
XMP7 Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15 ad=0.2496 as=0.2496 pd=2.44 ps=2.44
.ENDS
