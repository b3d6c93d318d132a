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

CI time
-------

The CI time of each landing is printed at the end of .ci/run. For the first core, .ci/run on a clean clone with an empty HOME took 41 s with the run held to two cores (taskset) and 29 s on eight cores. Extraction, the 12 zin corners, the 40 mismatch samples and the 24 leakage runs take about 10 s of that. The transient slow-down after extraction (DR-12) is not measured yet, because the startup testbench does not exist.
