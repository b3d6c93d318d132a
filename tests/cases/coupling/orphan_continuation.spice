* coupling case: a continuation line with nothing before it
+ XI XO 1.5f
.subckt core XI XO VDD VSS
Cw0 XI XO 1.5f
.ends core
