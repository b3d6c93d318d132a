"""Cascoded core with its bias cell against ngspice"""

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from eggtimer import gmid, header, kit, pierce, spice, zin
from eggtimer import resonator as bvd
from eggtimer.netlist import bench_nets

ROOT = Path(__file__).parents[1]
NETLIST = ROOT / "design" / "pierce_cascode.spice"
SUBCKT = "pierce_cascode"
RESONATOR_INCLUDE = ROOT / "build" / "resonators" / "resonator_1p05.inc"
CACHE = ROOT / "build" / "gmid"
STARTUP = ("XMSUN", "XMSUP")
SUPPLIES = [round(0.4 + 0.08 * step, 2) for step in range(12)] + [1.32]

# limits against the ngspice operating point
VOLTAGE_LIMIT = 0.005
CURRENT_LIMIT = 0.03
# gain margin and Re(Z_in) against the zin bench
PREDICTION_LIMIT = 0.02
# margin that the buffer's input takes, as a fraction of what the zin bench gives on a copy without XCO
BUFFER_LOAD_LIMIT = 0.25


@pytest.fixture(scope="module")
def tables():
    corners = kit.select_corners()
    print(f"tables of {len(corners)} corners from {CACHE}")
    return gmid.sweep(corners, folder=CACHE, workers=2, log=lambda line: None)


@pytest.fixture(scope="module")
def resonator():
    return bvd.find(bvd.read_table(ROOT / "data" / "resonators.csv"), "1.05")


@pytest.fixture(scope="module")
def core():
    print(f"reading {NETLIST}")
    return pierce.Core.from_netlist(NETLIST, SUBCKT)


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    """Header source gate voltage of every corner over V_DD1, from ngspice."""
    folder = tmp_path_factory.mktemp("header")
    print(f"header sweeps of {len(kit.select_corners())} corners in {folder}")
    return header.simulate_corners(NETLIST, SUBCKT, kit.select_corners(), folder, workers=1, log=print)


def at(sweeps, corner, vdd1=1.2):
    return sweeps[corner].conditions(pierce.Conditions(vdd1=vdd1))


def operating_point(corner, vdd1, names, folder):
    """Figures of the enabled core from an ngspice operating point."""
    lines = [f"op: {SUBCKT} at {corner}", *kit.model_lines(kit.corner_named(corner)), f".include {NETLIST}",
             f"VDD1 VDD1 0 {vdd1}", "VDD VDD 0 1.2", "VEN EN 0 1.2",
             f"XDUT {' '.join(bench_nets(NETLIST, SUBCKT))} {SUBCKT}",
             ".option num_threads=1", ".control", "op", "option numdgt=10"]
    for name, expression in names.items():
        lines += [f"let value = {expression}", f'echo "{name} = $&value"']
    lines += [".endc", ".end", ""]
    spice.run("\n".join(lines), folder, init=kit.spiceinit())
    return spice.echoed(folder / "run.out", list(names))


# netlist reading

def test_core_reads_with_its_bias_cell(core):
    cell = sorted(set(pierce.CELL_DEVICES) | set(pierce.CELL_CAPACITORS))
    print(f"form {core.form}, {len(core.devices)} devices, cell {', '.join(cell)}")
    assert core.cell and core.form == "cell"
    assert set(pierce.CELL_DEVICES) <= set(core.devices)
    assert set(pierce.CELL_CAPACITORS) <= set(core.capacitors)
    assert not set(pierce.OFF_IN_OPERATION) & set(core.devices)
    print(f"buffer input {', '.join(pierce.BUFFER)} and XCO")
    assert set(pierce.BUFFER) <= set(core.devices) and "XCO" in core.capacitors
    assert "XMO1H" in pierce.OFF_IN_OPERATION


def edited(tmp_path, change):
    """The design netlist with one line changed, dropped or added."""
    lines = NETLIST.read_text().splitlines()
    path = tmp_path / "edited.spice"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def without(name):
    return lambda lines: [line for line in lines if line.split()[:1] != [name]]


def rewired(name, position, net):
    def change(lines):
        found = []
        for line in lines:
            words = line.split()
            if words[:1] == [name]:
                words[position] = net
                line = " ".join(words)
            found.append(line)
        return found
    return change


def added(line):
    def change(lines):
        end = next(number for number, text in enumerate(lines) if text.lower().startswith(".ends"))
        return lines[:end] + [line] + lines[end:]
    return change


@pytest.mark.parametrize("change, words", [
    pytest.param(without("XMBNC"), "has no VBN and VBP pins and no XMBNC, which its bias cell needs",
                 id="no XMBNC"),
    pytest.param(without("XCBP"), "no XCBP, which its bias cell needs", id="no XCBP"),
    pytest.param(without("XMSUN"), "no XMSUN, which its bias cell needs", id="no XMSUN"),
    pytest.param(rewired("XMBN1", 3, "VP"),
                 "XMBN1 is a nmos on CNB VR VP VSS, the bias cell has a nmos on CNB VR VSS VSS", id="XMBN1 source"),
    pytest.param(rewired("XMR2C", 2, "VBN"), "XMR2C is a pmos on VR VBN CPR VDD1", id="XMR2C gate"),
    pytest.param(rewired("XCBP", 2, "VDD1"), "XCBP is a cmim on VBP VDD1, the bias cell has a cmim on VBP VP",
                 id="XCBP to VDD1"),
    pytest.param(rewired("XMBPS", 5, "sg13_lv_pmos"), "XMBPS is a pmos on VBP VR VSS VSS, the bias cell has a nmos",
                 id="XMBPS kind"),
    pytest.param(rewired("XMHN", 2, "EN"),
                 "XMHN is a nmos on VBN EN VSS VSS, the bias cell has a nmos on VBN ENB VSS VSS", id="XMHN gate"),
    pytest.param(added("XMLOAD VR VR VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1"), "XMLOAD on VR is not in the model",
                 id="load on VR"),
    pytest.param(added("XCEXTRA CPB VSS cap_cmim w=5u l=5u"), "XCEXTRA on CPB is not in the model",
                 id="cap on CPB"),
    pytest.param(without("XMSRC"), "has no XMSRC, which the cascode core with its bias cell needs",
                 id="no XMSRC"),
    pytest.param(rewired("XMSRC", 2, "ENB"), "XMSRC on VP ENB VDD1 VDD1, the cascode core has it on VP VG VDD1 VDD1",
                 id="XMSRC as a switch"),
    pytest.param(without("XCVP"), "no XCVP, which the model of its header source and swing detector needs",
                 id="no XCVP"),
    pytest.param(without("XCC"), "no XCC, which the model of its header source and swing detector needs",
                 id="no XCC"),
    pytest.param(rewired("XCC", 1, "XO"), "XCC is a cmim on XO DG, the bias cell has a cmim on XI DG",
                 id="XCC on XO"),
    pytest.param(rewired("XRG", 1, "VB2"), "XRG is a rhigh on VB2 DG VSS, the bias cell has a rhigh on VB DG VSS",
                 id="XRG from VB2"),
    pytest.param(rewired("XMD", 1, "VDD1"), "XMD is a pmos on VDD1 DG PK PK", id="XMD drain"),
    pytest.param(added("XCEXTRA DG VSS cap_cmim w=5u l=5u"), "XCEXTRA on DG is not in the model", id="cap on DG"),
    pytest.param(without("XCO"), "has no XCO, which the model of its output buffer's input needs", id="no XCO"),
    pytest.param(without("XMOFP"), "has no XMOFP, which the model of its output buffer's input needs",
                 id="no XMOFP"),
    pytest.param(rewired("XCO", 1, "XI"), "XCO is a cmim on XI OI, the output buffer has a cmim on XO OI",
                 id="XCO on XI"),
    pytest.param(rewired("XMO1N", 3, "VSS"),
                 "XMO1N is a nmos on OA OI VSS VSS, the output buffer has a nmos on OA OI OS VSS", id="XMO1N source"),
    pytest.param(rewired("XMO1P", 2, "OA"), "XMO1P is a pmos on OA OA VDD VDD", id="XMO1P gate"),
    pytest.param(rewired("XMO1P", 3, "VDD1"), "XMO1P is a pmos on OA OI VDD1 VDD", id="XMO1P on VDD1"),
    pytest.param(rewired("XMO1E", 2, "ENB"), "XMO1E is a nmos on OS ENB VSS VSS", id="XMO1E gate"),
    pytest.param(rewired("XMOFN", 2, "VSS"),
                 "XMOFN is a nmos on OI VSS OA VSS, the output buffer has a nmos on OI VDD OA VSS", id="XMOFN gate"),
    pytest.param(rewired("XMOFP", 3, "OS"), "XMOFP is a pmos on OI VSS OS VDD", id="XMOFP source"),
    pytest.param(rewired("XMOFP", 5, "sg13_lv_nmos"), "XMOFP is a nmos on OI VSS OA VDD, the output buffer has a pmos",
                 id="XMOFP kind"),
    pytest.param(rewired("XMO2N", 2, "OI"), "XMO2N is a nmos on OB OI VSS VSS", id="XMO2N gate"),
    pytest.param(rewired("XMO2P", 1, "OA"), "XMO2P is a pmos on OA OA VDD VDD", id="XMO2P drain"),
    pytest.param(rewired("XMO1H", 2, "ENB"),
                 "XMO1H is a pmos on OA ENB VDD VDD, the output buffer has a pmos on OA EN VDD VDD", id="XMO1H gate"),
    pytest.param(added("XCEXTRA OI VSS cap_cmim w=5u l=5u"), "XCEXTRA on OI is not in the model", id="cap on OI"),
    pytest.param(added("XMLOAD OB OS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1"), "XMLOAD on OS is not in the model",
                 id="load on OS"),
])
def test_cell_the_model_cannot_describe_fails(change, words, tmp_path):
    path = edited(tmp_path, change)
    print(f"reading an edited netlist, expecting: {words}")
    with pytest.raises(pierce.PierceError, match=words):
        pierce.Core.from_netlist(path, SUBCKT)


# bias point

def worst_corner(core, tables, resonator, sweeps):
    margins = {name: pierce.analyse(core, found, resonator, at(sweeps, name)).gain_margin
               for name, found in tables.items()}
    for name, margin in margins.items():
        print(f"  {name}: tool margin {margin:.3f}")
    return pierce.least(margins)[0]


@pytest.mark.parametrize("which", ["typical", "worst"])
def test_rezin_within_ten_percent_of_the_zin_bench(which, core, tables, resonator, sweeps, tmp_path):
    corner = "typical" if which == "typical" else worst_corner(core, tables, resonator, sweeps)
    result = pierce.analyse(core, tables[corner], resonator, at(sweeps, corner))
    run = zin.simulate(NETLIST, SUBCKT, corner, RESONATOR_INCLUDE, tmp_path)
    error = zin.relative_error(result.zin.real, run.rezin_ohm)
    print(f"{which} corner {corner}: Re(Z_in) tool {result.zin.real:.2f} ohm, zin bench {run.rezin_ohm:.2f} ohm "
          f"({error * 100:+.2f} %), margin {result.gain_margin:.3f} against {run.gain_margin:.3f}, "
          f"header {result.bias.current * 1e3:.4f} mA, IDD1 in the bench {run.idd1_ma:.4f} mA")
    assert zin.within(result.zin.real, run.rezin_ohm)


@pytest.mark.parametrize("which", ["typical", "worst"])
def test_margin_within_two_percent_of_the_zin_bench(which, core, tables, resonator, sweeps, tmp_path):
    corner = "typical" if which == "typical" else worst_corner(core, tables, resonator, sweeps)
    result = pierce.analyse(core, tables[corner], resonator, at(sweeps, corner))
    run = zin.simulate(NETLIST, SUBCKT, corner, RESONATOR_INCLUDE, tmp_path)
    margin = zin.relative_error(result.gain_margin, run.gain_margin)
    resistance = zin.relative_error(result.zin.real, run.rezin_ohm)
    print(f"{which} corner {corner}: margin tool {result.gain_margin:.4f}, zin bench {run.gain_margin:.4f} "
          f"({margin * 100:+.2f} %); Re(Z_in) tool {result.zin.real:.2f} ohm, bench {run.rezin_ohm:.2f} ohm "
          f"({resistance * 100:+.2f} %)")
    assert zin.within(result.gain_margin, run.gain_margin, PREDICTION_LIMIT)
    assert zin.within(result.zin.real, run.rezin_ohm, PREDICTION_LIMIT)


def test_detector_coupling_loads_xi(core, tables, resonator, sweeps):
    # XCC in series with the detector's gate takes less margin than XCC to ground, and more than none
    result = pierce.analyse(core, tables["typical"], resonator, at(sweeps, "typical"))
    values, omega = result.values, resonator.omega
    margins = {name: -pierce.impedance("cell", dict(values, **change), omega)[0].real / resonator.r_m
               for name, change in (("none", {"CC": 0.0}), ("drawn", {}), ("to ground", {"GRG": 1e6}))}
    print(", ".join(f"XCC {name}: margin {margin:.4f}" for name, margin in margins.items()))
    assert margins["drawn"] == pytest.approx(result.gain_margin, rel=1e-12, abs=0)
    assert margins["to ground"] < margins["drawn"] < margins["none"]


@pytest.mark.parametrize("which", [
    "typical",
    pytest.param("worst", marks=pytest.mark.xfail(
        strict=True, reason="listed miss project:model:buffer_input in signoff/pending: at ss_wcs_hot the tool's "
                            "change is 0.0063 against 0.0038 from ngspice, the small difference of a negative "
                            "conductance and a capacitance that each agree within 3 %")),
])
def test_buffer_input_changes_the_margin_as_ngspice_does(which, core, tables, resonator, sweeps, tmp_path):
    corner = "typical" if which == "typical" else worst_corner(core, tables, resonator, sweeps)
    result = pierce.analyse(core, tables[corner], resonator, at(sweeps, corner))

    # XCO enters the model only as its branch XO to OI, so CO = 0 is the model of a copy without it
    bare = -pierce.impedance("cell", dict(result.values, CO=0.0), resonator.omega)[0].real / resonator.r_m
    drawn_run = zin.simulate(NETLIST, SUBCKT, corner, RESONATOR_INCLUDE, tmp_path / "drawn")
    bare_run = zin.simulate(edited(tmp_path, without("XCO")), SUBCKT, corner, RESONATOR_INCLUDE, tmp_path / "bare")
    tool, bench = result.gain_margin - bare, drawn_run.gain_margin - bare_run.gain_margin
    print(f"{which} corner {corner}: margin without and with XCO, tool {bare:.4f} and {result.gain_margin:.4f} "
          f"(changes by {tool:+.4f}), zin bench {bare_run.gain_margin:.4f} and {drawn_run.gain_margin:.4f} "
          f"(changes by {bench:+.4f})")

    # The buffer's input has a negative conductance and a capacitance, so it
    # may add margin or take it. The tool must move it the same way, by about as much.
    assert tool != 0 and bench != 0 and (tool > 0) == (bench > 0)
    assert abs(tool - bench) <= BUFFER_LOAD_LIMIT * abs(bench)


@pytest.mark.parametrize("corner", ["typical", "ff_bcs_hot"])
def test_operating_point_matches_ngspice(corner, core, tables, sweeps, tmp_path):
    bias = pierce.bias_point(core, tables[corner], at(sweeps, corner))

    # the header carries the core and the cell, the reference and detector have their own VDD1 branches
    names = {"VBN": "v(xdut.vbn)", "VBP": "v(xdut.vbp)", "VR": "v(xdut.vr)", "VX": "v(xi)",
             "current": f"abs({header.INNER}[ids])"}
    found = operating_point(corner, 1.2, names, tmp_path)
    tool = dict(bias.nodes, current=bias.current)
    for name in names:
        print(f"{corner}: {name} tool {tool[name]:.5g}, ngspice {found[name]:.5g}")
    for name in ("VBN", "VBP", "VR", "VX"):
        assert tool[name] == pytest.approx(found[name], abs=VOLTAGE_LIMIT)
    assert tool["current"] == pytest.approx(found["current"], rel=CURRENT_LIMIT, abs=0)


def test_biased_state_over_the_supply_range(core, tables, sweeps):
    for name, found in tables.items():
        currents = []
        for vdd1 in SUPPLIES:
            bias = pierce.bias_point(core, found, at(sweeps, name, vdd1))
            assert not pierce.cut_off(bias.nodes), f"{name} at {vdd1} V: {bias.nodes}"
            currents.append(bias.current)
        print(f"{name}: IDD1 {currents[0] * 1e6:.4g} uA at {SUPPLIES[0]} V to {currents[-1] * 1e3:.4g} mA "
              f"at {SUPPLIES[-1]} V")
        assert all(later > earlier > 0 for earlier, later in zip(currents, currents[1:]))


def test_every_start_reaches_one_biased_state(core, tables, sweeps):
    for name, found in tables.items():
        spread = 0.0
        for vdd1 in SUPPLIES:
            circuit = pierce.CellCircuit(core, found, at(sweeps, name, vdd1))
            states = [circuit.solve(np.array(start) * vdd1) for start in pierce.CELL_STARTS]
            assert all(state is not None for state in states), f"{name} at {vdd1} V"
            assert not any(pierce.cut_off(dict(zip(pierce.CELL_UNKNOWNS, state))) for state in states)
            spread = max(spread, max(float(np.max(np.abs(state - states[0]))) for state in states))
        print(f"{name}: the {len(pierce.CELL_STARTS)} starts agree within {spread * 1e9:.3g} nV "
              f"from {SUPPLIES[0]} V to {SUPPLIES[-1]} V")
        assert spread < 1e-6


def test_solver_stops_at_the_first_biased_state(core, tables, sweeps, monkeypatch):
    starts = []
    solve = pierce.CellCircuit.solve

    def counted(circuit, start):
        starts.append(start)
        return solve(circuit, start)

    monkeypatch.setattr(pierce.CellCircuit, "solve", counted)
    pierce.bias_point(core, tables["typical"], at(sweeps, "typical"))
    print(f"{len(starts)} start solved at typical")
    assert len(starts) == 1

    # a start at the state of no current is passed over for the next
    bare = replace(core, devices={name: size for name, size in core.devices.items() if name not in STARTUP})
    monkeypatch.setattr(pierce, "CELL_STARTS", (ZERO_START,) + pierce.CELL_STARTS)
    starts.clear()
    bias = pierce.bias_point(bare, tables["typical"], at(sweeps, "typical"))
    print(f"{len(starts)} starts solved without start-up devices, VBN {bias.v_bn:.3f} V")
    assert len(starts) == 2 and not pierce.cut_off(bias.nodes)


# The cell without its start-up devices keeps a state with no current. A start
# at that state (VBN near VSS, VBP near VP) goes first, and the biased state
# must still come back, with nearly the current of the whole cell.
ZERO_START = (0.98, 0.5, 0.02, 0.97, 0.5, 0.02, 0.97, 0.014, 0.0, 0.98, 0.98)


@pytest.mark.parametrize("corner", ["typical", "ss_wcs_cold"])
def test_zero_current_state_is_never_returned(corner, core, tables, sweeps, monkeypatch):
    bare = replace(core, devices={name: size for name, size in core.devices.items() if name not in STARTUP})
    whole = {vdd1: pierce.bias_point(core, tables[corner], at(sweeps, corner, vdd1)).current
             for vdd1 in SUPPLIES}
    monkeypatch.setattr(pierce, "CELL_STARTS", (ZERO_START,) + pierce.CELL_STARTS)
    for vdd1 in SUPPLIES:
        bias = pierce.bias_point(bare, tables[corner], at(sweeps, corner, vdd1))
        print(f"{corner} at {vdd1} V without start-up: IDD1 {bias.current:.4g} A against {whole[vdd1]:.4g} A, "
              f"VBN {bias.v_bn:.3f} V, VBP {bias.v_bp:.3f} V")
        assert not pierce.cut_off(bias.nodes)
        assert bias.current > 0.5 * whole[vdd1]


def test_cut_off_cell_is_recognised():
    print("the state of DR-17: VBN 0.017 V and VBP 1.177 V at 1.2 V")
    state = {"VBN": 0.017, "CNR": 0.02, "VBP": 1.177, "CPR": 0.9}
    assert pierce.cut_off(state)
    assert pierce.cut_off(dict(state, VBN=0.5))
    assert not pierce.cut_off(dict(state, VBN=0.5, VBP=0.5))


def test_no_biased_state_fails(core, tables, sweeps, monkeypatch):
    bare = replace(core, devices={name: size for name, size in core.devices.items() if name not in STARTUP})
    monkeypatch.setattr(pierce, "CELL_STARTS", (ZERO_START,))
    print("the cell without start-up devices, solved only from its state of no current at typical")
    with pytest.raises(pierce.PierceError, match="no biased state of the bias cell"):
        pierce.bias_point(bare, tables["typical"], at(sweeps, "typical"))


def test_bias_beyond_the_tables_fails(core, tables, sweeps):
    # the header sweep ends at 1.32 V, so the header gate is put at VSS as the old switch had it
    sweep = at(sweeps, "typical", 1.32).header
    held = pierce.HeaderBias((1.32, 1.5), (1.32, 1.5),
                             *((getattr(sweep, name)[-1],) * 2 for name in pierce.HEADER_COLUMNS[1:]), vdd=sweep.vdd)
    print("V_DD1 = 1.5 V puts the start-up device beyond the tables' body bias")
    with pytest.raises(pierce.PierceError, match="outside the tables"):
        pierce.bias_point(core, tables["typical"], pierce.Conditions(vdd1=1.5, header=held))


# small signal

def test_cell_device_stamps_by_hand(core, tables, resonator, sweeps):
    found = tables["typical"]
    result = pierce.analyse(core, found, resonator, at(sweeps, "typical"))
    omega = resonator.omega
    jw = 1j * omega

    # the table point of XMBNS at its bias, by hand
    size = core.devices["XMBNS"]
    bias = result.bias.operating["XMBNS"]
    table = found.device("pmos", size.l_um, size.finger_um)
    point = table.at(bias.vgs, bias.vds, bias.vsb)
    hand_gm = point.gm * size.w_um
    print(f"XMBNS at V_SG {bias.vgs:.4f} V, V_SD {bias.vds:.4f} V: g_m {result.points['XMBNS'].gm * 1e6:.3f} uS, "
          f"by hand {hand_gm * 1e6:.3f} uS")
    assert result.points["XMBNS"].gm == pytest.approx(hand_gm, rel=1e-9, abs=0)

    # only XMBNS and the decaps in the matrix
    values = pierce.matrix_values(core, found, at(sweeps, "typical"), resonator, result.points)
    lone = {name: (value if name.endswith("_XMBNS") or name in ("CBN", "CBP") else 0.0)
            for name, value in values.items()}
    nodes, matrix = pierce.numeric_matrix("cell", lone, omega)
    p = {name: values[f"{name}_XMBNS"] for name in pierce.DEVICE_SYMBOLS}
    cbn, cbp = values["CBN"], values["CBP"]
    w, l = core.capacitors["XCBN"]
    assert cbn == pytest.approx(found.cmim_area * w * l + found.cmim_perimeter * 2 * (w + l), rel=1e-12, abs=0)

    # drain VBN, gate VR, source VP; VBN has its decap to VSS, VBP one to VP
    hand = {
        ("VBN", "VBN"): p["gds"] + jw * (p["cgd"] + p["cdb"]) + jw * cbn,
        ("VBN", "VR"): p["gm"] - jw * p["cm"] - jw * p["cgd"],
        ("VBN", "VP"): -p["gm"] - p["gmb"] - p["gds"] + jw * p["cm"],
        ("VR", "VBN"): -jw * p["cgd"],
        ("VR", "VR"): jw * (p["cgs"] + p["cgd"] + p["cgb"]),
        ("VR", "VP"): -jw * p["cgs"],
        ("VP", "VBN"): -p["gds"],
        ("VP", "VR"): -p["gm"] + jw * p["cm"] - jw * p["cgs"],
        ("VP", "VP"): p["gm"] + p["gmb"] + p["gds"] - jw * p["cm"] + jw * (p["cgs"] + p["csb"]) + jw * cbp,
        ("VBP", "VBP"): jw * cbp,
        ("VBP", "VP"): -jw * cbp,
        ("VP", "VBP"): -jw * cbp,
    }
    index = {node: number for number, node in enumerate(nodes)}
    for row in nodes:
        for column in nodes:
            expected = hand.get((row, column), 0.0)
            entry = matrix[index[row], index[column]]
            if expected:
                print(f"  Y[{row},{column}] {entry:.4e} S, by hand {expected:.4e} S")
            assert abs(entry - expected) <= 1e-9 * max(abs(expected), 1e-9), (row, column)


def test_cell_nodes_and_decaps_enter_the_matrix(core, tables, resonator, sweeps):
    result = pierce.analyse(core, tables["typical"], resonator, at(sweeps, "typical"))
    nodes, _, _ = pierce.evaluator("cell")
    print(f"cell form nodes: {', '.join(nodes)}; margin {result.gain_margin:.3f}")
    assert set(pierce.NODES["cascode"]) < set(nodes)
    assert {"VR", "CNR", "CPR", "CNB", "CPB"} <= set(nodes)

    # the margin falls as the decaps shrink, as with the fixed gate network
    values = pierce.matrix_values(core, tables["typical"], at(sweeps, "typical"), resonator, result.points)
    margins = []
    for scale in (0.01, 0.1, 1.0):
        scaled = dict(values, CBN=values["CBN"] * scale, CBP=values["CBP"] * scale)
        margins.append(-pierce.impedance("cell", scaled, resonator.omega)[0].real / resonator.r_m)
        print(f"decaps at {scale:g} of drawn: margin {margins[-1]:.3f}")
    assert margins[-1] == pytest.approx(result.gain_margin, rel=1e-12, abs=0)
    assert margins[0] < margins[1] < margins[2]
    assert not math.isnan(result.gm_crit)
    assert np.isfinite(result.c0_prime)
