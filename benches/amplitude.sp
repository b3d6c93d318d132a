amplitude: EN transient of the core with the 1.05 GHz resonator and a kick in its motional branch
* The core starts from its held state and EN rises in 100 ps at 10 ns. The
* full Butterworth-van Dyke model sits between XI and XO, and a 50 mV step in
* series with R_M 20 ns after EN starts the oscillation, so the growth is not
* left to numerical noise. The motional current is the current of VKICK.
* eggtimer renders this deck for its own runs, with the include, the supplies,
* the core and the peak of every device voltage in place, and reads the
* waveforms that wrdata writes. OUT carries the buffer's stated load of 50 fF.

.include $ROOT/build/resonators/resonator_1p05.inc

VDD1 VDD1 0 {vdd}
VDD VDD 0 {vdd}
VEN EN 0 pwl(0 0 10n 0 10.1n {vdd})
XDUT XI XO OUT EN VDD1 VDD 0 pierce_cascode
COUT OUT 0 50f

LM XI MA {lm}
CM MA MB {cm}
RM MB MK {rm}
VKICK MK XO pwl(0 0 30n 0 30.1n 50m)
C0 XI XO {c0}

.option num_threads=1
.option method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 20p 2210n 0 20p
let im = i(vkick)
let idd1 = -i(vdd1)
let idd = -i(vdd)
wrdata amplitude.txt {probes}
{peaks}
{measures}
.endc
.end
