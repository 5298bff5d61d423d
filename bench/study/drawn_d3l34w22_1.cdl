* ==========================================================================
*  drawn_d3l34w22_1.cdl : the drawn d3l34w22_1 as the study's candidate
* ==========================================================================
* The extracted netlist (build/extracted/d3l34w22_1.spice) is passed with the
* other cells; this only gives it the candidates' name.
.SUBCKT d3l34w22 A B C D VGND VNB VPB VPWR Y
X1 A B C D VGND VNB VPB VPWR Y d3l34w22_1
.ENDS
