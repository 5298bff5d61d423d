d3l22_order: supply charge of d3l22_1 by input order, A first against B first
* ==========================================================================
*  d3l22_order.sp : d3l22_1's supply charge per window, for both input orders
* ==========================================================================
* The runner (python3 -m digest order) writes the corner's models, .temp,
* vdd and the netlist of d3l22_1 after the title line; nothing else is added.
*
* Each copy runs: all-zero spacer, data D, all-one spacer, D, all-zero spacer.
* Phase k starts at t0 + (k-1) tph. The input that arrives first switches at
* the phase's start, the other skew later, each over a ramp. Window k runs
* from the start of phase k to the start of phase k+1, and q_dAB_O_wK_fc is
* the charge drawn from VPWR in it (O: af, A first; bf, B first).

.param t0=1n tph=2n skew=50p ramp=100p cload=2f

* input driver: level a in the data phases; first edge of each phase after d
.subckt order_drive out a=0 d=0
Vdrive out 0 PWL(0 0 {t0+d} 0 {t0+d+ramp} {a*vdd}
+ {t0+tph+d} {a*vdd} {t0+tph+d+ramp} {vdd}
+ {t0+2*tph+d} {vdd} {t0+2*tph+d+ramp} {a*vdd}
+ {t0+3*tph+d} {a*vdd} {t0+3*tph+d+ramp} 0)
.ends order_drive

* D = 00 (A 0, B 0), A first
Vp_d00_af vp_d00_af 0 {vdd}
Xa_d00_af a_d00_af order_drive a=0 d={0}
Xb_d00_af b_d00_af order_drive a=0 d={skew}
Xdut_d00_af a_d00_af b_d00_af 0 0 vp_d00_af vp_d00_af y_d00_af d3l22_1
Cl_d00_af y_d00_af 0 {cload}

* D = 00 (A 0, B 0), B first
Vp_d00_bf vp_d00_bf 0 {vdd}
Xa_d00_bf a_d00_bf order_drive a=0 d={skew}
Xb_d00_bf b_d00_bf order_drive a=0 d={0}
Xdut_d00_bf a_d00_bf b_d00_bf 0 0 vp_d00_bf vp_d00_bf y_d00_bf d3l22_1
Cl_d00_bf y_d00_bf 0 {cload}

* D = 01 (A 0, B 1), A first
Vp_d01_af vp_d01_af 0 {vdd}
Xa_d01_af a_d01_af order_drive a=0 d={0}
Xb_d01_af b_d01_af order_drive a=1 d={skew}
Xdut_d01_af a_d01_af b_d01_af 0 0 vp_d01_af vp_d01_af y_d01_af d3l22_1
Cl_d01_af y_d01_af 0 {cload}

* D = 01 (A 0, B 1), B first
Vp_d01_bf vp_d01_bf 0 {vdd}
Xa_d01_bf a_d01_bf order_drive a=0 d={skew}
Xb_d01_bf b_d01_bf order_drive a=1 d={0}
Xdut_d01_bf a_d01_bf b_d01_bf 0 0 vp_d01_bf vp_d01_bf y_d01_bf d3l22_1
Cl_d01_bf y_d01_bf 0 {cload}

* D = 10 (A 1, B 0), A first
Vp_d10_af vp_d10_af 0 {vdd}
Xa_d10_af a_d10_af order_drive a=1 d={0}
Xb_d10_af b_d10_af order_drive a=0 d={skew}
Xdut_d10_af a_d10_af b_d10_af 0 0 vp_d10_af vp_d10_af y_d10_af d3l22_1
Cl_d10_af y_d10_af 0 {cload}

* D = 10 (A 1, B 0), B first
Vp_d10_bf vp_d10_bf 0 {vdd}
Xa_d10_bf a_d10_bf order_drive a=1 d={skew}
Xb_d10_bf b_d10_bf order_drive a=0 d={0}
Xdut_d10_bf a_d10_bf b_d10_bf 0 0 vp_d10_bf vp_d10_bf y_d10_bf d3l22_1
Cl_d10_bf y_d10_bf 0 {cload}

* D = 11 (A 1, B 1), A first
Vp_d11_af vp_d11_af 0 {vdd}
Xa_d11_af a_d11_af order_drive a=1 d={0}
Xb_d11_af b_d11_af order_drive a=1 d={skew}
Xdut_d11_af a_d11_af b_d11_af 0 0 vp_d11_af vp_d11_af y_d11_af d3l22_1
Cl_d11_af y_d11_af 0 {cload}

* D = 11 (A 1, B 1), B first
Vp_d11_bf vp_d11_bf 0 {vdd}
Xa_d11_bf a_d11_bf order_drive a=1 d={skew}
Xb_d11_bf b_d11_bf order_drive a=1 d={0}
Xdut_d11_bf a_d11_bf b_d11_bf 0 0 vp_d11_bf vp_d11_bf y_d11_bf d3l22_1
Cl_d11_bf y_d11_bf 0 {cload}

.tran 1p {t0+4*tph} 0 5p

* charge from VPWR in each window, in fC (i(V) is negative while it supplies)
.meas tran qa_d00_af_w1 INTEG i(Vp_d00_af) FROM={t0+0*tph} TO={t0+1*tph}
.meas tran q_d00_af_w1_fc param='-qa_d00_af_w1*1e15'
.meas tran qa_d00_af_w2 INTEG i(Vp_d00_af) FROM={t0+1*tph} TO={t0+2*tph}
.meas tran q_d00_af_w2_fc param='-qa_d00_af_w2*1e15'
.meas tran qa_d00_af_w3 INTEG i(Vp_d00_af) FROM={t0+2*tph} TO={t0+3*tph}
.meas tran q_d00_af_w3_fc param='-qa_d00_af_w3*1e15'
.meas tran qa_d00_af_w4 INTEG i(Vp_d00_af) FROM={t0+3*tph} TO={t0+4*tph}
.meas tran q_d00_af_w4_fc param='-qa_d00_af_w4*1e15'
.meas tran qa_d00_bf_w1 INTEG i(Vp_d00_bf) FROM={t0+0*tph} TO={t0+1*tph}
.meas tran q_d00_bf_w1_fc param='-qa_d00_bf_w1*1e15'
.meas tran qa_d00_bf_w2 INTEG i(Vp_d00_bf) FROM={t0+1*tph} TO={t0+2*tph}
.meas tran q_d00_bf_w2_fc param='-qa_d00_bf_w2*1e15'
.meas tran qa_d00_bf_w3 INTEG i(Vp_d00_bf) FROM={t0+2*tph} TO={t0+3*tph}
.meas tran q_d00_bf_w3_fc param='-qa_d00_bf_w3*1e15'
.meas tran qa_d00_bf_w4 INTEG i(Vp_d00_bf) FROM={t0+3*tph} TO={t0+4*tph}
.meas tran q_d00_bf_w4_fc param='-qa_d00_bf_w4*1e15'
.meas tran qa_d01_af_w1 INTEG i(Vp_d01_af) FROM={t0+0*tph} TO={t0+1*tph}
.meas tran q_d01_af_w1_fc param='-qa_d01_af_w1*1e15'
.meas tran qa_d01_af_w2 INTEG i(Vp_d01_af) FROM={t0+1*tph} TO={t0+2*tph}
.meas tran q_d01_af_w2_fc param='-qa_d01_af_w2*1e15'
.meas tran qa_d01_af_w3 INTEG i(Vp_d01_af) FROM={t0+2*tph} TO={t0+3*tph}
.meas tran q_d01_af_w3_fc param='-qa_d01_af_w3*1e15'
.meas tran qa_d01_af_w4 INTEG i(Vp_d01_af) FROM={t0+3*tph} TO={t0+4*tph}
.meas tran q_d01_af_w4_fc param='-qa_d01_af_w4*1e15'
.meas tran qa_d01_bf_w1 INTEG i(Vp_d01_bf) FROM={t0+0*tph} TO={t0+1*tph}
.meas tran q_d01_bf_w1_fc param='-qa_d01_bf_w1*1e15'
.meas tran qa_d01_bf_w2 INTEG i(Vp_d01_bf) FROM={t0+1*tph} TO={t0+2*tph}
.meas tran q_d01_bf_w2_fc param='-qa_d01_bf_w2*1e15'
.meas tran qa_d01_bf_w3 INTEG i(Vp_d01_bf) FROM={t0+2*tph} TO={t0+3*tph}
.meas tran q_d01_bf_w3_fc param='-qa_d01_bf_w3*1e15'
.meas tran qa_d01_bf_w4 INTEG i(Vp_d01_bf) FROM={t0+3*tph} TO={t0+4*tph}
.meas tran q_d01_bf_w4_fc param='-qa_d01_bf_w4*1e15'
.meas tran qa_d10_af_w1 INTEG i(Vp_d10_af) FROM={t0+0*tph} TO={t0+1*tph}
.meas tran q_d10_af_w1_fc param='-qa_d10_af_w1*1e15'
.meas tran qa_d10_af_w2 INTEG i(Vp_d10_af) FROM={t0+1*tph} TO={t0+2*tph}
.meas tran q_d10_af_w2_fc param='-qa_d10_af_w2*1e15'
.meas tran qa_d10_af_w3 INTEG i(Vp_d10_af) FROM={t0+2*tph} TO={t0+3*tph}
.meas tran q_d10_af_w3_fc param='-qa_d10_af_w3*1e15'
.meas tran qa_d10_af_w4 INTEG i(Vp_d10_af) FROM={t0+3*tph} TO={t0+4*tph}
.meas tran q_d10_af_w4_fc param='-qa_d10_af_w4*1e15'
.meas tran qa_d10_bf_w1 INTEG i(Vp_d10_bf) FROM={t0+0*tph} TO={t0+1*tph}
.meas tran q_d10_bf_w1_fc param='-qa_d10_bf_w1*1e15'
.meas tran qa_d10_bf_w2 INTEG i(Vp_d10_bf) FROM={t0+1*tph} TO={t0+2*tph}
.meas tran q_d10_bf_w2_fc param='-qa_d10_bf_w2*1e15'
.meas tran qa_d10_bf_w3 INTEG i(Vp_d10_bf) FROM={t0+2*tph} TO={t0+3*tph}
.meas tran q_d10_bf_w3_fc param='-qa_d10_bf_w3*1e15'
.meas tran qa_d10_bf_w4 INTEG i(Vp_d10_bf) FROM={t0+3*tph} TO={t0+4*tph}
.meas tran q_d10_bf_w4_fc param='-qa_d10_bf_w4*1e15'
.meas tran qa_d11_af_w1 INTEG i(Vp_d11_af) FROM={t0+0*tph} TO={t0+1*tph}
.meas tran q_d11_af_w1_fc param='-qa_d11_af_w1*1e15'
.meas tran qa_d11_af_w2 INTEG i(Vp_d11_af) FROM={t0+1*tph} TO={t0+2*tph}
.meas tran q_d11_af_w2_fc param='-qa_d11_af_w2*1e15'
.meas tran qa_d11_af_w3 INTEG i(Vp_d11_af) FROM={t0+2*tph} TO={t0+3*tph}
.meas tran q_d11_af_w3_fc param='-qa_d11_af_w3*1e15'
.meas tran qa_d11_af_w4 INTEG i(Vp_d11_af) FROM={t0+3*tph} TO={t0+4*tph}
.meas tran q_d11_af_w4_fc param='-qa_d11_af_w4*1e15'
.meas tran qa_d11_bf_w1 INTEG i(Vp_d11_bf) FROM={t0+0*tph} TO={t0+1*tph}
.meas tran q_d11_bf_w1_fc param='-qa_d11_bf_w1*1e15'
.meas tran qa_d11_bf_w2 INTEG i(Vp_d11_bf) FROM={t0+1*tph} TO={t0+2*tph}
.meas tran q_d11_bf_w2_fc param='-qa_d11_bf_w2*1e15'
.meas tran qa_d11_bf_w3 INTEG i(Vp_d11_bf) FROM={t0+2*tph} TO={t0+3*tph}
.meas tran q_d11_bf_w3_fc param='-qa_d11_bf_w3*1e15'
.meas tran qa_d11_bf_w4 INTEG i(Vp_d11_bf) FROM={t0+3*tph} TO={t0+4*tph}
.meas tran q_d11_bf_w4_fc param='-qa_d11_bf_w4*1e15'

.control
set num_threads=1
run
quit
.endc

.end
