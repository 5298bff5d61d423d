* ==========================================================================
*  xnor2_study.cdl : xnor2 with split stacks, standing in for xnor2_1
* ==========================================================================
.SUBCKT xnor2_1 A B VGND VNB VPB VPWR Y
* NAND2 n1 = !(A B), in halves VGND-A-B-n1 and VGND-B-A-n1
* strip n 0.42 : VGND A s1 B n1 A s2 B VGND
XMN0 s1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1092 pd=0.69 ps=1.36
XMN1 n1 B s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMN2 s2 A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
XMN3 VGND B s2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.0567 pd=1.36 ps=0.69
* strip p 0.42 : VPWR A n1 B VPWR
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.1092 pd=0.69 ps=1.36
XMP1 VPWR B n1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1092 as=0.0567 pd=1.36 ps=0.69
* OAI21 Y = !((A | B) n1), its series pull-up in halves VPWR-B-A-Y and VPWR-A-B-Y
* strip n 0.42 : VGND B t A VGND
XMN4 t B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1092 pd=0.69 ps=1.36
XMN5 VGND A t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.0567 pd=1.36 ps=0.69
* strip n 0.42 : t n1 Y
XMN6 Y n1 t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.1092 pd=1.36 ps=1.36
* strip p 0.6 : VPWR B u1 A Y B u2 A VPWR
XMP2 u1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.081 as=0.156 pd=0.87 ps=1.72
XMP3 Y A u1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.081 as=0.081 pd=0.87 ps=0.87
XMP4 u2 B Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.081 as=0.081 pd=0.87 ps=0.87
XMP5 VPWR A u2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.156 as=0.081 pd=1.72 ps=0.87
* strip p 0.6 : VPWR n1 Y
XMP6 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.156 as=0.156 pd=1.72 ps=1.72
.ENDS
