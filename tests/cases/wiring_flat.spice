* cscg, extracted by Magic, cut down by hand to a few capacitors
.subckt cscg VDD VSS IBIAS VREF VINIT VNON SW_RST SW_INIT SW_STT SW_COMP SW_INV PWM_OUT PPM_OUT
Rw0 pr pr__a_4762_5491n1 12.5
Cw0 PWM_OUT__label4xn0 pr__a_4762_5491n1 1.2e-15
Cw1 pr xcomparator_p1__a_3448_4779t3 0.3e-15
Cw2 xcomparator_p1 VSS__label0xt74 2.0e-15
Cw3 xcomparator_p1__a_3448_4779t3 VSS 0.5e-15
Cw4 pr pr__a_4762_5491n1 0.7e-15
.ends cscg
