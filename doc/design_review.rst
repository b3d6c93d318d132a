Design review
=============

The architecture was reviewed before design work began, by reviewers who had only the statement of work, the specification and the plan. Each finding below is a failing case, the fix that the plan took, and the test or run that now covers it. The findings of the first review were shown with probes of the SG13G2 lv models. Those of the second review came from reading, as its section says. "Not built yet" means that nothing in the project covers the case so far, and the part stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 24 18

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR-1
     - A gain margin of 3 is out of reach with this topology. Searches over W1 from 5 um to 160 um, W2/W1, L up to 0.5 um and C1, C2 up to 3 pF found 2.78 at typical and 2.33 at ss_wcs_cold at best, before switches, M3 and wiring, because the overlap capacitance grows with g_m.
     - high
     - The row stays binding and stands in signoff/pending with its best figure. It is pursued through three recorded attempts: the tool's optimum, a layout with the least capacitance between XI and XO, and C_gd neutralisation.
     - signoff rows gain_margin and gain_margin_mismatch on the extracted core, at all 12 corners and 40 samples. The tool's bound, the largest -Re(Z_in) over a common factor on the core's transconductance, is printed by eggtimer analyse for both cores. tests/test_bound.py holds it at or above the margin at all 12 corners for the plain core, the cascoded core with its cell and the reference netlist, and tests/test_pierce_model.py, test_bound_limits_the_negative_resistance, holds it to the two-node formula where that applies. The first two attempts are the tool's sized cores (Recorded attempts on the gain margin, below). The third, the cascoded core laid out, is not made yet.
   * - DR-2
     - Halving M1 cannot fail the gain margin row, which already fails at every corner, and it raises the margin at ff and 125 C.
     - high
     - An own check holds the extracted gain margin at each corner to the tool's prediction within 10 %, and the fault names that check.
     - Not built yet (needs the tool's prediction).
   * - DR-3
     - A series supply resistor does not hold the amplitude. With 300 ohm the motional current stays at 1.8 mA to 2.3 mA, and at ss_wcs_cold the margin falls from 2.18 to 1.51.
     - high
     - An amplitude regulation loop that starts at full bias. The series limiter is kept only as a comparison.
     - Not built yet.
   * - DR-4
     - The motional current taken as omega C V at one pin misses the current in C0' and in the gate capacitance, and reads 0.98 mA where 2.26 mA flows.
     - medium
     - The tool takes the pin voltage per motional ampere from the two-node matrix.
     - Not built yet.
   * - DR-5
     - The margin peaks inside the V_DD1 range, so bisection over the whole range reports a reachable target as unreachable.
     - medium
     - Scan in 20 mV steps, report the peak, then bisect on the rising side.
     - tests/test_pierce_model.py, test_supply_search_bisects_the_rising_side (peak at 0.9 V and at 1.25 V) and test_supply_search_reports_an_unreachable_margin
   * - DR-6
     - At hot fast corners the margin is above 1 already at 0.8 V, so a search from 0.8 V finds no critical current.
     - medium
     - The search and the critical current sweep start at 0.4 V.
     - tests/test_pierce_tables.py, test_critical_supply_searched_from_below_the_range. The plain core at ff_bcs_hot has a margin of 1.89 at 0.8 V, and the tool finds margin 1 at 0.635 V, where ngspice gives 1.005. benches/critical_current.sp sweeps V_DD1 from 0.4 V for every sized core in make check-prediction, and tests/test_critical.py, test_margin_above_one_at_the_start_fails, refuses a sweep whose crossing lies below it.
   * - DR-7
     - The 1.64 GHz resonator never starts, because its C0 bounds -Re(Z_in) at 2.3 R_M and the best core reaches a margin of 0.8.
     - high
     - The tool reports that no V_DD1 starts it, and its acceptance case is a listed miss.
     - The plain core still does not start it (best 0.823 at 1.28 V at typical, eggtimer size at commit b9d6be9). The cascoded core does (best 1.952 at typical), so it is the chosen core, and make check-prediction passes it: margin 1.562 from the tool and 1.680 from ngspice at 1.0463 V (doc/sizing.rst). tests/test_sizing.py, test_resonator_that_never_starts_has_no_supply, covers a core that never starts, and tests/test_prediction.py, test_no_start_on_either_side_is_a_miss, its report.
   * - DR-8
     - trnoise breakpoints slow the growth in the simulator. A 50 ps noise step with a 20 ps maximum step doubled tau.
     - high
     - Maximum step at most a tenth of the noise step, trapezoidal integration, and a test of trnoise growth against a kick-started run within 5 %.
     - Not built yet.
   * - DR-9
     - The trnoise density was to be compared with .noise on the enabled core, whose linearised circuit has right-half-plane poles.
     - medium
     - Compare on a stable circuit (the BVD model alone, or the core with R_M above -Re(Z_in)).
     - Not built yet.
   * - DR-10
     - t_valid can read a dead or unfinished oscillator as fast, because a noise-level final amplitude puts the 90 % point in the first window.
     - medium
     - t_valid only from a settled envelope whose smaller pin meets 300 mV, otherwise the run length as a lower bound. Runs of at least 16 us. A second M3 fault against the swing row.
     - Not built yet.
   * - DR-11
     - PSP's cgd leaves out the gate-drain overlap cgdol, which is far larger (figures for M1 in Device tables and the small-signal model, section Device tables).
     - high
     - The tables carry cgd + cgdol and cgs + cgsol, checked against AC Y-parameters at one point.
     - tests/test_gmid.py, test_gate_drain_capacitance_matches_ac (C_gd of a 10 um device, 4.945 fF nMOS and 4.061 fF pMOS in both) and test_overlap_follows_the_finger_count
   * - DR-12
     - CI time after extraction was unmeasured.
     - medium
     - Measure it on the first extracted runs and record it here.
     - The CI time below. The transient slow-down factor waits for the startup testbench.

Second review
-------------

These cases came from a reading of the plan and the specification, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 24 18

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - SR-1
     - The envelope counts as settled when it changes by less than 1 % over the last 20 cycles (19 ns). An amplitude loop that rings with a 3 us period passes that test at any phase, so a run that ends on a crest reads a swing and a t_valid that the troughs do not meet.
     - medium
     - The startup testbench must take the envelope as settled only when it stays within a small band over a final window longer than the loop's slowest ringing period, and take the swing as the least value over that window.
     - Not built yet (the startup testbench and the loop).
   * - SR-2
     - No row checks that OUT delivers a clock, and its load is undefined. A weak or off-centre buffer at ss and -40 C with 300 mV on XO passes every row without a usable clock, and a model delay taken from the resonator envelope would call OUT valid too early.
     - medium
     - OUT gets a stated maximum load, high and low levels and duty cycle, checked in the startup testbench at every corner on the extracted netlist. The model's enable-to-valid delay is taken from OUT.
     - OUT is loaded by 50 fF, and its levels, duty cycle, edges, edge count, quiet start and the buffer current are checked at the 12 corners at schematic level by eggtimer amplitude (doc/buffer.rst). The start-up testbench after extraction and the model are not built yet.

Review of the first core
------------------------

The first core was reviewed after it landed, by running signoff in a copy, running CI in a fresh clone with an empty HOME, and reading every file. A second probe of the repaired generator drew edited netlists and mutated its code in a clone. The figures in the fix column are from the signoff run that make test started at commit 5f85fdd, with parasitics = "rc".

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 24 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - FC-1
     - Extraction was capacitance only. With wire resistance the gain margin fell from 2.54 to 2.23 at typical and from 1.81 to 1.55 at ss_wcs_cold, and the worst mismatch sample from 2.53 to 2.22.
     - high
     - parasitics = "rc" for pierce_core. The repaired layout gives 2.48 at typical, 1.80 at ss_wcs_cold and 2.47 in the worst mismatch sample.
     - signoff check pex and the rows gain_margin and gain_margin_mismatch in every CI run
   * - FC-2
     - The supply straps carried more current than thin metal should: a 0.5 um VP trunk, Metal2 bars capped at 1.0 um, 1.0 um VSS and VDD1 trunks, and 0.45 mA in a 0.26 um Metal1 finger of M1.
     - high
     - Every strap of the current path is rated for the 2.5 mA core current limit at 1 mA per um and 0.1 mA per cut (doc/layout.rst). M1, M2 and MSW are stacked and joined by plates, M1 has 4 fingers of 10 um with 1.25 um Metal1 fingers, and the capacitor stacks are rated for the 1.5 mA motional current.
     - tests/test_core_layout.py, test_core_path_carries_the_core_current and test_resonator_path_carries_the_motional_current; tests/test_mos.py, test_fingers_widen_for_their_current
   * - FC-3
     - XI and XO Metal2 bars ran 0.24 um apart through XM3.
     - high
     - Drain and source bars lie on opposite sides of every MOS, and M3 is mirrored so that each bar leaves towards its own trunk. The extracted wiring between XI and XO fell from 2.265 fF to 1.591 fF.
     - tests/test_core_layout.py, test_xi_and_xo_keep_apart; make test prints the coupling after signoff
   * - FC-4
     - The generator dropped what it did not know: an extra device, a capacitor pin moved to VDD1, an empty via array.
     - high
     - The generator checks every device, net, plate, ring tie and capacitor plate against the netlist, and every cut array against its current, and refuses with a message that names the device.
     - tests/test_core_layout.py, test_netlist_it_cannot_draw_fails (12 cases) and test_devices_are_wired_to_their_netlist_nets; tests/test_vias.py
   * - FC-5
     - Tests that could not fail or did not sit at the limit: pin labels compared with the generator's own list, MIM capacitance from the module's constants, limits far from the rule, and no test of the netlist reader's error branches.
     - medium
     - Pin labels are compared with the subcircuit's pins, the MIM capacitance is measured from the drawn plate with the kit's coefficients, every limit is tested at the limit and at the first grid value past it, and each reader error names its file and line.
     - tests/test_core_layout.py, tests/test_mim.py, tests/test_mos.py, tests/test_rings.py, tests/test_vias.py, tests/test_netlist.py
   * - FC-6
     - This page said every finding was shown with a probe, and its CI time named no run. README said .ci/run installs what it needs. vias.contacts and the build/rc rule were unused.
     - low
     - The claims are corrected here and in README, and the unused code is removed.
     - Reading
   * - FC-7
     - A capacitor on EN or ENB shorted two trunks, because its 3.78 um via stack overhung a 0.5 um trunk.
     - high
     - A trunk that carries a capacitor stack takes the stack's width in the trunk spacing.
     - tests/test_core_layout.py, test_edited_netlists_are_wired_as_written (cap_on_enb)
   * - FC-8
     - Pmos wells on different nets were 1.5 um apart, below NW.b1, and the kit's deck did not report it where the well nets meet through a channel.
     - medium
     - Rows of two pmos with different bodies are placed 1.8 um apart.
     - tests/test_core_layout.py, test_wells_on_different_nets_keep_apart
   * - FC-9
     - Source Via1 cuts sat on the edge of their Metal1 finger at some finger widths (V1.c).
     - low
     - The cuts keep 0.01 um from the finger's sides.
     - tests/test_mos.py, test_via1_keeps_its_enclosure_at_any_width
   * - FC-10
     - Refusals named no device for sizes off the grid or below a rule, and a capacitor on a net with no trunk crashed the generator.
     - low
     - Both primitives name their cell in every error, and a capacitor on a net without a trunk is refused.
     - tests/test_core_layout.py, test_netlist_it_cannot_draw_fails
   * - FC-11
     - Mutants of the generator that wired a terminal to the wrong net or drew a neck in a finger, strap or plate passed every unit test.
     - medium
     - The tests probe the net under every terminal and measure every finger, strap and plate of the current path for narrow places and cuts. Twelve such mutants were run once in a clone, outside the project, and each now fails a test.
     - tests/test_core_layout.py
   * - FC-12
     - An extracted start-up transient outside the project showed that the plain core, having no amplitude control, fails the peak motional current row, which signoff/pending called unmeasured.
     - medium
     - signoff/pending and README say so.
     - Reading

Review of the cascoded core
---------------------------

After the first core landed, a schematic search found that the plain inverter cannot reach a gain margin of 3 (2.40 at best at ss_wcs_cold with the header switch), while a cascoded current-reuse inverter with ideal gate biases reached 3.83 there. The plan adopted the cascoded core, and it was reviewed again by a reviewer who had no part in it, with schematic simulation of probe decks.

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 24 18

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR-13
     - A 16 us start-up run of the cascoded core at typical took 204 s on one core. 24 extracted runs on two cores would leave the 60-minute CI limit once extraction slows ngspice by more than about 1.4 times.
     - high
     - The startup testbench runs the shortest cycle count that still meets its settling rule, the M3 fault reruns one corner with a short run, and the run times are measured and written down here.
     - Not built yet (the startup testbench).
   * - DR-14
     - A small decoupling capacitor lets each cascode gate follow XO and costs margin. At ss_wcs_cold, 0.5 pF or less brings the margin of the ideal-bias core near or below 3 once extraction takes its share.
     - medium
     - At least 5 pF of cap_cmim on each cascode gate to its own rail. The zin testbench must run with the drawn bias cell and decaps.
     - tests/test_pierce_tables.py, test_margin_rises_with_decap_at_ss_wcs_cold (table below). The drawn cell of design/pierce_cascode has 61 um square decaps of at least 5 pF at every capacitor corner, and the zin testbench on it gives a worst margin of 4.228 at ff_bcs_hot (Review of the replica bias cell, below).
   * - DR-15
     - With the header switch in place the cascodes have no headroom at the hot corners before any swing, and no fixed pair of gate voltages keeps all four devices in saturation at every corner.
     - medium
     - The bias cell makes the gate voltages from replicas that follow the trip point, the header, L and widths are sized for headroom, and the least headroom is reported at every corner.
     - eggtimer analyse prints the least headroom at every corner (table below), and tests/test_pierce_tables.py, test_headroom_matches_ngspice_at_fs_hot, holds it to ngspice (M1C -12.4 mV against -11.7 mV). The sizing holds every saturated device 20 mV beyond saturation at every corner, and the sized cascoded core keeps at least +21 mV (XM1 at sf_hot) with its gates fixed at 0.75 V and VDD1 - 0.85 V (eggtimer size at commit b9d6be9, schematic level). With the drawn replica bias cell, make cascode at commit 7fe4366 gives at least +34.4 mV nominal (XM1C at ff_bcs_hot) and +20.2 mV over 40 samples at each of ff_wcs_hot and sf_hot (Review of the replica bias cell, below). The kicked large-signal margin at 300 mVpp is not built yet.
   * - DR-16
     - Amplitude control through the cascode gates is steep and moves with the corner. At ss_wcs_cold the margin falls from 3 to 1 over less than 100 mV of VBN, so an overshoot can stop the oscillation.
     - medium
     - The amplitude loop acts through a device in the VDD1 path, whose margin-1 point moves smoothly with its control.
     - Not built yet (the amplitude loop).

The table below gives the tool's margin at ss_wcs_cold against the decoupling capacitance, with the bias cell modelled as 20 kohm at each gate. The figures are printed by tests/test_pierce_tables.py, test_margin_rises_with_decap_at_ss_wcs_cold, at commit aaa3084.

.. list-table::
   :header-rows: 1

   * - decap per gate
     - 0.2 pF
     - 0.5 pF
     - 1 pF
     - 2 pF
   * - gain margin, tool
     - 3.207
     - 3.468
     - 3.606
     - 3.690

At 5 pF the margin is the cascoded margin at ss_wcs_cold in the table under Both cores at every corner, which uses the same decap and resistance. At 0.5 pF the same test runs ngspice with the same decap and resistance, and it gives 3.506.

Both cores at every corner
--------------------------

The figures below were printed by make analyse (eggtimer analyse at V_DD1 = 1.2 V, schematic level with no wiring allowance, cascode gates at VBN = 0.75 V and VDD1 - 0.85 V behind 20 kohm and 5 pF) at commit aecd323. The bound in this table is the two-node formula 1 / (2 omega C0' (1 + C0'/C1' + C0'/C2')) divided by R_M, with the C0' that each core leaves between XI and XO, which the tool printed at that commit. It is derived for the plain two-node network with g_ds = 0, and the cascoded core with its bias cell, whose inner nodes lie outside that network, later exceeded it (4.180 against 3.91 at ff_bcs_hot). eggtimer analyse now prints the numeric bound that Device tables and the small-signal model describes under Nodal admittance matrix. The plain core is design/pierce_core.spice, and the cascoded core is the reference netlist design/cascode_reference.spice with the sizes of the schematic search. make analyse now reports the plain core and design/pierce_cascode with its drawn bias cell, and the reference netlist is reported by eggtimer analyse --topology reference.

The plain core predicts 1.96 at ss_wcs_cold, and its bound lies between 3.17 and 3.49, so its C0' leaves little room above 3 even before output conductance takes its share. The cascoded core predicts 3.72 at its worst corner (ss_wcs_hot) with a bound of 4.47 to 4.68, but M1C is 12 mV into triode at fs_hot and 1 mV from it at ff and 125 C, as DR-15 found. These are schematic figures. For the plain core at typical, signoff's zin testbench gives 2.48 on the extracted core (the signoff run at commit 5f85fdd).

.. list-table::
   :header-rows: 1

   * - corner
     - plain I (mA)
     - plain margin
     - plain bound
     - plain best margin
     - cascoded I (mA)
     - cascoded margin
     - cascoded bound
     - cascoded least headroom
     - cascoded best margin
   * - typical
     - 0.888
     - 2.577
     - 3.33
     - 2.656 at 1.30 V
     - 0.963
     - 4.435
     - 4.59
     - XM2 +63 mV
     - 4.576 at 1.32 V
   * - ss_wcs_cold
     - 0.329
     - 1.958
     - 3.46
     - 2.547 at 1.32 V
     - 0.459
     - 3.747
     - 4.68
     - XM1 +81 mV
     - 4.372 at 1.32 V
   * - ss_bcs_cold
     - 0.329
     - 2.234
     - 3.25
     - 2.645 at 1.32 V
     - 0.459
     - 4.009
     - 4.57
     - XM1 +81 mV
     - 4.541 at 1.32 V
   * - ss_wcs_hot
     - 0.765
     - 2.292
     - 3.49
     - 2.566 at 1.32 V
     - 0.835
     - 3.718
     - 4.62
     - XM2 +36 mV
     - 3.983 at 1.32 V
   * - ff_bcs_cold
     - 1.197
     - 2.532
     - 3.17
     - 2.569 at 1.14 V
     - 1.299
     - 4.811
     - 4.55
     - XM2 +75 mV
     - 4.811 at 1.20 V
   * - ff_wcs_cold
     - 1.197
     - 2.675
     - 3.38
     - 2.689 at 1.24 V
     - 1.299
     - 4.785
     - 4.66
     - XM2 +75 mV
     - 4.801 at 1.24 V
   * - ff_bcs_hot
     - 1.896
     - 2.380
     - 3.18
     - 2.463 at 1.06 V
     - 1.752
     - 4.456
     - 4.47
     - XM1C +1 mV
     - 4.465 at 1.24 V
   * - ff_wcs_hot
     - 1.896
     - 2.569
     - 3.40
     - 2.569 at 1.20 V
     - 1.752
     - 4.374
     - 4.57
     - XM1C +1 mV
     - 4.409 at 1.26 V
   * - sf_cold
     - 0.709
     - 2.584
     - 3.32
     - 2.700 at 1.30 V
     - 0.814
     - 4.558
     - 4.62
     - XM1 +60 mV
     - 4.736 at 1.32 V
   * - sf_hot
     - 1.304
     - 2.578
     - 3.34
     - 2.598 at 1.26 V
     - 1.255
     - 4.263
     - 4.54
     - XM1 +41 mV
     - 4.368 at 1.32 V
   * - fs_cold
     - 0.649
     - 2.512
     - 3.33
     - 2.683 at 1.32 V
     - 0.798
     - 4.490
     - 4.61
     - XM2 +57 mV
     - 4.663 at 1.30 V
   * - fs_hot
     - 1.192
     - 2.534
     - 3.35
     - 2.580 at 1.30 V
     - 1.206
     - 4.137
     - 4.53
     - XM1C -12 mV
     - 4.242 at 1.32 V

Review of the replica bias cell
-------------------------------

The third round of the architecture's review probed a self-biased replica cell for the cascode gates and found DR-17 to DR-22. The project's cell is drawn in design/pierce_cascode, which has the pins of pierce_core and is written by eggtimer schematic from design/pierce_cascode.toml. The core devices are the cascoded optimum of eggtimer size at commit b9d6be9 (doc/sizing.rst).

The replica is the inverter stack at 2 of the 22 fingers of M1 (4, 20, 40 and 8 um for M1, M1C, M2C and M2), with its input tied to its output at VR, so VR follows the trip point of the core. Two branches copy the replica current into VBN and VBP. In the VBN branch a pMOS current copy (8/0.35 um, gate VR) feeds a diode-connected copy of M1C (2/0.13 um) stacked on a triode copy of M1 (4/0.35 um, gate VR). The VBP branch mirrors it with an nMOS current copy (4/0.35 um), a diode-connected copy of M2C (2/0.13 um) and a triode copy of M2 (25/0.2 um). The diode copies run at a higher current density than M1C and M2C, which sets the cascode source voltages near the middle of the headroom, and the triode copies follow M1 and M2 over process and temperature. The current copies are longer than M1 and M2 (0.35 um against 0.2 um) to lower their output conductance. Each gate has a 61 um square cap_cmim, VBN to VSS and VBP to VP, which tests/test_cascode_design.py holds to at least 5 pF at every capacitor corner.

Two weak start-up devices (nMOS 0.15/4 um, gate EN) pull VBN up from VP and VBP down to VSS while the core is enabled. A short pulse after the EN edge, made by a 0.15/8 um pMOS charging a 10 um square cap_cmim and a NOR with ENB, drives an nMOS follower from VP onto VBN and a pMOS follower from VBP to VSS, and each stops near its target by itself. With EN low, the header cuts the core and the cell, XI, XO, VBN and VR are held at VSS, and VBP is held at VP through a transmission gate.

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 24 18

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR-17
     - The self-biased cell has a second state with no current, and after a slow supply ramp it stays there.
     - high
     - Weak start-up devices pull VBN up and VBP down while the core is enabled.
     - tests/test_enable.py, test_start_up_devices_leave_the_state_without_current, ramps VDD1 over 1 us with EN high. With XMSUN and XMSUP the core draws 1.061 mA at typical and 0.507 mA at ss_wcs_cold at 2 us. Without them it draws 0.1 uA and less than 0.1 uA, so the state exists and the devices lead the cell out of it. The EN transient from the held state reaches the bias point at all 12 corners (DR-20).
   * - DR-18
     - Returning the VBP decap to VDD1 cost margin.
     - low
     - The VBP decap returns to VP.
     - XCBP in design/pierce_cascode.toml, and the zin testbench at 12 corners with the drawn decaps (table below). A return to VDD1 was not rerun here.
   * - DR-19
     - An always-on start-up device conducted through the VBP hold in sleep.
     - high
     - The start-up devices are switched by EN, VBN is held at VSS and VBP at VP.
     - eggtimer bench leakage at 12 corners: at most 20.3 nA at 27 C (ff_bcs_cold) against 200 nA. At 125 C it is 132 nA to 766 nA, mostly the off current of the header, so the stretch row stays listed.
   * - DR-20
     - Bias wake-up through the weak start-up devices alone took 4.1 us at ss_wcs_cold.
     - medium
     - A pulse from the EN edge drives two followers that charge the decaps, and turns off by itself.
     - eggtimer enable at 12 corners: the bias settles in 46 ns to 182 ns (fs_hot), 124 ns at ss_wcs_cold, against 0.5 us. Settled means VBN and VBP within 10 mV and the VDD1 current within 2 % of their final values. The t_valid of the tool with the bias settling included is not built yet (the startup testbench).
   * - DR-21
     - Mismatch of small bias-branch devices drove M2C into triode in 12 of 60 samples at sf_hot.
     - medium
     - The replica and branch devices are wide enough that the nominal headroom at the hot corners is at least three sigma of its spread.
     - eggtimer bench headroom, 40 samples at each of ff_wcs_hot and sf_hot: none negative, least +20.2 mV (XM2C, sf_hot, seed 29). The least ratio of nominal headroom to its sigma is 3.37 (XM1C at ff_wcs_hot, +34.4 mV against 10.2 mV). VBN and VBP vary by 10.4 mV to 11.0 mV (one sigma).
   * - DR-22
     - The EN edge kicked VBP above the supply when it was held at VDD1.
     - medium
     - VBP is held at VP in sleep, so its decap holds no charge.
     - eggtimer enable at 12 corners: the largest voltage across any gate is 1.236 V (XMFP, gate to drain, ss_wcs_cold) against 1.32 V.

The figures of the cell come from make cascode at commit 7fe4366, at schematic level with V_DD1 = VDD = 1.2 V and no wiring allowance. It runs eggtimer bench zin (the signoff zin testbench at the 12 corners and 40 mismatch samples at typical), eggtimer bench leakage (EN low at each corner, at 27 C and at 125 C), eggtimer bench headroom (an operating point at each corner, and 40 mismatch samples at ff_wcs_hot and sf_hot) and eggtimer enable (2 us from the EN edge without the motional branch). Each ngspice run has its own folder and one thread, and make cascode took 69 s on two cores.

.. list-table::
   :header-rows: 1

   * - corner
     - gain margin
     - I(VDD1) (mA)
     - VBN (V)
     - VBP (V)
     - trip point (V)
     - least headroom (mV)
     - bias settles (ns)
     - largest gate voltage (V)
     - I_pd at 27 C (nA)
     - I_pd at 125 C (nA)
   * - typical
     - 4.643
     - 1.061
     - 0.726
     - 0.318
     - 0.557
     - +43.4 (XM1)
     - 70.2
     - 1.228
     - 2.8
     - 248.2
   * - ss_wcs_cold
     - 4.612
     - 0.507
     - 0.724
     - 0.306
     - 0.578
     - +51.0 (XM1)
     - 124.4
     - 1.236
     - 0.4
     - 132.7
   * - ss_bcs_cold
     - 4.653
     - 0.507
     - 0.724
     - 0.306
     - 0.578
     - +51.0 (XM1)
     - 102.8
     - 1.236
     - 0.4
     - 132.7
   * - ss_wcs_hot
     - 4.543
     - 0.913
     - 0.749
     - 0.331
     - 0.559
     - +48.3 (XM1)
     - 97.5
     - 1.228
     - 0.4
     - 132.7
   * - ff_bcs_cold
     - 4.317
     - 1.454
     - 0.729
     - 0.305
     - 0.557
     - +47.6 (XM1)
     - 46.3
     - 1.229
     - 20.3
     - 765.7
   * - ff_wcs_cold
     - 4.475
     - 1.454
     - 0.729
     - 0.305
     - 0.557
     - +47.6 (XM1)
     - 56.0
     - 1.228
     - 20.3
     - 765.7
   * - ff_bcs_hot
     - 4.228
     - 1.932
     - 0.754
     - 0.352
     - 0.543
     - +34.4 (XM1C)
     - 126.8
     - 1.219
     - 20.3
     - 765.7
   * - ff_wcs_hot
     - 4.356
     - 1.932
     - 0.754
     - 0.352
     - 0.543
     - +34.4 (XM1C)
     - 153.8
     - 1.219
     - 20.3
     - 765.7
   * - sf_cold
     - 4.746
     - 0.901
     - 0.750
     - 0.337
     - 0.596
     - +48.2 (XM1)
     - 80.1
     - 1.227
     - 6.3
     - 403.3
   * - sf_hot
     - 4.520
     - 1.375
     - 0.774
     - 0.374
     - 0.581
     - +44.1 (XM1)
     - 71.5
     - 1.220
     - 6.3
     - 403.3
   * - fs_cold
     - 4.708
     - 0.893
     - 0.704
     - 0.277
     - 0.540
     - +51.0 (XM1)
     - 108.7
     - 1.234
     - 2.3
     - 176.6
   * - fs_hot
     - 4.507
     - 1.333
     - 0.727
     - 0.307
     - 0.517
     - +42.2 (XM1C)
     - 181.9
     - 1.225
     - 2.3
     - 176.6

eggtimer analyse --topology cascode solves the operating point of the core and the cell from the tables and puts every device of the cell and both decaps into the small-signal matrix (doc/small_signal.rst). At commit fa2541b it gives a worst margin of 4.180 at ff_bcs_hot and 4.583 at typical, 1.1 % and 1.3 % below ngspice, with VBN 0.754 V, VBP 0.352 V and XM1C +33 mV at ff_bcs_hot against 0.754 V, 0.352 V and +34.4 mV from ngspice. tests/test_bias_cell.py holds the tool's Re(Z_in) to the zin testbench within 10 % at typical and at the tool's worst corner, and the operating point to an ngspice .op at typical and ff_bcs_hot.

Over the 40 mismatch samples at typical the least margin is 4.603 (seed 24). The core and the cell draw 0.507 mA to 1.932 mA, so the 2.5 mA budget leaves room for the amplitude loop. The worst margin, 4.228 at ff_bcs_hot, lies 0.38 above the 3.85 of the cell in the architecture's probe, and the margin still has to meet 3 after extraction.

Recorded attempts on the gain margin
------------------------------------

The gain-margin row is pursued through three recorded attempts. The first is the tool's optimum of the plain core. The tool sizes it for the worst of the 12 locked corners at 1.2 V, with the wiring allowance of the extracted first core, at most 2.5 mA and at least 20 mV of headroom at every corner (doc/sizing.rst). Its figures are the tool's schematic predictions from eggtimer size at commit b9d6be9. The second is the cascoded core with its drawn replica bias cell, design/pierce_cascode, whose figures come from the signoff zin testbench at schematic level in make cascode at commit 7fe4366, without a wiring allowance. The third, the cascoded core laid out for the least capacitance between XI and XO and the least series resistance, is not made yet. No core of the first two is extracted.

.. list-table::
   :header-rows: 1

   * - attempt
     - core
     - worst margin
     - typical
     - largest current
     - commit and run
   * - 1
     - plain, tool optimum
     - 2.455 at ff_bcs_hot
     - 2.690
     - 1.816 mA
     - b9d6be9, eggtimer size (tool)
   * - 2
     - cascoded, with the replica bias cell
     - 4.228 at ff_bcs_hot
     - 4.643
     - 1.932 mA
     - 7fe4366, make cascode (ngspice)

The plain optimum stays below 3 at every corner, as DR-1 found, and its bound there is 3.02. The cascoded core keeps 1.23 of margin above 3 before extraction, which took 12 % to 15 % from the first core. Before the bias cell was drawn, the tool predicted 4.223 at ss_wcs_hot for the same core devices with the gates fixed at 0.75 V and VDD1 - 0.85 V behind 20 kohm and 5 pF, with the wiring allowance (eggtimer size at commit b9d6be9). make check-prediction holds that form to ngspice at typical (4.503 from the tool, 4.559 from ngspice).

Probe of the sizing and the prediction check
--------------------------------------------

A helper that had no part in the code ran 34 one-line mutants of eggtimer/critical.py, eggtimer/growth.py, eggtimer/prediction.py and the search functions of eggtimer/sizing.py against their four test files, in a clone at commit 9c0df4a. Eight were caught and 26 passed every test. The survivors were boundary cases (a margin of exactly 1, exactly 30 fitted cycles, a sample on zero), figures that no test read (the cycle middles, the size of a violation, which name a verdict line carries), the largest-violation and acceptance logic of the search, which no test reached from outside the limits, and the direction of the device and gate moves. Each now has a case in tests/test_critical.py, tests/test_growth.py, tests/test_prediction.py or tests/test_sizing.py. All 26 were applied again to a clone at commit 222a45c and run against the same four files, less the 13 tests that run ngspice or a whole sizing, and each failed a test. The probe is a score and is not part of CI.

Review of the tables and the small-signal model
-----------------------------------------------

A review of the tool at commit aaa3084 found eight faults and a random draw of 40 one-line mutants of the product code (seed 20261224), of which 13 passed all 291 tests of that time. Each fault below has a test that fails at aaa3084 and passes after the repair, except the pMOS square law, which was right and had no test.

.. list-table::
   :header-rows: 1

   * - fault
     - repair
     - test
   * - analyse printed "below 0.4 V" for a core that never starts (1.64 GHz, plain core, typical)
     - "below 0.4 V" only where the search starts above a margin of 1, "not reached" otherwise
     - tests/test_analyse.py, test_critical_current_text and test_core_that_never_starts_reads_not_reached
   * - the worst-corner pick had no test and took a NaN margin
     - one function, worst(), with the refusals of pierce.least
     - tests/test_analyse.py, test_worst_corner_is_the_least_margin (both orders) and test_worst_corner_refuses_a_garbled_margin
   * - critical_scale returned its scan start where the core started there
     - the scan starts from the passive network and steps up from a millionth of the core's g_m
     - tests/test_pierce_model.py, test_critical_gm_of_a_core_far_above_critical (2 to 100000 times critical, against the closed form)
   * - tests/test_zin.py wrapped signoff sim and read its run log
     - the test is gone, the tool renders benches/zin.sp, and the copy in the package is dropped
     - tests/test_zin.py, test_deck_is_the_signoff_bench and test_changed_bench_fails
   * - an installed copy looked for project files under site-packages
     - project files come from the working directory or --root, and the cascoded reference core is design/cascode_reference.spice
     - tests/test_analyse.py, test_installed_package_runs_with_root and test_installed_package_outside_the_project_fails
   * - the layout rated an unlisted strap for 0 mA
     - an unlisted device or net is refused by name
     - tests/test_core_layout.py, test_device_or_net_without_a_rating_fails and test_new_trunk_without_a_rating_fails
   * - the table cache key left out cornerRES.lib
     - the resistor models are hashed with the MOS and MIM models
     - tests/test_gmid.py, test_changed_resistor_models_refuse_the_cache
   * - the square law was compared with ngspice for M1 only
     - none needed
     - tests/test_pierce_tables.py, test_tau_and_square_law_by_hand, now for M1 and M2

The 13 surviving mutants and the tests that now catch them:

.. list-table::
   :header-rows: 1

   * - mutant
     - caught by
   * - gm_crit from g_m2 alone
     - tests/test_stamps.py, test_gm_crit_against_the_two_node_pierce (an independent two-node calculation, 10 % limit)
   * - vittoz_gm_crit with omega and R_M swapped
     - tests/test_stamps.py, test_gm_crit_vittoz_closed_form
   * - drain-charge stamp with gate and source exchanged
     - tests/test_stamps.py, test_device_stamp_by_hand (every symbol of a single device against its Y-parameters)
   * - source-junction scaling inverted
     - tests/test_stamps.py, test_junctions_scale_with_the_kit_diffusion_areas
   * - the geometry list, the run count and the argument order of the overlap run in the table sweep
     - tests/test_gmid.py, a real sweep of one geometry at typical on a small grid against an operating point and the full table, and test_default_grid_holds_every_sizing_geometry
   * - the cache format number
     - tests/test_gmid.py, test_committed_table_file_is_read and test_table_file_of_another_format_is_refused
   * - the first port of a subcircuit dropped in eggtimer coupling
     - tests/test_coupling.py, test_port_list_gives_the_spelling and test_first_port_without_capacitors_reads_zero
   * - the below-range test in analyse negated
     - tests/test_analyse.py, test_critical_current_text
   * - a shorter drain bar in layout/mos.py, a larger Metal1 minimum area for the gate pad, a tolerance of 2e-9 um in layout/mim.py
     - none: the drawn core does not change, or only signoff's DRC would see it

The draw is a score and is not part of CI. The mutants were applied again one by one to clones with the new tests, and each failed a test, except the last three.

While writing these tests, a helper found that pytest.approx allows an absolute error of 1e-12 unless told otherwise, so every comparison of a capacitance in farads passed whatever the value. Every pytest.approx in tests/ now names its absolute tolerance, which is zero unless the test gives one in the unit it compares. Three tests then failed, each on a wrong expected value: the sum of the coupling pairs of tests/cases/coupling/split_nets.spice is 18.4 fF and not 19.6 fF, and the two port-capacitance tests of tests/test_pierce_model.py left out that the header lets VP move, and that C_gs of M2 and the hold device load XI. The tool was right in all three, and the tests now hold it to 1e-6. One entry of the default table grid, the single-finger pmos of L = 0.13 um and 1 um, is read by no device of either core, so removing it goes unseen by any test.

Probe of the schematic views
----------------------------

A helper that had no part in eggtimer/xschem.py and eggtimer/views.py drew 30 one-line mutants of them (seed 20261224, the kind of change drawn first and then a line where it applies) and ran each against tests/test_xschem.py at commit 5c9e49d. 19 were caught. Of the 11 that passed, 8 now fail a new case: the MULTILINE flag of the models line (without it the check of another kit's models never fires on xschem's real output), the case of .LIB, the direction of VBP, a hung xschem, an empty drawing, and three changes of the drawn views, which the committed views now catch as signoff's rebuilt check does. The three left are a reordering of keyword arguments, a Path conversion that both callers make unneeded, and the check for the kit's xschemrc, whose absence xschem itself reports. The probe also found that xschem exits 0 when it skips an instance or a record, so the netlist step now refuses its "missing fields" and "SKIPPING" messages. The probe is a score and is not part of CI.

Probe of the bias-cell benches and model
----------------------------------------

A helper that had no part in the code drew 40 one-line mutants (seed 20261224) of eggtimer/enable.py, eggtimer/cellbench.py and the bias-cell and listed-design parts of eggtimer/pierce.py and eggtimer/views.py, and ran each against its test file in a clone at commit b68cd80. 35 were caught. Three of the five survivors now fail a new case: a wrong sample index that crashed eggtimer bench zin with a sample, the peak supply current taken as the least step mean, and a leakage command that returned without a verdict. The other two change nothing a user can see: a progress line flushed one line later, and a second start point of the operating-point solver that reaches the same biased state at all 12 corners from 0.4 V to 1.32 V. The probe also found that eggtimer bench leakage passed when no run was at 27 C, the temperature of the power-down row, so the row was never judged. The command now fails then, and tests/test_cellbench.py, test_leakage_without_the_limit_temperature_fails, covers it. The probe is a score and is not part of CI.

Review of the code at commit 342fd9c
------------------------------------

A review of the landed code at commit 342fd9c asked for room in CI for the start-up testbench, found a printed bound that lay below the margin, found the deck rendering and the listed-miss rule written three times each, and drew 40 one-line mutants.

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - finding
     - fix
     - covered by
   * - .ci/run took 2873 s on two cores, which leaves no room for the start-up testbench in 60 minutes.
     - The cuts described under CI time, below.
     - CI time, below
   * - eggtimer analyse printed a bound of 3.91 for the cascoded core at ff_bcs_hot, below its margin of 4.180. The two-node formula was applied to a core whose inner nodes lie outside it.
     - Each core gets the largest -Re(Z_in) over a common factor on its transconductance, found on its own matrix (Device tables and the small-signal model, Nodal admittance matrix). The two-node formula is kept as a hand check and is no longer printed.
     - tests/test_bound.py (bound at or above the margin at the 12 corners for the plain, cascoded and reference cores, and the formula below the margin of the cascoded core at ff_bcs_hot), tests/test_pierce_model.py, test_bound_limits_the_negative_resistance (the numeric bound of the plain core held to the formula within 1e-6)
   * - zin, enable and cellbench each rendered their decks, and cellbench.op_deck found the core by its first word and replaced {vdd} anywhere in the bench.
     - One renderer, spice.render, swaps exact lines and refuses a missing or doubled line, a placeholder left elsewhere and a second element of a swapped name. All three use it.
     - tests/test_spice.py and the op_deck cases of tests/test_cellbench.py. The decks of the real benches and netlists, 1596 of them over the corners, supplies and seeds, were rendered with the code of 342fd9c and with the new code and were the same byte for byte.
   * - prediction, enable and cellbench each applied the listed-miss rule and read the pending list, and a row with nothing after its key crashed enable and prediction.
     - eggtimer/pending.py reads the rows of a key and applies the rule, with a listed row that no check covers failing in prediction and enable and only named in cellbench. A garbled row or a key listed twice now fails with its line.
     - tests/test_pending.py. The verdict lines of the three commands were compared with those of 342fd9c in 1215 combinations of passing, missing and listed rows and were the same.

A random draw of 40 one-line mutants over eggtimer/ and layout/ (seed 20261225) was run against the whole unit suite in a clone at commit 342fd9c, and 31 were caught. Six of the nine survivors now fail a new case. Each case was run on a scratch copy with its mutant applied, where it failed, and on the unchanged code, where it passed. The other three change nothing a user can see, and the table gives the reason. The mutant of eggtimer bench headroom crashed the command whenever it ran, but no test ran that command. The probe is a score and is not part of CI.

.. list-table::
   :header-rows: 1

   * - mutant
     - caught by
   * - the default of --bias-kohm in eggtimer analyse set to 40 kohm in place of 20 kohm
     - tests/test_analyse.py, test_reference_core_default_gate_resistance (the reference core at typical with the defaults, against a run at 20 kohm and against the fixed-gate model built in the test, at full precision)
   * - a run folder of eggtimer bench headroom formed with ``*`` in place of ``/``
     - tests/test_cellbench.py, test_headroom_command_gives_each_run_its_own_folder (two corners and two samples, one folder for each run under the bench folder)
   * - only the first net of an instance line read in eggtimer coupling
     - tests/test_coupling.py, test_instance_nets_give_the_spelling (nets spelled in capitals only on an instance, one of them on no capacitor)
   * - the growth run of the prediction check taken only above a margin of 2 in place of 1
     - tests/test_prediction.py, test_growth_runs_only_for_a_started_core_above_one (both benches replaced in the test, margins of 1.5 and 1.0 and a core that does not start)
   * - the field name and the location exchanged in the error of an unreadable R_M
     - tests/test_resonator.py, test_bad_row_is_named, now with a garbled and a zero R_M and with the location at the start of every message
   * - base and best exchanged in the record of the laid-out core
     - tests/test_sizing.py, test_laid_out_core_keeps_its_conditions_and_its_search (the 1.05 GHz plain core sized at typical, both fields read)
   * - the kick of the growth bench doubled to 20 uA
     - none: the fit is on the exponential growth after the first 20 cycles and the kick only sets its start level, so the fitted tau of the plan's cascoded start at typical moved from 134.44 ns to 134.53 ns
   * - the third start of the bias-cell solver with CNB at 0.12 of V_DD1 in place of 0.06
     - none: every start, the changed one included, reaches the same biased state within 1e-14 V at all 12 corners from 0.4 V to 1.32 V. tests/test_bias_cell.py, test_every_start_reaches_one_biased_state, now holds this for the three starts. The solver now stops at the first biased state, so the third start is solved only where the first two fail
   * - the time-out of the zin bench doubled to 240 s
     - none: it is a guard against a hung ngspice and not a run length, and a zin run ends in seconds. tests/test_zin.py, test_hung_ngspice_fails, now shows that a hung run fails with the guard in its message

Review of the amplitude control
-------------------------------

The fourth round of the architecture's review (DR-23 to DR-25) found three limits that the current-limited core with its fast control must respect. The project drew the control in design/pierce_cascode (doc/amplitude.rst), and a reviewer who had no part in it got the statement of work, the plan and the drawn design at commit 33de1e1, and worked cases at the worst corner of each with schematic runs of the committed netlist and of edited copies. Its findings are AR-1 to AR-7. The design was then changed, and the fix column gives the figures of the changed design at commit 0e15c22 (eggtimer amplitude at the 12 corners, eggtimer bench zin, headroom and leakage, schematic level, V_DD1 = VDD = 1.2 V).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR-23
     - A start-up run of 16 us at 12 corners does not fit in CI.
     - high
     - The kicked transient of eggtimer amplitude runs 2.2 us after EN, which the slowest corner needs to settle (1.475 us to 90 % at ss_wcs_hot). One run takes about 90 s on one core. The start-up testbench from thermal noise is not built yet.
     - make cascode in CI. The CI time is under CI time.
   * - DR-24
     - A slow filter and a high threshold overshoot above 1.5 mA.
     - medium
     - The detector's attack time is at most 16.9 ns (ss_wcs_hot), and the overshoot at most 2.22 % (ss_wcs_cold). The threshold is centred as far as the spread over corners lets it, which leaves ff_bcs_hot at 1.419 mA and ss_wcs_cold at 1.079 mA. The highest settled sample at ff_wcs_cold, seed 39 at 1.393 mA, is the high extreme of the threshold for the start-up testbench (doc/amplitude.rst, Mismatch). The start-up run at that threshold is not built yet.
     - eggtimer amplitude, benches/detector.sp and benches/amplitude.sp at 12 corners, and make amplitude-mismatch
   * - DR-25
     - A real pMOS source cannot force 0.55 mA at the cold corners.
     - medium
     - The source is 200 um by 0.3 um and acts as a switch where the core draws less than its mirrored current. eggtimer bench headroom prints the start current at every corner, 0.36 mA at ss_wcs_cold to 0.73 mA at ff_bcs_cold. Every margin is taken with the drawn source.
     - eggtimer bench zin and headroom. The least margin is 3.956 at ss_wcs_hot, under the design's 4.0 (listed in signoff/pending), and 4.446 over 40 samples at typical.
   * - AR-1
     - The loop limit-cycles at ss_wcs_cold: in mismatch sample 8 the XO envelope alternated between 276 and 490 mVpp with a period of about 200 ns until 2.6 us, the least XO swing reaching 267 mVpp, and the nominal corner was lightly damped.
     - high
     - The pair runs in strong inversion (2 um by 0.7 um in place of 10 um by 0.3 um), which lowers the loop gain near balance. The settled check now covers XI and XO as well as the motional current over a window of 300 cycles, longer than the 200 ns period of the limit cycle, and the swing is the least cycle of the window.
     - eggtimer amplitude at 12 corners: every envelope settles, and the motional current stays within 0.31 % of its mean over the 300-cycle window (ss_wcs_cold). On a copy with the old pair the envelope of XO wandered by 59 % to 69 % at ss_wcs_cold, nominal and in samples 2 and 8. make amplitude-mismatch at ss_wcs_cold: 37 of 40 samples settle, and three ring outside the 1 % band (1.30 % to 2.25 %), listed in signoff/pending with one sample at ff_wcs_cold (1.10 %).
   * - AR-2
     - The settled motional current rises with temperature and is 1.431 mA at ff_bcs_hot, above 1.35 mA, and 1.386 mA to 1.479 mA over 10 samples there.
     - high
     - Partly fixed. The middle leg of the divider is rhigh and the outer legs rppd, so the threshold falls with temperature, and the detector's coupling capacitor is larger. The nominal spread is 1.080 mA to 1.418 mA, still above 1.35 mA at ff_bcs_hot, and over 40 samples there the peak reaches 1.488 mA (seed 39), under the row's 1.5 mA. Making the replica see the detector's pulsed conduction was not tried.
     - eggtimer amplitude at 12 corners, listed in signoff/pending as a missed target at ff_bcs_hot
   * - AR-3
     - The swing at ss_wcs_cold lies close to 350 mVpp (377.5 mVpp nominal, 339 mVpp least over 8 samples).
     - medium
     - The smaller swing at ss_wcs_cold is now 401 mVpp nominal and at least 369 mVpp over 40 samples.
     - eggtimer amplitude, and make amplitude-mismatch at ss_wcs_cold
   * - AR-4
     - Stack devices leave saturation in the settled state, and VBP falls to a few mV at -40 C.
     - medium
     - Not fixed. The settled state is defined as the operating point with VP and the header gate held at their means over the final window, which leaves out the swing (benches/settled_bias.sp). There a stack device is out of saturation at 9 of the 12 corners, M1C by up to 95 mV at the cold fast corners and M1, M1C or M2C by up to 37 mV at the hot and sf corners. The bias cell would have to move VBN with the trip point as VP falls.
     - eggtimer amplitude, listed in signoff/pending corner by corner
   * - AR-5
     - Power-down at 125 C is 196 nA to 894 nA, 30 nA to 348 nA of it the source.
     - low
     - None, it is the stretch row. At 27 C the largest is 21.5 nA (ff_bcs_cold), and at 125 C 898 nA (ff_wcs_cold).
     - eggtimer bench leakage at 12 corners
   * - AR-6
     - The source is in triode at the quiescent point at 8 of 12 corners, and at rest the transconductor passes up to 10 % of the reference into VG.
     - low
     - The start current is printed at every corner. With the strong-inversion pair the rest current is larger, which lowers the start current and the quiescent point: the margin at ss_wcs_hot falls to 3.956 and the quiescent headroom of M1 and M1C at ff_wcs_hot to +12.0 mV and +18.6 mV. A dead zone in the transconductor's mirror removed it (4.151 at ss_wcs_hot) but raised the settled current at ff_bcs_hot to 1.580 mA, above the row, so it was not taken.
     - eggtimer bench zin and headroom, listed in signoff/pending (zin at ss_wcs_hot, and five headroom samples at ff_wcs_hot and sf_hot)
   * - AR-7
     - REF and the n-well of XMDR float with EN low.
     - low
     - XMREFH holds REF at VDD1 while EN is low.
     - eggtimer bench leakage, at most 21.5 nA at 27 C

Checked and found sound by the reviewer: the start from the held state (PK stays at least 90 mV above REF until the bias is valid), the overshoot and the time to 90 %, the attack time (13 ns to 19 ns with a forced sine), the largest device voltage (1.292 V), the settled VDD1 current and that the control acts only through VG. Not examined by the reviewer: more than 10 samples, a start from thermal noise, the EN falling edge, VDD1 other than 1.2 V and extraction.

Three changes of the header were tried after the review, each at the worst corner of what it changed, on netlist copies at commit 0e15c22. A 300 um source with a 7.5 um diode gave a margin of 4.017 at ss_wcs_hot and 1.453 mA at ff_bcs_hot. A reference and tail of 25 uA gave 4.153 and 1.604 mA. A dead zone of 11 uA in the mirror with a 30 uA tail and a lower threshold gave 4.151 and 1.580 mA. The drawn design keeps the quiescent margin within 1 % of its target and the peak motional current 5 % above its target, because the specification's row of 1.5 mA is the one that the start-up testbench will judge after extraction.

Review of the output buffer
---------------------------

The buffer of doc/buffer.rst loads XO through XCO. The first table gives the gain margin of the zin testbench with the buffer in place and on a copy of the netlist with every device reached from OUT left out (eggtimer bench buffer at commit 1a03f4c). The design allows the buffer to cost at most 0.1 at every corner. It costs at most 0.010, at ss_wcs_cold, and at the fast corners it adds margin, because its input presents a negative conductance at 1.05 GHz. With the self-bias gate at 2 um in place of 4 um the cost reached 0.095 at ff_bcs_cold.

.. list-table::
   :header-rows: 1

   * - corner
     - without buffer
     - with buffer
     - cost
   * - typical
     - 4.540
     - 4.575
     - -0.035
   * - ss_wcs_cold
     - 4.235
     - 4.225
     - +0.010
   * - ss_bcs_cold
     - 4.368
     - 4.363
     - +0.006
   * - ss_wcs_hot
     - 3.956
     - 3.960
     - -0.004
   * - ff_bcs_cold
     - 4.756
     - 4.821
     - -0.065
   * - ff_wcs_cold
     - 4.769
     - 4.830
     - -0.061
   * - ff_bcs_hot
     - 4.355
     - 4.410
     - -0.055
   * - ff_wcs_hot
     - 4.233
     - 4.282
     - -0.049
   * - sf_cold
     - 4.700
     - 4.734
     - -0.034
   * - sf_hot
     - 4.247
     - 4.280
     - -0.033
   * - fs_cold
     - 4.666
     - 4.695
     - -0.029
   * - fs_hot
     - 4.187
     - 4.215
     - -0.028

The second table gives the settled and peak motional current, the smaller pin swing and the time to 90 % of the envelope, without the buffer (eggtimer amplitude at commit 0e15c22, doc/amplitude.rst) and with it (eggtimer amplitude at commit 1a03f4c). The buffer lowers the motional current by at most 0.34 % and the smaller swing by at most 5 mVpp, and moves the time to 90 % by at most 23 ns. Every figure keeps its standing against the targets of doc/amplitude.rst: the peak at ff_bcs_hot stays above 1.35 mA (1.416 mA, listed in signoff/pending) and every other corner meets them.

.. list-table::
   :header-rows: 1

   * - corner
     - settled mA, without
     - with
     - peak mA, without
     - with
     - smaller swing mVpp, without
     - with
     - t90 us, without
     - with
   * - typical
     - 1.217
     - 1.215
     - 1.228
     - 1.227
     - 459
     - 456
     - 1.185
     - 1.177
   * - ss_wcs_cold
     - 1.080
     - 1.078
     - 1.104
     - 1.101
     - 401
     - 397
     - 1.293
     - 1.316
   * - ss_bcs_cold
     - 1.089
     - 1.086
     - 1.098
     - 1.095
     - 417
     - 412
     - 1.220
     - 1.234
   * - ss_wcs_hot
     - 1.185
     - 1.182
     - 1.186
     - 1.182
     - 433
     - 428
     - 1.475
     - 1.477
   * - ff_bcs_cold
     - 1.312
     - 1.310
     - 1.313
     - 1.311
     - 519
     - 517
     - 1.108
     - 1.093
   * - ff_wcs_cold
     - 1.293
     - 1.291
     - 1.293
     - 1.291
     - 497
     - 495
     - 1.118
     - 1.105
   * - ff_bcs_hot
     - 1.418
     - 1.416
     - 1.419
     - 1.416
     - 549
     - 546
     - 1.377
     - 1.361
   * - ff_wcs_hot
     - 1.342
     - 1.339
     - 1.342
     - 1.340
     - 501
     - 497
     - 1.409
     - 1.394
   * - sf_cold
     - 1.164
     - 1.162
     - 1.172
     - 1.171
     - 431
     - 428
     - 1.156
     - 1.157
   * - sf_hot
     - 1.335
     - 1.332
     - 1.335
     - 1.332
     - 497
     - 493
     - 1.403
     - 1.394
   * - fs_cold
     - 1.179
     - 1.177
     - 1.184
     - 1.182
     - 454
     - 451
     - 1.124
     - 1.114
   * - fs_hot
     - 1.275
     - 1.273
     - 1.276
     - 1.273
     - 480
     - 476
     - 1.387
     - 1.378

A reviewer who had no part in the buffer got the statement of work, the architecture and the drawn design at commit 1a03f4c, and worked cases with edited copies of the rendered amplitude testbench (19 transients, one run of the buffer and latch alone, and the bench buffer and leakage commands). Its findings are BR-1 to BR-7. BR-1 and BR-2 were fixed at commit bfd06d9, and the fix column gives that design's figures (eggtimer amplitude at the 12 corners and its stop case, schematic level, V_DD1 = VDD = 1.2 V).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - BR-1
     - With EN high, the resonator damped at 1.6 us at ss_wcs_cold in mismatch sample 3: VAL falls, but OB rests at 0.72 V, the latch never opens and OUT stays at 1.200 V for the 394 ns to the end of the run.
     - high
     - XMLR clears the latch while VAL is low, so OUT falls as soon as the control lets go of its tail. In the reviewer's case the last OUT edge now comes 18.8 ns after the damping and OUT stays low.
     - eggtimer amplitude, its stop case at ss_wcs_cold sample 3 (R_M raised a thousandfold at 1.7 us; OUT must stay at most 0.1 VDD from 100 ns after XO falls below 100 mVpp), and the synthetic stop cases of tests/test_amplitude.py
   * - BR-2
     - The valid detector's copy of the steered current is only 1.12 to 1.19 times its sink in the settled state at ss_wcs_cold, ss_wcs_hot and ff_bcs_hot with VDD1 = 0.9 V, and VAL toggled three times within 0.6 ns there.
     - medium
     - The sink is 0.4 of the tail, and XMVSH adds 0.1 of it while VAL is low, so VAL rises at half the tail as before and falls only below 0.4 of it. A lower rising threshold was not taken, because at rest the pair already passes up to 0.32 of the tail at ff_bcs_hot.
     - eggtimer amplitude at the 12 corners: one OUT edge each way in every period of the window. The case with VDD1 = 0.9 V was not rerun.
   * - BR-3
     - With VDD1 = 0.9 V and VDD = 1.2 V, VLD settles at 0.742 V and holds XMV1P partly on, and the buffer draws 0.178 mA at ff_bcs_hot.
     - low
     - None. It stays within the 0.3 mA target.
     - Not covered by a testbench, which runs VDD1 = VDD = 1.2 V.
   * - BR-4
     - A VAL edge in a window of under 20 ps before OB rises gives a first OUT pulse of any width down to none (buffer and latch alone at ss_wcs_cold, VAL stepped at 48 phases).
     - low
     - None. A master-slave latch on the falling edge of OB would close the window. The hysteresis of BR-2 makes VAL's edge faster, which was not measured.
     - Not covered.
   * - BR-5
     - The last OUT pulse is cut to 247 ps to 305 ps when EN falls inside it.
     - low
     - None. doc/buffer.rst says that the last pulse may be short.
     - Not covered.
   * - BR-6
     - The duty cycle over four samples at ss_wcs_cold spans 51.55 % to 53.97 %, about 2.3 standard deviations below 55 %.
     - low
     - None. 20 samples at ss_bcs_cold and ff_wcs_cold are in doc/buffer.rst, and a second inverter of twice the width did not narrow the spread.
     - eggtimer amplitude --samples 10 --sample-corners ss_bcs_cold,ff_wcs_cold, outside CI
   * - BR-7
     - doc/buffer.rst is cited but not in the tree.
     - low
     - The review ran before the document was committed. It is in the tree from commit b24a984.
     - Reading

Checked and found sound by the reviewer: the nominal OUT targets at ss_wcs_cold, ff_bcs_hot, ss_wcs_hot and fs_cold, OUT low until the swing has grown (the first edge with at least 466 mVpp on XO), VDD1 = 1.32 V at ff_bcs_hot, VDD1 = 0.9 V at typical (the core had not grown by 2.2 us and OUT stayed low), EN rising over 1 us, OUT held low after EN falls, the load on XO and the power-down current (at most 30.8 nA at 27 C with VDD1 from 0.8 V to 1.32 V). Not run by the reviewer: the buffer's inner nodes at the other eight corners, mismatch away from ss_wcs_cold, VDD1 = 0.8 V with the resonator, a start from thermal noise and extraction.

CI time
-------

The CI time of each landing is printed at the end of .ci/run. For commit 2b930c0, the core extracted with wire resistance, .ci/run on a clean clone with an empty HOME and the run held to two cores (taskset) took 49 s. In that run the checks reported 4 s for extraction, 11 s for DRC and 20 s for the 12 zin corners, the 40 mismatch samples and the 24 leakage runs, some of them side by side. The transient slow-down after extraction (DR-12) is not measured yet, because the startup testbench does not exist.

The device tables added a sweep of every corner from an empty cache. For commit 6301733, .ci/run on a clean clone with an empty HOME, held to two cores, took 416 s, of which the table sweep took 329 s (348 ngspice runs). The unit tests took 14 s, and signoff reported 4 s for extraction, 9 s for DRC and 17 s for the spec runs.

The sizing and the prediction check added three runs of make check-prediction to CI: one before signoff and two inside signoff's faults check, on a clean copy and on the copy with gm2_dropped. For commit 97d5643, .ci/run on a clean clone with an empty HOME, held to two cores, took 1948 s and passed, with 404 unit tests. The table sweep took 551 s, the first prediction check 387 s (144 s of it sizing), and signoff's faults check 762 s. An earlier run at commit 851e3e8, which shared the machine with other runs, took 1577 s.

The repairs of the review and the schematic views re-sweep the tables once, because the cache key now holds the resistor models, and add 99 unit tests, among them a real sweep of one geometry and an install of the package. For commit 52f5daa, .ci/run on a clean clone with an empty HOME, held to two cores, took 2054 s and passed, with 503 unit tests in 123 s and signoff's faults check in 859 s. Other CI runs, each held to two other cores, shared the machine for about 25 of its 34 minutes.


The cascoded core with its bias cell adds make cascode (the four schematic benches, about 70 s on two cores), the cascoded core to make analyse (about 3 min for both cores on two cores) and 208 unit tests. For commit 16f0e9b, .ci/run on a clean clone with an empty HOME, held to two cores, took 3212 s and passed, with 712 unit tests in 361 s. For its first 35 minutes a second CI run shared the machine on two other cores. Its table sweep took 861 s, and signoff's faults check, which ran alone, took 1045 s. The table sweep of a later run at commit 1cc5f8c, alone on the machine, took 799 s, so the sweep was not much slowed by the second run. The estimate of about 53 minutes that stood here came from that shared run. At commit 342fd9c, .ci/run alone on the machine, on a clean clone with an empty HOME held to two cores, took 2873 s (about 48 minutes): table sweep 767 s, unit tests 235 s, check-prediction 453 s and signoff's faults check 1097 s.

The start-up testbench needs room in CI, so the time was cut without a change of the circuit. The MOS tables are swept once for each process and temperature, because the MIM and resistor corners set no MOS parameter (264 ngspice runs in place of 348), and each run writes binary raw files in place of text. The bias-cell solver stops at its first biased state. The unit tests run in pytest-xdist processes, and every command that takes --workers, WORKERS in make included, defaults to the cores that the process may use. The gm2_dropped fault runs make check-prediction RESONATORS=1.05, which checks the 1.05 GHz resonator alone and still prints prediction miss on the patched copy, while make test still checks all five. make check-prediction also takes the tool's figures from the sizing report in place of computing them twice.

The table below gives both runs on this machine, each on a clean clone with an empty HOME held to two cores by taskset, started together on two other pairs of cores of an otherwise idle machine. Before is commit 342fd9c, after is commit bf0e5a0. The stage times are taken from a time stamp on every line that .ci/run printed, and the faults check from signoff's report.json.

.. list-table::
   :header-rows: 1

   * - stage
     - before (s)
     - after (s)
   * - Debian packages, venv and pip install
     - 24
     - 28
   * - table sweep (eggtimer tables, from an empty cache)
     - 361
     - 217
   * - resonator models, views and layout
     - 6
     - 6
   * - unit tests
     - 141 (712 tests, one process)
     - 90 (819 tests, two processes)
   * - make analyse
     - 48
     - 30
   * - make cascode
     - 36
     - 31
   * - make check-prediction, five resonators
     - 251
     - 253
   * - signoff run, of which the faults check
     - 460, 440
     - 151, 131
   * - eggtimer coupling and the pending list
     - 2
     - 2
   * - whole of .ci/run
     - 1328
     - 808

The table sweep took 40 % less. Run on their own pairs of cores at the same time, while other runs shared the machine, the sweep of commit 342fd9c took 520 s and that of commit 331b98a 213 s. Every figure that make analyse prints for both cores at the 12 corners is unchanged to its last printed digit, except the bound, which is now the numeric bound of Device tables and the small-signal model (Nodal admittance matrix) on purpose. Tables swept both ways differ by at most 1.2e-7 of each field's full scale, which is the rounding of the text that the old sweep read. The check-prediction stage gained nothing from reusing the tool's figures, because the sizing searches and the ngspice benches take almost all of it. The run of 2873 s took more than twice as long as the before column with the same code, so the before column is the reference for the cut, not that run.

The amplitude loop adds eggtimer amplitude to make cascode: the detector burst and the 2.2 us kicked transient with its settled-bias point at each of the 12 corners. For commit ad2ddea, .ci/run alone on the machine, on a clean clone with an empty HOME held to two cores, took 1342 s and passed: install 28 s, table sweep 209 s (282 ngspice runs), models, views and layout 6 s, 1005 unit tests 95 s, make analyse 33 s, make cascode 635 s (590 s of it eggtimer amplitude, about 95 s a transient on one core), make check-prediction 199 s and signoff 135 s (faults check 117 s). make amplitude-mismatch, about 200 transients, runs outside CI.

The output buffer adds eggtimer bench buffer (24 zin runs) and a stop case to make cascode, and makes each transient of eggtimer amplitude slower, because OUT switches at 1.05 GHz. For commit 98af469, .ci/run on a clean clone with an empty HOME held to two cores took 2361 s and passed: install 30 s, table sweep 306 s (309 ngspice runs), models, views and layout 5 s, 1242 unit tests and one listed miss 139 s, make analyse 41 s, make cascode 1455 s (1371 s of it eggtimer amplitude, 12 transients and the stop case at 165 s to 190 s each on one core), make check-prediction 234 s and signoff 150 s. For its first 18 minutes mismatch runs of eggtimer amplitude shared the machine on six other cores, which slowed the transients by about a tenth against 150 s alone. The start-up testbench will need room beside the amplitude transients, whose 13 runs now take about 35 minutes on one core.

