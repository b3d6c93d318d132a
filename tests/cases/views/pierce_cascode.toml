# Provisional cascoded core with every device listed, for the schematic tests

subckt = "pierce_cascode"
topology = "cascode"
resonator = "1.05"
pins = ["XI", "XO", "EN", "VDD1", "VDD", "VSS"]

[[group]]
title = "enable inverter on VDD"
devices = [
  { name = "XMENP", kind = "pmos", nets = ["ENB", "EN", "VDD", "VDD"], w_um = 2, l_um = 0.13, fingers = 1 },
  { name = "XMENN", kind = "nmos", nets = ["ENB", "EN", "VSS", "VSS"], w_um = 1, l_um = 0.13, fingers = 1 },
]

[[group]]
title = "header switch from VDD1 to the inner supply"
devices = [
  { name = "XMSW", kind = "pmos", nets = ["VP", "ENB", "VDD1", "VDD1"], w_um = 65, l_um = 0.13, fingers = 13 },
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
  { name = "XMR1", kind = "nmos", nets = ["CNR", "VR", "VSS", "VSS"], w_um = 2, l_um = 0.2, fingers = 1 },
  { name = "XMR1C", kind = "nmos", nets = ["VR", "VBN", "CNR", "VSS"], w_um = 10, l_um = 0.13, fingers = 2 },
  { name = "XMR2C", kind = "pmos", nets = ["VR", "VBP", "CPR", "VDD1"], w_um = 20, l_um = 0.13, fingers = 4 },
  { name = "XMR2", kind = "pmos", nets = ["CPR", "VR", "VP", "VDD1"], w_um = 4, l_um = 0.2, fingers = 2 },
]

[[group]]
title = "VBN branch: current copy, diode cascode copy, triode copy of M1"
devices = [
  { name = "XMBNS", kind = "pmos", nets = ["VBN", "VR", "VP", "VDD1"], w_um = 4, l_um = 0.35, fingers = 2 },
  { name = "XMBNC", kind = "nmos", nets = ["VBN", "VBN", "CNB", "VSS"], w_um = 1, l_um = 0.13, fingers = 1 },
  { name = "XMBN1", kind = "nmos", nets = ["CNB", "VR", "VSS", "VSS"], w_um = 2, l_um = 0.35, fingers = 1 },
]

[[group]]
title = "VBP branch: current copy, diode cascode copy, triode copy of M2"
devices = [
  { name = "XMBPS", kind = "nmos", nets = ["VBP", "VR", "VSS", "VSS"], w_um = 2, l_um = 0.35, fingers = 1 },
  { name = "XMBPC", kind = "pmos", nets = ["VBP", "VBP", "CPB", "VDD1"], w_um = 2, l_um = 0.13, fingers = 1 },
  { name = "XMBP2", kind = "pmos", nets = ["CPB", "VR", "VP", "VDD1"], w_um = 5, l_um = 0.2, fingers = 1 },
]

[[group]]
title = "cascode gate decaps, VBP to VP"
devices = [
  { name = "XCBN", kind = "cmim", nets = ["VBN", "VSS"], side_um = 58 },
  { name = "XCBP", kind = "cmim", nets = ["VBP", "VP"], side_um = 58 },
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
title = "start pulse from the EN edge: slow rise of END, NOR with ENB"
devices = [
  { name = "XMDP", kind = "pmos", nets = ["END", "ENB", "VDD", "VDD"], w_um = 0.15, l_um = 8, fingers = 1 },
  { name = "XMDN", kind = "nmos", nets = ["END", "ENB", "VSS", "VSS"], w_um = 1, l_um = 0.13, fingers = 1 },
  { name = "XCD", kind = "cmim", nets = ["END", "VSS"], side_um = 15 },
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
