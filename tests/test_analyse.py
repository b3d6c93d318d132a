"""Corner report and the installed command"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from eggtimer import analyse, cli, gmid, kit, pierce
from eggtimer import resonator as bvd

ROOT = Path(__file__).parents[1]
CACHE = ROOT / "build" / "gmid"


def search(scan, vdd1=None, below_range=False):
    return pierce.SupplySearch(1.0, scan, vdd1, below_range)


def result(corner, margin):
    return SimpleNamespace(corner=corner, gain_margin=margin)


def test_critical_current_text():
    below = search([(0.4, 1.3), (0.42, 1.4)], vdd1=0.4, below_range=True)
    never = search([(0.4, 0.2), (0.42, 0.3)])
    found = search([(0.4, 0.8), (0.42, 1.1)], vdd1=0.415)
    texts = [analyse.critical_text(below, 0.05e-3), analyse.critical_text(never, None),
             analyse.critical_text(found, 0.1234e-3)]
    print(f"below the range, never started, found: {texts}")
    assert texts == ["below 0.4 V", "not reached", "0.123"]


def table_column(printed, heading):
    lines = printed.splitlines()
    head = next(number for number, line in enumerate(lines) if heading in line)
    cells = [re.split(r"\s{2,}", lines[number].strip()) for number in (head, head + 1)]
    return dict(zip(*cells))[heading]


def test_core_that_never_starts_reads_not_reached(capsys):
    argv = ["analyse", "--resonator", "1.64", "--topology", "plain", "--corners", "typical",
            "--folder", str(CACHE)]
    assert cli.main(argv) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "no start" in printed
    assert table_column(printed, "I_crit mA") == "not reached"
    assert "below 0.4 V" not in printed


def test_cascoded_core_reports_its_bias_cell(capsys, tmp_path):
    argv = ["analyse", "--topology", "cascode", "--corners", "typical,ff_bcs_hot", "--folder", str(CACHE),
            "--op-folder", str(tmp_path)]
    assert cli.main(argv) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "cascode core pierce_cascode from design/pierce_cascode.spice" in printed
    assert "gates from the core's own bias cell" in printed
    cell = printed.split("bias cell:")[1]
    assert cell.count("ff_bcs_hot  ") == 1

    # every figure of the first corner's row is a number
    for heading in ("margin", "header mA", "cell mA", "V_X V", "VBN V", "VBP V", "M1 mV", "M1C mV", "M2 mV",
                    "M2C mV"):
        value = float(table_column(cell, heading))
        print(f"typical {heading}: {value:g}")
        assert math.isfinite(value)
    assert 0 < float(table_column(cell, "cell mA")) < float(table_column(cell, "header mA"))
    assert float(table_column(cell, "VBP V")) < float(table_column(cell, "V_X V")) < float(table_column(cell, "VBN V"))


def test_reference_core_keeps_its_gate_sources(capsys):
    argv = ["analyse", "--topology", "reference", "--corners", "typical", "--folder", str(CACHE), "--bias-kohm", "0"]
    assert cli.main(argv) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "cascode core pierce_cascode from design/cascode_reference.spice" in printed
    assert "cascode gates VBN 0.75 V, VBP V_DD1 - 0.85 V, ideal sources" in printed
    assert "bias cell:" not in printed


def reported(monkeypatch):
    """Conditions and results of every report that analyse prints, kept at full precision."""
    found = []
    report = analyse.report

    def kept(core, tables, resonator, conditions, margin=None):
        results = report(core, tables, resonator, conditions, margin)
        found.append((conditions, results))
        return results

    monkeypatch.setattr(analyse, "report", kept)
    return found


def test_reference_core_default_gate_resistance(capsys, monkeypatch):
    found = reported(monkeypatch)
    argv = ["analyse", "--topology", "reference", "--corners", "typical", "--folder", str(CACHE)]
    for extra in ([], ["--bias-kohm", "20"], ["--bias-kohm", "40"]):
        print(f"analyse of the reference core with {extra or 'the defaults'}")
        assert cli.main(argv + extra) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert printed.count("VBP V_DD1 - 0.85 V, 20 kohm and 5 pF") == 2
    (default, [typical]), (twenty, [again]), (forty, [far]) = found

    # the fixed-gate model built here at 20 kohm and 5 pF
    hand = pierce.Conditions(vdd1=1.2, vbn=0.75, vbp_below=0.85, bias_conductance=1 / 20e3, decap=5e-12)
    core = pierce.Core.from_netlist(ROOT / "design" / "cascode_reference.spice", "pierce_cascode")
    tables = gmid.sweep([kit.corner_named("typical")], folder=CACHE)["typical"]
    resonator = bvd.find(bvd.read_table(ROOT / "data" / "resonators.csv"), "1.05")
    expected = pierce.analyse(core, tables, resonator, hand)
    print(f"margin {typical.gain_margin!r} by default, {again.gain_margin!r} at 20 kohm, "
          f"{far.gain_margin!r} at 40 kohm, {expected.gain_margin!r} by hand")
    for conditions in (default, twenty):
        assert conditions.bias_conductance == pytest.approx(hand.bias_conductance, rel=1e-12, abs=0)
        assert conditions.decap == pytest.approx(hand.decap, rel=1e-12, abs=0)
    for result in (typical, again):
        assert result.gain_margin == pytest.approx(expected.gain_margin, rel=1e-12, abs=0)
        assert result.zin == pytest.approx(expected.zin, rel=1e-12, abs=0)

    # check that 40 kohm moves Z_in by milliohms, so a wrong default shows
    assert abs(far.zin - expected.zin) > 1e-3


@pytest.mark.parametrize("margins, corner", [
    ((2.5, 1.8), "b"),
    ((1.8, 2.5), "a"),
    ((3.0, 3.0), "a"),
])
def test_worst_corner_is_the_least_margin(margins, corner):
    results = [result(name, margin) for name, margin in zip("ab", margins)]
    found = analyse.worst(results)
    print(f"margins {margins}: worst {found.corner}")
    assert found is results["ab".index(corner)]


@pytest.mark.parametrize("margin", [math.nan, "2.5", None])
def test_worst_corner_refuses_a_garbled_margin(margin):
    print(f"worst corner of 2.5 and {margin!r}")
    with pytest.raises(pierce.PierceError, match="is not a number"):
        analyse.worst([result("a", 2.5), result("b", margin)])


def test_worst_corner_of_nothing_fails():
    with pytest.raises(pierce.PierceError, match="no values"):
        analyse.worst([])


@pytest.fixture(scope="module")
def installed(tmp_path_factory):
    """The package installed from the checkout, not editable, into a folder of its own."""
    target = tmp_path_factory.mktemp("site")
    print(f"pip install --no-deps --target {target} {ROOT}")
    done = subprocess.run([sys.executable, "-m", "pip", "install", "--quiet", "--no-deps", "--target",
                           str(target), str(ROOT)], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    assert (target / "eggtimer" / "templates" / "core.spice.j2").is_file()
    return target


def run_installed(site, folder, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(site))
    done = subprocess.run([sys.executable, "-m", "eggtimer", *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)
    print(f"eggtimer {' '.join(arguments)} in {folder}: exit {done.returncode}")
    print(done.stdout + done.stderr)
    return done


def test_installed_package_runs_with_root(installed, tmp_path):
    done = run_installed(installed, tmp_path, "analyse", "--corners", "typical", "--root", str(ROOT))
    assert done.returncode == 0
    assert f"{installed}" in subprocess.run(
        [sys.executable, "-c", "import eggtimer; print(eggtimer.__file__)"], cwd=tmp_path,
        env=dict(os.environ, PYTHONPATH=str(installed)), capture_output=True, text=True).stdout
    assert "plain core pierce_core from design/pierce_core.spice" in done.stdout
    assert "cascode core pierce_cascode from design/pierce_cascode.spice" in done.stdout
    assert done.stdout.count("worst corner typical") == 2


@pytest.mark.parametrize("arguments, words", [
    (("analyse", "--corners", "typical"), "data/resonators.csv: not found"),
    (("tables", "--corners", "typical"), "signoff/pierce.limits.toml: no specification"),
    (("analyse", "--corners", "typical", "--root", "nofolder"), "--root nofolder: no such folder"),
])
def test_installed_package_outside_the_project_fails(installed, tmp_path, arguments, words):
    done = run_installed(installed, tmp_path, *arguments)
    assert done.returncode == 1
    assert words in done.stderr
    assert "give --root" in done.stderr or "no such folder" in done.stderr
