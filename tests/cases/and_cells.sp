* ==========================================================================
*  and_cells.sp : behavioural stand-ins for the cells of the AND deck
* ==========================================================================
* Each output follows its function through 1 kOhm into 10 fF, from a source
* that draws nothing from VPWR. Each cell draws a fixed 1 uA from VPWR, so a
* token of two 3 ns phases draws 6 fC a cell: 36 fC an AND, 6 fC its d3l34w22.

* share of vdd above the threshold, smooth so that the solver is not stepped
.func hi(x) {1 / (1 + exp(-(x / vdd - 0.5) * 50))}

.subckt d3l22_1 A B VGND VNB VPB VPWR Y
Bout t VGND V={vdd * hi(v(A, VGND)) * hi(v(B, VGND))}
Rout t Y 1k
Cout Y VGND 10f
Isupply VPWR VGND 1u
.ends d3l22_1

.subckt d3l34w22 A B C D VGND VNB VPB VPWR Y
Bout t VGND V={vdd * (1 - (1 - hi(v(A, VGND)) * hi(v(B, VGND)))
+ * (1 - (1 - (1 - hi(v(A, VGND))) * (1 - hi(v(B, VGND)))) * (1 - (1 - hi(v(C, VGND))) * (1 - hi(v(D, VGND))))))}
Rout t Y 1k
Cout Y VGND 10f
Isupply VPWR VGND 1u
.ends d3l34w22

* the drawn cell's name, as bench/and.sp places it
.subckt d3l34w22_1 A B C D VGND VNB VPB VPWR Y
Xgate A B C D VGND VNB VPB VPWR Y d3l34w22
.ends d3l34w22_1

.subckt xnor2_1 A B VGND VNB VPB VPWR Y
Bout t VGND V={vdd * (hi(v(A, VGND)) * hi(v(B, VGND)) + (1 - hi(v(A, VGND))) * (1 - hi(v(B, VGND))))}
Rout t Y 1k
Cout Y VGND 10f
Isupply VPWR VGND 1u
.ends xnor2_1

* holds its output while the inputs disagree
.subckt th33_1 A B C VGND VNB VPB VPWR Y
Bout t VGND V={vdd * (hi(v(A, VGND)) * hi(v(B, VGND)) * hi(v(C, VGND))
+ + (1 - hi(v(A, VGND)) * hi(v(B, VGND)) * hi(v(C, VGND))
+ - (1 - hi(v(A, VGND))) * (1 - hi(v(B, VGND))) * (1 - hi(v(C, VGND)))) * v(Y, VGND) / vdd)}
Rout t Y 1k
Cout Y VGND 10f
Isupply VPWR VGND 1u
.ends th33_1
