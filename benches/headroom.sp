headroom: cascode gate bias and saturation margin of the stack, core enabled
* Headroom is |V_DS| - |V_DSAT| of each stack device at the operating point, so
* a negative figure is a device in triode. The header source is printed with its
* start current and is not judged here, because it is meant to act as a switch
* at the slow corners. eggtimer renders this deck with the
* models, the supply and the core of each run in place.

VDD1 VDD1 0 {vdd}
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
XDUT XI XO EN VDD1 VDD 0 pierce_cascode

.option num_threads=1
.control
op
let vbn = v(xdut.vbn)
let vbp = v(xdut.vbp)
let vxi = v(xi)
let idd = -i(vdd1) * 1e3
let m1 = abs(@n.xdut.xm1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm1.nsg13_lv_nmos[vdss])
let m1c = abs(@n.xdut.xm1c.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm1c.nsg13_lv_nmos[vdss])
let m2 = abs(@n.xdut.xm2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm2.nsg13_lv_pmos[vdss])
let m2c = abs(@n.xdut.xm2c.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm2c.nsg13_lv_pmos[vdss])
let src = abs(@n.xdut.xmsrc.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmsrc.nsg13_lv_pmos[vdss])
let isrc = abs(@n.xdut.xmsrc.nsg13_lv_pmos[ids]) * 1e3
echo "vbn = $&vbn"
echo "vbp = $&vbp"
echo "v_xi = $&vxi"
echo "idd_op_ma = $&idd"
echo "headroom_xm1 = $&m1"
echo "headroom_xm1c = $&m1c"
echo "headroom_xm2 = $&m2"
echo "headroom_xm2c = $&m2c"
echo "headroom_xmsrc = $&src"
echo "start_ma = $&isrc"
.endc
.end
