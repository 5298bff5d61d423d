and: charge per token of the dual-rail AND of the library's cells, dual and null spacers
* ==========================================================================
*  and.sp : supply charge per token of the dual-rail AND
* ==========================================================================
* The control block writes a raw file in the run's folder, and the digest
* (python3 -m digest and --raw) reads it and prints the figures.

* Phase k starts at t0 + k tph; a token is a data phase and the spacer phase
* after it. The AND settles within 1.0 ns at tt and 1.6 ns at ss.
.param t0=2n tph=3n ramp=100p cload=2f

* --------------------------------------------------------------------------
*  Cells of the testbench
* --------------------------------------------------------------------------

* inverter of sky130_fd_sc_hd__inv_1 size
.subckt inv in out vpwr vgnd
Xn out in vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp out in vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends inv

* rail driver: two inverters, so the rail follows its source
.subckt drive in out vpwr vgnd
Xfirst in mid vpwr vgnd inv
Xsecond mid out vpwr vgnd inv
.ends drive

* the AND: Z1 = A1 B1, Z0 = !(A1 B1), completion on all three pairs
* VGATE feeds d3l34w22 alone, so its own charge can be read apart
.subckt and_gate a0 a1 b0 b1 z0 z1 done vpwr vgate vgnd
Xz1 a1 b1 vgnd vgnd vpwr vpwr z1 d3l22_1
Xz0 a0 b0 a1 b1 vgnd vgnd vgate vgate z0 d3l34w22_1
Xca a0 a1 vgnd vgnd vpwr vpwr ca xnor2_1
Xcb b0 b1 vgnd vgnd vpwr vpwr cb xnor2_1
Xcz z0 z1 vgnd vgnd vpwr vpwr cz xnor2_1
Xdone ca cb cz vgnd vgnd vpwr vpwr done th33_1
.ends and_gate

* the AND with its drivers and loads; the drivers and loads use VDRIVE
.subckt and_bench sa0 sa1 sb0 sb1 a0 a1 b0 b1 z0 z1 done vpwr vgate vdrive vgnd
Xda0 sa0 a0 vdrive vgnd drive
Xda1 sa1 a1 vdrive vgnd drive
Xdb0 sb0 b0 vdrive vgnd drive
Xdb1 sb1 b1 vdrive vgnd drive
Xand a0 a1 b0 b1 z0 z1 done vpwr vgate vgnd and_gate
Cz0 z0 vgnd {cload}
Cz1 z1 vgnd {cload}
Xlz0 z0 nz0 vdrive vgnd inv
Xlz1 z1 nz1 vdrive vgnd inv
Xldone done ndone vdrive vgnd inv
.ends and_bench

* --------------------------------------------------------------------------
*  Supplies
* --------------------------------------------------------------------------

* drivers and loads apart from the AND; Vq reads each AND, Vw its d3l34w22
Vdrive vdrive 0 {vdd}
Vand vand 0 {vdd}
Vq_dual vand p_dual 0
Vw_dual p_dual w_dual 0
Vq_null vand p_null 0
Vw_null p_null w_null 0

* --------------------------------------------------------------------------
*  Copies: dual spacers, and all-zero spacers only
* --------------------------------------------------------------------------

Xdual sa0_dual sa1_dual sb0_dual sb1_dual a0_dual a1_dual b0_dual b1_dual z0_dual z1_dual done_dual
+ p_dual w_dual vdrive 0 and_bench
Xnull sa0_null sa1_null sb0_null sb1_null a0_null a1_null b0_null b1_null z0_null z1_null done_null
+ p_null w_null vdrive 0 and_bench

* --------------------------------------------------------------------------
*  Stimulus
* --------------------------------------------------------------------------

* Both copies run the same 35 tokens: 11 11 (warm-up), the order-2 de Bruijn
* sequence 00 00 01 00 10 00 11 01 01 10 01 11 10 10 11 11, 11 (unmeasured,
* so that the second pass starts after the other spacer), the sequence again.
* A token AB puts A1 = A, A0 = !A, B1 = B, B0 = !B. Dual spacers alternate
* from all-one after token 0; the null copy returns to all-zero every time.

Va0_dual sa0_dual 0 PWL(0 0
+ {t0+1*tph} 0 {t0+1*tph+ramp} {vdd}  {t0+2*tph} {vdd} {t0+2*tph+ramp} 0  {t0+4*tph} 0 {t0+4*tph+ramp} {vdd}
+ {t0+7*tph} {vdd} {t0+7*tph+ramp} 0  {t0+8*tph} 0 {t0+8*tph+ramp} {vdd}  {t0+11*tph} {vdd} {t0+11*tph+ramp} 0
+ {t0+13*tph} 0 {t0+13*tph+ramp} {vdd}  {t0+15*tph} {vdd} {t0+15*tph+ramp} 0  {t0+17*tph} 0 {t0+17*tph+ramp} {vdd}
+ {t0+19*tph} {vdd} {t0+19*tph+ramp} 0  {t0+20*tph} 0 {t0+20*tph+ramp} {vdd}  {t0+22*tph} {vdd} {t0+22*tph+ramp} 0
+ {t0+24*tph} 0 {t0+24*tph+ramp} {vdd}  {t0+26*tph} {vdd} {t0+26*tph+ramp} 0  {t0+29*tph} 0 {t0+29*tph+ramp} {vdd}
+ {t0+30*tph} {vdd} {t0+30*tph+ramp} 0  {t0+33*tph} 0 {t0+33*tph+ramp} {vdd}  {t0+34*tph} {vdd} {t0+34*tph+ramp} 0
+ {t0+37*tph} 0 {t0+37*tph+ramp} {vdd}  {t0+39*tph} {vdd} {t0+39*tph+ramp} 0  {t0+40*tph} 0 {t0+40*tph+ramp} {vdd}
+ {t0+43*tph} {vdd} {t0+43*tph+ramp} 0  {t0+44*tph} 0 {t0+44*tph+ramp} {vdd}  {t0+46*tph} {vdd} {t0+46*tph+ramp} 0
+ {t0+48*tph} 0 {t0+48*tph+ramp} {vdd}  {t0+50*tph} {vdd} {t0+50*tph+ramp} 0  {t0+52*tph} 0 {t0+52*tph+ramp} {vdd}
+ {t0+55*tph} {vdd} {t0+55*tph+ramp} 0  {t0+57*tph} 0 {t0+57*tph+ramp} {vdd}  {t0+59*tph} {vdd} {t0+59*tph+ramp} 0
+ {t0+61*tph} 0 {t0+61*tph+ramp} {vdd}  {t0+62*tph} {vdd} {t0+62*tph+ramp} 0  {t0+65*tph} 0 {t0+65*tph+ramp} {vdd}
+ {t0+66*tph} {vdd} {t0+66*tph+ramp} 0  {t0+69*tph} 0 {t0+69*tph+ramp} {vdd}
+ )
Va1_dual sa1_dual 0 PWL(0 0
+ {t0+0*tph} 0 {t0+0*tph+ramp} {vdd}  {t0+3*tph} {vdd} {t0+3*tph+ramp} 0  {t0+5*tph} 0 {t0+5*tph+ramp} {vdd}
+ {t0+6*tph} {vdd} {t0+6*tph+ramp} 0  {t0+9*tph} 0 {t0+9*tph+ramp} {vdd}  {t0+10*tph} {vdd} {t0+10*tph+ramp} 0
+ {t0+12*tph} 0 {t0+12*tph+ramp} {vdd}  {t0+14*tph} {vdd} {t0+14*tph+ramp} 0  {t0+16*tph} 0 {t0+16*tph+ramp} {vdd}
+ {t0+18*tph} {vdd} {t0+18*tph+ramp} 0  {t0+21*tph} 0 {t0+21*tph+ramp} {vdd}  {t0+23*tph} {vdd} {t0+23*tph+ramp} 0
+ {t0+25*tph} 0 {t0+25*tph+ramp} {vdd}  {t0+27*tph} {vdd} {t0+27*tph+ramp} 0  {t0+28*tph} 0 {t0+28*tph+ramp} {vdd}
+ {t0+31*tph} {vdd} {t0+31*tph+ramp} 0  {t0+32*tph} 0 {t0+32*tph+ramp} {vdd}  {t0+35*tph} {vdd} {t0+35*tph+ramp} 0
+ {t0+36*tph} 0 {t0+36*tph+ramp} {vdd}  {t0+38*tph} {vdd} {t0+38*tph+ramp} 0  {t0+41*tph} 0 {t0+41*tph+ramp} {vdd}
+ {t0+42*tph} {vdd} {t0+42*tph+ramp} 0  {t0+45*tph} 0 {t0+45*tph+ramp} {vdd}  {t0+47*tph} {vdd} {t0+47*tph+ramp} 0
+ {t0+49*tph} 0 {t0+49*tph+ramp} {vdd}  {t0+51*tph} {vdd} {t0+51*tph+ramp} 0  {t0+53*tph} 0 {t0+53*tph+ramp} {vdd}
+ {t0+54*tph} {vdd} {t0+54*tph+ramp} 0  {t0+56*tph} 0 {t0+56*tph+ramp} {vdd}  {t0+58*tph} {vdd} {t0+58*tph+ramp} 0
+ {t0+60*tph} 0 {t0+60*tph+ramp} {vdd}  {t0+63*tph} {vdd} {t0+63*tph+ramp} 0  {t0+64*tph} 0 {t0+64*tph+ramp} {vdd}
+ {t0+67*tph} {vdd} {t0+67*tph+ramp} 0  {t0+68*tph} 0 {t0+68*tph+ramp} {vdd}
+ )
Vb0_dual sb0_dual 0 PWL(0 0
+ {t0+1*tph} 0 {t0+1*tph+ramp} {vdd}  {t0+2*tph} {vdd} {t0+2*tph+ramp} 0  {t0+4*tph} 0 {t0+4*tph+ramp} {vdd}
+ {t0+7*tph} {vdd} {t0+7*tph+ramp} 0  {t0+9*tph} 0 {t0+9*tph+ramp} {vdd}  {t0+11*tph} {vdd} {t0+11*tph+ramp} 0
+ {t0+12*tph} 0 {t0+12*tph+ramp} {vdd}  {t0+15*tph} {vdd} {t0+15*tph+ramp} 0  {t0+17*tph} 0 {t0+17*tph+ramp} {vdd}
+ {t0+18*tph} {vdd} {t0+18*tph+ramp} 0  {t0+21*tph} 0 {t0+21*tph+ramp} {vdd}  {t0+23*tph} {vdd} {t0+23*tph+ramp} 0
+ {t0+25*tph} 0 {t0+25*tph+ramp} {vdd}  {t0+26*tph} {vdd} {t0+26*tph+ramp} 0  {t0+28*tph} 0 {t0+28*tph+ramp} {vdd}
+ {t0+31*tph} {vdd} {t0+31*tph+ramp} 0  {t0+33*tph} 0 {t0+33*tph+ramp} {vdd}  {t0+34*tph} {vdd} {t0+34*tph+ramp} 0
+ {t0+37*tph} 0 {t0+37*tph+ramp} {vdd}  {t0+39*tph} {vdd} {t0+39*tph+ramp} 0  {t0+40*tph} 0 {t0+40*tph+ramp} {vdd}
+ {t0+42*tph} {vdd} {t0+42*tph+ramp} 0  {t0+44*tph} 0 {t0+44*tph+ramp} {vdd}  {t0+47*tph} {vdd} {t0+47*tph+ramp} 0
+ {t0+48*tph} 0 {t0+48*tph+ramp} {vdd}  {t0+50*tph} {vdd} {t0+50*tph+ramp} 0  {t0+53*tph} 0 {t0+53*tph+ramp} {vdd}
+ {t0+54*tph} {vdd} {t0+54*tph+ramp} 0  {t0+56*tph} 0 {t0+56*tph+ramp} {vdd}  {t0+58*tph} {vdd} {t0+58*tph+ramp} 0
+ {t0+61*tph} 0 {t0+61*tph+ramp} {vdd}  {t0+63*tph} {vdd} {t0+63*tph+ramp} 0  {t0+64*tph} 0 {t0+64*tph+ramp} {vdd}
+ {t0+66*tph} {vdd} {t0+66*tph+ramp} 0  {t0+69*tph} 0 {t0+69*tph+ramp} {vdd}
+ )
Vb1_dual sb1_dual 0 PWL(0 0
+ {t0+0*tph} 0 {t0+0*tph+ramp} {vdd}  {t0+3*tph} {vdd} {t0+3*tph+ramp} 0  {t0+5*tph} 0 {t0+5*tph+ramp} {vdd}
+ {t0+6*tph} {vdd} {t0+6*tph+ramp} 0  {t0+8*tph} 0 {t0+8*tph+ramp} {vdd}  {t0+10*tph} {vdd} {t0+10*tph+ramp} 0
+ {t0+13*tph} 0 {t0+13*tph+ramp} {vdd}  {t0+14*tph} {vdd} {t0+14*tph+ramp} 0  {t0+16*tph} 0 {t0+16*tph+ramp} {vdd}
+ {t0+19*tph} {vdd} {t0+19*tph+ramp} 0  {t0+20*tph} 0 {t0+20*tph+ramp} {vdd}  {t0+22*tph} {vdd} {t0+22*tph+ramp} 0
+ {t0+24*tph} 0 {t0+24*tph+ramp} {vdd}  {t0+27*tph} {vdd} {t0+27*tph+ramp} 0  {t0+29*tph} 0 {t0+29*tph+ramp} {vdd}
+ {t0+30*tph} {vdd} {t0+30*tph+ramp} 0  {t0+32*tph} 0 {t0+32*tph+ramp} {vdd}  {t0+35*tph} {vdd} {t0+35*tph+ramp} 0
+ {t0+36*tph} 0 {t0+36*tph+ramp} {vdd}  {t0+38*tph} {vdd} {t0+38*tph+ramp} 0  {t0+41*tph} 0 {t0+41*tph+ramp} {vdd}
+ {t0+43*tph} {vdd} {t0+43*tph+ramp} 0  {t0+45*tph} 0 {t0+45*tph+ramp} {vdd}  {t0+46*tph} {vdd} {t0+46*tph+ramp} 0
+ {t0+49*tph} 0 {t0+49*tph+ramp} {vdd}  {t0+51*tph} {vdd} {t0+51*tph+ramp} 0  {t0+52*tph} 0 {t0+52*tph+ramp} {vdd}
+ {t0+55*tph} {vdd} {t0+55*tph+ramp} 0  {t0+57*tph} 0 {t0+57*tph+ramp} {vdd}  {t0+59*tph} {vdd} {t0+59*tph+ramp} 0
+ {t0+60*tph} 0 {t0+60*tph+ramp} {vdd}  {t0+62*tph} {vdd} {t0+62*tph+ramp} 0  {t0+65*tph} 0 {t0+65*tph+ramp} {vdd}
+ {t0+67*tph} {vdd} {t0+67*tph+ramp} 0  {t0+68*tph} 0 {t0+68*tph+ramp} {vdd}
+ )

Va0_null sa0_null 0 PWL(0 0
+ {t0+4*tph} 0 {t0+4*tph+ramp} {vdd}  {t0+5*tph} {vdd} {t0+5*tph+ramp} 0  {t0+6*tph} 0 {t0+6*tph+ramp} {vdd}
+ {t0+7*tph} {vdd} {t0+7*tph+ramp} 0  {t0+8*tph} 0 {t0+8*tph+ramp} {vdd}  {t0+9*tph} {vdd} {t0+9*tph+ramp} 0
+ {t0+10*tph} 0 {t0+10*tph+ramp} {vdd}  {t0+11*tph} {vdd} {t0+11*tph+ramp} 0  {t0+14*tph} 0 {t0+14*tph+ramp} {vdd}
+ {t0+15*tph} {vdd} {t0+15*tph+ramp} 0  {t0+18*tph} 0 {t0+18*tph+ramp} {vdd}  {t0+19*tph} {vdd} {t0+19*tph+ramp} 0
+ {t0+20*tph} 0 {t0+20*tph+ramp} {vdd}  {t0+21*tph} {vdd} {t0+21*tph+ramp} 0  {t0+24*tph} 0 {t0+24*tph+ramp} {vdd}
+ {t0+25*tph} {vdd} {t0+25*tph+ramp} 0  {t0+38*tph} 0 {t0+38*tph+ramp} {vdd}  {t0+39*tph} {vdd} {t0+39*tph+ramp} 0
+ {t0+40*tph} 0 {t0+40*tph+ramp} {vdd}  {t0+41*tph} {vdd} {t0+41*tph+ramp} 0  {t0+42*tph} 0 {t0+42*tph+ramp} {vdd}
+ {t0+43*tph} {vdd} {t0+43*tph+ramp} 0  {t0+44*tph} 0 {t0+44*tph+ramp} {vdd}  {t0+45*tph} {vdd} {t0+45*tph+ramp} 0
+ {t0+48*tph} 0 {t0+48*tph+ramp} {vdd}  {t0+49*tph} {vdd} {t0+49*tph+ramp} 0  {t0+52*tph} 0 {t0+52*tph+ramp} {vdd}
+ {t0+53*tph} {vdd} {t0+53*tph+ramp} 0  {t0+54*tph} 0 {t0+54*tph+ramp} {vdd}  {t0+55*tph} {vdd} {t0+55*tph+ramp} 0
+ {t0+58*tph} 0 {t0+58*tph+ramp} {vdd}  {t0+59*tph} {vdd} {t0+59*tph+ramp} 0
+ )
Va1_null sa1_null 0 PWL(0 0
+ {t0+0*tph} 0 {t0+0*tph+ramp} {vdd}  {t0+1*tph} {vdd} {t0+1*tph+ramp} 0  {t0+2*tph} 0 {t0+2*tph+ramp} {vdd}
+ {t0+3*tph} {vdd} {t0+3*tph+ramp} 0  {t0+12*tph} 0 {t0+12*tph+ramp} {vdd}  {t0+13*tph} {vdd} {t0+13*tph+ramp} 0
+ {t0+16*tph} 0 {t0+16*tph+ramp} {vdd}  {t0+17*tph} {vdd} {t0+17*tph+ramp} 0  {t0+22*tph} 0 {t0+22*tph+ramp} {vdd}
+ {t0+23*tph} {vdd} {t0+23*tph+ramp} 0  {t0+26*tph} 0 {t0+26*tph+ramp} {vdd}  {t0+27*tph} {vdd} {t0+27*tph+ramp} 0
+ {t0+28*tph} 0 {t0+28*tph+ramp} {vdd}  {t0+29*tph} {vdd} {t0+29*tph+ramp} 0  {t0+30*tph} 0 {t0+30*tph+ramp} {vdd}
+ {t0+31*tph} {vdd} {t0+31*tph+ramp} 0  {t0+32*tph} 0 {t0+32*tph+ramp} {vdd}  {t0+33*tph} {vdd} {t0+33*tph+ramp} 0
+ {t0+34*tph} 0 {t0+34*tph+ramp} {vdd}  {t0+35*tph} {vdd} {t0+35*tph+ramp} 0  {t0+36*tph} 0 {t0+36*tph+ramp} {vdd}
+ {t0+37*tph} {vdd} {t0+37*tph+ramp} 0  {t0+46*tph} 0 {t0+46*tph+ramp} {vdd}  {t0+47*tph} {vdd} {t0+47*tph+ramp} 0
+ {t0+50*tph} 0 {t0+50*tph+ramp} {vdd}  {t0+51*tph} {vdd} {t0+51*tph+ramp} 0  {t0+56*tph} 0 {t0+56*tph+ramp} {vdd}
+ {t0+57*tph} {vdd} {t0+57*tph+ramp} 0  {t0+60*tph} 0 {t0+60*tph+ramp} {vdd}  {t0+61*tph} {vdd} {t0+61*tph+ramp} 0
+ {t0+62*tph} 0 {t0+62*tph+ramp} {vdd}  {t0+63*tph} {vdd} {t0+63*tph+ramp} 0  {t0+64*tph} 0 {t0+64*tph+ramp} {vdd}
+ {t0+65*tph} {vdd} {t0+65*tph+ramp} 0  {t0+66*tph} 0 {t0+66*tph+ramp} {vdd}  {t0+67*tph} {vdd} {t0+67*tph+ramp} 0
+ {t0+68*tph} 0 {t0+68*tph+ramp} {vdd}  {t0+69*tph} {vdd} {t0+69*tph+ramp} 0
+ )
Vb0_null sb0_null 0 PWL(0 0
+ {t0+4*tph} 0 {t0+4*tph+ramp} {vdd}  {t0+5*tph} {vdd} {t0+5*tph+ramp} 0  {t0+6*tph} 0 {t0+6*tph+ramp} {vdd}
+ {t0+7*tph} {vdd} {t0+7*tph+ramp} 0  {t0+10*tph} 0 {t0+10*tph+ramp} {vdd}  {t0+11*tph} {vdd} {t0+11*tph+ramp} 0
+ {t0+12*tph} 0 {t0+12*tph+ramp} {vdd}  {t0+13*tph} {vdd} {t0+13*tph+ramp} 0  {t0+14*tph} 0 {t0+14*tph+ramp} {vdd}
+ {t0+15*tph} {vdd} {t0+15*tph+ramp} 0  {t0+22*tph} 0 {t0+22*tph+ramp} {vdd}  {t0+23*tph} {vdd} {t0+23*tph+ramp} 0
+ {t0+28*tph} 0 {t0+28*tph+ramp} {vdd}  {t0+29*tph} {vdd} {t0+29*tph+ramp} 0  {t0+30*tph} 0 {t0+30*tph+ramp} {vdd}
+ {t0+31*tph} {vdd} {t0+31*tph+ramp} 0  {t0+38*tph} 0 {t0+38*tph+ramp} {vdd}  {t0+39*tph} {vdd} {t0+39*tph+ramp} 0
+ {t0+40*tph} 0 {t0+40*tph+ramp} {vdd}  {t0+41*tph} {vdd} {t0+41*tph+ramp} 0  {t0+44*tph} 0 {t0+44*tph+ramp} {vdd}
+ {t0+45*tph} {vdd} {t0+45*tph+ramp} 0  {t0+46*tph} 0 {t0+46*tph+ramp} {vdd}  {t0+47*tph} {vdd} {t0+47*tph+ramp} 0
+ {t0+48*tph} 0 {t0+48*tph+ramp} {vdd}  {t0+49*tph} {vdd} {t0+49*tph+ramp} 0  {t0+56*tph} 0 {t0+56*tph+ramp} {vdd}
+ {t0+57*tph} {vdd} {t0+57*tph+ramp} 0  {t0+62*tph} 0 {t0+62*tph+ramp} {vdd}  {t0+63*tph} {vdd} {t0+63*tph+ramp} 0
+ {t0+64*tph} 0 {t0+64*tph+ramp} {vdd}  {t0+65*tph} {vdd} {t0+65*tph+ramp} 0
+ )
Vb1_null sb1_null 0 PWL(0 0
+ {t0+0*tph} 0 {t0+0*tph+ramp} {vdd}  {t0+1*tph} {vdd} {t0+1*tph+ramp} 0  {t0+2*tph} 0 {t0+2*tph+ramp} {vdd}
+ {t0+3*tph} {vdd} {t0+3*tph+ramp} 0  {t0+8*tph} 0 {t0+8*tph+ramp} {vdd}  {t0+9*tph} {vdd} {t0+9*tph+ramp} 0
+ {t0+16*tph} 0 {t0+16*tph+ramp} {vdd}  {t0+17*tph} {vdd} {t0+17*tph+ramp} 0  {t0+18*tph} 0 {t0+18*tph+ramp} {vdd}
+ {t0+19*tph} {vdd} {t0+19*tph+ramp} 0  {t0+20*tph} 0 {t0+20*tph+ramp} {vdd}  {t0+21*tph} {vdd} {t0+21*tph+ramp} 0
+ {t0+24*tph} 0 {t0+24*tph+ramp} {vdd}  {t0+25*tph} {vdd} {t0+25*tph+ramp} 0  {t0+26*tph} 0 {t0+26*tph+ramp} {vdd}
+ {t0+27*tph} {vdd} {t0+27*tph+ramp} 0  {t0+32*tph} 0 {t0+32*tph+ramp} {vdd}  {t0+33*tph} {vdd} {t0+33*tph+ramp} 0
+ {t0+34*tph} 0 {t0+34*tph+ramp} {vdd}  {t0+35*tph} {vdd} {t0+35*tph+ramp} 0  {t0+36*tph} 0 {t0+36*tph+ramp} {vdd}
+ {t0+37*tph} {vdd} {t0+37*tph+ramp} 0  {t0+42*tph} 0 {t0+42*tph+ramp} {vdd}  {t0+43*tph} {vdd} {t0+43*tph+ramp} 0
+ {t0+50*tph} 0 {t0+50*tph+ramp} {vdd}  {t0+51*tph} {vdd} {t0+51*tph+ramp} 0  {t0+52*tph} 0 {t0+52*tph+ramp} {vdd}
+ {t0+53*tph} {vdd} {t0+53*tph+ramp} 0  {t0+54*tph} 0 {t0+54*tph+ramp} {vdd}  {t0+55*tph} {vdd} {t0+55*tph+ramp} 0
+ {t0+58*tph} 0 {t0+58*tph+ramp} {vdd}  {t0+59*tph} {vdd} {t0+59*tph+ramp} 0  {t0+60*tph} 0 {t0+60*tph+ramp} {vdd}
+ {t0+61*tph} {vdd} {t0+61*tph+ramp} 0  {t0+66*tph} 0 {t0+66*tph+ramp} {vdd}  {t0+67*tph} {vdd} {t0+67*tph+ramp} 0
+ {t0+68*tph} 0 {t0+68*tph+ramp} {vdd}  {t0+69*tph} {vdd} {t0+69*tph+ramp} 0
+ )

.tran 1p {t0+71*tph} 0 10p

.control
set num_threads=1
run
write and.raw i(vq_dual) i(vw_dual) i(vq_null) i(vw_null)
+ v(sa0_dual) v(sa1_dual) v(sb0_dual) v(sb1_dual) v(a0_dual) v(a1_dual) v(b0_dual) v(b1_dual)
+ v(z0_dual) v(z1_dual) v(done_dual)
+ v(sa0_null) v(sa1_null) v(sb0_null) v(sb1_null) v(a0_null) v(a1_null) v(b0_null) v(b1_null)
+ v(z0_null) v(z1_null) v(done_null)

* figures, from the raw file in this run's folder
* The digest checks every phase's levels and edges before it prints, and
* prints nothing when they fail.
shell PYTHONPATH=$ROOT python3 -m digest and --raw and.raw
.endc

.end
