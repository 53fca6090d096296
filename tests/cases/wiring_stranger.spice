* cscg_sampler pieces with a capacitor onto a net that the cell does not hold
.subckt cscg_sampler VNON PPM S1 S2 PL PM VREF VDD VSS
C0 PL__label7xt8 PM__label1xt2 1.0e-15
C1 a_100_200# PL__label7xt3 0.5e-15
.ends cscg_sampler
