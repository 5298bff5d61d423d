* ==========================================================================
*  xnor2_old.cdl : xnor2_1 as drawn before its stacks were split
* ==========================================================================
.SUBCKT xnor2_1 A B VGND VNB VPB VPWR Y
* NAND2: n1 = !(A B), A next to VGND
XMN0 s A VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMN1 n1 B s VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMP1 n1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
* OAI21: Y = !((A | B) n1), B next to VPWR in the series pull-up
XMN2 t B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 t A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 Y n1 t VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 u B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMP3 Y A u VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMP4 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
.ENDS
