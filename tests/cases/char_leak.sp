char_leak: a resistor across the supply, for the V/R leakage hand check
* ==========================================================================
*  char_leak.sp : static supply current V/R
* ==========================================================================
vsup_0 vdd_0 0 1.8
r1 vdd_0 0 1e9
.control
set filetype=binary
option gmin=1e-15
op
write leak_0.raw
quit
.endc
.end
