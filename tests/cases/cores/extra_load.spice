* pierce_core: 1.05 GHz current-reuse Pierce core
* Test netlist: the first core with an extra nMOS load on XO.

.subckt pierce_core XI XO EN VDD1 VDD VSS

* enable inverter on VDD
XMENP ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMENN ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* header switch from VDD1 to the inner supply
XMSW VP ENB VDD1 VDD1 sg13_lv_pmos w=60u l=0.13u ng=12 m=1

* current-reuse inverter
XM1 XO XI VSS VSS sg13_lv_nmos w=40u l=0.13u ng=4 m=1
XM2 XO XI VP VDD1 sg13_lv_pmos w=70u l=0.13u ng=14 m=1

* feedback bias, always on
XM3 XI VDD1 XO VSS sg13_lv_nmos w=0.15u l=4u ng=1 m=1

* hold XI and XO low while disabled
XMHI XI ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMHO XO ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMLOAD XO XO VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* load capacitors, top plate on the resonator node
XC1 XI VSS cap_cmim w=16.28u l=16.28u m=1
XC2 XO VSS cap_cmim w=23.04u l=23.04u m=1

.ends pierce_core
