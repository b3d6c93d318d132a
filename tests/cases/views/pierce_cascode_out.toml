# Cascoded core with an OUT pin, for the tests of cores with seven pins.
# It is design/pierce_cascode.toml of commit 8108961 with OUT put right after XO
# and a last group added, two inverters on VDD from XO, so OUT is low while XO is
# held low. The buffer only gives OUT a driver and is not a sized design.
subckt = "pierce_cascode"
topology = "cascode"
resonator = "1.05"
pins = ["XI", "XO", "OUT", "EN", "VDD1", "VDD", "VSS"]

[[group]]
title = "enable inverter on VDD"
devices = [
  { name = "XMENP", kind = "pmos", nets = ["ENB", "EN", "VDD", "VDD"], w_um = 2, l_um = 0.13, fingers = 1 },
  { name = "XMENN", kind = "nmos", nets = ["ENB", "EN", "VSS", "VSS"], w_um = 1, l_um = 0.13, fingers = 1 },
]

[[group]]
title = "bias current from one resistor, switched by EN"
devices = [
  { name = "XMBP", kind = "pmos", nets = ["NBP", "NBP", "VDD1", "VDD1"], w_um = 4, l_um = 1, fingers = 1 },
  { name = "XRB", kind = "rppd", nets = ["NBP", "NBR", "VSS"], w_um = 0.5, l_um = 120 },
  { name = "XMBE", kind = "nmos", nets = ["NBR", "EN", "VSS", "VSS"], w_um = 2, l_um = 0.13, fingers = 1 },
  { name = "XMBU", kind = "pmos", nets = ["NBP", "EN", "VDD1", "VDD1"], w_um = 1, l_um = 0.13, fingers = 1 },
  { name = "XMNBC", kind = "pmos", nets = ["NBN", "NBP", "VDD1", "VDD1"], w_um = 4, l_um = 1, fingers = 1 },
  { name = "XMNB", kind = "nmos", nets = ["NBN", "NBN", "VSS", "VSS"], w_um = 2, l_um = 1, fingers = 1 },
  { name = "XMNBH", kind = "nmos", nets = ["NBN", "ENB", "VSS", "VSS"], w_um = 1, l_um = 0.13, fingers = 1 },
]

[[group]]
title = "header current source from VDD1 into VP, a 1:40 mirror"
devices = [
  { name = "XMRS", kind = "nmos", nets = ["VG", "NBN", "VSS", "VSS"], w_um = 4, l_um = 1, fingers = 2 },
  { name = "XMREF", kind = "pmos", nets = ["VG", "VG", "VDD1", "VDD1"], w_um = 5, l_um = 0.3, fingers = 1 },
  { name = "XMSRC", kind = "pmos", nets = ["VP", "VG", "VDD1", "VDD1"], w_um = 200, l_um = 0.3, fingers = 40 },
  { name = "XMGU", kind = "pmos", nets = ["VG", "EN", "VDD1", "VDD1"], w_um = 1, l_um = 0.13, fingers = 1 },
  { name = "XCVP", kind = "cmim", nets = ["VP", "VSS"], side_um = 81 },
]

[[group]]
title = "threshold divider, VB for the detector and VB2 for its replica, the middle leg in rhigh"
devices = [
  { name = "XRA", kind = "rppd", nets = ["VDD1", "VB", "VSS"], w_um = 0.5, l_um = 58 },
  { name = "XRM", kind = "rhigh", nets = ["VB", "VB2", "VSS"], w_um = 1, l_um = 3.5 },
  { name = "XRC", kind = "rppd", nets = ["VB2", "DIVB", "VSS"], w_um = 0.5, l_um = 49 },
  { name = "XMDE", kind = "nmos", nets = ["DIVB", "EN", "VSS", "VSS"], w_um = 2, l_um = 0.13, fingers = 1 },
]

[[group]]
title = "swing detector on XI and its replica"
devices = [
  { name = "XCC", kind = "cmim", nets = ["XI", "DG"], side_um = 5.8 },
  { name = "XRG", kind = "rhigh", nets = ["VB", "DG", "VSS"], w_um = 0.5, l_um = 60 },
  { name = "XMD", kind = "pmos", nets = ["VSS", "DG", "PK", "PK"], w_um = 4, l_um = 0.3, fingers = 1 },
  { name = "XMDU", kind = "pmos", nets = ["PK", "NBP", "VDD1", "VDD1"], w_um = 0.8, l_um = 1, fingers = 1 },
  { name = "XCPK", kind = "cmim", nets = ["PK", "VSS"], side_um = 13 },
  { name = "XMPKH", kind = "pmos", nets = ["PK", "EN", "VDD1", "VDD1"], w_um = 1, l_um = 0.13, fingers = 1 },
  { name = "XMDR", kind = "pmos", nets = ["VSS", "VB2", "REF", "REF"], w_um = 4, l_um = 0.3, fingers = 1 },
  { name = "XMDRU", kind = "pmos", nets = ["REF", "NBP", "VDD1", "VDD1"], w_um = 0.8, l_um = 1, fingers = 1 },
  { name = "XMREFH", kind = "pmos", nets = ["REF", "EN", "VDD1", "VDD1"], w_um = 1, l_um = 0.13, fingers = 1 },
]

[[group]]
title = "transconductor, REF side into the mirror's diode"
devices = [
  { name = "XMCA", kind = "nmos", nets = ["VDD1", "PK", "CT", "VSS"], w_um = 2, l_um = 0.7, fingers = 1 },
  { name = "XMCB", kind = "nmos", nets = ["CD", "REF", "CT", "VSS"], w_um = 2, l_um = 0.7, fingers = 1 },
  { name = "XMCT", kind = "nmos", nets = ["CT", "NBN", "VSS", "VSS"], w_um = 4, l_um = 1, fingers = 2 },
  { name = "XMCD", kind = "pmos", nets = ["CD", "CD", "VDD1", "VDD1"], w_um = 4, l_um = 0.5, fingers = 1 },
  { name = "XMCM", kind = "pmos", nets = ["VG", "CD", "VDD1", "VDD1"], w_um = 4, l_um = 0.5, fingers = 1 },
]

[[group]]
title = "cascoded current-reuse inverter"
devices = [
  { name = "XM1", kind = "nmos", nets = ["CN", "XI", "VSS", "VSS"], w_um = 44, l_um = 0.2, fingers = 22 },
  { name = "XM1C", kind = "nmos", nets = ["XO", "VBN", "CN", "VSS"], w_um = 265, l_um = 0.13, fingers = 53 },
  { name = "XM2C", kind = "pmos", nets = ["XO", "VBP", "CP", "VDD1"], w_um = 400, l_um = 0.13, fingers = 80 },
  { name = "XM2", kind = "pmos", nets = ["CP", "XI", "VP", "VDD1"], w_um = 100, l_um = 0.2, fingers = 50 },
]

[[group]]
title = "feedback bias, always on"
devices = [
  { name = "XM3", kind = "nmos", nets = ["XI", "VDD1", "XO", "VSS"], w_um = 0.15, l_um = 4, fingers = 1 },
]

[[group]]
title = "hold XI and XO low while disabled"
devices = [
  { name = "XMHI", kind = "nmos", nets = ["XI", "ENB", "VSS", "VSS"], w_um = 1, l_um = 0.13, fingers = 1 },
  { name = "XMHO", kind = "nmos", nets = ["XO", "ENB", "VSS", "VSS"], w_um = 1, l_um = 0.13, fingers = 1 },
]

[[group]]
title = "load capacitors, top plate on the resonator node"
devices = [
  { name = "XC1", kind = "cmim", nets = ["XI", "VSS"], side_um = 5.545 },
  { name = "XC2", kind = "cmim", nets = ["XO", "VSS"], side_um = 9.125 },
]

[[group]]
title = "replica of the inverter stack, input tied to output"
devices = [
  { name = "XMR1", kind = "nmos", nets = ["CNR", "VR", "VSS", "VSS"], w_um = 4, l_um = 0.2, fingers = 2 },
  { name = "XMR1C", kind = "nmos", nets = ["VR", "VBN", "CNR", "VSS"], w_um = 20, l_um = 0.13, fingers = 4 },
  { name = "XMR2C", kind = "pmos", nets = ["VR", "VBP", "CPR", "VDD1"], w_um = 40, l_um = 0.13, fingers = 8 },
  { name = "XMR2", kind = "pmos", nets = ["CPR", "VR", "VP", "VDD1"], w_um = 8, l_um = 0.2, fingers = 4 },
]

[[group]]
title = "VBN branch, a current copy over a diode cascode copy and a triode copy of M1"
devices = [
  { name = "XMBNS", kind = "pmos", nets = ["VBN", "VR", "VP", "VDD1"], w_um = 8, l_um = 0.35, fingers = 4 },
  { name = "XMBNC", kind = "nmos", nets = ["VBN", "VBN", "CNB", "VSS"], w_um = 2, l_um = 0.13, fingers = 2 },
  { name = "XMBN1", kind = "nmos", nets = ["CNB", "VR", "VSS", "VSS"], w_um = 4, l_um = 0.35, fingers = 2 },
]

[[group]]
title = "VBP branch, a current copy under a diode cascode copy and a triode copy of M2"
devices = [
  { name = "XMBPS", kind = "nmos", nets = ["VBP", "VR", "VSS", "VSS"], w_um = 4, l_um = 0.35, fingers = 2 },
  { name = "XMBPC", kind = "pmos", nets = ["VBP", "VBP", "CPB", "VDD1"], w_um = 2, l_um = 0.13, fingers = 2 },
  { name = "XMBP2", kind = "pmos", nets = ["CPB", "VR", "VP", "VDD1"], w_um = 25, l_um = 0.2, fingers = 5 },
]

[[group]]
title = "cascode gate decaps, VBP to VP"
devices = [
  { name = "XCBN", kind = "cmim", nets = ["VBN", "VSS"], side_um = 61 },
  { name = "XCBP", kind = "cmim", nets = ["VBP", "VP"], side_um = 61 },
]

[[group]]
title = "weak start-up, on while enabled"
devices = [
  { name = "XMSUN", kind = "nmos", nets = ["VP", "EN", "VBN", "VSS"], w_um = 0.15, l_um = 4, fingers = 1 },
  { name = "XMSUP", kind = "nmos", nets = ["VBP", "EN", "VSS", "VSS"], w_um = 0.15, l_um = 4, fingers = 1 },
]

[[group]]
title = "hold VBN and VR at VSS and VBP at VP while disabled"
devices = [
  { name = "XMHN", kind = "nmos", nets = ["VBN", "ENB", "VSS", "VSS"], w_um = 1, l_um = 0.13, fingers = 1 },
  { name = "XMHR", kind = "nmos", nets = ["VR", "ENB", "VSS", "VSS"], w_um = 1, l_um = 0.13, fingers = 1 },
  { name = "XMHPN", kind = "nmos", nets = ["VBP", "ENB", "VP", "VSS"], w_um = 1, l_um = 0.13, fingers = 1 },
  { name = "XMHPP", kind = "pmos", nets = ["VBP", "EN", "VP", "VDD1"], w_um = 1, l_um = 0.13, fingers = 1 },
]

[[group]]
title = "start pulse from the EN edge, a slow rise of END and a NOR with ENB"
devices = [
  { name = "XMDP", kind = "pmos", nets = ["END", "ENB", "VDD", "VDD"], w_um = 0.15, l_um = 8, fingers = 1 },
  { name = "XMDN", kind = "nmos", nets = ["END", "ENB", "VSS", "VSS"], w_um = 1, l_um = 0.13, fingers = 1 },
  { name = "XCD", kind = "cmim", nets = ["END", "VSS"], side_um = 10 },
  { name = "XMNP1", kind = "pmos", nets = ["NM", "ENB", "VDD", "VDD"], w_um = 2, l_um = 0.13, fingers = 1 },
  { name = "XMNP2", kind = "pmos", nets = ["STP", "END", "NM", "VDD"], w_um = 2, l_um = 0.13, fingers = 1 },
  { name = "XMNN1", kind = "nmos", nets = ["STP", "ENB", "VSS", "VSS"], w_um = 1, l_um = 0.13, fingers = 1 },
  { name = "XMNN2", kind = "nmos", nets = ["STP", "END", "VSS", "VSS"], w_um = 1, l_um = 0.13, fingers = 1 },
  { name = "XMSIP", kind = "pmos", nets = ["STPB", "STP", "VDD", "VDD"], w_um = 2, l_um = 0.13, fingers = 1 },
  { name = "XMSIN", kind = "nmos", nets = ["STPB", "STP", "VSS", "VSS"], w_um = 1, l_um = 0.13, fingers = 1 },
]

[[group]]
title = "followers that charge the cascode gates during the pulse"
devices = [
  { name = "XMFN", kind = "nmos", nets = ["VP", "STP", "VBN", "VSS"], w_um = 2, l_um = 0.13, fingers = 1 },
  { name = "XMFP", kind = "pmos", nets = ["VSS", "STPB", "VBP", "VDD1"], w_um = 2, l_um = 0.13, fingers = 1 },
]

[[group]]
title = "clock buffer on VDD, two inverters from XO"
devices = [
  { name = "XMOAP", kind = "pmos", nets = ["OUTB", "XO", "VDD", "VDD"], w_um = 2, l_um = 0.13, fingers = 1 },
  { name = "XMOAN", kind = "nmos", nets = ["OUTB", "XO", "VSS", "VSS"], w_um = 1, l_um = 0.13, fingers = 1 },
  { name = "XMOBP", kind = "pmos", nets = ["OUT", "OUTB", "VDD", "VDD"], w_um = 4, l_um = 0.13, fingers = 1 },
  { name = "XMOBN", kind = "nmos", nets = ["OUT", "OUTB", "VSS", "VSS"], w_um = 2, l_um = 0.13, fingers = 1 },
]
