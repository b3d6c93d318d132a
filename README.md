# eggtimer-pierce

eggtimer-pierce sizes Pierce oscillator cores for piezoelectric AlN contour-mode resonators on IHP SG13G2, and proves the method on a 1.05 GHz core that is laid out and signed off. The core is the current-reuse Pierce amplifier of Zuo, Van der Spiegel and Piazza, "1.05-GHz CMOS Oscillator Based on Lateral-Field-Excited Piezoelectric AlN Contour-Mode MEMS Resonators" (Section III). It is meant for duty-cycled wake-up radios, so it must start quickly after enable and draw almost nothing while disabled.

## The core

The resonator is bonded between XI and XO. M1 (sg13_lv_nmos) and M2 (sg13_lv_pmos) form one inverter from XI to XO, so the bias current of M1 is reused in M2 and the two transconductances add. M3, a long and narrow nMOS with its gate on VDD1, is always on and biases XI and XO at the inverter's trip point. C1 and C2 are cap_cmim capacitors from XI and XO to VSS, with the top plate on the resonator node.

When EN is low, the header switch MSW cuts the inverter from VDD1, and the hold devices MHI and MHO pull XI and XO to VSS, so that nothing floats in sleep and every start begins from the same state. The enable inverter runs on VDD. V_DD1 must stay within |V_tp| of VDD so that the header is off while EN is low.

| pin | direction | domain | description |
|---|---|---|---|
| XI | analog | VDD1 | resonator terminal, inverter input |
| XO | analog | VDD1 | resonator terminal, inverter output |
| OUT | output | VDD | buffered clock, low while disabled (design/pierce_cascode only, until it is laid out as pierce_core) |
| EN | input | VDD | enable, active high |
| VDD1 | supply | | core supply, 1.2 V for the 1.05 GHz core |
| VDD | supply | | buffer and enable logic, 1.2 V |
| VSS | ground | | substrate and ground |

| device | kind | W (um) | L (um) | fingers |
|---|---|---|---|---|
| XM1 | sg13_lv_nmos | 40 | 0.13 | 4 |
| XM2 | sg13_lv_pmos | 70 | 0.13 | 14 |
| XM3 | sg13_lv_nmos | 0.15 | 4 | 1 |
| XMSW | sg13_lv_pmos | 60 | 0.13 | 12 |
| XMHI, XMHO | sg13_lv_nmos | 1 | 0.13 | 1 |
| XMENP | sg13_lv_pmos | 2 | 0.13 | 1 |
| XMENN | sg13_lv_nmos | 1 | 0.13 | 1 |
| XC1 | cap_cmim | 16.28 | 16.28 | |
| XC2 | cap_cmim | 23.04 | 23.04 | |

These are the sizes of the first core, which stays the signed-off core until the cascoded core with its bias cell is laid out. It has no amplitude control and fails the specification's peak motional current row. Its sizes are kept in design/pierce_core.toml. `eggtimer schematic` (or `make schematic`) writes the xschem schematic design/pierce_core.sch and symbol design/pierce_core.sym from them, on the kit's own symbols, and xschem writes design/pierce_core.spice from the schematic. The layout, the small-signal model and signoff read that netlist. Every device is placed with net labels on its pins instead of wires:

![pierce_core schematic](design/pierce_core.svg)

To open the schematic in xschem with the kit's libraries, run from the project's root:

    PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 xschem --rcfile /opt/pdk/ihp-sg13g2/libs.tech/xschem/xschemrc design/pierce_core.sch

make rebuilds the schematic, symbol and netlist from design/pierce_core.toml into build/views, and signoff's rebuilt check holds each committed view to the one just built, so after a change of the sizes you must run `make schematic` and commit the views. `eggtimer size` writes the same views of every sized core beside its netlist in build/cores, and xschem's netlist of each in build/cores/xschem. Both commands refuse a netlist from xschem whose devices, models, sizes or nets differ from the tool's own SPICE of the same core. The amplitude control, the output buffer and the OUT pin are drawn in the cascoded core only.

## The cascoded core and its bias cell

design/pierce_cascode is the core that the project will lay out next, drawn so far at schematic level. It has the pins of pierce_core and OUT, in the order XI, XO, OUT, EN, VDD1, VDD, VSS. M1 drives XO through the cascode M1C and M2 through M2C, whose gates VBN and VBP come from a replica bias cell on VP, the inner supply below the header. The replica is the inverter stack at 2 of the 22 fingers of M1 with its input tied to its output, so its node VR follows the trip point. Two branches copy its current into a diode-connected copy of each cascode stacked on a triode copy of M1 or M2, so the gate voltages follow the trip point over process and temperature. Each gate has a 61 um square cap_cmim to its rail, VBN to VSS and VBP to VP.

The cell is self-biased. Two weak start-up devices, switched by EN, lead it out of its state without current, and a pulse from the EN edge drives two followers that charge the decaps. With EN low, the header cuts the core and the cell, XI, XO, VBN and VR are held at VSS, and VBP is held at VP.

The header is a current source: a pMOS of 200 um by 0.3 um from VDD1 into VP, mirrored 1:40 from a diode whose current is set by one rppd resistor, with a 9.9 pF cap_cmim from VP to VSS. At the slow corners the core cannot take the mirrored current, so the source acts as a switch there. An amplitude control lowers the header current once the oscillation has grown: a pMOS follower whose gate is AC-coupled to XI pulls a 0.255 pF node down to the negative peaks, a replica follower at a lower tap of a resistor divider gives the threshold, and an nMOS pair steers its current into the mirror's diode node, so the diode and the source carry less. With EN low the reference, the divider and the control are off. doc/amplitude.rst describes the loop and its figures.

A small buffer on VDD drives OUT. A 5 um cap_cmim couples XO to a self-biased inverter, whose input and output are joined by a balanced transmission gate, and two inverters follow it. A latch opens the clock gate to OUT only once the amplitude control steers half its tail, so OUT stays low until the swing has grown and its first pulse is whole. With EN low the buffer draws no current and OUT is held low. doc/buffer.rst describes it and gives its figures with OUT loaded by 50 fF. Every device, its nets and its size are listed in design/pierce_cascode.toml, from which `make schematic` writes the schematic, the symbol, xschem's netlist and the drawing:

![pierce_cascode schematic](design/pierce_cascode.svg)

Each device of a listed design file is a table with its name, kind, nets and size, for example `{ name = "XRREF", kind = "rppd", nets = ["A", "B", "VSS"], w_um = 0.5, l_um = 20 }`. These kinds are placed on the kit's symbols:

| kind | kit device | nets | size fields |
|---|---|---|---|
| nmos | sg13_lv_nmos | drain, gate, source, bulk | w_um, l_um, fingers |
| pmos | sg13_lv_pmos | drain, gate, source, bulk | w_um, l_um, fingers |
| cmim | cap_cmim | top plate, bottom plate | side_um |
| rppd | rppd | both ends, body | w_um, l_um |
| rhigh | rhigh | both ends, body | w_um, l_um |

No kind takes m=, so repeat the instance instead. Resistors are drawn without bends (b=0). Their body, normally VSS, is a property of the kit symbol rather than a pin, so it has no net label in the drawing. The drawing labels each resistor with its resistance at res_typ as the kit's ngspice model gives it. The model counts the width offset twice, in the subcircuit and in the model card, while the kit symbol's own formula counts it once and would read about 9 % low on an rhigh 0.5 um wide.

Its schematic testbenches run with `make cascode`, each ngspice run in its own folder under build/benches with one thread:

| command | what it runs | limit it holds |
|---|---|---|
| `eggtimer bench zin --samples 40` | benches/zin.sp at the 12 corners and at 40 mismatch samples at typical | the design's quiescent gain margin of at least 4.0 |
| `eggtimer bench leakage --temps 27,125` | benches/leakage.sp at every corner, at 27 C and at 125 C | the power-down current at 27 C |
| `eggtimer bench buffer` | benches/zin.sp at the 12 corners on the core and on a copy without its output buffer | the buffer costs at most 0.1 of gain margin |
| `eggtimer bench headroom --samples 40` | benches/headroom.sp at the 12 corners and at 40 mismatch samples at ff_wcs_hot and sf_hot | V_DS - V_DSAT of M1, M1C, M2 and M2C at least 0, and it prints the start current and headroom of the header source |
| `eggtimer enable` | benches/enable.sp, 2 us from the EN edge without the motional branch, at every corner | bias settled within 0.5 us, at most 1.32 V across any gate |
| `eggtimer amplitude` | benches/amplitude.sp, 2.2 us from the EN edge with the 1.05 GHz resonator and a 50 mV kick, benches/settled_bias.sp at the settled VP and header gate, and benches/detector.sp, a burst on XI, at every corner, with OUT loaded by 50 fF, and a run at ss_wcs_cold sample 3 whose resonator is damped at 1.7 us | the targets of doc/amplitude.rst, the OUT targets of doc/buffer.rst, and OUT low once the oscillation has stopped |

`make amplitude-mismatch` runs eggtimer amplitude over 40 mismatch samples at typical, ff_wcs_hot, ff_wcs_cold, ss_wcs_cold and ff_bcs_hot. It takes about 200 runs of 150 s each on one core with the output buffer, so it stays out of CI, and its figures are in doc/amplitude.rst.

A miss fails the command unless its row stands in signoff/pending, and a listed row that passes fails it too. `eggtimer analyse --topology cascode` predicts the same core from the device tables, with the cell's own devices and decaps in the small-signal matrix. The figures of both, corner by corner, are in doc/design_review.rst, section Review of the replica bias cell.

## Resonator models

The five resonators of the paper's Table I are kept in data/resonators.csv, extracted from the paper's text by data/extract_table.py. `eggtimer models` turns each row into a Butterworth-van Dyke model, prints L_m, C_m, C0 and the gain-margin bound 1/(2 omega C0) of each, checks every model with an ngspice AC sweep of its admittance (f_s and Q within 2 % of the table), and writes one SPICE include a resonator into build/resonators. The derivation of C0 and the sweep are described in doc/resonator_models.rst.

    .venv/bin/eggtimer models     # or make models

## Sizing tool

The tool sweeps its own device tables of sg13_lv_nmos, sg13_lv_pmos and cap_cmim in ngspice at every locked corner, and predicts from them the bias point, Z_in, gain margin, critical g_m, start-up time constant and the bound on -Re(Z_in) that the core's capacitances set, for the plain core and for a cascoded core. doc/small_signal.rst describes the tables and the model, and gives its agreement with ngspice.

    .venv/bin/eggtimer tables                    # or make tables, cached in build/gmid
    .venv/bin/eggtimer analyse --resonator 1.05  # or make analyse, both cores at every corner

`eggtimer analyse --topology plain`, `--topology cascode` or `--topology reference` prints one core. The plain core is read from design/pierce_core.spice, and the cascoded one from design/pierce_cascode.spice with its bias cell. The reference netlist design/cascode_reference.spice is the cascoded core of the plan's search with the cascode gates at VBN = 0.75 V and VDD1 - 0.85 V behind 20 kohm and 5 pF, and `--bias-kohm 0` makes them ideal sources. `--wiring-ff` adds wiring capacitance across the port.

Every command reads the specification, the resonator table, the netlists and benches/ from the working directory. To run an installed copy of the tool from elsewhere, give the project folder, and relative paths such as the table cache start from it:

    pip install .
    eggtimer analyse --corners typical --root /path/to/eggtimer-pierce

Corners that differ only in their MIM and resistor corners share one MOS sweep, so the 12 locked corners need 309 ngspice runs. A full sweep from an empty cache took 217 s of wall time in a CI run held to two cores at commit bf0e5a0 (doc/design_review.rst, CI time), when the tables had 264 runs, before the two pMOS geometries at L = 0.3 um of the header source and the swing detector and the three geometries of the output buffer were added. `make bench-tables` repeats the sweep in build/gmid-bench to time it.

## Sizing each resonator's core

`eggtimer size` sizes a plain and a cascoded core for each of the five resonators from the device tables, chooses the topology with the larger margin, and writes every core's subcircuit into build/cores. The 1.05 GHz cores are sized for the worst of the 12 locked corners at V_DD1 = 1.2 V. The others are sized at typical, and V_DD1 is set for a margin of 2, or for 80 % of the best margin where 2 is out of reach. doc/sizing.rst describes the search, its limits and the wiring allowance.

    .venv/bin/eggtimer size                      # or make size
    .venv/bin/eggtimer check-prediction          # or make check-prediction
    .venv/bin/eggtimer check-prediction --resonator 1.05   # or make check-prediction RESONATORS=1.05

`make check-prediction` also runs benches/critical_current.sp and benches/growth.sp on every chosen core at typical, and holds the tool's critical current and tau to them within 25 % and its Re(Z_in) within 10 %. The chosen cores and both sides of the check, from `make check-prediction` at commit b9d6be9 (schematic level, typical):

| f_s (GHz) | core | V_DD1 (V) | margin, tool / ngspice | I_crit, tool / ngspice (mA) | tau, tool / ngspice (ns) |
|---|---|---|---|---|---|
| 0.84 | cascoded | 0.9406 | 2.000 / 2.112 | 0.1161 / 0.1115 | 719.8 / 667.0 |
| 1.05 | cascoded | 1.2 | 4.503 / 4.559 | 0.0822 / 0.0807 | 125.5 / 124.8 |
| 1.17 | cascoded | 0.8937 | 2.001 / 2.113 | 0.0994 / 0.0960 | 598.2 / 549.1 |
| 1.30 | cascoded | 0.9461 | 1.999 / 2.119 | 0.1681 / 0.1603 | 416.6 / 383.0 |
| 1.64 | cascoded | 1.0463 | 1.562 / 1.680 | 0.3009 / 0.2791 | 501.0 / 419.2 |

The chosen cores, from `eggtimer size` at the same commit (W/L in um, fingers x finger width, C1 and C2 as square cap_cmim sides):

| f_s (GHz) | M1 | M1C | M2 | M2C | header | C1, C2 (um) | VBN, VDD1 - VBP (V) |
|---|---|---|---|---|---|---|---|
| 0.84 | 50/0.13, 5 x 10 | 180/0.5, 90 x 2 | 70/0.13, 35 x 2 | 175/0.2, 35 x 5 | 240/0.13 | 5.545, 11.495 | 0.75, 0.85 |
| 1.05 | 44/0.2, 22 x 2 | 265/0.13, 53 x 5 | 100/0.2, 50 x 2 | 400/0.13, 80 x 5 | 65/0.13 | 5.545, 9.125 | 0.75, 0.85 |
| 1.17 | 70/0.13, 7 x 10 | 260/0.5, 130 x 2 | 70/0.13, 35 x 2 | 145/0.13, 29 x 5 | 240/0.13 | 5.545, 9.58 | 0.71, 0.85 |
| 1.30 | 90/0.13, 9 x 10 | 324/0.5, 162 x 2 | 72/0.13, 36 x 2 | 220/0.13, 44 x 5 | 240/0.13 | 6.655, 7.985 | 0.71, 0.85 |
| 1.64 | 80/0.13, 8 x 10 | 216/0.5, 108 x 2 | 70/0.13, 35 x 2 | 174/0.2, 87 x 2 | 260/0.13 | 5.03, 5.03 | 0.71, 0.89 |

The worst-corner margin of the 1.05 GHz core is 2.455 (ff_bcs_hot) for the plain core and 4.223 (ss_wcs_hot) for the cascoded one, at schematic level with the wiring allowance. The plain core never starts the 1.64 GHz resonator (best margin 0.823), so that resonator runs on the cascoded core at a target of 80 % of its best margin.

## Getting started

You need the IHP SG13G2 PDK under PDK_ROOT (default /opt/pdk), ngspice, Magic, Netgen, KLayout, Python 3.11 or newer, and the sign-off command `signoff`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list of open items in signoff/pending.

On a fresh machine, two commands build and test everything:

    make          # Python package in .venv, device tables in build/gmid, resonator includes in build/resonators, layout in build/gds/pierce_core.gds
    make test     # everything in make, the unit tests, eggtimer analyse, make cascode, make check-prediction, then signoff run signoff/pierce.toml

Every command that runs ngspice or tests side by side takes `--workers` (WORKERS in make), which defaults to the cores that the process may use (its CPU affinity, so taskset limits it too). Each ngspice run has one thread and its own folder, and the unit tests run in that many pytest-xdist processes.

CI runs .ci/run. It installs the Debian packages make, patch and python3-venv, checks that ngspice, Magic, Netgen, KLayout, `signoff` and the PDK are present (they come with the machine and have no Debian package), and stops with a message naming whatever is missing. It then calls `make test` and prints signoff/pending. On an empty cache the whole run took 2361 s on two cores at commit 98af469, of which the device tables took 306 s and the amplitude loop's transients with the output buffer 1371 s (doc/design_review.rst, CI time).

## Layout

The layout is drawn by klayout.db scripts in layout/ from the project's own primitives: a multi-finger MOS with its drain bar below the channel and its source bar above the gate strap, a cap_cmim between Metal5 and TopMetal1, p+ and n+ guard rings, and via stacks. The core generator reads every device and its nets from design/pierce_core.spice, so a change of the netlist reaches the layout, and it refuses a netlist that it cannot draw faithfully.

    .venv/bin/python -m layout.pierce_core design/pierce_core.spice build/gds/pierce_core.gds

M1, M2 and the header switch are stacked and joined by Metal2 plates, and every strap of the current path is rated for the 2.5 mA core current limit at 1 mA per um of metal and 0.1 mA per via cut. From Metal2 up, XI and XO never come within 2 um of each other, because every femtofarad between them lowers the gain margin. doc/layout.rst gives the ratings, the strap widths and the extracted coupling between XI and XO.

## Testbenches

The testbenches are plain ngspice decks in benches/. `signoff` runs them on the extracted netlist at every corner of the specification, and `signoff sim signoff/pierce.toml BENCH --schematic` runs them on the schematic while you design.

| testbench | analysis | figures |
|---|---|---|
| zin | AC current across XI and XO at f_s, with the resonator's C0 in place and its motional branch left out (C0, R_M and f_s from build/resonators/resonator_1p05.inc) | gain_margin, rezin_ohm, imzin_ohm, idd_op_ma, v_xi, v_xo |
| leakage | operating point with EN low | ipd_na, the current from VDD1 and VDD |

The tool runs benches/zin.sp itself when it holds its model to ngspice. It puts in the corner's models, the resonator include and the core of the run, and sets the supplies, and refuses a deck in which one of those lines is missing or doubled, so that you and signoff judge the same deck.

benches/critical_current.sp and benches/growth.sp are jinja2 templates around benches/testbench.j2. `make check-prediction` renders them for each sized core at schematic level, and signoff does not run them.

## Sign-off

signoff/pierce.limits.toml is the locked specification, and signoff/pierce.toml names the cell, its netlist, its GDS and the testbenches. The core is extracted with wire resistance (parasitics = "rc"), and every testbench runs on that netlist. A row of the specification that is not met, and every part of the statement of work not built yet, stands in signoff/pending with its figure and reason.
