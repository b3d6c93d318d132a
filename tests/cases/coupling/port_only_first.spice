* coupling case: VDD first on the port list and on no element
.subckt core VDD XI XO VSS
Cw0 XI XO 1f
Cw1 XO VSS 3f
.ends core
