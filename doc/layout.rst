Core layout
===========

The layout of pierce_core is drawn by layout/pierce_core.py from design/pierce_core.spice. Each transistor sits in its own guard ring, and the rings are stacked in one column. M1, M2 and the header switch MSW lie at the top of the column, in the order of the current path: MSW, then M2, then M1, which is turned upside down. Their facing bars are joined by Metal2 plates, so the core current runs straight from the VDD1 trunk through MSW, the VP plate, M2, the XO plate and M1 into the VSS trunk. Every other connection runs on a Metal2 stub to a vertical Metal3 trunk beside the column. XI and the nets it meets have their trunks on the left, XO and its nets on the right, and C1 and C2 sit outside the trunks on their own side.

Each MOS is drawn with its drain bar below the channel, beyond the gate endcaps, on Metal1 and Metal2. The source fingers are lifted to Metal2 over the gate strap into a source bar above it. Source and drain therefore leave the device on opposite sides, and the bars never run side by side.

Current ratings
---------------

The straps of the current path are sized for 2.5 mA, the core current limit of the specification, so a core that meets that row never overloads its wiring. The largest quiescent current measured after extraction is 1.84 mA, at ff_bcs_hot and ff_wcs_hot (idd_op_ma of the zin testbench in the signoff run that make test started at commit 5f85fdd), so the rating leaves 36 % of margin.

The project rates Metal1 to Metal5 at 1 mA per um of width and every contact and via cut at 0.1 mA. Both are conservative figures for 125 C chosen by the project. The kit's SG13G2 process specification is on this machine only as a PDF, which could not be read here because no PDF text tool is installed, so its own limits were not used. The generator applies the ratings as it draws. It widens the Metal1 fingers and the bars, grows a drain bar until its Via1 cuts carry the current, and stops with an error where a trunk crossing or a via stack holds too few cuts.

.. list-table:: Straps on the current path, as drawn (tests/test_core_layout.py measures them from the GDS)
   :header-rows: 1

   * - strap
     - metal
     - width (um)
     - current (mA)
   * - VDD1 and VSS trunks
     - Metal3
     - 2.50
     - 2.5
   * - M1 fingers (4 fingers, inner ones carry two halves)
     - Metal1, source also Metal2
     - 1.25
     - 1.25
   * - M2 fingers (14)
     - Metal1, source also Metal2
     - 0.36
     - 0.357
   * - MSW fingers (12)
     - Metal1, source also Metal2
     - 0.42
     - 0.417
   * - source and drain bars of M1, M2 and MSW
     - Metal2 (drain also Metal1)
     - 2.50
     - 2.5
   * - XO plate, M1 to M2
     - Metal2
     - 4.25
     - 2.5
   * - VP plate, M2 to MSW
     - Metal2
     - 7.12
     - 2.5
   * - Via2 where the VSS and VDD1 trunks meet their source bars
     - 25 cuts each
     -
     - 2.5
   * - XI and XO trunks
     - Metal3
     - 1.50
     - 1.5
   * - via stacks from the XI and XO trunks to C1 and C2
     - 64 Via3, 64 Via4 and 16 TopVia1 cuts each
     -
     - 1.5

XI and XO carry no DC current outside the plates. Their trunks and the via stacks to the capacitor plates are sized for the motional current limit of 1.5 mA, because the motional current flows through them into C1 and C2. The gate landings of M1 and M2 and the other XI and XO stubs carry only the small current that charges the gates, and they have a single Via1 and a few Via2 cuts.

M1 has 4 fingers of 10 um, the widest the MOS primitive draws, because narrow fingers of sg13_lv_nmos lower the transconductance and with it the gain margin at the slow corner. Wide Metal1 fingers carry the larger current of each finger instead.

XI and XO
---------

Every femtofarad between XI and XO adds to the resonator's C0 and lowers the gain margin. From Metal2 up, no shape of XI comes within 2 um of a shape of XO. On Metal1 only the drain finger ends of M1 and M2 face their own gate strap, 0.31 um away. M3, whose drain is on XI and source on XO, is mirrored so that its drain leaves to the left and its source to the right. tests/test_core_layout.py traces both nets from their pin labels and checks these distances.

``eggtimer coupling`` adds up the extracted wiring capacitance between two nets of a flat netlist that Magic wrote with wire resistance, where a net's other pieces are named NET__*.

    .venv/bin/eggtimer coupling build/signoff/pierce/netlists/pierce_core.spice XI XO

The figure counts wiring only. The overlap capacitance of the transistors between XI and XO is in their models.

.. list-table:: Extracted figures with parasitics = "rc"
   :header-rows: 1

   * - layout
     - XI to XO wiring (fF)
     - gain margin, typical
     - gain margin, ss_wcs_cold
     - worst mismatch sample
   * - first core, commit 2e29c5d
     - 2.265
     - 2.23
     - 1.55
     - 2.22
   * - current-rated core, commit 5f85fdd
     - 1.591
     - 2.48
     - 1.80
     - 2.47

Both rows come from signoff run signoff/pierce.toml with parasitics = "rc", the first on commit 2e29c5d with only that setting changed and the second from make test. With capacitance only, the first core gave 2.54 at typical and 1.81 at ss_wcs_cold, so its wire resistance cost 0.31 and 0.26 of margin. The current-rated core loses less to resistance and has less wiring between XI and XO. Its via stacks to the capacitors matter most. With a single TopVia1 cut in each stack (commit 96e666e) the margin was 2.40 at typical and 1.74 at ss_wcs_cold.

What the generator refuses
--------------------------

The generator draws only what it can draw faithfully, and otherwise stops with a message that names the device and writes no GDS. It refuses:

- a device of the netlist that has no place in the layout, and a device model that the reader does not know;
- a netlist that lacks one of the devices the layout places;
- a pin of the subcircuit or a device net that has no trunk;
- a plate between two bars that the netlist puts on different nets;
- an nmos whose body is not VSS, because its p+ ring ties the substrate;
- capacitor plates that cannot be wired to the nets the netlist names (two plus plates on one side, or bottom plates on different nets, which share one bus);
- a contact or via array with fewer cuts than its current needs, and any empty array.

The cases for these refusals are patches to a copy of design/pierce_core.spice in tests/cases/core/. Two netlists that could be drawn are refused as well. A device of the stack whose source and drain are swapped in the netlist is refused, because the plates join fixed pins. An M2 of one or two narrow fingers is refused, because its plate to M1 would be narrower than the core current needs.

Pmos rings whose wells are on different nets are placed 1.8 um apart (NW.b1). This is checked by the generator's own tests, because the kit's deck joins the well nets of the core through the transistor channels and does not see such a pair as two nets.
