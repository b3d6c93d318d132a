* reader case: a capacitor with a width of zero
.subckt core XI XO VDD VSS
XM1 XO XI VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XC1 XI VSS cap_cmim w=0 l=16.28u m=1
.ends core
