* cscg_sampler, extracted by Magic
.subckt sg13g2_inv_1 A Y VDD VSS
X0 Y VNON VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends sg13g2_inv_1
.subckt cscg_sampler VNON PPM S1 S2 PL PM VREF VDD VSS
X0 PL PPM__a_30_12n1 sd__a_52_7n2 VSS sg13_lv_nmos w=4.11u l=0.13u ng=3 pre_layout=0
X1 VREF ppm_b__a_30_40n1 sd__a_52_7n1 VSS sg13_lv_nmos w=4.11u l=0.13u ng=3 pre_layout=0
X2 sd__a_52_7n3 VNON__2 VSS VSS sg13_lv_nmos w=1.03u l=1u ng=1
+ as=0.36p ad=0.36p ps=2.78u pd=2.78u pre_layout=0
X3 VNON__3 S1 VREF VSS sg13_lv_nmos w=4.11u l=0.13u ng=3 pre_layout=0
X4 PL ppm_b__a_30_40n2 sd__a_52_7n2 VDD sg13_lv_pmos w=4.11u l=0.13u ng=3 pre_layout=0
X5 PL__label7xt7 PM__label1xt2 cap_cmim l=18.2u w=18.2u
Rw0 VNON VNON__2 14.2
Rw1 VNON__2 VNON__3 3.1
Cw0 VNON__2 VSS 0.41f
Cw1 PL VSS 2.3f
.ends cscg_sampler
