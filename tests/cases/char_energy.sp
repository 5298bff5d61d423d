char_energy: a capacitor charged from a supply, for the C V^2 hand check
* ==========================================================================
*  char_energy.sp : supply energy of one charge, C V^2
* ==========================================================================
vsup_0 vdd_0 0 1.8
r1 vdd_0 top 1k
c1 top 0 1p ic=0
.control
set filetype=binary
tran 1p 20n 0 10p uic
write char_energy.raw
quit
.endc
.end
