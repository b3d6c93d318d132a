* reader case: a subcircuit card with no name

.subckt
XM1 XO XI VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 m=1
.ends
