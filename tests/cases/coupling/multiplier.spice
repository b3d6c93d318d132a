* coupling case: a capacitor with m=2 after its value
.subckt core XI XO VDD VSS
Cw0 XI XO 1.5f m=2
.ends core
