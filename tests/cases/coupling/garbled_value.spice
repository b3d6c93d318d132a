* coupling case: a value with a letter O in place of a zero
.subckt core XI XO VDD VSS
Cw0 XI XO 1.5f
Cw1 XI VSS 4.1Of
.ends core
