* pierce_cascode: cascoded current-reuse Pierce core with the reference sizes of eggtimer analyse
* The cascode gates VBN and VBP are driven by the testbench (nominally 0.75 V and
* VDD1 - 0.85 V). C1 and C2 are 11.495 um squares, which ngspice gives as 200.04 fF
* each at cap_typ and 27 C.

.subckt pierce_cascode XI XO EN VDD1 VDD VSS VBN VBP

* enable inverter on VDD
XMENP ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMENN ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* header switch from VDD1 to the inner supply
XMSW VP ENB VDD1 VDD1 sg13_lv_pmos w=60u l=0.13u ng=12

* cascoded current-reuse inverter
XM1 CN XI VSS VSS sg13_lv_nmos w=50u l=0.2u ng=10
XM1C XO VBN CN VSS sg13_lv_nmos w=400u l=0.13u ng=80
XM2C XO VBP CP VDD1 sg13_lv_pmos w=400u l=0.13u ng=80
XM2 CP XI VP VDD1 sg13_lv_pmos w=100u l=0.2u ng=20

* feedback bias, always on
XM3 XI VDD1 XO VSS sg13_lv_nmos w=0.15u l=4u ng=1

* hold XI and XO low while disabled
XMHI XI ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMHO XO ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* load capacitors, top plate on the resonator node
XC1 XI VSS cap_cmim w=11.495u l=11.495u
XC2 XO VSS cap_cmim w=11.495u l=11.495u

.ends pierce_cascode
