* reader case: an rhigh without l
.subckt core XI XO VDD VSS
XRD VDD XI VSS rhigh w=0.5u m=1 b=0
.ends core
