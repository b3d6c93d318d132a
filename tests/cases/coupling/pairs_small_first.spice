* coupling case: three pairs with unequal totals, the smallest written first
.subckt core XI XO VDD VSS
Rw0 XI XI__label0xt1 2
Cw0 XI VSS 0.5f
Cw1 XO VSS 3f
Cw2 XI XO 1f
Cw3 XI__label0xt1 XO 1f
Cw4 XO XI 1f
Cw5 XO XI__label0xt1 1f
.ends core
