* reader case: a capacitor with no length
.subckt core XI XO VDD VSS
XC1 XI VSS cap_cmim w=16.28u m=1
.ends core
