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
     - signoff rows gain_margin and gain_margin_mismatch on the extracted core, at all 12 corners and 40 samples. The tool's bound and the three attempts are not built yet.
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
     - Not built yet.
   * - DR-6
     - At hot fast corners the margin is above 1 already at 0.8 V, so a search from 0.8 V finds no critical current.
     - medium
     - The search and the critical current sweep start at 0.4 V.
     - Not built yet.
   * - DR-7
     - The 1.64 GHz resonator never starts, because its C0 bounds -Re(Z_in) at 2.3 R_M and the best core reaches a margin of 0.8.
     - high
     - The tool reports that no V_DD1 starts it, and its acceptance case is a listed miss.
     - Not built yet.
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
     - PSP's cgd leaves out the overlap, 0.11 fF where cgdol is 17.2 fF at W = 40 um.
     - high
     - The tables carry cgd + cgdol and cgs + cgsol, checked against AC Y-parameters at one point.
     - Not built yet.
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
     - Not built yet (the buffer, OUT and the model).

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

CI time
-------

The CI time of each landing is printed at the end of .ci/run. For commit 2b930c0, the core extracted with wire resistance, .ci/run on a clean clone with an empty HOME and the run held to two cores (taskset) took 49 s. In that run the checks reported 4 s for extraction, 11 s for DRC and 20 s for the 12 zin corners, the 40 mismatch samples and the 24 leakage runs, some of them side by side. The transient slow-down after extraction (DR-12) is not measured yet, because the startup testbench does not exist.
