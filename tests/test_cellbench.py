"""Cascoded core bench tests"""

import argparse
import json
import math
import shutil
import tomllib
from pathlib import Path

import numpy
import pytest

from eggtimer import cellbench, cli, kit, spice, zin
from eggtimer.netlist import read_subcircuit

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "cellbench"
BENCHES = ROOT / "benches"
NETLIST = ROOT / "design" / "pierce_cascode.spice"
SUBCKT = "pierce_cascode"
RESONATOR = ROOT / "build" / "resonators" / "resonator_1p05.inc"
LIMITS = ROOT / "signoff" / "pierce.limits.toml"
BUFFERED = Path(__file__).parent / "cases" / "cores" / "pierce_cascode_out.spice"
BUFFERED_SUBCKT = ".subckt pierce_cascode XI XO OUT EN VDD1 VDD VSS\n"


def run_of(corner, figures, seed=None):
    return cellbench.Run(kit.corner_named(corner, LIMITS), seed, Path("/runs") / corner, figures)


def headroom_run(corner, seed, xm1=0.04, xm1c=0.05, xm2=0.06, xm2c=0.07):
    figures = {"headroom_xm1": xm1, "headroom_xm1c": xm1c, "headroom_xm2": xm2, "headroom_xm2c": xm2c}
    return run_of(corner, figures, seed)


# picker and spread

@pytest.mark.parametrize("pairs, expected", [
    ([("a", 0.02), ("b", 0.03)], ("a", 0.02)),
    ([("b", 0.03), ("a", 0.02)], ("a", 0.02)),
    ([("a", -0.01), ("b", 0.0), ("c", -0.01)], ("a", -0.01)),
    ([("c", -0.01), ("b", 0.0), ("a", -0.01)], ("c", -0.01)),
])
def test_least_picks_smallest_and_first_of_ties(pairs, expected):
    print(f"least of {pairs}: {cellbench.least(pairs)}")
    assert cellbench.least(pairs) == expected


@pytest.mark.parametrize("pairs, expected", [
    ([("a", 12.0), ("b", 19.0)], ("b", 19.0)),
    ([("b", 19.0), ("a", 12.0)], ("b", 19.0)),
    ([("a", 19.0), ("b", 19.0)], ("a", 19.0)),
    ([("b", 19.0), ("a", 19.0)], ("b", 19.0)),
])
def test_largest_picks_largest_and_first_of_ties(pairs, expected):
    print(f"largest of {pairs}: {cellbench.largest(pairs)}")
    assert cellbench.largest(pairs) == expected


@pytest.mark.parametrize("pairs", [[("a", float("nan")), ("b", 1.0)], [("a", 1.0), ("b", float("inf"))], []])
def test_least_refuses_bad_values(pairs):
    with pytest.raises(cellbench.CellBenchError) as error:
        cellbench.least(pairs)
    print(error.value)


def test_spread_matches_numpy():
    values = [0.7211, 0.7405, 0.6983, 0.7812, 0.7534, 0.7090]
    found = cellbench.spread(values)
    print(f"spread {found:.6g} V, numpy {numpy.std(values, ddof=1):.6g} V")
    assert found == pytest.approx(numpy.std(values, ddof=1), rel=1e-12, abs=0)
    assert cellbench.spread([0.72]) is None


def test_spread_per_corner():
    runs = [run_of("ff_wcs_hot", {"vbn": vbn, "vbp": vbp}, seed)
            for seed, (vbn, vbp) in enumerate([(0.70, 0.30), (0.74, 0.36), (0.71, 0.33)], 1)]
    runs.append(run_of("ff_wcs_hot", {"vbn": 5.0, "vbp": 5.0}))
    found = cellbench.spreads(runs)
    print(found)
    assert found["ff_wcs_hot"]["samples"] == 3
    assert found["ff_wcs_hot"]["vbn"] == pytest.approx(numpy.std([0.70, 0.74, 0.71], ddof=1), rel=1e-12, abs=0)
    assert found["ff_wcs_hot"]["vbp"] == pytest.approx(numpy.std([0.30, 0.36, 0.33], ddof=1), rel=1e-12, abs=0)



def test_headroom_sigma_against_nominal():
    devices = ("xm1", "xm1c", "xm2", "xm2c")

    def figures(values):
        return dict({"vbn": 0.75, "vbp": 0.35}, **{f"headroom_{name}": value for name, value in zip(devices, values)})

    samples = [(0.040, 0.030, 0.050, 0.020), (0.050, 0.036, 0.040, 0.040), (0.045, 0.024, 0.060, 0.030)]
    runs = [run_of("sf_hot", figures(values), seed) for seed, values in enumerate(samples, 1)]
    runs.append(run_of("sf_hot", figures((0.046, 0.031, 0.052, 0.033))))
    found = cellbench.spreads(runs)
    lines = cellbench.sigma_lines(runs, found)
    print("\n".join(lines))

    # sigma of XM1C over 0.030, 0.036 and 0.024 V is 6.00 mV, and 31 mV over it is 5.17 sigma
    assert found["sf_hot"]["headroom_xm1c"] == pytest.approx(0.006, rel=1e-9, abs=0)
    assert lines[1] == "sf_hot XM1C: nominal +31.00 mV, sigma 6.00 mV, 5.17 sigma"
    assert lines[3] == "sf_hot XM2C: nominal +33.00 mV, sigma 10.00 mV, 3.30 sigma"
    assert len(lines) == 4

    # a corner with samples and no nominal run gives no line
    assert cellbench.sigma_lines(runs[:3], found) == []


# outputs and failed runs

def test_good_outputs_read():
    headroom = cellbench.read_figures(CASES / "headroom_good.out", cellbench.HEADROOM_FIGURES)
    leakage = cellbench.read_figures(CASES / "leakage_good.out", cellbench.LEAKAGE_FIGURES)
    print(headroom, leakage)
    assert headroom["headroom_xm2c"] == 0.00310807
    assert leakage["ipd_na"] == 2.72611


@pytest.mark.parametrize("output, names, words", [
    ("headroom_garbled.out", cellbench.HEADROOM_FIGURES, "headroom_xm1c = '0.18q349' is not a number"),
    ("headroom_missing.out", cellbench.HEADROOM_FIGURES, "printed no headroom_xm2c"),
    ("headroom_nan.out", cellbench.HEADROOM_FIGURES, "headroom_xm1 = nan is not finite"),
    ("leakage_garbled.out", cellbench.LEAKAGE_FIGURES, "ipd_na = '2.72611e' is not a number"),
    ("leakage_missing.out", cellbench.LEAKAGE_FIGURES, "printed no ipd_na"),
    ("leakage_nan.out", cellbench.LEAKAGE_FIGURES, "ipd_na = -nan is not finite"),
])
def test_bad_output_fails_naming_the_folder(output, names, words, tmp_path):
    folder = tmp_path / "sf_hot-seed7"
    folder.mkdir()
    shutil.copy(CASES / output, folder / cellbench.OUTPUT)
    print(f"reading {output}")
    with pytest.raises(cellbench.CellBenchError) as error:
        cellbench.read_figures(folder / cellbench.OUTPUT, names)
    print(f"  {error.value}")
    assert words in str(error.value)
    assert f"run in {folder} failed" in str(error.value)


def test_failed_run_fails_the_command(tmp_path, capsys):
    folder = tmp_path / "leakage"
    code = cli.main(["bench", "leakage", "--root", str(ROOT), "--corners", "typical", "--temps", "27",
                     "--ngspice", "false", "--folder", str(folder)])
    printed = capsys.readouterr()
    print(printed.err)
    assert code == 1
    assert f"{folder / 'typical_27C'}: ngspice exited with 1" in printed.err
    assert "bench leakage: FAIL" in printed.out


# pending rows

def test_listed_miss_rules(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open items\n"
                       "project:cascode:headroom:sf_hot:3      listed: XM2C in triode\n"
                       "project:cascode:headroom:ff_wcs_hot:5  listed: XM1C in triode\n"
                       "project:cascode:leakage:ff_bcs_hot     listed: header leakage\n")
    listed = cellbench.listed_rows(pending, cellbench.HEADROOM_KEY)
    print(f"listed headroom rows: {sorted(listed)}")
    assert listed == {"sf_hot:3", "ff_wcs_hot:5"}

    # pass a listed miss, fail an unlisted one
    listed_miss = [headroom_run("sf_hot", 3, xm2c=-0.002), headroom_run("ff_wcs_hot", 5, xm1c=-0.001)]
    lines, failed = cellbench.verdict(cellbench.headroom_checks(listed_miss), listed, cellbench.HEADROOM_KEY)
    print(lines)
    assert not failed
    assert lines == ["listed miss: sf_hot seed 3: XM2C headroom -2.0 mV",
                     "listed miss: ff_wcs_hot seed 5: XM1C headroom -1.0 mV"]
    lines, failed = cellbench.verdict(cellbench.headroom_checks([headroom_run("sf_hot", 4, xm2=-0.003)]), listed,
                                      cellbench.HEADROOM_KEY)
    print(lines)
    assert failed
    assert "miss: sf_hot seed 4: XM2 headroom -3.0 mV" in lines

    # fail a listed row that now passes, so that it is removed
    lines, failed = cellbench.verdict(
        cellbench.headroom_checks([headroom_run("sf_hot", 3), headroom_run("ff_wcs_hot", 5, xm1c=-0.001)]),
        listed, cellbench.HEADROOM_KEY)
    print(lines)
    assert failed
    assert "listed miss passes: sf_hot seed 3: XM1 headroom +40.0 mV, remove " \
           "project:cascode:headroom:sf_hot:3 from signoff/pending" in lines

    # pass a run that holds and has no row
    lines, failed = cellbench.verdict(cellbench.headroom_checks([headroom_run("sf_hot", 6)]), listed,
                                      cellbench.HEADROOM_KEY)
    print(lines)
    assert not failed


def test_zero_headroom_passes():
    checks = cellbench.headroom_checks([headroom_run("fs_hot", None, xm1c=0.0)])
    print(checks)
    assert checks[0].passes and checks[0].key == "fs_hot"


# leakage limit

def test_powerdown_limit_comes_from_the_specification():
    limit, temp = cellbench.powerdown_limit(LIMITS)
    print(f"power-down limit {limit:g} nA at {temp:g} C")
    assert math.isfinite(limit) and limit > 0
    assert temp == 27


@pytest.mark.parametrize("offset, listed, fails", [
    (-0.001, set(), False),
    (0.0, set(), False),
    (0.001, set(), True),
    (0.001, {"ff_bcs_hot"}, False),
    (-0.001, {"ff_bcs_hot"}, True),
])
def test_leakage_limit_edges(offset, listed, fails):
    limit, temp = cellbench.powerdown_limit(LIMITS)
    runs = [cellbench.Run(kit.Corner("ff_bcs_hot", "ff", temp, "bcs", "bcs"), None, Path("/runs/a"),
                          {"ipd_na": limit + offset}),
            cellbench.Run(kit.Corner("ff_bcs_hot", "ff", 125.0, "bcs", "bcs"), None, Path("/runs/b"),
                          {"ipd_na": 10 * limit})]
    lines, failed = cellbench.verdict(cellbench.leakage_checks(runs, limit, temp), listed, cellbench.LEAKAGE_KEY)
    print(f"{limit + offset:.3f} nA against {limit:g} nA, listed {sorted(listed)}: {lines}")
    assert failed is fails


# decks and real runs

def test_model_lines_mismatch():
    corner = kit.corner_named("sf_hot", LIMITS)
    nominal, mismatch = kit.model_lines(corner), kit.model_lines(corner, mismatch=True)
    print("\n".join(mismatch))
    assert mismatch[0].endswith(" mos_sf_mismatch") and nominal[0].endswith(" mos_sf")
    assert mismatch[1:] == nominal[1:]


@pytest.mark.parametrize("bench, seed", [(cellbench.HEADROOM_BENCH, None), (cellbench.LEAKAGE_BENCH, 3)])
def test_op_deck_swaps_supplies_and_core(bench, seed):
    corner = kit.corner_named("sf_hot", LIMITS)
    deck = cellbench.op_deck(BENCHES / bench, NETLIST, SUBCKT, corner, 1.08, seed).splitlines()
    models = kit.model_lines(corner, mismatch=seed is not None) + ([] if seed is None else [f".option seed={seed}"])
    print("\n".join(deck[:len(models) + 8]))
    assert deck[0] == (BENCHES / bench).read_text().splitlines()[0]
    assert deck[1:len(models) + 2] == [*models, f".include {NETLIST}"]
    for line in ("VDD1 VDD1 0 1.08", "VDD VDD 0 1.08", f"XDUT XI XO OUT EN VDD1 VDD 0 {SUBCKT}"):
        assert deck.count(line) == 1, line
    assert ("VEN EN 0 1.08" in deck) is (bench == cellbench.HEADROOM_BENCH)
    assert not any("{vdd}" in line for line in deck)


@pytest.mark.parametrize("bench, edit, words", [
    (cellbench.HEADROOM_BENCH, lambda text: text.replace("XDUT XI XO EN VDD1 VDD 0 pierce_cascode\n", ""),
     "the line 'XDUT XI XO EN VDD1 VDD 0 pierce_cascode' is there 0 times"),
    (cellbench.LEAKAGE_BENCH, lambda text: text.replace("XDUT XI XO EN VDD1 VDD 0 pierce_core",
                                                        "XDUT XI XO EN VDD1 VDD 0 pierce_cascode"),
     "the line 'XDUT XI XO EN VDD1 VDD 0 pierce_core' is there 0 times"),
    (cellbench.LEAKAGE_BENCH, lambda text: text.replace("VDD VDD 0 {vdd}\n", ""),
     "the line 'VDD VDD 0 {vdd}' is there 0 times"),
    (cellbench.HEADROOM_BENCH, lambda text: text.replace("VEN EN 0 {vdd}", "VEN EN 0 1.2"),
     "the line 'VEN EN 0 {vdd}' is there 0 times"),
    (cellbench.HEADROOM_BENCH, lambda text: text.replace("VDD1 VDD1 0 {vdd}", "VDD1 VDD1 0 {vdd}\nVDD1 VDD1 0 {vdd}"),
     "the line 'VDD1 VDD1 0 {vdd}' is there 2 times"),
    (cellbench.LEAKAGE_BENCH, lambda text: text.replace("XDUT XI XO EN VDD1 VDD 0 pierce_core",
                                                        "XDUT XI XO EN VDD1 VDD 0 pierce_core\n" * 2),
     "the line 'XDUT XI XO EN VDD1 VDD 0 pierce_core' is there 2 times"),
    (cellbench.LEAKAGE_BENCH, lambda text: text.replace("VEN EN 0 0", "VEN EN 0 0\nxdut XI XO EN VDD1 VDD 0 other"),
     ":6: 'xdut XI XO EN VDD1 VDD 0 other' names xdut again"),
    (cellbench.HEADROOM_BENCH, lambda text: text.replace("VEN EN 0 {vdd}", "VEN EN 0 {vdd}\nRLOAD XO 0 {vdd}"),
     ":11: 'RLOAD XO 0 {vdd}' is a line that eggtimer cannot render"),
])
def test_op_deck_refuses_a_missing_doubled_or_stray_line(bench, edit, words, tmp_path):
    path = tmp_path / bench
    path.write_text(edit((BENCHES / bench).read_text()))
    with pytest.raises(cellbench.CellBenchError) as error:
        cellbench.op_deck(path, NETLIST, SUBCKT, kit.corner_named("typical", LIMITS), cellbench.VDD)
    print(error.value)
    assert words in str(error.value) and str(path) in str(error.value)


def test_op_deck_refuses_an_unknown_bench(tmp_path):
    path = tmp_path / "other.sp"
    path.write_text((BENCHES / cellbench.HEADROOM_BENCH).read_text())
    with pytest.raises(cellbench.CellBenchError, match="no operating-point bench of eggtimer"):
        cellbench.op_deck(path, NETLIST, SUBCKT, kit.corner_named("typical", LIMITS), cellbench.VDD)


def test_zin_run_goes_through_simulate(monkeypatch, tmp_path):
    called = []

    def fake(deck, folder, names, ngspice="ngspice"):
        called.append((deck, folder, names))
        return {name: float(number) for number, name in enumerate(names)}

    monkeypatch.setattr(cellbench, "simulate", fake)
    corner = kit.corner_named("typical", LIMITS)
    run = cellbench.zin_run(NETLIST, SUBCKT, corner, RESONATOR, tmp_path / "run", seed=2, benches=BENCHES)
    print(run.figures)
    assert len(called) == 1 and called[0][2] == zin.FIGURES
    assert called[0][0] == cellbench.zin_deck(NETLIST, SUBCKT, corner, RESONATOR, cellbench.VDD, 2, BENCHES)
    assert list(run.figures) == ["gain_margin", "rezin_ohm", "imzin_ohm", "idd_op_ma", "v_xi", "v_xo"]
    assert run.figures["idd_op_ma"] == zin.FIGURES.index("idd_op_ma")


def test_zin_at_typical_matches_zin_simulate(tmp_path):
    corner = kit.corner_named("typical", LIMITS)
    bench = cellbench.zin_run(NETLIST, SUBCKT, corner, RESONATOR, tmp_path / "bench", benches=BENCHES)
    direct = zin.simulate(NETLIST, SUBCKT, corner, RESONATOR, tmp_path / "direct", bench=BENCHES / zin.BENCH)
    print(f"bench margin {bench.figures['gain_margin']}, zin.simulate {direct.gain_margin}")
    assert bench.figures["gain_margin"] == direct.gain_margin
    assert (tmp_path / "bench" / "run.sp").read_text() == (tmp_path / "direct" / "run.sp").read_text()


def test_mismatch_seeds_differ_and_repeat(tmp_path):
    corner = kit.corner_named("typical", LIMITS)
    runs = {}
    for label, seed in (("first", 1), ("again", 1), ("other", 2)):
        runs[label] = cellbench.zin_run(NETLIST, SUBCKT, corner, RESONATOR, tmp_path / label, seed=seed,
                                        benches=BENCHES)
        print(f"seed {seed} ({label}): {runs[label].figures}")
    deck = (tmp_path / "first" / "run.sp").read_text()
    assert " mos_tt_mismatch\n.lib " in deck and "\n.option seed=1\n" in deck
    assert runs["first"].figures == runs["again"].figures
    for name in ("gain_margin", "rezin_ohm", "idd_op_ma", "v_xi"):
        assert runs["first"].figures[name] != runs["other"].figures[name]


def test_headroom_of_m1_by_hand(tmp_path):
    corner = kit.corner_named("typical", LIMITS)
    bench = BENCHES / cellbench.HEADROOM_BENCH
    run = cellbench.op_run(bench, cellbench.HEADROOM_FIGURES, NETLIST, SUBCKT, corner, tmp_path / "bench")
    print(f"bench: {run.figures}")

    # print the nodes of M1 and the kit's own V_DSAT at the same operating point
    deck = cellbench.op_deck(bench, NETLIST, SUBCKT, corner, cellbench.VDD)
    deck = deck[:deck.index(".control")] + "\n".join([
        ".control", "op", "let drain = v(xdut.cn)", "let gate = v(xi)", "let vdsat = @n.xdut.xm1.nsg13_lv_nmos[vdss]",
        'echo "drain = $&drain"', 'echo "gate = $&gate"', 'echo "vdsat = $&vdsat"', ".endc", ".end", ""])
    spice.run(deck, tmp_path / "hand", init=kit.spiceinit())
    printed = spice.echoed(tmp_path / "hand" / "run.out", ("drain", "gate", "vdsat"))
    print(f"second run: {printed}")

    # M1 has its source and bulk on VSS, so V_DS is the drain voltage
    hand = printed["drain"] - abs(printed["vdsat"])
    print(f"XM1 headroom by hand {hand * 1e3:.4f} mV, bench {run.figures['headroom_xm1'] * 1e3:.4f} mV")
    assert run.figures["headroom_xm1"] == pytest.approx(hand, abs=2e-6, rel=0)
    assert run.figures["v_xi"] == pytest.approx(printed["gate"], abs=2e-6, rel=0)


# a core with the buffered clock OUT

def with_pins(folder, pins):
    """The buffered case core with its pin list replaced."""
    path = folder / "core.spice"
    path.write_text(BUFFERED.read_text().replace(BUFFERED_SUBCKT, f".subckt pierce_cascode {pins}\n", 1))
    return path


@pytest.mark.parametrize("bench", [cellbench.HEADROOM_BENCH, cellbench.LEAKAGE_BENCH])
@pytest.mark.parametrize("pins, line", [
    ("XI XO OUT EN VDD1 VDD VSS", "XDUT XI XO OUT EN VDD1 VDD 0 pierce_cascode"),
    ("XI XO EN VDD1 VDD VSS", "XDUT XI XO EN VDD1 VDD 0 pierce_cascode"),
    ("OUT VSS VDD VDD1 EN XO XI", "XDUT OUT 0 VDD VDD1 EN XO XI pierce_cascode"),
])
def test_op_deck_takes_the_pins_in_their_order_and_leaves_out_unloaded(bench, pins, line, tmp_path):
    deck = cellbench.op_deck(BENCHES / bench, with_pins(tmp_path, pins), SUBCKT, kit.corner_named("typical", LIMITS),
                             cellbench.VDD).splitlines()
    found = [text for text in deck if not text.startswith("*") and "OUT" in text.upper().split()]
    print(f"{bench}, pins {pins}: {found}")
    assert [text for text in deck if text.startswith("XDUT ")] == [line]
    assert found == ([line] if "OUT" in pins else [])


@pytest.mark.parametrize("pins, words", [
    ("XI OUT EN VDD1 VDD VSS", "(no XO)"),
    ("XI XO OUT EN VDD1 VDD VSS TEST", "(an unknown pin TEST)"),
])
def test_op_deck_refuses_other_pins(pins, words, tmp_path):
    netlist = with_pins(tmp_path, pins)
    with pytest.raises(cellbench.CellBenchError) as error:
        cellbench.op_deck(BENCHES / cellbench.LEAKAGE_BENCH, netlist, SUBCKT, kit.corner_named("typical", LIMITS),
                          cellbench.VDD)
    print(error.value)
    assert f"{netlist}: pierce_cascode has pins {pins} {words}, but a testbench takes" in str(error.value)


def test_leakage_of_a_core_with_out_sums_vdd1_and_vdd(tmp_path):
    corner = kit.corner_named("typical", LIMITS)
    run = cellbench.op_run(BENCHES / cellbench.LEAKAGE_BENCH, cellbench.LEAKAGE_FIGURES, BUFFERED, SUBCKT, corner,
                           tmp_path / "bench")

    # every source current read apart, EN's own included
    lines = [f"leakage by hand at {corner.name}", *kit.model_lines(corner), f".include {BUFFERED}",
             "VDD1 VDD1 0 1.2", "VDD VDD 0 1.2", "VEN EN 0 0", f"XDUT XI XO OUT EN VDD1 VDD 0 {SUBCKT}",
             ".option num_threads=1", ".control", "op", "option numdgt=10", "let one = i(vdd1)", "let two = i(vdd)",
             "let enable = i(ven)", 'echo "one = $&one"', 'echo "two = $&two"', 'echo "enable = $&enable"', ".endc",
             ".end", ""]
    spice.run("\n".join(lines), tmp_path / "hand", init=kit.spiceinit())
    found = {name: -value * 1e9 for name, value in
             spice.echoed(tmp_path / "hand" / "run.out", ("one", "two", "enable")).items()}
    print(f"bench {run.figures['ipd_na']:.4f} nA, by hand VDD1 {found['one']:.4f} nA, VDD {found['two']:.4f} nA, "
          f"EN source {found['enable']:.4f} nA")
    assert found["two"] > 0.01 * found["one"]
    assert run.figures["ipd_na"] == pytest.approx(found["one"] + found["two"], rel=1e-4, abs=1e-4)


def test_headroom_of_a_core_with_out_is_that_of_the_same_core_with_out_inside(tmp_path):
    corner = kit.corner_named("typical", LIMITS)
    bench = BENCHES / cellbench.HEADROOM_BENCH
    pin = cellbench.op_run(bench, cellbench.HEADROOM_FIGURES, BUFFERED, SUBCKT, corner, tmp_path / "pin")
    inside = cellbench.op_run(bench, cellbench.HEADROOM_FIGURES, with_pins(tmp_path, "XI XO EN VDD1 VDD VSS"), SUBCKT,
                              corner, tmp_path / "inside")
    print(f"OUT a pin: {pin.figures}")
    print(f"OUT inside: {inside.figures}")
    for name in cellbench.HEADROOM_FIGURES:
        assert pin.figures[name] == pytest.approx(inside.figures[name], rel=1e-6, abs=1e-9), name


# commands end to end

def test_zin_command_runs_a_corner_and_a_sample(tmp_path, capsys):
    folder = tmp_path / "zin"
    code = cli.main(["bench", "zin", "--root", str(ROOT), "--corners", "typical", "--sample-corner", "typical",
                     "--samples", "1", "--folder", str(folder)])
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    assert code == 0

    # compare the nominal run with a second run of zin.simulate
    direct = zin.simulate(NETLIST, SUBCKT, "typical", RESONATOR, tmp_path / "direct", bench=BENCHES / zin.BENCH)
    summary = json.loads((folder / cellbench.SUMMARY).read_text())
    print(f"command margin {summary['least_margin_corners']}, zin.simulate {direct.gain_margin}")
    assert summary["least_margin_corners"] == {"margin": direct.gain_margin, "at": "typical"}
    assert summary["least_margin_samples"]["at"] == "typical seed 1"
    assert "\n.option seed=1\n" in (folder / "typical-seed1" / "run.sp").read_text()


def test_headroom_command_gives_each_run_its_own_folder(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("# no headroom rows\n")
    folder = tmp_path / "headroom"
    code = cli.main(["bench", "headroom", "--root", str(ROOT), "--corners", "typical,sf_hot",
                     "--sample-corners", "typical", "--samples", "2", "--pending", str(pending),
                     "--folder", str(folder)])
    printed = capsys.readouterr().out
    print(printed)
    assert code == 0 and "bench headroom: PASS" in printed

    # one folder per run, right under the bench folder, each with its own deck
    summary = json.loads((folder / cellbench.SUMMARY).read_text())
    found = [(run["corner"], run["seed"], Path(run["folder"])) for run in summary["runs"]]
    assert found == [("typical", None, folder / "typical"), ("sf_hot", None, folder / "sf_hot"),
                     ("typical", 1, folder / "typical-seed1"), ("typical", 2, folder / "typical-seed2")]
    for corner, seed, run_folder in found:
        deck = (run_folder / "run.sp").read_text()
        print(f"{run_folder.name}: {corner}, seed {seed}")
        assert (f"\n.option seed={seed}\n" in deck) is (seed is not None)
    assert sorted(path.name for path in folder.iterdir() if path.is_dir()) == sorted(
        path.name for _, _, path in found)


def hand_leakage(corner, folder):
    """Power-down current in nA from a deck written here, the two supply currents read apart."""
    lines = [f"leakage by hand at {corner.name}", *kit.model_lines(corner), f".include {NETLIST}",
             "VDD1 VDD1 0 1.2", "VDD VDD 0 1.2", "VEN EN 0 0", f"XDUT XI XO OUT EN VDD1 VDD 0 {SUBCKT}",
             ".option num_threads=1", ".control", "op", "option numdgt=10", "let one = i(vdd1)", "let two = i(vdd)",
             'echo "one = $&one"', 'echo "two = $&two"', ".endc", ".end", ""]
    spice.run("\n".join(lines), folder, init=kit.spiceinit())
    found = spice.echoed(folder / "run.out", ("one", "two"))
    return -(found["one"] + found["two"]) * 1e9


def test_leakage_command_fails_a_listed_row_that_passes(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("project:cascode:leakage:typical  listed for this test\n")
    folder = tmp_path / "leakage"
    code = cli.main(["bench", "leakage", "--root", str(ROOT), "--corners", "typical", "--temps", "27",
                     "--pending", str(pending), "--folder", str(folder)])
    printed = capsys.readouterr().out
    print(printed)
    assert code == 1 and "bench leakage: FAIL" in printed
    assert "listed miss passes: typical at 27 C" in printed

    # compare the summary with a deck written by hand
    summary = json.loads((folder / cellbench.SUMMARY).read_text())
    hand = hand_leakage(kit.corner_named("typical", LIMITS), tmp_path / "hand")
    print(f"command {summary['largest']['27']}, by hand {hand:.4f} nA")
    assert summary["failed"] is True
    assert summary["largest"]["27"]["ipd_na"] == pytest.approx(hand, rel=1e-4, abs=1e-3)


def test_leakage_without_the_limit_temperature_fails(tmp_path, capsys):
    folder = tmp_path / "leakage"
    code = cli.main(["bench", "leakage", "--root", str(ROOT), "--corners", "typical", "--temps", "125",
                     "--folder", str(folder)])
    printed = capsys.readouterr().out
    print(printed)
    assert "powerdown_current row is not checked" in printed
    assert code == 1 and "bench leakage: FAIL" in printed


# output buffer and its cost in gain margin

def buffer_groups():
    """Device names of the design's groups that draw the output buffer, read from the design file."""
    design = tomllib.loads((ROOT / "design" / "pierce_cascode.toml").read_text())
    titles = ("output buffer input", "clock valid", "latch")
    return [device["name"] for group in design["group"] if group["title"].startswith(titles)
            for device in group["devices"]]


def test_the_walk_from_out_finds_the_buffer_groups_of_the_design():
    _, found = cellbench.buffer_devices(NETLIST, SUBCKT)
    print(f"{len(found)} devices: {' '.join(found)}")
    assert sorted(found) == sorted(buffer_groups())


def test_the_core_without_its_buffer_keeps_every_other_line(tmp_path):
    bare = tmp_path / "bare.spice"
    removed = cellbench.without_buffer(NETLIST, SUBCKT, bare)
    before, after = NETLIST.read_text().splitlines(), bare.read_text().splitlines()
    assert len(before) - len(after) == len(removed) == len(buffer_groups())
    assert ".subckt pierce_cascode XI XO EN VDD1 VDD VSS" in after
    assert "*.PININFO XI:B XO:B EN:I VDD1:B VDD:B VSS:B" in after
    kept = [line for line in before if line.split()[:1] not in ([name] for name in removed)]
    changed = [(old, new) for old, new in zip(kept, after) if old != new]
    assert len(changed) == 2 and all("OUT" in old and "OUT" not in new for old, new in changed)
    core = read_subcircuit(bare, SUBCKT)
    assert not {"OI", "OA", "OUT", "VLD", "LQ"} & {net for device in core.devices.values()
                                                   for net in device.nets.values()}


@pytest.mark.parametrize("cost, passes", [(0.1001, False), (0.0999, True)])
def test_the_buffer_may_cost_at_most_0_1_of_margin(cost, passes):
    check, = cellbench.buffer_checks([("ff_bcs_cold", 4.5 - cost, 4.5)])
    print(check.text)
    assert check.passes is passes and check.key == "ff_bcs_cold"
    assert f"costs {cost:.3f} of gain margin" in check.text


@pytest.mark.parametrize("pairs", [
    [("typical", 4.50, 4.54), ("ff_bcs_cold", 4.66, 4.76)],
    [("ff_bcs_cold", 4.66, 4.76), ("typical", 4.50, 4.54)],
])
def test_the_dearest_corner_is_picked_in_both_orders(pairs):
    assert cellbench.dearest(pairs)[0] == "ff_bcs_cold"


def test_a_core_without_out_or_a_garbled_netlist_is_refused(tmp_path):
    plain = ROOT / "design" / "pierce_core.spice"
    with pytest.raises(cellbench.CellBenchError, match="has no pin OUT"):
        cellbench.buffer_devices(plain, "pierce_core")
    garbled = tmp_path / "core.spice"
    garbled.write_text(NETLIST.read_text().replace("XMOUN OUT NB VSS VSS sg13_lv_nmos w=2.5u", "XMOUN OUT NB VSS VSS sg13_lv_nmos w=2.5q"))
    with pytest.raises(cellbench.CellBenchError):
        cellbench.buffer_devices(garbled, SUBCKT)
    with pytest.raises(cellbench.CellBenchError, match="no corner"):
        cellbench.dearest([])


def test_the_buffer_bench_runs_both_cores_at_a_corner(tmp_path, capsys):
    print("zin of the core with and without its buffer at typical, two runs")
    listed = tmp_path / "pending"
    listed.write_text("")
    parser = argparse.ArgumentParser()
    cellbench.add_parser(parser.add_subparsers())
    arguments = parser.parse_args(["bench", "buffer", "--corners", "typical", "--workers", "2",
                                   "--folder", str(tmp_path / "out"), "--pending", str(listed),
                                   "--netlist", str(NETLIST), "--include", str(RESONATOR)])
    assert arguments.run(arguments) == 0
    text = capsys.readouterr().out
    summary = json.loads((tmp_path / "out" / "summary.json").read_text())
    margins = summary["margins"]["typical"]
    direct = cellbench.zin_run(NETLIST, SUBCKT, kit.corner_named("typical"), RESONATOR, tmp_path / "direct")
    assert margins["with"] == pytest.approx(direct.figures["gain_margin"], rel=1e-9, abs=0)
    assert abs(margins["without"] - margins["with"]) <= cellbench.BUFFER_COST
    assert f"largest cost of the buffer: {margins['without'] - margins['with']:.3f} at typical" in text
