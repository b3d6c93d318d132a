swap: a small bench for the line swap of spice.render
* Written for the tests of spice.render. The supply and the core lines are
* swapped, and the rest is kept as it stands.

VDD VDD 0 {vdd}
  XDUT A B pierce_core
RLOAD B 0 1k

.control
op
print v(b)
.endc
.end
