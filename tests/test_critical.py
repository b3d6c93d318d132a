"""Critical current bench"""

from pathlib import Path

import pytest

from eggtimer import benches, critical, gmid, kit, pierce, sizing, zin
from eggtimer import resonator as bvd

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "critical"
INCLUDE = ROOT / "build" / "resonators" / "resonator_1p05.inc"
R_M = 82.0
GOOD = [0.4, 0.41, 0.42]


def sweep(*margins, start=0.4, step=0.01):
    points = [critical.Point(round(start + number * step, 6), 1e-6 * (number + 1), -margin * R_M, R_M)
              for number, margin in enumerate(margins)]
    return critical.Sweep(points)


def test_good_output_reads_and_crosses_by_hand():
    found = critical.read_sweep(CASES / "good.out", R_M, GOOD)
    print(found.points)
    assert [point.margin for point in found.points] == pytest.approx([-5 / 82, 0.5, 1.5], rel=1e-6, abs=0)

    # margin 0.5 at 0.41 V and 1.5 at 0.42 V: halfway, 0.415 V and 1.35 uA
    vdd1, current = found.crossing()
    print(f"crossing at {vdd1:.4f} V, {current * 1e6:.3f} uA")
    assert vdd1 == pytest.approx(0.415, rel=1e-6, abs=0)
    assert current == pytest.approx(1.35e-6, rel=1e-6, abs=0)


def test_crossing_is_the_first_rising_one():
    # rises through 1, peaks, falls back below 1 and rises again
    found = sweep(0.2, 0.8, 1.4, 1.1, 0.9, 1.2)
    vdd1, _ = found.crossing()
    print(f"crossing at {vdd1:.4f} V")
    assert vdd1 == pytest.approx(0.41 + 0.01 * 0.2 / 0.6, rel=1e-6, abs=0)


def test_sweep_that_never_crosses_gives_none():
    found = sweep(0.1, 0.5, 0.9, 0.95)
    assert found.crossing() is None
    assert found.best.margin == pytest.approx(0.95, rel=1e-6, abs=0)


def test_margin_above_one_at_the_start_fails():
    with pytest.raises(critical.CriticalError, match="crossing lies below the sweep"):
        sweep(1.2, 1.5).crossing()


@pytest.mark.parametrize("margins, best", [((0.5, 2.0, 1.5), 0.41), ((0.5, 1.5, 2.0), 0.42)])
def test_best_point_in_both_orders(margins, best):
    assert sweep(*margins).best.vdd1 == pytest.approx(best, rel=1e-6, abs=0)


@pytest.mark.parametrize("case, words", [
    ("garbled_point.out", "is not three numbers"),
    ("short_point.out", "is not three finite numbers"),
    ("nan_point.out", "is not three finite numbers"),
    ("missing_point.out", "2 points printed, expected 3"),
    ("missing.out", "no ngspice output"),
])
def test_bad_output_fails(case, words):
    with pytest.raises(critical.CriticalError) as error:
        critical.read_sweep(CASES / case, R_M, GOOD)
    print(f"{case}: {error.value}")
    assert words in str(error.value)
    assert str(CASES / case) in str(error.value)


def test_output_of_other_supplies_fails():
    with pytest.raises(critical.CriticalError, match="expected 3"):
        critical.read_sweep(CASES / "good.out", R_M, [0.4, 0.41, 0.43])


def test_supplies_hold_the_extra_point():
    values = critical.supplies([1.2345])
    print(f"{len(values)} supplies from {values[0]} V to {values[-1]} V")
    assert values[0] == critical.START and values[-1] == critical.STOP
    assert 1.2345 in values and len(values) == round((critical.STOP - critical.START) / critical.STEP) + 2
    assert values == sorted(values)


def start_netlist(topology, folder, subckt):
    """The 1.05 GHz resonator and the first start point of a topology, written as a netlist."""
    resonator = bvd.find(bvd.read_table(ROOT / "data" / "resonators.csv"), "1.05")
    design = sizing.Design.starts(topology)[0]
    netlist = sizing.write_netlist(design, folder / "core.spice", subckt, "1.05", "tests/test_critical.py")
    return resonator, design, netlist, design.conditions(sizing.conditions_for(topology))


def tool_critical_current(design, resonator, conditions):
    tables = gmid.sweep([kit.corner_named("typical")], folder=ROOT / "build" / "gmid")["typical"]
    search, current = pierce.critical_current(design.core(), tables, resonator, conditions)
    print(f"tool: {search.vdd1:.4f} V at {current * 1e3:.4f} mA")
    return current


@pytest.fixture(scope="module")
def start_core(tmp_path_factory):
    folder = tmp_path_factory.mktemp("critical")
    return (folder, *start_netlist("cascode", folder, "pierce_start"))


def test_crossing_against_a_second_run(start_core):
    folder, resonator, design, netlist, conditions = start_core
    typical = kit.corner_named("typical")
    found = critical.simulate(netlist, "pierce_start", typical, resonator, INCLUDE, conditions, folder / "sweep")
    vdd1, current = found.crossing()

    # rerun the bench with the interpolated supply as a point of its own
    second = critical.simulate(netlist, "pierce_start", typical, resonator, INCLUDE, conditions, folder / "second",
                               extra=[vdd1])
    point = second.at(round(vdd1, 6))
    print(f"crossing {vdd1:.4f} V at {current * 1e3:.4f} mA; run there: margin {point.margin:.4f}, "
          f"{point.current * 1e3:.4f} mA")
    assert point.margin == pytest.approx(1.0, abs=0.03)
    assert point.current == pytest.approx(current, rel=0.03, abs=0)

    # and the tool's own critical current
    assert tool_critical_current(design, resonator, conditions) == pytest.approx(current, rel=0.25, abs=0)


def test_missing_ngspice_fails(start_core):
    folder, resonator, _, netlist, conditions = start_core
    with pytest.raises(benches.BenchError) as error:
        critical.simulate(netlist, "pierce_start", kit.corner_named("typical"), resonator, INCLUDE, conditions,
                          folder / "none", ngspice="no-such-ngspice")
    print(error.value)
    assert "ngspice not found" in str(error.value) and "no-such-ngspice" in str(error.value)


def test_missing_resonator_include_fails(start_core, tmp_path):
    folder, resonator, _, netlist, conditions = start_core
    with pytest.raises(benches.BenchError, match="no resonator include"):
        critical.simulate(netlist, "pierce_start", kit.corner_named("typical"), resonator,
                          tmp_path / "none.inc", conditions, folder / "none")


def test_plain_core_sweeps_without_gate_sources(tmp_path):
    resonator, design, netlist, conditions = start_netlist("plain", tmp_path, "pierce_plain")
    typical = kit.corner_named("typical")
    deck = benches.render(critical.BENCH, netlist, "pierce_plain", typical, INCLUDE, conditions,
                          supplies=critical.supplies())
    assert "VBN" not in deck and "XDUT XI XO EN VDD1 VDD 0 pierce_plain" in deck
    found = critical.simulate(netlist, "pierce_plain", typical, resonator, INCLUDE, conditions, tmp_path / "run")
    _, current = found.crossing()
    print(f"plain start core: critical current {current * 1e3:.4f} mA from ngspice")
    assert tool_critical_current(design, resonator, conditions) == pytest.approx(current, rel=0.25, abs=0)


def test_sweep_point_against_the_zin_testbench(start_core):
    folder, resonator, design, netlist, _ = start_core
    conditions = design.conditions(sizing.conditions_for("cascode", wiring=False))
    found = critical.simulate(netlist, "pierce_start", kit.corner_named("typical"), resonator, INCLUDE, conditions,
                              folder / "point").at(1.2)
    bias = zin.GateBias(conditions.vbn, conditions.vbp, 1 / conditions.bias_conductance, conditions.decap)
    run = zin.simulate(netlist, "pierce_start", "typical", INCLUDE, folder / "zin", vdd1=1.2, bias=bias)
    print(f"Re(Z_in) at 1.2 V: sweep {found.rezin:.3f} ohm at {found.current * 1e3:.4f} mA, "
          f"zin testbench {run.rezin_ohm:.3f} ohm at {run.idd1_ma:.4f} mA")
    assert found.rezin == pytest.approx(run.rezin_ohm, rel=1e-3, abs=0)
    assert found.current * 1e3 == pytest.approx(run.idd1_ma, rel=1e-3, abs=0)


def test_margin_of_exactly_one_at_the_start_fails():
    with pytest.raises(critical.CriticalError, match="crossing lies below the sweep"):
        sweep(1.0, 1.5).crossing()
