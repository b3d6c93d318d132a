Device tables and the small-signal model
========================================

The sizing tool predicts the bias point, Z_in, gain margin, critical transconductance and start-up time constant of a core from device tables that it sweeps in ngspice. It models two topologies. The plain core is the current-reuse inverter of Zuo, Van der Spiegel and Piazza, "1.05-GHz CMOS Oscillator Based on Lateral-Field-Excited Piezoelectric AlN Contour-Mode MEMS Resonators" (Section III). The cascoded core adds M1C above M1 and M2C below M2, so that the gate-drain overlap of M1 and M2 no longer couples XO back to XI.

Device tables
-------------

You build the tables with the command below (or with make tables).

::

    .venv/bin/eggtimer tables

It sweeps sg13_lv_nmos and sg13_lv_pmos through cornerMOSlv.lib at the process and temperature of every locked corner, and cap_cmim through cornerCAP.lib. Each device of the grid below is swept as a reference device of two fingers, and every field is stored per um of width. pMOS axes and values are stored as magnitudes (V_SG, V_SD, V_BS).

.. list-table::
   :header-rows: 1

   * - axis or set
     - values
   * - V_GS
     - -0.4 V to 1.32 V in 20 mV steps
   * - V_DS
     - 0 to 1.32 V in 20 mV steps
   * - V_SB
     - 0 to 0.9 V in 0.1 V steps
   * - L and finger width
     - 0.13, 0.2, 0.35 and 0.5 um, each with 2, 5 and 10 um fingers
   * - further L and finger width
     - 0.13 um with 1 um fingers, nMOS 4 um with one 0.15 um finger (M3), pMOS 0.3 um with 5 um fingers (the header source XMSRC) or one 4 um finger (the swing detector XMD), pMOS 4 um with one 0.5 um finger (the pMOS of the buffer's transmission gate, whose nMOS shares the table of M3), and nMOS 0.13 um with one 0.5 um finger and pMOS 0.13 um with one 0.9 um finger (the buffer's second inverter)

.. list-table::
   :header-rows: 1

   * - field
     - PSP operating point
   * - id, gm, gmb, gds
     - drain current, gm, gmb, gds
   * - cgg
     - cgg + cgsol + cgdol
   * - cgs, cgd
     - cgs + cgsol, cgd + cgdol
   * - cdb, csb
     - cdb + cjd, csb + cjs
   * - cgsol, cgdol, cjs, cjd, cdg
     - kept apart for the corrections below
   * - cds, csd
     - cds, csd (intrinsic, read negative in triode)
   * - csg
     - csg + cgsol
   * - vdsat, vth
     - vdss, vth

A device is looked up only at its own L and finger width, because the current per um changes by several percent from one finger width to the next. Two effects of the finger count are corrected from the kit itself. The overlap per um falls with the finger count as 1 + k/ng, and k is measured at every corner from a twin of eight fingers beside each reference device. The junction capacitances are scaled by the source and drain areas that the kit's subcircuit gives each device.

PSP's cgd leaves out the gate-drain overlap, which is almost all of C_gd, so the tables add cgdol to it. For M1 as drawn (W = 40 um in 4 fingers, L = 0.13 um) at typical and V_GS = V_DS = 0.6 V, cgd is below 1 % of cgdol, as the table below shows. The figures are read from the tables with the overlap corrected to 4 fingers, and tests/test_overlap.py prints them on the code of commit aaa3084.

.. list-table::
   :header-rows: 1

   * - field of M1
     - value
   * - cgd (PSP, without overlap)
     - 0.12 fF
   * - cgdol
     - 18.2 fF

Every ngspice run has its own folder under build/gmid/ihp-sg13g2/runs and one thread, and writes binary raw files that are read and then deleted. Corners that differ only in their MIM and resistor corners (ss_wcs_cold and ss_bcs_cold, for example) share one MOS sweep, because those sections of the model files set no MOS parameter. tests/test_gmid.py holds the shared tables equal, bit for bit, to a sweep of either corner alone. The 12 locked corners therefore need 9 MOS sweeps and 309 ngspice runs. The tables of a corner are cached in one file, keyed by the kit, every field of the corner, the grid and the content of the kit's MOS, MIM and resistor model files that the decks load. A garbled or mismatched file is refused rather than swept over, so you must delete it before you sweep again.

Bias point
----------

The bias point is solved from the tables with I_D,n = I_D,p. M3 carries no DC current, so XI and XO sit at the same voltage V_X. The header switch MSW is solved as a device of its own in triode, so its drop is part of the solution. In the cascoded core the cascode gates are held at VBN and VDD1 - VBP below, and the two cascode sources are solved as well. The solver brackets every voltage inside the tables and reports a root that lies outside them as missing.

The headroom V_DS - V_DSAT is reported for M1, M2 and, in the cascoded core, M1C and M2C. The switch, M3 and the hold devices are in triode or off by design and are not counted.

The bias cell
-------------

design/pierce_cascode.spice has the same pins as the plain core and makes its own cascode gate voltages in a replica bias cell on VP. The tool reads such a core whenever a cascoded subcircuit has no VBN and VBP pins, and it then models the cell with its own devices instead of gate sources. Every cell device is recognised by name and must sit on the nets below, otherwise the netlist is refused.

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - modelled nodes
   * - replica of the inverter stack, input tied to output
     - XMR1, XMR1C, XMR2C, XMR2
     - VR, CNR, CPR
   * - VBN branch
     - XMBNS, XMBNC, XMBN1
     - VBN, CNB
   * - VBP branch
     - XMBPS, XMBPC, XMBP2
     - VBP, CPB
   * - weak start-up, gates on EN
     - XMSUN, XMSUP
     - VBN, VBP
   * - decaps (cap_cmim)
     - XCBN (VBN to VSS), XCBP (VBP to VP)
     - VBN, VBP

The header of the drawn core is the current source XMSRC (VP, VG, VDD1, VDD1), not a switch. Its gate VG is the diode node of a 1:40 mirror whose reference is set by an rppd resistor, which the MOS tables do not hold. The tool therefore takes VG from ngspice. eggtimer analyse runs one DC sweep of V_DD1 from 0.4 V to 1.32 V in 20 mV steps for each corner, with EN and VDD at 1.2 V, in its own folder under build/header (--op-folder) with one thread. The sweep gives V_DD1 - V_G and the voltages of DG and PK, and the tool interpolates them linearly at the V_DD1 of each solution, so the V_DD1 searches follow the reference as well. The bias solver then takes the table current of XMSRC at that gate drive like any other device. This covers the triode case at the slow and typical corners (V_G of 0.59 V to 0.67 V) and the saturated source at the fast corners. The amplitude control injects almost no current into VG at the quiescent point, so it needs no model of its own. A core with XMSRC but without such a sweep is refused, and so is a sweep that is missing, garbled, off its V_DD1 grid or has a node outside the rails.

.. list-table::
   :header-rows: 1

   * - device
     - nets
     - in the model
   * - XMSRC (pMOS 200/0.3 um, 40 fingers)
     - VP, VG, VDD1, VDD1
     - table current at the swept gate drive, g_ds and capacitances on VP, gate at AC ground
   * - XCVP (cap_cmim, 81 um)
     - VP to VSS
     - cap_cmim table
   * - XCC (cap_cmim, 4.2 um)
     - XI to DG
     - cap_cmim table
   * - XMD (pMOS 4/0.3 um)
     - VSS, DG, PK, PK
     - gate capacitances on DG at the swept bias, source and drain at AC ground
   * - XRG (rhigh 0.5/60 um)
     - VB to DG
     - conductance at res_typ from DG to AC ground

XCC loads XI in series with the detector's gate. At typical the margin is 4.558 without XCC, 4.547 with the series model and 4.528 with XCC to ground, and at ss_wcs_hot 4.110, 4.084 and 4.011. The zin bench on netlist copies with XCC removed or tied to ground moves by the same amounts within 0.1 of a percent, so the series model is kept.

The output buffer on VDD loads XO through XCO. Its input is modelled in the same way as the detector's, with its operating point taken from the same ngspice sweep. The sweep holds VDD and EN at 1.2 V and also gives V(OI), V(OA), V(OS) and V(OB), which stay within 1 mV over the whole V_DD1 range because the buffer has no VDD1 device. Conditions with another VDD than the sweep's are refused, and so is a sweep without the buffer's nodes or with one of them outside VSS to VDD. The transmission gate carries no DC current, so OI and OA sit within a microvolt of each other at the first inverter's trip point. Its nMOS source is taken at the lower of the two and its pMOS source at the higher. The second inverter's output OB is taken as AC ground, so XMO2P and XMO2N load OA with their gate capacitances only. This leaves out their Miller effect. In a netlist copy with OB tied to a 200 um cap_cmim, the zin bench margin rises by 0.005 at typical and by 0.001 at ss_wcs_hot.

.. list-table::
   :header-rows: 1

   * - device
     - nets
     - in the model
   * - XCO (cap_cmim, 5 um)
     - XO to OI
     - cap_cmim table
   * - XMO1P (pMOS 2/0.13 um), XMO1N (nMOS 1/0.13 um)
     - OA, OI, VDD, VDD and OA, OI, OS, VSS
     - the first inverter at the swept bias, with OI, OA and OS as nodes
   * - XMO1E (nMOS 2/0.13 um)
     - OS, EN, VSS, VSS
     - the enable footer in triode, g_ds and capacitances on OS
   * - XMOFN (nMOS 0.15/4 um), XMOFP (pMOS 0.5/4 um)
     - OI, VDD, OA, VSS and OI, VSS, OA, VDD
     - the transmission gate at V_DS = abs(V(OI) - V(OA)) with its full charge matrix, gates at AC ground
   * - XMO2P (pMOS 1/0.13 um), XMO2N (nMOS 0.5/0.13 um)
     - OB, OA, VDD, VDD and OB, OA, VSS, VSS
     - gate capacitances on OA, OB at AC ground

The transmission gate is 4 um long and sits in triode at V_DS = 0, where its channel charge moves straight between drain and source. At 1.05 GHz that charge carries more current than its g_ds, so XMOFN and XMOFP are stamped with their full charge matrix (see Nodal admittance matrix below). The buffer's input then presents -45.8 uS and 7.7 fF at XO at typical in the tool, against -44.4 uS and 7.8 fF in an ngspice AC run of the buffer alone with OB on a large capacitor, and -39.7 uS and 7.4 fF inside the zin bench with OB as drawn. At ss_wcs_hot the figures are -37.4 uS and 8.5 fF in the tool, -36.3 uS and 8.6 fF alone and -33.5 uS and 8.1 fF as drawn. The shorter stamp of the other devices would give 18.7 uS and 12.9 fF at typical.

The conductance is negative in the tool and in ngspice alike, so the buffer adds margin rather than taking it. In the tool it adds 0.041 at typical (4.481 without XCO, 4.522 with it) and 0.006 at ss_wcs_hot (3.913 and 3.919). The zin bench gives 0.035 (4.540 and 4.575) and 0.004 (3.956 and 3.960). At ss_wcs_hot the conductance adds about 0.035 and the capacitance takes about 0.029, in the tool and in the zin bench alike, so the net figure is small and sensitive to both. With OB on a large capacitor, as the tool models it, the zin bench gives 0.039 and 0.005. The remaining 0.005 and 0.001 are the Miller effect of the second inverter, which the tool leaves out.

The holds (XMHN, XMHR, XMHPN, XMHPP, and XMO1H on OA), the followers (XMFN, XMFP) and the start-pulse logic are off, or on VDD away from the modelled nodes, once EN is high and the pulse is over. They are named in the tool and left out of the model, and their nets are checked as well. Any other device on a modelled node is refused.

The operating point is solved for all eleven node voltages together (VP, V_X, CN, CP, VR, CNR, CPR, VBN, CNB, VBP and CPB) by a damped Newton iteration on the table currents, with EN and VDD at 1.2 V. The header carries the core and the cell, so the current that the tool reports is their current. The reference, the divider and the detector draw VDD1 current of their own (about 74 uA at typical), which the tool does not report. The cell is self-biased and also balances with no current, with a replica cascode cut off (VBN at or below CNR, or VBP at or above CPR). The solver tries three starts near the biased state in turn and keeps the first biased solution. It never returns the state of no current. All three starts reach the same biased state, within 1 uV, at every locked corner from 0.4 V to 1.32 V (tests/test_bias_cell.py, test_every_start_reaches_one_biased_state), so the later starts are solved only where an earlier one fails or lands in the state of no current. Where no biased state is found, or its bias lies outside the tables, you get an error that names the corner and V_DD1.

Nodal admittance matrix
-----------------------

The matrix is written once with sympy in eggtimer/pierce.py, turned into a numpy function, and reduced to the port XI-XO by eliminating every inner node. Rails are AC ground.

.. list-table::
   :header-rows: 1

   * - topology
     - nodes
   * - plain
     - XI, XO, VP (the inner supply below the header switch)
   * - cascoded
     - XI, XO, VP, CN and CP (the cascode sources), VBN and VBP (the cascode gates)
   * - cascoded with its bias cell
     - the cascoded nodes, and VR, CNR, CPR, CNB, CPB, DG (the swing detector's gate), OI, OA and OS (the output buffer's input, its first inverter's output and that inverter's nMOS source)

Every MOS contributes gm, gmb, gds, the capacitances gate-source, gate-drain, gate-bulk, drain-bulk and source-bulk, and the part of its drain charge that follows the gate beyond C_gd (cdg - cgd). This stamp leaves out the charge that couples drain and source directly (cds and csd), which a saturated device does not need. The two devices of the buffer's transmission gate, XMOFN and XMOFP, are stamped with their full charge matrix over drain, gate and source instead, from cdg, cds, csd and csg of the tables, with the bulk on its rail. The other devices in triode or off (M3 at V_DS = 0, the header switch and the holds) keep the shorter stamp, so the figures of the plain and reference cores do not depend on the term. Given to M3 as well, it would raise the plain core's margin at typical from 2.577 to 2.599 (Re(Z_in) from -211.3 ohm to -213.1 ohm), measured on a patched copy of the model that was not kept. The header switch would add another 0.0003 and the holds nothing. C1, C2, the resonator's C0 and the wiring allowance across the port complete the matrix. With gate sources (design/cascode_reference.spice and the sizing tool), each cascode gate has a decoupling capacitor to its rail and a fixed source conductance, so the matrix shows what a small decap costs. With an ideal source the gate node is tied to its rail. With the bias cell, every cell device is stamped with its own table values at its bias, and XCBN and XCBP are taken from the cap_cmim tables at their drawn size. The cell nodes are inner nodes, which the reduction to the port eliminates like the others.

Z_in is the impedance between XI and XO that the motional branch sees, with C0 in place. From it the tool gives:

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - gain margin
     - -Re(Z_in) / R_M at f_s
   * - critical g_m
     - g_m1 + g_m2 scaled together until -Re(Z_in) first reaches R_M, scanned up in 10 % steps from a millionth of the core's g_m and then bisected
   * - tau
     - 2 L_m / (-Re(Z_in) - R_M), none where the core does not start
   * - C0', C1', C2'
     - -Im(Y12)/omega across the port, and Im(Y11 + Y12)/omega, Im(Y22 + Y12)/omega to ground, from the reduced two-port
   * - bound
     - the largest -Re(Z_in) over a common factor on the core's transconductance, as a multiple of R_M (below)
   * - square law
     - mu_n Cox W1/L1 (V_DD1/2 - V_Tn) + mu_p Cox W2/L2 (V_DD1/2 - abs(V_Tp)), the paper's equation (1), with mu Cox read from the table as g_m^2 / (2 I_D W/L) at 0.2 V overdrive

C0' is read from the reverse admittance, so it holds only what couples XO back to XI. In the cascoded core the overlap current of M1 and M2 still reaches XO through the cascodes, but it no longer feeds back, and C0' falls to C0 plus wiring.

The bound is found numerically on the core's own matrix. g_m and g_mb of every device that carries current, the bias cell included, are multiplied by one factor, while every capacitance and g_ds keeps its value at the corner. The transcapacitance cm is kept as well, because it is drain charge set by the device's geometry and bias and does not follow its current as g_m does. M3, the holds and the buffer's transmission gate carry no current, so their table g_m is numerical noise (M3 reads -0.7 nS at V_DS = 0 at ff_bcs_hot), and they keep their own values. Scaled a millionfold that noise would become a feedback path of its own, which gives the plain core a false peak of 4.5 near a factor of 10^6 at ff_bcs_hot.

The factor is scanned from 0 (the passive network) and then from 10^-6 to 10^6 in 5 % steps with 1 exactly on the grid, and the best step is refined between its neighbours by bounded minimisation. The bound can therefore never lie below the margin. A maximum at the end of the scan is an error, because the peak lies beyond it. A core that shows no negative resistance at any factor has no bound, and the report prints none. The bound is printed with the digits of the margin, so rounding never puts it below the margin.

The two-node formula 1 / (2 omega C0' (1 + C0'/C1' + C0'/C2')) is the same maximum for the plain core only with g_ds = 0, no transcapacitance and VP at AC ground. It is kept in eggtimer/pierce.py as a hand check, and tests/test_pierce_model.py holds the numeric bound to it there within 1e-6. It is not printed, because g_ds and the inner nodes of a real core lie outside its assumptions. With its bias cell and header source the cascoded core reaches a margin of 4.371 at ff_bcs_hot where the formula gives 3.95.

.. list-table::
   :header-rows: 1

   * - core at V_DD1 = 1.2 V
     - margin range
     - bound range
     - factor at the peak
   * - plain (design/pierce_core.spice)
     - 1.958 to 2.675
     - 2.385 to 3.224
     - 1.07 to 3.38
   * - cascoded with its bias cell (design/pierce_cascode.spice)
     - 3.919 to 4.776
     - 4.783 to 4.937
     - 1.12 to 1.80
   * - reference (design/cascode_reference.spice, 20 kohm and 5 pF)
     - 3.718 to 4.811
     - 4.694 to 5.136
     - 1.16 to 2.22

The figures cover the 12 locked corners as eggtimer analyse prints them with its defaults, with --topology reference for the last row. The margin of the cascoded core with its cell and header source lies 7.0 % below its bound at typical and 19.9 % below it at ss_wcs_hot, where the current source holds the current low, so more current would gain it more at the slow corners than at the fast ones.

Corner report
-------------

You run the corner report with the command below. --topology takes plain, cascode (design/pierce_cascode.spice with its bias cell), reference (design/cascode_reference.spice with the gate sources that --vbn, --vbp-below, --bias-kohm and --decap-pf set) or both (plain and cascode).

::

    .venv/bin/eggtimer analyse --topology cascode

For a core with a bias cell a second table follows the main one at every corner.

.. list-table::
   :header-rows: 1

   * - column
     - meaning
   * - header mA
     - current of the header source, cell included
   * - cell mA
     - the part of it that the cell draws
   * - V_X V, VBN V, VBP V, VR V
     - trip point, cascode gates and replica node
   * - M1 mV, M1C mV, M2 mV, M2C mV
     - V_DS - V_DSAT of each device of the stack

V_DD1 searches
--------------

The gain margin peaks inside the V_DD1 range, so the tool scans 0.8 V to 1.32 V in 20 mV steps, reports the largest margin, and then bisects between the last scan point below the chosen margin and the first one above it. A margin that no V_DD1 in range reaches is reported with the best margin and where it occurs. The critical current is found in the same way from 0.4 V with a margin of 1, because at the hot fast corners the margin is already above 1 at 0.8 V. eggtimer analyse prints "below 0.4 V" where the margin is above 1 already at 0.4 V, and "not reached" where no V_DD1 up to 1.32 V starts the core.

Checks against ngspice
----------------------

The tool is held to ngspice at schematic level in tests/test_pierce_tables.py. Re(Z_in) must agree within 10 %, and the figures below are from that test at commit aecd323.

.. list-table::
   :header-rows: 1

   * - core and corner
     - Re(Z_in), tool
     - Re(Z_in), ngspice
     - error
   * - plain, typical
     - -211.3 ohm
     - -213.3 ohm
     - 0.9 %
   * - plain, ss_wcs_cold
     - -160.6 ohm
     - -161.7 ohm
     - 0.7 %
   * - cascoded, typical
     - -371.1 ohm
     - -375.9 ohm
     - 1.3 %
   * - cascoded, ss_wcs_cold
     - -310.5 ohm
     - -313.8 ohm
     - 1.1 %

The cascoded core is the reference netlist design/cascode_reference.spice (M1 50/0.2 um, M2 100/0.2 um, cascodes 400/0.13 um, C1 = C2 = 200 fF) with ideal gate sources at VBN = 0.75 V and VBP = VDD1 - 0.85 V. The same test holds the tool to ngspice in the checks below.

.. list-table::
   :header-rows: 1

   * - check
     - against ngspice
     - limit
   * - bias voltages
     - operating point
     - 5 mV
   * - current, g_m1 and g_m2
     - operating point
     - 3 %
   * - headroom of M1C and M2 at fs_hot
     - operating point
     - 5 mV
   * - C0'
     - reverse admittance of the core
     - 2 %
   * - critical supply at ff_bcs_hot (0.635 V)
     - margin at that supply (1.005)
     - 0.1 from a margin of 1
   * - margin with a 0.5 pF decap at ss_wcs_cold
     - margin
     - 10 %

The model reads -Re(Z_in) about 1 % low at all four points. For the plain core at typical, the drain-source charge of M3 accounts for most of it (-213.1 ohm with M3's full charge matrix, see Nodal admittance matrix above). The other three points have not been separated out. Note that multilinear interpolation reads id and gm up to about 4 % high midway between points in weak inversion, where the cores never operate.

The core with its bias cell is held to ngspice in tests/test_bias_cell.py, on design/pierce_cascode.spice with its plain pins. The test prints the figures of every run.

.. list-table::
   :header-rows: 1

   * - check
     - against ngspice
     - limit
   * - Re(Z_in) at typical and at the tool's worst corner
     - zin bench
     - 10 %
   * - gain margin and Re(Z_in) at typical and at the tool's worst corner
     - zin bench
     - 2 %
   * - XMSRC current from the tables at the swept gate drive, typical and ff_bcs_hot
     - ngspice sweep (tests/test_header.py)
     - 1 %
   * - VBN, VBP, VR and V_X at typical and ff_bcs_hot
     - operating point
     - 5 mV
   * - header current at typical and ff_bcs_hot
     - XMSRC in the operating point
     - 3 %
