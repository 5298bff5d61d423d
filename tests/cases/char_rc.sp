char_rc: two RC sections on one step, for the delay hand check
* ==========================================================================
*  char_rc.sp : RC delay of 0.69 RC against char's measurement
* ==========================================================================
vin in 0 pwl(0 0 1n 0 1.001n 1.8 11n 1.8 11.001n 0)
r1 in out1 10k
c1 out1 0 100f
r2 in out2 10k
c2 out2 0 50f
.control
set filetype=binary
tran 1p 21n 0 10p
write char_rc.raw
quit
.endc
.end
