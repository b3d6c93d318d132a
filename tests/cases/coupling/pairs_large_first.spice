* coupling case: the three pairs of pairs_small_first.spice, the largest written first
.subckt core XI XO VDD VSS
Rw0 XI XI__label0xt1 2
Cw0 XO XI__label0xt1 1f
Cw1 XI XO 1f
Cw2 XO XI 1f
Cw3 XI__label0xt1 XO 1f
Cw4 XO VSS 3f
Cw5 XI VSS 0.5f
.ends core
