enable: bias settling and gate voltages of the core after the EN edge
* The core starts from its held state, with EN low at the operating point, and
* EN rises in 100 ps at 10 ns. The motional branch of the 1.05 GHz resonator is
* left out and its C0 stays across XI and XO. eggtimer renders this deck for its
* own runs, with the include, the supplies, the core and the node voltages of
* every device in place, and reads the waveforms that wrdata writes.

.include $ROOT/build/resonators/resonator_1p05.inc

VDD1 VDD1 0 {vdd}
VDD VDD 0 {vdd}
VEN EN 0 pwl(0 0 10n 0 10.1n {vdd})
XDUT XI XO EN VDD1 VDD 0 pierce_cascode

CRES XI XO {c0}

.option num_threads=1
.option method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 1n 2010n 0 1n
wrdata enable.txt {probes}
.endc
.end
