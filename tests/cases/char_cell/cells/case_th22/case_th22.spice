* ==========================================================================
*  case_th22.spice : a behavioural C-element whose leakage is known by hand
* ==========================================================================
* q is set from VPWR while A and B are high and reset to VGND while both are
* low; otherwise no current flows and q holds on Cq (tau 50 ps when driven).
* Y follows q through 100 ohm, and q follows Y through 1 kohm, so that a
* level forced on Y sets q, as a C-element's feedback devices do.
* Leakage: Rleak gives 1.8^2 / 1G = 3.24 nW in every state, and Bheld draws
* 1 nA more from VPWR while Y is high, 1.8 * 1n = 1.8 nW: 5.04 nW in all.
* Each input carries 2 fF to VGND, so its capacitance is 2 fF.
.subckt case_th22 A B VGND VNB VPB VPWR Y
Bset   VPWR q    I={200u * (v(A, VGND) / 1.8) * (v(B, VGND) / 1.8) * v(VPWR, q)}
Breset q    VGND I={200u * (1 - v(A, VGND) / 1.8) * (1 - v(B, VGND) / 1.8) * v(q, VGND)}
Cq     q    VGND 10f
Bout   yi   VGND V={v(q, VGND)}
Rout   yi   Y    100
Rfb    Y    q    1k
Rleak  VPWR VGND 1G
Bheld  VPWR VGND I={1n * v(Y, VGND) / 1.8}
CinA   A    VGND 2f
CinB   B    VGND 2f
.ends case_th22
