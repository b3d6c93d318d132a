* coupling case: XI and XO written in capitals only on the port list, in lower case on every element
.subckt core XI XO VDD VSS
Rw0 xi xi__label0xt1 2
Cw0 xi xo 1f
Cw1 xi__label0xt1 xo 0.5f
Cw2 xo VSS 3f
Cw3 xi VSS 0.25f
.ends core
