detector: attack of the swing detector to a burst on XI
* The core is enabled from the start and its resonator is left out, with C0
* across XI and XO. A 1.05 GHz burst reaches XI through 10 pF from 50 ns on, so
* the DC level of XI stays where the core biases it, and PK falls to a new
* level. The attack time is the time from the burst to 90 % of that fall.

.include $ROOT/build/resonators/resonator_1p05.inc

VDD1 VDD1 0 {vdd}
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
XDUT XI XO EN VDD1 VDD 0 pierce_cascode
C0 XI XO {c0}
VBURST DRIVE 0 sin(0 {amplitude} {fs} 50n)
CBURST DRIVE XI 10p

.option num_threads=1
.option method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 20p 350n 0 20p
wrdata detector.txt v(xdut.pk) v(xi)
.endc
.end
