* cscg_sampler pieces with a capacitor value that is no number
.subckt cscg_sampler VNON PPM S1 S2 PL PM VREF VDD VSS
C0 PL__label7xt8 PM__label1xt2 1.0e-15
C1 PM__label1xn2 PL__label7xt3 0.5f5
.ends cscg_sampler
