* reader case: m=2 where the instance should be repeated
.subckt core XI XO VDD VSS
XM1 XO XI VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 m=2
.ends core
