"""Bound of every core against its margin"""

import argparse
import math
import re
from pathlib import Path

import pytest

from eggtimer import analyse, cli, gmid, header, kit, pierce
from eggtimer import resonator as bvd

ROOT = Path(__file__).parents[1]
CACHE = ROOT / "build" / "gmid"


@pytest.fixture(scope="module")
def tables():
    corners = kit.select_corners()
    print(f"tables of all {len(corners)} locked corners from {CACHE}")
    return gmid.sweep(corners, folder=CACHE, workers=2)


@pytest.fixture(scope="module")
def resonator():
    return bvd.find(bvd.read_table(ROOT / "data" / "resonators.csv"), "1.05")


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    """Header source gate voltage of the drawn cascoded core at every corner, from ngspice."""
    parts, subckt = analyse.NETLISTS["cascode"]
    folder = tmp_path_factory.mktemp("header")
    return header.simulate_corners(ROOT.joinpath(*parts), subckt, kit.select_corners(), folder, workers=1)


def conditions_at(core, name, sweeps):
    conditions = analyse.conditions_from(command_defaults(), core.form)
    return sweeps[name].conditions(conditions) if core.cell else conditions


def command_defaults():
    parser = argparse.ArgumentParser()
    analyse.add_parser(parser.add_subparsers())
    return parser.parse_args(["analyse"])


def core_of(choice):
    parts, subckt = analyse.NETLISTS[choice]
    return pierce.Core.from_netlist(ROOT.joinpath(*parts), subckt)


@pytest.mark.parametrize("choice", ["plain", "cascode", "reference"])
def test_no_printed_bound_lies_below_the_margin(choice, tables, resonator, sweeps):
    core = core_of(choice)
    assert len(tables) == 12
    for name, found in tables.items():
        result = pierce.analyse(core, found, resonator, conditions_at(core, name, sweeps))
        margin, bound = f"{result.gain_margin:.3f}", analyse.bound_text(result.bound_margin)
        print(f"{choice} at {name}: margin {margin}, bound {bound} at {result.bound_peak.scale:.3f} times its g_m")
        assert result.bound_margin >= result.gain_margin
        assert float(bound) >= float(margin)


def test_two_node_formula_is_not_a_bound_of_the_cascoded_core(tables, resonator, sweeps):
    core = core_of("cascode")
    result = pierce.analyse(core, tables["ff_bcs_hot"], resonator, conditions_at(core, "ff_bcs_hot", sweeps))
    formula = pierce.two_node_bound(resonator.omega, result.c0_prime, result.c1_prime, result.c2_prime) / resonator.r_m
    print(f"cascoded core at ff_bcs_hot: margin {result.gain_margin:.3f}, two-node formula {formula:.3f}, "
          f"bound {result.bound_margin:.3f}")
    assert formula < result.gain_margin <= result.bound_margin


def test_analyse_prints_no_bound_below_the_margin(capsys, tmp_path):
    argv = ["analyse", "--topology", "cascode", "--corners", "typical,ff_bcs_hot", "--folder", str(CACHE),
            "--op-folder", str(tmp_path)]
    assert cli.main(argv) == 0
    printed = capsys.readouterr().out
    print(printed)

    # worst-corner line
    worst = next(line for line in printed.splitlines() if line.startswith("worst corner"))
    margin = float(worst.split("margin ")[1].split(",")[0])
    bound = float(worst.split("bound ")[1])
    assert worst.startswith("worst corner ff_bcs_hot") and bound >= margin

    # both rows of the main table
    lines = printed.split("bias cell:")[0].splitlines()
    head = next(number for number, line in enumerate(lines) if line.strip().startswith("corner"))
    names = re.split(r"\s{2,}", lines[head].strip())
    rows = [dict(zip(names, re.split(r"\s{2,}", line.strip()))) for line in lines[head + 1:head + 3]]
    assert [row["corner"] for row in rows] == ["typical", "ff_bcs_hot"]
    for row in rows:
        print(f"{row['corner']}: margin {row['margin']}, bound {row['bound']}")
        assert float(row["bound"]) >= float(row["margin"])


def test_bound_text():
    assert analyse.bound_text(math.nan) == "none"
    assert analyse.bound_text(4.5849) == "4.585"
