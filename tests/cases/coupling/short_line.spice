* coupling case: a capacitor with one node and no value
.subckt core XI XO VDD VSS
Cw0 XI XO 1.5f
Cw1 XI
+ VSS
.ends core
