* reader case: rppd and rhigh as xschem writes them, beside a MOS
.subckt core XI XO VDD VSS
XM1 XO XI VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XRF XI XO VSS rppd w=0.5u l=20u m=1 b=0
XRD VDD XI VSS rhigh w=5e-07
+ l=1e-05 m=1 b=0
.ends core
