* A cell whose second device lost its source
.subckt cscg IN OUT VDD VSS
R1 OUT OUT__a1 10
X1 OUT__a1 IN VSS VSS sg13_lv_nmos w=1u l=0.13u
X2 OUT__a1 IN VDD sg13_lv_pmos w=2u l=0.13u
.ends cscg
