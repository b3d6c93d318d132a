* reader case: an rppd without its body net
.subckt core XI XO VDD VSS
XRF XI XO rppd w=0.5u l=20u m=1 b=0
.ends core
