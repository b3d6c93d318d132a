"""Header source of the drawn cascoded core"""

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from eggtimer import gmid, header, kit, pierce, spice

ROOT = Path(__file__).parents[1]
NETLIST = ROOT / "design" / "pierce_cascode.spice"
PLAIN = ROOT / "design" / "pierce_core.spice"
SUBCKT = "pierce_cascode"
# a core with OUT whose buffer takes XO directly, without OI, OA, OS or OB
BUFFERED = Path(__file__).parent / "cases" / "cores" / "pierce_cascode_out.spice"
BUFFERED_SUBCKT = ".subckt pierce_cascode XI XO OUT EN VDD1 VDD VSS\n"
CACHE = ROOT / "build" / "gmid"

# The tables hold a two-finger device of 5 um fingers, scaled by width to the
# 40 fingers of XMSRC, and are read multilinearly on a 20 mV grid. The source
# sits in moderate to strong inversion, where both errors stay below a few
# tenths of a percent, so 1 % is held between the table and ngspice.
CURRENT_LIMIT = 0.01


@pytest.fixture(scope="module")
def core():
    return pierce.Core.from_netlist(NETLIST, SUBCKT)


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    folder = tmp_path_factory.mktemp("header")
    print(f"header sweeps at typical and ff_bcs_hot in {folder}")
    return {name: header.simulate(NETLIST, SUBCKT, name, folder / name) for name in ("typical", "ff_bcs_hot")}


@pytest.fixture(scope="module")
def tables():
    corners = [kit.corner_named(name) for name in ("typical", "ff_bcs_hot")]
    return gmid.sweep(corners, folder=CACHE, workers=2, log=lambda line: None)


# ngspice sweep against the tables

@pytest.mark.parametrize("corner", ["typical", "ff_bcs_hot"])
def test_source_current_from_the_tables_matches_ngspice(corner, core, sweeps, tables):
    sweep = sweeps[corner]
    gate, inner, current = (sweep.at(name, 1.2) for name in ("gate", "inner", "source_current"))
    size = core.devices["XMSRC"]
    hand = pierce.device_current(tables[corner], size, 1.2 - gate, 1.2 - inner, 0.0)
    error = hand / current - 1
    print(f"{corner}: V_G {gate:.4f} V, V_P {inner:.4f} V, XMSRC ngspice {current * 1e3:.4f} mA, "
          f"tables {hand * 1e3:.4f} mA ({error * 100:+.2f} %)")
    assert abs(error) <= CURRENT_LIMIT


@pytest.mark.parametrize("corner", ["typical", "ff_bcs_hot"])
def test_solved_header_current_matches_ngspice(corner, core, sweeps, tables):
    sweep = sweeps[corner]
    bias = pierce.bias_point(core, tables[corner], sweep.conditions())
    current = sweep.at("source_current", 1.2)
    print(f"{corner}: header {bias.header} tool {bias.current * 1e3:.4f} mA, V_P {bias.v_p:.4f} V; "
          f"ngspice {current * 1e3:.4f} mA, V_P {sweep.at('inner', 1.2):.4f} V")
    assert bias.header == "XMSRC"
    assert bias.current == pytest.approx(current, rel=CURRENT_LIMIT, abs=0)
    assert bias.v_p == pytest.approx(sweep.at("inner", 1.2), abs=0.005)


def test_sweep_covers_the_supply_searches(sweeps):
    sweep = sweeps["typical"]
    print(f"V_DD1 {sweep.vdd1[0]:g} V to {sweep.vdd1[-1]:g} V in {len(sweep.vdd1)} points")
    assert sweep.vdd1[0] == pierce.CRITICAL_START and sweep.vdd1[-1] == pierce.SUPPLY_RANGE[1]
    assert 1.2 in sweep.vdd1
    drives = [vdd1 - gate for vdd1, gate in zip(sweep.vdd1, sweep.gate)]
    assert all(0 < drive <= vdd1 for drive, vdd1 in zip(drives, sweep.vdd1))


@pytest.mark.parametrize("corner", ["typical", "ff_bcs_hot"])
def test_buffer_input_sits_at_its_trip_point_on_vdd(corner, sweeps):
    sweep = sweeps[corner]
    print(f"{corner}: V(OI) {min(sweep.buffer_input):.4f} V to {max(sweep.buffer_input):.4f} V, "
          f"V(OS) {min(sweep.buffer_source):.4f} V to {max(sweep.buffer_source):.4f} V, V(OB) at 1.2 V "
          f"{sweep.at('second_output', 1.2):.4f} V, V(OI) - V(OA) at most "
          f"{max(abs(a - b) for a, b in zip(sweep.buffer_input, sweep.buffer_output)) * 1e6:.3g} uV")

    # The buffer is on VDD, so its nodes stay put while V_DD1 sweeps, and the
    # transmission gate carries no DC current.
    assert sweep.vdd == 1.2
    assert max(sweep.buffer_input) - min(sweep.buffer_input) < 1e-3
    assert all(abs(a - b) < 1e-3 for a, b in zip(sweep.buffer_input, sweep.buffer_output))
    assert all(0 < source < oi < 1.2 for source, oi in zip(sweep.buffer_source, sweep.buffer_input))
    bias = sweep.bias
    assert bias.vdd == 1.2 and bias.buffer_input == sweep.buffer_input and bias.second_output == sweep.second_output


def test_point_off_the_sweep_grid_fails(sweeps):
    with pytest.raises(header.HeaderError, match="not a point of the header sweep"):
        sweeps["typical"].at("gate", 1.21)


# garbled and missing runs

def copied(sweep, folder, change=None, rename=None):
    """A copy of a run's raw file with its data or a vector name changed."""
    data = (sweep.folder / header.RAW).read_bytes()
    at = data.find(spice.RAW_MARKER) + len(spice.RAW_MARKER)
    head, body = data[:at], np.frombuffer(data[at:], dtype="<f8").copy()
    if rename:
        head = head.replace(*rename)
    if change:
        body = change(body.reshape(len(sweep.vdd1), -1)).ravel()
    folder.mkdir()
    (folder / header.RAW).write_bytes(head + body.astype("<f8").tobytes())
    return folder


def set_gate(value, point=-1, column=1):
    def change(rows):
        rows[point, column] = value
        return rows
    return change


# columns of the raw rows, after v-sweep
COLUMN = {name: number + 1 for number, name in enumerate(header.VECTORS)}


def without_buffer(sweep, folder):
    """A copy of a run's raw file without the buffer's vectors, as the sweep wrote it before them."""
    data = (sweep.folder / header.RAW).read_bytes()
    at = data.find(spice.RAW_MARKER)
    lines = data[:at].decode("ascii").splitlines()
    listing = next(number for number, line in enumerate(lines) if line.startswith("Variables:"))
    dropped = {header.VECTORS[name] for name in header.BUFFER_NODES}
    kept, names = [], []
    for line in lines[listing + 1:]:
        number, name, kind = line.split()
        if name not in dropped:
            names.append(int(number))
            kept.append(f"\t{len(kept)}\t{name}\t{kind}")
    count = f"No. Variables: {len(kept)}"
    head = [count if line.startswith("No. Variables:") else line for line in lines[:listing + 1]] + kept
    body = np.frombuffer(data[at + len(spice.RAW_MARKER):], dtype="<f8").reshape(len(sweep.vdd1), -1)
    folder.mkdir()
    (folder / header.RAW).write_bytes("\n".join(head).encode("ascii") + b"\n" + spice.RAW_MARKER
                                      + body[:, names].astype("<f8").tobytes())
    return folder


@pytest.mark.parametrize("change, rename, words", [
    (set_gate(math.nan), None, "not finite"),
    (set_gate(1.32 + 2e-3), None, "outside the rails"),
    (set_gate(-2e-3, 0), None, "outside the rails"),
    (lambda rows: rows[:-1], None, "bytes of data"),
    (None, (b"v(xdut.vg)", b"v(xdut.vx)"), "expected v-sweep v\\(xdut.vg\\)"),
    (set_gate(math.nan, column=COLUMN["buffer_input"]), None, "not finite"),
    (set_gate(1.2 + 2e-3, column=COLUMN["buffer_input"]), None, "v\\(xdut.oi\\) = 1.202 V .* rails of VDD"),
    (set_gate(-2e-3, 0, COLUMN["second_output"]), None, "v\\(xdut.ob\\) = -0.002 V .* rails of VDD"),
    (set_gate(1.2 + 2e-3, 5, COLUMN["buffer_source"]), None, "v\\(xdut.os\\) = 1.202 V .* rails of VDD"),
    (None, (b"v(xdut.oa)", b"v(xdut.ox)"), "expected .* v\\(xdut.oa\\)"),
])
def test_garbled_sweep_fails(change, rename, words, sweeps, tmp_path):
    folder = copied(sweeps["typical"], tmp_path / "garbled", change, rename)
    print(f"reading a garbled header sweep, expecting: {words}")
    with pytest.raises(header.HeaderError, match=words):
        header.read(folder, "typical")


def test_sweep_without_the_buffer_columns_fails(sweeps, tmp_path):
    folder = without_buffer(sweeps["typical"], tmp_path / "old")
    names, _ = spice.read_raw(folder / header.RAW)
    print(f"a raw file of {' '.join(names)}")
    assert "v(xdut.oi)" not in names and "v(xdut.vg)" in names
    with pytest.raises(header.HeaderError, match="expected v-sweep .* v\\(xdut.oi\\) v\\(xdut.oa\\)"):
        header.read(folder, "typical")


def test_buffer_node_at_its_rail_reads(sweeps, tmp_path):
    # V(OI) just inside VDD reads, and at V_DD1 = 0.4 V it lies far above VDD1
    folder = copied(sweeps["typical"], tmp_path / "rail", set_gate(1.2 + 0.5e-3, column=COLUMN["buffer_input"]))
    found = header.read(folder, "typical")
    print(f"V(OI) {found.buffer_input[-1]:.4f} V at V_DD1 = {found.vdd1[-1]:g} V, "
          f"{found.buffer_input[0]:.4f} V at {found.vdd1[0]:g} V")
    assert found.buffer_input[-1] == pytest.approx(1.2005, rel=1e-12, abs=0)
    assert found.buffer_input[0] > found.vdd1[0]


def test_buffer_node_past_a_lower_vdd_fails(sweeps, tmp_path):
    folder = copied(sweeps["typical"], tmp_path / "low", None)
    print("the typical sweep read as if VDD were 0.5 V, below V(OI)")
    with pytest.raises(header.HeaderError, match="rails of VDD = 0.5 V"):
        header.read(folder, "typical", vdd=0.5)


def test_core_without_the_buffer_input_fails(tmp_path):
    print("sweeping a core with OUT whose buffer has no OI, OA, OS or OB")
    with pytest.raises(header.HeaderError):
        header.simulate(BUFFERED, SUBCKT, "typical", tmp_path / "unbuffered")


def test_gate_at_the_rail_reads(sweeps, tmp_path):
    folder = copied(sweeps["typical"], tmp_path / "rail", set_gate(1.32 + 0.5e-3))
    found = header.read(folder, "typical")
    print(f"V_G {found.gate[-1]:.4f} V at V_DD1 = {found.vdd1[-1]:g} V reads")
    assert found.gate[-1] == pytest.approx(1.3205, rel=1e-12, abs=0)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(header.HeaderError, match="wrote no raw file"):
        header.read(tmp_path, "typical")


def test_core_without_a_header_source_fails(tmp_path):
    print("sweeping the plain core, which has no VG, DG, PK or XMSRC")
    with pytest.raises(header.HeaderError):
        header.simulate(PLAIN, "pierce_core", "typical", tmp_path / "plain")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(header.HeaderError, match="nokit"):
        header.simulate(NETLIST, SUBCKT, "nokit", tmp_path / "nokit")


# cores with and without the buffered clock OUT

def with_pins(folder, pins, source=BUFFERED):
    """A buffered core with its pin list replaced."""
    path = folder / "core.spice"
    path.write_text(source.read_text().replace(BUFFERED_SUBCKT, f".subckt pierce_cascode {pins}\n", 1))
    return path


def dut_lines(netlist, subckt=SUBCKT):
    return [line for line in header.deck(netlist, subckt, kit.corner_named("typical")).splitlines()
            if line.startswith("XDUT ")]


def test_plain_core_keeps_its_dut_line():
    assert dut_lines(PLAIN, "pierce_core") == ["XDUT XI XO EN VDD1 VDD 0 pierce_core"]


@pytest.mark.parametrize("pins, line", [
    ("XI XO OUT EN VDD1 VDD VSS", "XDUT XI XO OUT EN VDD1 VDD 0 pierce_cascode"),
    ("XI XO EN VDD1 VDD VSS", "XDUT XI XO EN VDD1 VDD 0 pierce_cascode"),
    ("EN OUT XI XO VSS VDD VDD1", "XDUT EN OUT XI XO 0 VDD VDD1 pierce_cascode"),
])
def test_dut_line_follows_the_pins(pins, line, tmp_path):
    found = dut_lines(with_pins(tmp_path, pins))
    print(f"{pins}: {found}")
    assert found == [line]


@pytest.mark.parametrize("pins, words", [
    ("XI OUT EN VDD1 VDD VSS", "(no XO)"),
    ("XI XO OUT EN VDD1 VDD VSS TEST", "(an unknown pin TEST)"),
])
def test_other_pins_fail(pins, words, tmp_path):
    with pytest.raises(header.HeaderError) as error:
        header.deck(with_pins(tmp_path, pins), SUBCKT, kit.corner_named("typical"))
    print(error.value)
    assert f"has pins {pins} {words}, but a testbench takes" in str(error.value)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(header.HeaderError, match="no such netlist"):
        header.deck(tmp_path / "absent.spice", SUBCKT, kit.corner_named("typical"))


def test_sweep_of_a_core_with_out_is_that_of_the_same_core_with_out_inside(tmp_path):
    # the design, because the sweep reads the buffer nodes that the case core lacks
    print("header sweeps of the design at typical, with OUT a pin and with OUT inside")
    pin = header.simulate(NETLIST, SUBCKT, "typical", tmp_path / "pin")
    inside = header.simulate(with_pins(tmp_path, "XI XO EN VDD1 VDD VSS", NETLIST), SUBCKT, "typical",
                             tmp_path / "inside")
    print(f"V_G at 1.2 V: {pin.at('gate', 1.2):.6f} V and {inside.at('gate', 1.2):.6f} V, "
          f"V(OI) {pin.at('buffer_input', 1.2):.6f} V and {inside.at('buffer_input', 1.2):.6f} V")
    for name in ("gate", "inner", "detector_gate", "detector_source", *header.BUFFER_NODES, "source_current",
                 "supply_current"):
        assert getattr(pin, name) == pytest.approx(getattr(inside, name), rel=1e-6, abs=1e-12), name


# header bias in the model

BIAS = pierce.HeaderBias((1.0, 1.2), (0.5, 0.55), (0.5, 0.6), (0.9, 1.0), (0.6, 0.62), (0.58, 0.6), (0.1, 0.12),
                         (0.7, 0.8), vdd=1.2)


def test_header_bias_interpolates():
    drive, detector = BIAS.at(1.1)
    print(f"at 1.1 V: drive {drive:.4f} V, XMD {detector}")
    assert drive == pytest.approx(0.525, rel=1e-12, abs=0)
    assert detector == pierce.Operating(pytest.approx(0.4, rel=1e-12, abs=0), pytest.approx(0.95, rel=1e-12, abs=0), 0.0)


@pytest.mark.parametrize("bias, vdd1, words", [
    (BIAS, 1.2 + 1e-6, "outside the header sweep"),
    (BIAS, 1.0 - 1e-6, "outside the header sweep"),
    (replace(BIAS, drive=(0.5, math.nan)), 1.1, "not a number"),
    (replace(BIAS, drive=(0.5, "0.55")), 1.1, "not a number"),
    (replace(BIAS, drive=(0.5,)), 1.1, "two or more rising"),
    (replace(BIAS, vdd1=(1.2, 1.0)), 1.1, "two or more rising"),
    (replace(BIAS, drive=(0.5, 1.2 + 2e-3)), 1.2, "not between 0 and V_DD1"),
    (replace(BIAS, drive=(0.5, 0.0)), 1.2, "not between 0 and V_DD1"),
])
def test_garbled_header_bias_fails(bias, vdd1, words):
    print(f"{bias} at {vdd1} V, expecting: {words}")
    with pytest.raises(pierce.PierceError, match=words):
        bias.at(vdd1)


def test_buffer_bias_interpolates():
    found = BIAS.buffer(1.1)
    hand = {"XMO1P": (0.59, 0.61, 0.0), "XMO1N": (0.5, 0.48, 0.11), "XMO1E": (1.2, 0.11, 0.0),
            "XMOFN": (0.61, 0.02, 0.59), "XMOFP": (0.61, 0.02, 0.59), "XMO2P": (0.61, 0.45, 0.0),
            "XMO2N": (0.59, 0.75, 0.0)}
    for name, (vgs, vds, vsb) in hand.items():
        print(f"{name} at 1.1 V: {found[name]}, by hand V_GS {vgs:g} V, V_DS {vds:g} V, V_SB {vsb:g} V")
        assert found[name] == pierce.Operating(*(pytest.approx(value, rel=1e-12, abs=1e-12)
                                                 for value in (vgs, vds, vsb)))
    assert set(found) == set(pierce.BUFFER)


@pytest.mark.parametrize("input_voltage, output_voltage", [(0.62, 0.58), (0.58, 0.62)])
def test_transmission_gate_takes_its_source_at_the_right_end(input_voltage, output_voltage):
    bias = replace(BIAS, buffer_input=(input_voltage,) * 2, buffer_output=(output_voltage,) * 2)
    found = bias.buffer(1.2)
    print(f"V(OI) {input_voltage} V, V(OA) {output_voltage} V: XMOFN {found['XMOFN']}, XMOFP {found['XMOFP']}")
    assert found["XMOFN"] == pierce.Operating(pytest.approx(0.62, rel=1e-12, abs=0), pytest.approx(0.04, rel=1e-9, abs=0),
                                              pytest.approx(0.58, rel=1e-12, abs=0))
    assert found["XMOFP"] == pierce.Operating(pytest.approx(0.62, rel=1e-12, abs=0), pytest.approx(0.04, rel=1e-9, abs=0),
                                              pytest.approx(0.58, rel=1e-12, abs=0))


@pytest.mark.parametrize("bias, vdd1, words", [
    (replace(BIAS, buffer_input=()), 1.1, "no V\\(OI\\) of the output buffer"),
    (replace(BIAS, buffer_output=()), 1.1, "no V\\(OA\\) of the output buffer"),
    (replace(BIAS, buffer_source=()), 1.1, "no V\\(OS\\) of the output buffer"),
    (replace(BIAS, second_output=()), 1.1, "no V\\(OB\\) of the output buffer"),
    (pierce.HeaderBias((1.0, 1.2), (0.5, 0.55), (0.5, 0.6), (0.9, 1.0)), 1.1, "no V\\(OI\\)"),
    (replace(BIAS, buffer_input=(0.6, math.nan)), 1.1, "not a number"),
    (replace(BIAS, second_output=(0.7, "0.8")), 1.1, "not a number"),
    (replace(BIAS, buffer_source=(0.1, None)), 1.1, "not a number"),
    (replace(BIAS, buffer_output=(0.58,)), 1.1, "two or more rising"),
    (replace(BIAS, vdd=math.nan), 1.1, "not a supply"),
    (replace(BIAS, vdd="1.2"), 1.1, "not a supply"),
    (replace(BIAS, vdd=0.0), 1.1, "not a supply"),
])
def test_header_bias_without_a_whole_buffer_fails(bias, vdd1, words):
    print(f"{bias} at {vdd1} V, expecting: {words}")
    for use in (bias.at, bias.buffer):
        with pytest.raises(pierce.PierceError, match=words):
            use(vdd1)


@pytest.mark.parametrize("change, words", [
    ({"buffer_input": (0.6, 1.2 + 2e-3)}, "V\\(OI\\) = 1.202 V at V_DD1 = 1.2 V lies outside VSS to VDD"),
    ({"buffer_output": (0.58, -2e-3)}, "V\\(OA\\) = -0.002 V"),
    ({"buffer_source": (0.1, 1.2 + 2e-3)}, "V\\(OS\\) = 1.202 V"),
    ({"second_output": (0.7, -2e-3)}, "V\\(OB\\) = -0.002 V"),
    ({"buffer_input": (0.6, 1.1 + 2e-3), "vdd": 1.1}, "V\\(OI\\) = 1.102 V .* \\(1.1 V\\)"),
])
def test_buffer_node_outside_vdd_fails(change, words):
    bias = replace(BIAS, **change)
    with pytest.raises(pierce.PierceError, match=words):
        bias.buffer(1.2)


def test_buffer_node_at_the_rails_reads():
    found = replace(BIAS, buffer_input=(0.6, 1.2 + 0.5e-3), second_output=(0.7, -0.5e-3)).buffer(1.2)
    print(f"V(OI) 0.5 mV above VDD and V(OB) 0.5 mV below VSS: XMO1P {found['XMO1P']}, XMO2N {found['XMO2N']}")
    assert found["XMO1P"].vgs == 0.0 and found["XMO2N"].vds == 0.0


@pytest.mark.parametrize("vdd, fails", [(1.1, True), (1.2 + 2e-9, True), (1.2 - 2e-9, True), (1.2 + 0.5e-9, False)])
def test_sweep_at_another_vdd_fails(vdd, fails):
    conditions = pierce.Conditions(vdd1=1.1, vdd=vdd, header=BIAS)
    print(f"conditions at VDD = {vdd!r} V, the sweep at {BIAS.vdd} V")
    if not fails:
        assert pierce.header_bias(conditions)[0] == pytest.approx(0.525, rel=1e-12, abs=0)
        return
    with pytest.raises(pierce.PierceError, match="the header sweep ran at VDD = 1.2 V"):
        pierce.header_bias(conditions)


def test_drive_at_the_edges_reads():
    assert BIAS.at(1.2)[0] == pytest.approx(0.55, rel=1e-12, abs=0)
    assert BIAS.at(1.0)[0] == pytest.approx(0.5, rel=1e-12, abs=0)
    assert replace(BIAS, drive=(0.5, 1.2 + 0.5e-3)).at(1.2)[0] == 1.2


@pytest.mark.parametrize("bias", [None, "0.6", (0.55,)])
def test_core_without_header_bias_fails(bias, core, tables):
    print(f"bias point with header {bias!r}")
    with pytest.raises(pierce.PierceError, match="no gate voltage of the header source XMSRC"):
        pierce.bias_point(core, tables["typical"], pierce.Conditions(header=bias))
