"""Resonator model tests"""

import math
import runpy
from pathlib import Path

import pytest

from eggtimer import resonator as bvd

ROOT = Path(__file__).parents[1]
FIXTURE = Path(__file__).parent / "fixtures" / "resonators.csv"
CASES = Path(__file__).parent / "cases" / "resonators"


def test_table_is_the_fixture():
    print("comparing data/resonators.csv with its fixture")
    assert (ROOT / "data" / "resonators.csv").read_text() == FIXTURE.read_text()


def test_reads_five_rows():
    print("reading the fixture")
    resonators = bvd.read_table(FIXTURE)
    assert [r.name for r in resonators] == ["0.84", "1.05", "1.17", "1.30", "1.64"]
    assert resonators[1].kt2 == pytest.approx(0.012, rel=1e-6, abs=0)
    assert resonators[1].tag == "1p05"


def test_hand_calculation_at_1p05():
    print("comparing the 1.05 GHz model with a hand calculation")
    model = bvd.find(bvd.read_table(FIXTURE), "1.05")
    assert model.l_m == pytest.approx(18.02e-6, rel=0.005, abs=0)
    assert model.c_m == pytest.approx(1.2748e-15, rel=0.005, abs=0)
    assert model.c0 == pytest.approx(130.1e-15, rel=0.005, abs=0)
    assert model.c0_small_coupling == pytest.approx(131.06e-15, rel=0.005, abs=0)
    assert model.bound_ohm == pytest.approx(583, rel=0.005, abs=0)
    assert model.bound_ratio == pytest.approx(7.1, rel=0.005, abs=0)


def test_c0_returns_the_coupling():
    print("putting C0 back into the definition of k_t^2")
    for model in bvd.read_table(FIXTURE):
        kt2 = math.pi**2 / 4 * (model.f_p - model.f_s) / model.f_p
        assert kt2 == pytest.approx(model.kt2, rel=1e-9, abs=0)


@pytest.mark.parametrize("case, words", [
    ("non_numeric", "Q_s of '14x0' is not a number"),
    ("negative_q", "Q_s of '-1450' is not positive"),
    ("garbled_r_m", "R_M of '8O' is not a number"),
    ("zero_r_m", "R_M of '0' is not positive"),
    ("kt2_percent_hundred", "k_t^2 of 100% is 1 or more"),
    ("kt2_one", "k_t^2 of 1 is 1 or more"),
    ("kt2_two_signs", "k_t^2 of '1.20%' is not a number"),
    ("missing_column", "5 fields, expected 6"),
    ("repeated", "a second resonator at 0.50 GHz"),
    ("three_decimals", "f_s of 2.005 GHz has more than two decimals"),
])
def test_bad_row_is_named(case, words):
    print(f"reading {case}.csv")
    with pytest.raises(bvd.ResonatorError) as error:
        bvd.read_table(CASES / f"{case}.csv")
    assert str(error.value).startswith(f"{CASES / case}.csv:4: row '")
    assert words in str(error.value)


@pytest.mark.parametrize("case, words", [
    ("missing_head", "missing_head.csv:2: columns"),
    ("no_rows", "no resonator rows"),
    ("absent", "no such resonator table"),
])
def test_bad_table_fails(case, words):
    print(f"reading {case}.csv")
    with pytest.raises(bvd.ResonatorError, match=words):
        bvd.read_table(CASES / f"{case}.csv")


def test_unknown_resonator_fails():
    with pytest.raises(bvd.ResonatorError, match="no resonator at 2.40 GHz"):
        bvd.find(bvd.read_table(FIXTURE), "2.40")


def test_include_carries_the_model(tmp_path):
    print("writing the 1.05 GHz include")
    model = bvd.find(bvd.read_table(FIXTURE), "1.05")
    text = bvd.write_include(model, tmp_path, "fixture").read_text()
    assert ".subckt bvd_1p05 p n" in text
    assert f".param c0 = {model.c0:.10e}" in text
    assert ".csparam rm = 82" in text


def test_zin_bench_reads_the_include():
    print("looking for the include in benches/zin.sp")
    model = bvd.find(bvd.read_table(FIXTURE), "1.05")
    deck = (ROOT / "benches" / "zin.sp").read_text().lower()
    assert f".include $root/build/resonators/{bvd.include_path('', model).name}" in deck
    for name in ("c0", "rm", "fs"):
        assert f"param {name} " not in deck and f"param {name}=" not in deck


# table extractor, run on made-up text in the converted paper's layout
EXTRACTOR = runpy.run_path(str(ROOT / "data" / "extract_table.py"))


def test_extractor_reads_rows():
    print("extracting table_text.txt")
    rows = EXTRACTOR["extract"]((CASES / "table_text.txt").read_text())
    assert rows == [["0.50", "1000", "0.50%", "100", "10", "4"], ["2.00", "3000", "1.00%", "50", "4", "2"]]


@pytest.mark.parametrize("case, words", [
    ("table_short_row", "line 7: 5 fields, expected 6"),
    ("table_no_title", "title of Table I 0 times"),
])
def test_extractor_refuses(case, words):
    print(f"extracting {case}.txt")
    with pytest.raises(EXTRACTOR["TableError"], match=words.replace("(", r"\(")):
        EXTRACTOR["extract"]((CASES / f"{case}.txt").read_text())


def test_extractor_output_reads_back(tmp_path, capsys):
    print("reading back what the extractor writes")
    capsys.readouterr()
    assert EXTRACTOR["main"]([str(CASES / "table_text.txt")]) == 0
    table = tmp_path / "table.csv"
    table.write_text(capsys.readouterr().out)
    assert [r.name for r in bvd.read_table(table)] == ["0.50", "2.00"]
