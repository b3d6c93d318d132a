* coupling case: wire resistance only, no capacitor
.subckt core XI XO VDD VSS
Rw0 XI XI__label0xt1 2
Rw1 XO XO__label1xt1 3
.ends core
