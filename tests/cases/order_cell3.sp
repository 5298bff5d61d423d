* ==========================================================================
*  order_cell3.sp : a stand-in d3l23_1 whose supply charge is known by hand
* ==========================================================================
* Ipulse: 20 uA from VPWR for 90 ps (a trapezoid 10/80/10 ps) inside window 2
*   (3 ns to 5 ns) of every copy: 20 uA * 90 ps = 1.8 fC.
* Border: I = 10 uA * (v(A)/vdd) * (1 - v(C)/vdd), drawn while A is high and C
*   is not. With 100 ps ramps, both rising, A 100 ps before C draws
*   10 uA * 100 ps = 1.0 fC, A 50 ps before C 0.5208 fC, C 50 ps before A
*   0.0208 fC and C 100 ps before A nothing.
.subckt d3l23_1 A B C VGND VNB VPB VPWR Y
Ipulse VPWR VGND PWL(0 0 3.2n 0 3.21n 20u 3.29n 20u 3.3n 0)
Border VPWR VGND I={10u * (v(A, VGND) / vdd) * (1 - v(C, VGND) / vdd)}
Rload Y VGND 1meg
.ends d3l23_1
