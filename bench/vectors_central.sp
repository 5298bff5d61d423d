vectors_central: step-2 cells through every input vector and held state
* ==========================================================================
*  vectors_central.sp : step-2 cells through every vector and state
* ==========================================================================

* supplies
Vsupply vdd 0 {vdd}

* inputs
* One walk of the square 00 01 11 10 00 10 11 01 00 (A B) takes each of its
* eight directed edges once, so every vector is entered from both neighbours
* and th22_1 holds 01 and 10 both low (from 00) and high (from 11).
* Steps of 5 ns, 100 ps ramps.
Va a 0 pwl(0 0  10n 0  10.1n {vdd}  20n {vdd}  20.1n 0  25n 0  25.1n {vdd}  35n {vdd}  35.1n 0)
Vb b 0 pwl(0 0   5n 0   5.1n {vdd}  15n {vdd}  15.1n 0  30n 0  30.1n {vdd}  40n {vdd}  40.1n 0)

* cells (A B VGND VNB VPB VPWR Y)
Xd3l22 a b 0 0 vdd vdd y_d3l22 d3l22_1
Xth22  a b 0 0 vdd vdd y_th22  th22_1
Xxnor2 a b 0 0 vdd vdd y_xnor2 xnor2_1

* loads
Cd3l22 y_d3l22 0 2f
Cth22  y_th22  0 2f
Cxnor2 y_xnor2 0 2f

.control
set num_threads=1
tran 10p 45n 0 10p

* outputs as shares of the rail
let share_d3l22 = v(y_d3l22) / v(vdd)
let high_th22   = v(y_th22) / v(vdd)
let low_th22    = (v(vdd) - v(y_th22)) / v(vdd)

* settled levels, d3l22_1 where A B = 0
* Each level is read 4.9 ns after its step's edge and 100 ps before the next.
* At ss, d3l22_1 and th22_1 settle to 0.1% of vdd within 0.8 ns of the edge
* and xnor2_1 within 1.1 ns.
meas tran release_00_start   find share_d3l22 at=4.9n
meas tran release_01_from_00 find share_d3l22 at=9.9n
meas tran release_10_from_11 find share_d3l22 at=19.9n
meas tran release_00_from_10 find share_d3l22 at=24.9n
meas tran release_10_from_00 find share_d3l22 at=29.9n
meas tran release_01_from_11 find share_d3l22 at=39.9n
meas tran release_00_from_01 find share_d3l22 at=44.9n

* settled levels, th22_1 where A and B disagree
meas tran hold_01_low        find low_th22    at=9.9n
meas tran hold_10_high       find high_th22   at=19.9n
meas tran hold_10_low        find low_th22    at=29.9n
meas tran hold_01_high       find high_th22   at=39.9n

* highest release
* Each let reads the one before it, so a level that was never measured
* leaves the figure unset rather than printing a smaller number.
let highest_1 = release_01_from_00 gt release_00_start ? release_01_from_00 : release_00_start
let highest_2 = release_10_from_11 gt highest_1 ? release_10_from_11 : highest_1
let highest_3 = release_00_from_10 gt highest_2 ? release_00_from_10 : highest_2
let highest_4 = release_10_from_00 gt highest_3 ? release_10_from_00 : highest_3
let highest_5 = release_01_from_11 gt highest_4 ? release_01_from_11 : highest_4
let release_worst_frac = release_00_from_01 gt highest_5 ? release_00_from_01 : highest_5
echo "release_worst_frac = $&release_worst_frac"

* least hold
let least_1 = hold_10_high lt hold_01_low ? hold_10_high : hold_01_low
let least_2 = hold_10_low lt least_1 ? hold_10_low : least_1
let hold_worst_frac = hold_01_high lt least_2 ? hold_01_high : least_2
echo "hold_worst_frac = $&hold_worst_frac"
.endc
.end
