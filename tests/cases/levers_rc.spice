* A small extracted cell with RC pieces on its nets. IN keeps three pieces,
* mid two, and the logic net xlogic_q three, which reach OUT through
* OUT__d1.
.subckt cscg IN OUT VDD VSS
R1 IN IN__a1 10
R2 IN__a1 IN__a2 20
R3 mid__b1 mid__b2 5
R4 xlogic_q__c1 xlogic_q 7
R5 xlogic_q xlogic_q__c2 7
R6 xlogic_q__c2 OUT__d1 3
R7 OUT__d1 OUT 2
C1 IN__a1 IN__a2 1f
C2 IN__a2 mid__b1 2f
C3 mid__b2 VSS 3f
C4 xlogic_q__c1 xlogic_q__c2 1f
C5 xlogic_q OUT__d1 4f
X1 OUT__d1 IN__a2 VSS VSS sg13_lv_nmos w=1u l=0.13u
X2 mid__b2 xlogic_q__c1 VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends cscg
