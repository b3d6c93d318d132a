* reader case: a resistor model that the kit does not have
.subckt core XI XO VDD VSS
XRF XI XO VSS rpoly w=0.5u l=20u m=1 b=0
.ends core
