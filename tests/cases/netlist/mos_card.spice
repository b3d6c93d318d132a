* reader case: a bare M card in place of the kit's X instance
.subckt core XI XO VDD VSS
M1 XO XI VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 m=1
.ends core
