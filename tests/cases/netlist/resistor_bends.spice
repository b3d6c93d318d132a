* reader case: an rppd with one bend
.subckt core XI XO VDD VSS
XM1 XO XI VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XRF XI XO VSS rppd w=0.5u l=20u m=1 b=1
.ends core
