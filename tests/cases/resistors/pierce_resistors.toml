# Test input: one rppd and one rhigh, each between two pins, for the ngspice
# check of their resistance in tests/test_resistors.py.
subckt = "pierce_resistors"
topology = "plain"
resonator = "1.05"
pins = ["XI", "XO", "EN", "VDD1", "VDD", "VSS"]

[[group]]
title = "resistors"
devices = [
  { name = "XRPPD", kind = "rppd", nets = ["XI", "XO", "VSS"], w_um = 0.5, l_um = 20 },
  { name = "XRHIGH", kind = "rhigh", nets = ["VDD1", "VDD", "VSS"], w_um = 0.5, l_um = 10 },
]
