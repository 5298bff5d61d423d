hold_th22: each held state of th22_1 as a DC operating point
* ==========================================================================
*  hold_th22.sp : held states of th22_1 as DC operating points
* ==========================================================================

* supplies
Vsupply vdd 0 {vdd}

* one copy a holding vector and held state (A B VGND VNB VPB VPWR Y)
X01_high 0   vdd 0 0 vdd vdd y01_high th22_1
X01_low  0   vdd 0 0 vdd vdd y01_low  th22_1
X10_high vdd 0   0 0 vdd vdd y10_high th22_1
X10_low  vdd 0   0 0 vdd vdd y10_low  th22_1

* held states
* Set on the outputs alone, because an extracted or faulted layout names no
* inner net in the top cell.
.nodeset v(y01_high)={vdd} v(y01_low)=0 v(y10_high)={vdd} v(y10_low)=0

.control
set num_threads=1
op

* held level as a share of its rail
let hold_01_high = v(y01_high) / v(vdd)
echo "hold_01_high = $&hold_01_high"
let hold_01_low = (v(vdd) - v(y01_low)) / v(vdd)
echo "hold_01_low = $&hold_01_low"
let hold_10_high = v(y10_high) / v(vdd)
echo "hold_10_high = $&hold_10_high"
let hold_10_low = (v(vdd) - v(y10_low)) / v(vdd)
echo "hold_10_low = $&hold_10_low"

* the least of them
* A share that was never set makes each let below fail and leaves the figure
* unset, so a lost operating point prints no number rather than 0 or a pass.
let worst_01 = hold_01_high lt hold_01_low ? hold_01_high : hold_01_low
let worst_10 = hold_10_high lt hold_10_low ? hold_10_high : hold_10_low
let static_hold_worst_frac = worst_01 lt worst_10 ? worst_01 : worst_10
echo "static_hold_worst_frac = $&static_hold_worst_frac"
.endc
.end
