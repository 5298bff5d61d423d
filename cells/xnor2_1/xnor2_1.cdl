* ==========================================================================
*  xnor2_1.cdl : xnor2_1, Y = !(A ^ B), the LVS reference
* ==========================================================================
.SUBCKT xnor2_1 A B VGND VNB VPB VPWR Y
* NAND2 n1 = !(A B), pull-down halves VGND-A-s1-B-n1 and VGND-B-s2-A-n1
XMN2 s1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 n1 B s1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 s2 A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN5 VGND B s2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP5 n1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XMP6 VPWR A n1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
* OAI21 Y = !((A | B) n1), pull-up halves VPWR-A-u1-B-Y and VPWR-B-u2-A-Y
XMN0 t n1 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 VGND B t VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN6 t A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 VPWR n1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.85 l=0.15
XMP1 u2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.57 l=0.15
XMP2 Y A u2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.57 l=0.15
XMP3 u1 B Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.57 l=0.15
XMP4 VPWR A u1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.57 l=0.15
.ENDS
