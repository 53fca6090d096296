* A cell extracted without resistors
.subckt cscg IN OUT VDD VSS
C1 IN OUT 1f
C2 OUT VSS 2f
X1 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u
X2 OUT IN VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends cscg
