"""Comparison of the tool's predictions with ngspice"""

import math
from types import SimpleNamespace

import pytest

from eggtimer import critical, growth, prediction

BEST = (1.2, 4.0)


def figures(margin=4.0, rezin=-328.0, tau=100e-9, current=0.1e-3):
    return prediction.Figures(margin, rezin, tau, current, BEST)


def compared(name="1.05", **tool):
    return prediction.compare(name, "cascode", 1.2, figures(**tool), figures())


@pytest.mark.parametrize("figure, value, passes", [
    ("current", 0.124e-3, True), ("current", 0.076e-3, True),
    ("current", 0.126e-3, False), ("current", 0.074e-3, False),
    ("tau", 124e-9, True), ("tau", 76e-9, True),
    ("tau", 126e-9, False), ("tau", 74e-9, False),
    ("rezin", -328.0 * 1.095, True), ("rezin", -328.0 * 0.905, True),
    ("rezin", -328.0 * 1.105, False), ("rezin", -328.0 * 0.895, False),
])
def test_limits(figure, value, passes):
    comparison = compared(**{figure: value})
    print(f"{figure} {value:g}: error {comparison.errors[figure] * 100:+.2f} %, misses {comparison.misses}")
    assert comparison.passes is passes
    assert all(name in comparison.errors for name in ("current", "tau", "rezin"))


def test_error_sign_follows_the_tool():
    comparison = compared(current=0.12e-3, tau=80e-9)
    assert comparison.errors["current"] == pytest.approx(0.2, rel=1e-6, abs=0)
    assert comparison.errors["tau"] == pytest.approx(-0.2, rel=1e-6, abs=0)


@pytest.mark.parametrize("first, second, picked", [(0.05, -0.2, "1.17"), (-0.2, 0.05, "1.05")])
def test_worst_resonator_in_both_orders(first, second, picked):
    comparisons = [compared("1.05", tau=100e-9 * (1 + first)), compared("1.17", tau=100e-9 * (1 + second))]
    found = prediction.worst(comparisons, "tau")
    print(f"errors {first:+} and {second:+}: worst {found.name}")
    assert found.name == picked


def test_worst_with_a_nan_error_fails():
    comparison = compared()
    comparison.errors["tau"] = math.nan
    with pytest.raises(prediction.PredictionError, match="not a number"):
        prediction.worst([comparison], "tau")


def test_no_start_on_either_side_is_a_miss():
    tool = prediction.Figures(0.9, -74.0, None, None, (1.32, 0.904))
    measured = prediction.Figures(0.88, -72.0, None, None, (1.32, 0.885))
    comparison = prediction.compare("1.64", "cascode", None, tool, measured)
    print(comparison.misses)
    assert not comparison.passes
    assert "neither the tool (best margin 0.904 at 1.32 V) nor ngspice (best margin 0.885 at 1.32 V)" in \
        comparison.misses[0]


def test_start_on_one_side_only_is_a_miss():
    tool = prediction.Figures(0.9, -74.0, None, None, (1.32, 0.904))
    comparison = prediction.compare("1.64", "cascode", None, tool, figures(margin=1.3))
    assert comparison.misses == ["the tool finds no V_DD1 that starts it, ngspice gives margin 4.000 at 1.20 V"]
    growing = prediction.compare("1.05", "cascode", 1.2, figures(), figures(tau=None))
    assert growing.misses == ["tau: ngspice gives none"]


def test_listed_miss_does_not_fail():
    misses = [compared("1.64", tau=200e-9)]
    lines, failed = prediction.verdict(misses, {"1.64"})
    print(lines)
    assert not failed and lines[0].startswith("listed prediction miss: 1.64 GHz")


def test_unlisted_miss_fails():
    lines, failed = prediction.verdict([compared("1.05", tau=200e-9)], {"1.64"})
    print(lines)
    assert failed
    assert lines[0].startswith(f"{prediction.MISS}: 1.05 GHz: tau off by +100.0 %")
    assert "listed miss for no checked resonator" in lines[1]


def test_listed_miss_that_passes_fails():
    lines, failed = prediction.verdict([compared("1.64")], {"1.64"})
    print(lines)
    assert failed and "remove project:check:prediction:1.64" in lines[0]


def test_pending_rows_are_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("pierce:spec:gain_margin  unmet\nproject:check:prediction:1.64  neither starts it\n"
                       "project:check:margin_vs_tool  not built yet\n")
    assert prediction.listed_misses(pending) == {"1.64"}
    with pytest.raises(prediction.PredictionError, match="no pending list"):
        prediction.listed_misses(tmp_path / "none")


def test_row_prints_both_sides_and_the_errors():
    comparison = prediction.compare("1.05", "cascode", 1.2, figures(current=0.12e-3, tau=70e-9, rezin=-344.4),
                                    figures())
    printed = prediction.row(comparison)
    print(printed)
    assert printed[:5] == ("1.05", "cascode", "1.2000 V", "4.000", "4.000")
    assert printed[5] == "-5.0 %"
    assert printed[6:9] == ("0.1200", "0.1000", "+20.0 %")
    assert printed[9:] == ("70.0", "100.0", "-30.0 %", "miss")


def test_margin_of_exactly_one_does_not_start():
    tool = prediction.Figures(0.9, -74.0, None, None, (1.32, 0.904))
    comparison = prediction.compare("1.64", "cascode", None, tool, figures(margin=1.0))
    print(comparison.misses)
    assert comparison.misses[0].startswith("neither")


def test_ngspice_figures_take_the_crossing(monkeypatch, tmp_path):
    # margin 0.5 at 1.1 V and 1.5 at 1.2 V, so the crossing is halfway, at 1.5 mA
    found = critical.Sweep([critical.Point(1.1, 1e-3, -0.5 * 82, 82.0), critical.Point(1.2, 2e-3, -1.5 * 82, 82.0)])
    monkeypatch.setattr(critical, "simulate", lambda *arguments, **settings: found)
    sized = SimpleNamespace(resonator=SimpleNamespace(r_m=82.0), conditions=SimpleNamespace(vdd1=1.2), subckt="x",
                            started=False)
    netlist = tmp_path / "core.spice"
    netlist.write_text("")
    result = prediction.ngspice_figures(sized, None, None, netlist, tmp_path)
    print(result)
    assert result.current == pytest.approx(1.5e-3, rel=1e-6, abs=0)
    assert result.margin == pytest.approx(1.5, rel=1e-6, abs=0) and result.tau is None
    assert result.best == (1.2, pytest.approx(1.5, rel=1e-6, abs=0))


@pytest.mark.parametrize("margin, started, grows", [
    (1.5, True, True),
    (1.0, True, False),
    (1.5, False, False),
])
def test_growth_runs_only_for_a_started_core_above_one(margin, started, grows, monkeypatch, tmp_path):
    found = critical.Sweep([critical.Point(1.1, 1e-3, -0.5 * 82, 82.0),
                            critical.Point(1.2, 2e-3, -margin * 82, 82.0)])
    monkeypatch.setattr(critical, "simulate", lambda *arguments, **settings: found)
    calls = []

    # record the run length asked of the growth bench, and give a fixed tau
    def grown(netlist, subckt, corner, resonator, include, conditions, folder, cycles, ngspice="ngspice"):
        calls.append(cycles)
        return growth.Growth(120e-9, 1e-3, 20, 100, cycles, folder)

    monkeypatch.setattr(growth, "simulate", grown)
    resonator = SimpleNamespace(name="1.05", r_m=82.0, l_m=18e-6, f_s=1.05e9)
    sized = SimpleNamespace(resonator=resonator, conditions=SimpleNamespace(vdd1=1.2), subckt="x", started=started)
    netlist = tmp_path / "core.spice"
    netlist.write_text("")
    result = prediction.ngspice_figures(sized, None, None, netlist, tmp_path)
    print(f"margin {margin}, started {started}: growth runs {calls}, tau {result.tau}")
    assert result.margin == pytest.approx(margin, rel=1e-6, abs=0)
    if grows:
        assert calls == [growth.run_cycles(resonator, margin)]
        assert result.tau == 120e-9
    else:
        assert calls == [] and result.tau is None


def test_missing_netlist_fails(tmp_path):
    sized = SimpleNamespace(resonator=None, conditions=None, subckt="x", started=True)
    with pytest.raises(prediction.PredictionError, match="no netlist of the sized core"):
        prediction.ngspice_figures(sized, None, None, tmp_path / "none.spice", tmp_path)


def test_unlisted_miss_alone_fails():
    lines, failed = prediction.verdict([compared("1.05", tau=200e-9)], set())
    assert failed and lines == ["prediction miss: 1.05 GHz: tau off by +100.0 % (limit 25 %)"]


def test_listed_name_of_no_resonator_is_named():
    lines, failed = prediction.verdict([compared("1.05")], {"1.64"})
    assert failed and lines == ["listed miss for no checked resonator: project:check:prediction:1.64"]
    assert prediction.verdict([compared("1.05")], set()) == ([], False)


def test_listed_row_of_a_resonator_left_out_of_the_run_stands():
    table = ["0.84", "1.05", "1.17", "1.30", "1.64"]
    print("1.05 GHz checked alone, with 1.64 listed and 2.00 listed")
    assert prediction.verdict([compared("1.05")], {"1.64"}, table) == ([], False)
    lines, failed = prediction.verdict([compared("1.05")], {"1.64", "2.00"}, table)
    assert failed and lines == ["listed miss for no checked resonator: project:check:prediction:2.00"]


def test_check_takes_the_tool_figures_it_is_given(monkeypatch, tmp_path):
    def refuse(*arguments):
        raise AssertionError("the tool's figures were computed again")

    monkeypatch.setattr(prediction, "tool_figures", refuse)
    monkeypatch.setattr(prediction, "ngspice_figures", lambda *arguments: figures())
    monkeypatch.setattr(prediction.sizing, "netlist_path", lambda folder, sized: folder)
    monkeypatch.setattr(prediction.sizing, "typical_of", lambda tables: SimpleNamespace(corner=None))
    pending = tmp_path / "pending"
    pending.write_text("")
    chosen = {name: SimpleNamespace(resonator=SimpleNamespace(name=name), subckt=f"core_{name}",
                                    topology="cascode", vdd1=1.2) for name in ("1.05", "1.17")}
    tool = {"core_1.05": figures(), "core_1.17": figures(tau=200e-9)}
    monkeypatch.setattr(prediction.bvd, "include_path", lambda folder, resonator: tmp_path)
    ordered, failed = prediction.check(chosen, {}, tmp_path, tmp_path, tmp_path, pending, workers=1,
                                       log=print, tool=tool)
    assert [comparison.name for comparison in ordered] == ["1.05", "1.17"]
    assert failed and ordered[0].passes and not ordered[1].passes
