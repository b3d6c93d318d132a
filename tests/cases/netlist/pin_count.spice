* reader case: an nMOS with its bulk left off
.subckt core XI XO VDD VSS
XM1 XO XI VSS sg13_lv_nmos w=40u l=0.13u ng=8 m=1
.ends core
