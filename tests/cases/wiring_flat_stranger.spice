* cscg, extracted by Magic, with a net that the drawn cell does not hold
.subckt cscg VDD VSS IBIAS VREF VINIT VNON SW_RST SW_INIT SW_STT SW_COMP SW_INV PWM_OUT PPM_OUT
Cw0 PWM_OUT pr 1.2e-15
Cw1 xcomparator_p2__a_1_2t0 VSS 0.4e-15
.ends cscg
