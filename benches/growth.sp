growth: kicked start of {{ subckt }} at {{ corner.name }}
* Rendered by eggtimer from the resonator include. The motional branch carries
* {{ "%g" % kick }} A at the operating point, and the two sources that feed it
* let go at the start, so the oscillation grows from that current in L_m with
* no noise source.
{% include "testbench.j2" %}

* resonator with its motional branch
LM XI MOTION {lm}
CM MOTION SERIES {cm}
RM SERIES XO {rm}
CRES XI XO {c0}

* kick current through L_m
IKICKIN 0 XI pwl(0 {{ "%.6g" % kick }} {{ "%.6g" % release }} 0)
IKICKOUT MOTION 0 pwl(0 {{ "%.6g" % kick }} {{ "%.6g" % release }} 0)

.option method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran {{ "%.6g" % step }} {{ "%.6g" % stop }} 0 {{ "%.6g" % step }}
wrdata {{ waveform }} i(lm)
.endc
.end
