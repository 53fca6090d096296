* One NMOS and one PMOS of the logic, and an NMOS of the sampler
.subckt cscg VDD VSS IN OUT
X1 xlogic_a IN VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
X2 xlogic_a__n1 IN VDD__label1xt0 VDD sg13_lv_pmos w=1u l=0.13u m=2
X3 OUT__n2 xsampler_s1_b VSS__label0xt1 VSS sg13_lv_nmos w=0.5u l=0.13u
C1 xlogic_a OUT__n2 1f
.ends cscg
