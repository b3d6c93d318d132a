# Test input: a small listed core with a current reference on rppd and a
# divider on rhigh, beside nmos, pmos and cmim, for tests/test_resistors.py.
subckt = "pierce_reference"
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
title = "current reference"
devices = [
  { name = "XRREF", kind = "rppd", nets = ["VDD1", "NREF", "VSS"], w_um = 0.5, l_um = 20 },
  { name = "XMREF", kind = "nmos", nets = ["NREF", "NREF", "VSS", "VSS"], w_um = 2, l_um = 1, fingers = 1 },
  { name = "XMCOPY", kind = "nmos", nets = ["XO", "NREF", "VSS", "VSS"], w_um = 4, l_um = 1, fingers = 2 },
]

[[group]]
title = "resistor divider"
devices = [
  { name = "XRTOP", kind = "rhigh", nets = ["VDD1", "VDIV", "VSS"], w_um = 0.5, l_um = 10 },
  { name = "XRBOT", kind = "rhigh", nets = ["VDIV", "VSS", "VSS"], w_um = 0.8, l_um = 12.5 },
  { name = "XCDIV", kind = "cmim", nets = ["VDIV", "VSS"], side_um = 5 },
  { name = "XMDIV", kind = "pmos", nets = ["XI", "VDIV", "VDD1", "VDD1"], w_um = 1, l_um = 0.5, fingers = 1 },
]

[[group]]
title = "bias resistor on its own body net"
devices = [
  { name = "XRBIAS", kind = "rppd", nets = ["XI", "XO", "SUBX"], w_um = 1.5, l_um = 3.25 },
  { name = "XMSUB", kind = "nmos", nets = ["SUBX", "ENB", "VSS", "VSS"], w_um = 1, l_um = 0.13, fingers = 1 },
]
