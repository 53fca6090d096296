* cscg_sampler pieces, written for the wiring tests
.subckt cscg_sampler VNON PPM S1 S2 PL PM VREF VDD VSS
X0 PL__label7xt0 PPM__label4xt2 sd__a_631_340t6 VSS__label3xt15 sg13_lv_nmos w=1.47u l=0.13u
C0 PL__label7xt8 PM__label1xt2 1.0e-15
C1 PM__label1xn2 PL__label7xt3 0.5e-15
C2 PL__label7xt8 PL__label7xt3 2.0e-15
C3 sd__a_631_340t6 PPM__label4xt1 0.25e-15
C4 VSS PM 3e-16
R0 PL__label7xt8 PL__label7xt3 12.5
.ends cscg_sampler
