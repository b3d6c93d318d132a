zin: negative resistance at the resonator port
* The motional branch of the 1.05 GHz resonator is left out and its C0 stays
* across XI and XO. fs, rm and c0 come from the include that make models
* writes from the resonator table. eggtimer renders this deck for its own runs,
* with the include, the supplies and the core of the run in place.

.include $ROOT/build/resonators/resonator_1p05.inc

VDD1 VDD1 0 {vdd}
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
XDUT XI XO EN VDD1 VDD 0 pierce_core

CRES XI XO {c0}
IAC XO XI dc 0 ac 1

.option num_threads=1
.control
op
let idd = -i(vdd1) * 1e3
let vxi = v(xi)
let vxo = v(xo)
echo "idd_op_ma = $&idd"
echo "v_xi = $&vxi"
echo "v_xo = $&vxo"
ac lin 1 $&fs $&fs
let zin = v(xi) - v(xo)
let rezin = real(zin)
let imzin = imag(zin)
let margin = -rezin / $&rm
echo "rezin_ohm = $&rezin"
echo "imzin_ohm = $&imzin"
echo "gain_margin = $&margin"
.endc
.end
