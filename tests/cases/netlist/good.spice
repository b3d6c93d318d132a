* reader case: a small core with every device kind
.subckt core XI XO VDD VSS
XM1 XO XI VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XM2 XO XI VDD VDD sg13_lv_pmos
+ w=70u l=130n ng=14
XC1 XI VSS cap_cmim w=16.28u l=16.28u m=1
.ends core
