* reader case: an rhigh that leaves b to the model
.subckt core XI XO VDD VSS
XRD VDD XI VSS rhigh w=0.5u l=10u m=1
.ends core
