* ==========================================================================
*  d3lreg_rd0_1.cdl : d3lreg_rd0_1, register bit pair reset to DATA0, LVS reference
* ==========================================================================
.SUBCKT d3lreg_rd0_1 D0 D1 KI KO Q0 Q1 RST VGND VNB VPB VPWR
* bit 0, Q0 = TH22(D0, KI): reset network yb0 to VGND
XMN00 m0 D0 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN01 x0 D0 m0 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN02 yb0 KI x0 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN03 yb0 Q0 m0 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN04 m0 KI VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* bit 0, set network VPWR to yb0
XMP00 mp0 D0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMP01 xp0 D0 mp0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMP02 yb0 KI xp0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMP03 yb0 Q0 mp0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMP04 mp0 KI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
* bit 0, output Q0 = NAND(yb0, RSTB): RSTB nfet next to VGND, yb0 nfet next to Q0
XMNY0 Q0 yb0 v0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB0 v0 RSTB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPY0 Q0 yb0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMPB0 Q0 RSTB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* bit 1, Q1 = TH22(D1, KI): reset network yb1 to VGND
XMN10 m1 D1 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN11 x1 D1 m1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN12 yb1 KI x1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN13 yb1 Q1 m1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN14 m1 KI VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* bit 1, set network VPWR to yb1
XMP10 mp1 D1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMP11 xp1 D1 mp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMP12 yb1 KI xp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMP13 yb1 Q1 mp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMP14 mp1 KI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
* bit 1, output Q1 = NOR(yb1, RST): RST pfet next to VPWR, yb1 pfet next to Q1
XMNY1 Q1 yb1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMNR1 Q1 RST VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMPR1 w1 RST VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPY1 Q1 yb1 w1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* RSTB = !RST
XMNRI RSTB RST VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMPRI RSTB RST VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
* KO = XNOR(Q0, Q1): NAND2 n1 = !(Q0 Q1), pull-down halves VGND-Q0-s1-Q1-n1 and VGND-Q1-s2-Q0-n1
XMX2 s1 Q0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMX3 n1 Q1 s1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMX4 s2 Q0 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMX5 VGND Q1 s2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPX5 n1 Q1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XMPX6 VPWR Q0 n1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
* OAI21 KO = !((Q0 | Q1) n1), pull-up halves VPWR-Q0-u1-Q1-KO and VPWR-Q1-u2-Q0-KO
XMX0 t n1 KO VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMX1 VGND Q1 t VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMX6 t Q0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPX0 VPWR n1 KO VPB sky130_fd_pr__pfet_01v8_hvt w=0.85 l=0.15
XMPX1 u2 Q1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.57 l=0.15
XMPX2 KO Q0 u2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.57 l=0.15
XMPX3 u1 Q1 KO VPB sky130_fd_pr__pfet_01v8_hvt w=0.57 l=0.15
XMPX4 VPWR Q0 u1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.57 l=0.15
.ENDS
