* coupling case: XI and XO split into pieces by resistors, with caps between pieces, to VSS and to VDD
.subckt core XI XO VDD VSS
Rw0 XI XI__label0xt1 4.7
Rw1 XI__label0xt1 XI__label0xt2 2.2
Rw2 XO XO__label1xt1 3.3
Rw3 vss VSS__label3xt0 1.5
Rw4 VDD VDD__label2xt0 6.8
* between XI and XO, 1.5f + 0.25f + 0.2f + 0.05f
Cw0 XI XO 1.5f
Cw1 XI__label0xt1 XO__label1xt1 0.25f
Cw2 xo__label1xt1
+ XI__label0xt2 2e-16
Cw3 XO XI__label0xt2 5.0e-17
* to the other nets and inside one net
Cw4 XI__label0xt1 VSS 4.1f
Cw5 XO__label1xt1 VSS__label3xt0 3.3f
Cw6 XI__label0xt2 VDD__label2xt0 0.8f
Cw7 XO VDD 1.2f
Cw8 XI XI__label0xt2 0.6f
Cw9 VDD VSS__label3xt0 7f
.ends core
