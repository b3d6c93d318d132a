settled_bias: headroom of the stack and the header source at the settled bias of the amplitude loop
* VP and the header gate VG are held at their means over the final window of
* the amplitude transient, which leaves out the swing, and every other node
* finds its own operating point. Headroom is |V_DS| - |V_DSAT|.

VDD1 VDD1 0 {vdd}
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
XDUT XI XO EN VDD1 VDD 0 pierce_cascode
VPF xdut.vp 0 {vp}
VGF xdut.vg 0 {vg}

.option num_threads=1
.control
op
{headroom}
.endc
.end
