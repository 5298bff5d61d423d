* ==========================================================================
*  order_cell.sp : a stand-in d3l22_1 whose supply charge is known by hand
* ==========================================================================
* Ipulse: 20 uA from VPWR for 90 ps (a trapezoid 10/80/10 ps) inside window 2
*   (3 ns to 5 ns) of every copy: 20 uA * 90 ps = 1.8 fC.
* Border: I = 10 uA * (v(A)/vdd) * (1 - v(B)/vdd), drawn while A is high and B
*   is not. With 100 ps ramps and a 50 ps skew, both rising A first it draws
*   10 uA * 52.083 ps = 0.5208 fC, B first 10 uA * 2.083 ps = 0.0208 fC.
.subckt d3l22_1 A B VGND VNB VPB VPWR Y
Ipulse VPWR VGND PWL(0 0 3.2n 0 3.21n 20u 3.29n 20u 3.3n 0)
Border VPWR VGND I={10u * (v(A, VGND) / vdd) * (1 - v(B, VGND) / vdd)}
Rload Y VGND 1meg
.ends d3l22_1
