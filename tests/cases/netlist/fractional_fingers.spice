* reader case: half a finger, given on a continuation line
.subckt core XI XO VDD VSS
XM1 XO XI VSS VSS sg13_lv_nmos
+ w=40u l=0.13u ng=7.5 m=1
.ends core
