* Known currents for the supply sum at VDD 1.2 V and VREF 0.75 V. VDD
* delivers 10 uA into R1, 10 uA through R2 into VREF and a pulse of 1.9 uA
* mean. VREF delivers 5 uA into R3 and takes 10 uA from R2, so it sinks
* 5 uA net. IBIAS runs into R4. The sum is 21.9 - 5 + 2 = 18.9 uA.
.subckt cscg VDD VSS IBIAS VREF VINIT VNON SW_RST SW_INIT SW_STT SW_COMP SW_INV PWM_OUT PPM_OUT
R1 VDD VSS 120k
R2 VDD VREF 45k
R3 VREF VSS 150k
R4 IBIAS VSS 100k
IPULSE VDD VSS pulse(0 20u 10n 1n 1n 18n 200n)
RPWM PWM_OUT VSS 1k
RPPM PPM_OUT VSS 1k
.ends cscg
