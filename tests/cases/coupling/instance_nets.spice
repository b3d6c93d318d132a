* coupling case: BN, BP and VBIAS written in capitals only on an instance, BN and BP in lower case on the capacitors
.subckt core XI XO VDD VSS
X1 XI BN BP VBIAS VSS bias
Cw0 xi bn 1f
Cw1 bp xo 0.5f
Cw2 bn bp 0.25f
.ends core
