leakage: supply current with the core disabled

VDD1 VDD1 0 {vdd}
VDD VDD 0 {vdd}
VEN EN 0 0
XDUT XI XO EN VDD1 VDD 0 pierce_core

.option num_threads=1
.control
op
let ipd = (-i(vdd1) - i(vdd)) * 1e9
echo "ipd_na = $&ipd"
.endc
.end
