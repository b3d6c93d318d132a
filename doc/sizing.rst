Sizing and the five-resonator check
===================================

eggtimer/sizing.py sizes a plain and a cascoded core for every resonator of the table, from the device tables and the small-signal model of doc/small_signal.rst. You run it with

::

    .venv/bin/eggtimer size                    # or make size

It writes a SPICE subcircuit of every sized core into build/cores (pierce_0p84_plain.spice, pierce_0p84_cascode.spice and so on) and prints the sizes, the worst margin, the supply and the predicted critical current and tau of each. The cascode gates are pins of the cascoded subcircuit (VBN and VBP), so the testbench drives them from named sources and the subcircuit holds no ideal element.

The search
----------

Every device is drawn from the table geometries: L of 0.13, 0.2, 0.35 or 0.5 um and fingers of 2, 5 or 10 um, with the finger count free up to 200. The header switch stays at L = 0.13 um. M3 (0.15/4 um) and the hold devices (1/0.13 um) keep their sizes. C1 and C2 are square cap_cmim plates of 5 um to 60 um on the 5 nm grid, and the cascoded core adds its two gate voltages, VBN and VDD1 - VBP.

The search is a coordinate search. From each start point it tries every single move in turn: a finger count up or down by 8 %, 20 % or 50 %, another finger width at the same total width, the next length, M1 and M2 (or the two cascodes) scaled together, one or both capacitors by 5 % or 20 %, and a gate voltage by 10 mV or 40 mV. The first move that improves the design is taken, and the move that worked last is tried first. The search ends when no move helps or after 60 moves. The plain core starts from the first core and from the plain optimum of the plan (W1 = 30 um, W2 = 50 um, L = 0.2 um), and the cascoded core from the plan's cascoded core (M1 50/0.2 um, M2 100/0.2 um, cascodes 400/0.13 um, 200 fF each).

A design must stay inside the limits below at every corner that it is sized for. Among those designs the search maximises a soft minimum of the corner margins, -ln(sum exp(-30 m)) / 30, which lies a little below the worst margin. A move that lifts the second-worst corner is then still taken where two corners tie.

.. list-table::
   :header-rows: 1

   * - limit
     - value
   * - core current
     - at most 2.5 mA at every corner, the specification's core current limit
   * - headroom
     - V_DS - V_DSAT of M1, M2, M1C and M2C at least 20 mV at every corner
   * - header off current
     - at most 10 nA at typical with V_DD1 across it, because the fast corner at 27 C leaks about nine times as much and the power-down current limit is 200 nA

Every corner is evaluated with the header drop, the overlap capacitances of the tables and a wiring allowance taken from the RC-extracted first core (eggtimer coupling --pairs on the netlist of the signoff run at commit db5b57a, whose layout is that of commit 5f85fdd): 1.591 fF from XI to XO, 22.8 fF from XI and 40.9 fF from XO to the nets that are AC ground. The cascode gates are modelled behind 20 kohm with 5 pF to their rails, as eggtimer analyse does.

The 1.05 GHz resonator is the one that is laid out. Its cores are sized for the worst of the 12 locked corners at V_DD1 = 1.2 V. The other four are sized at typical and 1.2 V, and then V_DD1 is set for a margin of 2 by the scan and rising-side bisection of the V_DD1 search. Where the best reachable margin is 2 or less, the target is 80 % of it, and where that is 1 or less the tool reports that no V_DD1 starts the resonator, with the best margin and its supply. For each resonator the topology with the larger margin is chosen: the worst-corner margin of the laid-out resonator and the best margin at typical of the others.

The check against ngspice
-------------------------

`make check-prediction` sizes every core and then runs two testbenches for each chosen core at typical and its chosen V_DD1, rendered with jinja2 from benches/ and the resonator's include. Each run has its own folder under build/prediction and one thread.

.. list-table::
   :header-rows: 1

   * - testbench
     - analysis
     - figures
   * - benches/critical_current.sp
     - zin with C0 in place and no motional branch, at V_DD1 from 0.4 V to 1.32 V in 10 mV steps and at the chosen V_DD1
     - V_DD1 current and Re(Z_in) of every point. The critical current is the current where the margin first rises through 1, interpolated linearly between the two points around it. The point at the chosen V_DD1 gives Re(Z_in).
   * - benches/growth.sp
     - transient with the full BVD model and no noise source. Two current sources hold 10 uA in L_m at the operating point and let go at the start.
     - waveform of the motional current. tau is fitted to the logarithm of the envelope (half the peak-to-peak value of each cycle between rising zero crossings) from cycle 20 up to the last cycle below 10 % of the final value, which is the mean of the last tenth of the cycles. The fit needs at least 30 cycles, and the final tenth must lie within 5 %.

The growth run lasts 12 time constants past the 20 skipped cycles, with tau estimated from the ngspice margin of the critical_current run at the chosen V_DD1, 2 L_m / (R_M (m - 1)), and 50 time steps a cycle. The check holds the tool's critical current and tau to these within 25 %, and the tool's Re(Z_in) at the chosen V_DD1 within 10 %. A resonator that misses fails the check unless its row project:check:prediction:NAME stands in signoff/pending. A listed row whose resonator passes also fails the check, so that you remove the row. With --resonator (RESONATORS in make) only the named resonators are checked, and a listed row of another resonator of the table stands without failing. The planted fault gm2_dropped (tests/faults/gm2_dropped.patch) drops g_m2 from the stamps of the model, and signoff runs `make check-prediction RESONATORS=1.05` on the patched copy, where it must print "prediction miss", and on a clean copy, where it must pass. One resonator is enough to show the miss and keeps the two runs short.

Results
-------

The figures below come from `make check-prediction` at commit b9d6be9. Every core was sized with the wiring allowance, and the benches ran at schematic level at typical.

.. list-table::
   :header-rows: 1

   * - f_s (GHz)
     - core
     - V_DD1 (V)
     - margin, tool
     - margin, ngspice
     - I_crit, tool (mA)
     - I_crit, ngspice (mA)
     - tau, tool (ns)
     - tau, ngspice (ns)
   * - 0.84
     - cascode
     - 0.9406
     - 2.000
     - 2.112
     - 0.1161
     - 0.1115
     - 719.8
     - 667.0
   * - 1.05
     - cascode
     - 1.2
     - 4.503
     - 4.559
     - 0.0822
     - 0.0807
     - 125.5
     - 124.8
   * - 1.17
     - cascode
     - 0.8937
     - 2.001
     - 2.113
     - 0.0994
     - 0.0960
     - 598.2
     - 549.1
   * - 1.30
     - cascode
     - 0.9461
     - 1.999
     - 2.119
     - 0.1681
     - 0.1603
     - 416.6
     - 383.0
   * - 1.64
     - cascode
     - 1.0463
     - 1.562
     - 1.680
     - 0.3009
     - 0.2791
     - 501.0
     - 419.2

All five pass. The largest errors are at 1.64 GHz: Re(Z_in) +7.0 %, critical current +7.8 % and tau +19.5 %. The tool reads -Re(Z_in) a few percent low at the low supplies of the other resonators, and near a margin m an error in Re(Z_in) grows by m/(m - 1) in tau, which is why tau misses most where the margin is lowest.

The plain core cannot start the 1.64 GHz resonator, as the design review found (DR-7). Its best margin at typical is 0.823 at 1.28 V. The cascoded core reaches 1.952 at typical and 1.2 V, because it takes the overlap of M1 and M2 out of C0', so it is the chosen core and its V_DD1 is set for 80 % of that margin.

The 1.05 GHz cores over the 12 corners at 1.2 V, from `eggtimer size` at commit b9d6be9, are the first two recorded attempts on the gain-margin row. These are schematic figures with the wiring allowance, not extracted ones.

.. list-table::
   :header-rows: 1

   * - core
     - sizes
     - worst margin
     - tool's bound at that corner
     - largest current
     - least headroom
   * - plain (first attempt)
     - M1 50/0.2 um (5 x 10 um), M2 62/0.2 um (31 x 2 um), header 260/0.13 um, C1 and C2 of 12.145 um and 23.04 um
     - 2.455 at ff_bcs_hot
     - 3.02
     - 1.816 mA
     - XM1 +224 mV at ff_bcs_hot
   * - cascoded (second attempt)
     - M1 44/0.2 um (22 x 2 um), M1C 265/0.13 um (53 x 5 um), M2 100/0.2 um (50 x 2 um), M2C 400/0.13 um (80 x 5 um), header 65/0.13 um, C1 and C2 of 5.545 um and 9.125 um, VBN 0.75 V, VBP VDD1 - 0.85 V
     - 4.223 at ss_wcs_hot
     - 4.09
     - 1.635 mA
     - XM1 +21 mV at sf_hot

The bound in this table is the two-node formula 1 / (2 omega C0' (1 + C0'/C1' + C0'/C2')) over R_M that eggtimer size printed at that commit, with C0', C1' and C2' read from the core's two-port. It is derived for the plain two-node network with g_ds = 0, and the cascoded core, whose inner nodes lie outside that network, exceeds it at its worst corner. eggtimer size now prints the numeric bound of Device tables and the small-signal model (Nodal admittance matrix), the largest -Re(Z_in) over a common factor on the core's transconductance at the worst corner, which is never below the worst margin. The bound is only printed, and the search never reads it.
