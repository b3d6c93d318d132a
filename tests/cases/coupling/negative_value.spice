* coupling case: a capacitor of minus a quarter femtofarad
.subckt core XI XO VDD VSS
Cw0 XI XO 1.5f
Cw1 XO VSS -0.25f
.ends core
