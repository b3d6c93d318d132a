* reader case: a continuation line before any card
+ w=40u l=0.13u ng=8
.subckt core XI XO VDD VSS
XM1 XO XI VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 m=1
.ends core
