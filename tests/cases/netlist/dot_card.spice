* reader case: a parameter card inside the subcircuit
.subckt core XI XO VDD VSS
.param wn=40u
XM1 XO XI VSS VSS sg13_lv_nmos w=wn l=0.13u ng=8 m=1
.ends core
