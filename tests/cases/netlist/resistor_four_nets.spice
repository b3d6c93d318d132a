* reader case: an rhigh with a fourth net
.subckt core XI XO VDD VSS
XM1 XO XI VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XRD VDD XI VSS VSS rhigh w=0.5u l=10u m=1 b=0
.ends core
