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


def set_gate(value, point=-1):
    def change(rows):
        rows[point, 1] = value
        return rows
    return change


@pytest.mark.parametrize("change, rename, words", [
    (set_gate(math.nan), None, "not finite"),
    (set_gate(1.32 + 2e-3), None, "outside the rails"),
    (set_gate(-2e-3, 0), None, "outside the rails"),
    (lambda rows: rows[:-1], None, "bytes of data"),
    (None, (b"v(xdut.vg)", b"v(xdut.vx)"), "expected v-sweep v\\(xdut.vg\\)"),
])
def test_garbled_sweep_fails(change, rename, words, sweeps, tmp_path):
    folder = copied(sweeps["typical"], tmp_path / "garbled", change, rename)
    print(f"reading a garbled header sweep, expecting: {words}")
    with pytest.raises(header.HeaderError, match=words):
        header.read(folder, "typical")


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

def with_pins(folder, pins):
    """The buffered case core with its pin list replaced."""
    path = folder / "core.spice"
    path.write_text(BUFFERED.read_text().replace(BUFFERED_SUBCKT, f".subckt pierce_cascode {pins}\n", 1))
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
    print("header sweeps of the buffered case core at typical, with OUT a pin and with OUT inside")
    pin = header.simulate(BUFFERED, SUBCKT, "typical", tmp_path / "pin")
    inside = header.simulate(with_pins(tmp_path, "XI XO EN VDD1 VDD VSS"), SUBCKT, "typical", tmp_path / "inside")
    print(f"V_G at 1.2 V: {pin.at('gate', 1.2):.6f} V and {inside.at('gate', 1.2):.6f} V")
    for name in ("gate", "inner", "detector_gate", "detector_source", "source_current", "supply_current"):
        assert getattr(pin, name) == pytest.approx(getattr(inside, name), rel=1e-6, abs=1e-12), name


# header bias in the model

BIAS = pierce.HeaderBias((1.0, 1.2), (0.5, 0.55), (0.5, 0.6), (0.9, 1.0))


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


def test_drive_at_the_edges_reads():
    assert BIAS.at(1.2)[0] == pytest.approx(0.55, rel=1e-12, abs=0)
    assert BIAS.at(1.0)[0] == pytest.approx(0.5, rel=1e-12, abs=0)
    assert replace(BIAS, drive=(0.5, 1.2 + 0.5e-3)).at(1.2)[0] == 1.2


@pytest.mark.parametrize("bias", [None, "0.6", (0.55,)])
def test_core_without_header_bias_fails(bias, core, tables):
    print(f"bias point with header {bias!r}")
    with pytest.raises(pierce.PierceError, match="no gate voltage of the header source XMSRC"):
        pierce.bias_point(core, tables["typical"], pierce.Conditions(header=bias))
