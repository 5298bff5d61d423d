char_error: a deck that names a subcircuit nobody defines
* ==========================================================================
*  char_error.sp : ngspice must fail, and char with it
* ==========================================================================
vsup vdd 0 1.8
x1 vdd 0 nosuchcell
.control
op
quit
.endc
.end
