"""Resonator AC sweep tests"""

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from eggtimer import bvd_ac, cli
from eggtimer import resonator as bvd

FIXTURE = Path(__file__).parent / "fixtures" / "resonators.csv"
CASES = Path(__file__).parent / "cases" / "resonators"


def table_row(name):
    return bvd.find(bvd.read_table(FIXTURE), name)


def sweep(model, reference, tmp_path):
    include = bvd.write_include(model, tmp_path, "test")
    return bvd_ac.check_model(model, include, tmp_path / "ac" / model.tag, reference)


def test_every_model_within_two_percent(tmp_path):
    for recovery in bvd_ac.check_table(bvd.read_table(FIXTURE), tmp_path, "fixture"):
        print(f"{recovery.name} GHz: f_s {recovery.f_s_error:+.2e}, Q {recovery.q_error:+.2e}")
        assert recovery.passes()
        assert recovery.worst < 5e-4


@pytest.mark.parametrize("figure, factor, passes", [
    ("q_s", 1.021, False),
    ("q_s", 1.019, True),
    ("f_s", 0.979, False),
    ("f_s", 0.981, True),
])
def test_sweep_catches_a_model_off_the_table(figure, factor, passes, tmp_path):
    print(f"sweeping the 1.05 GHz model with {figure} times {factor}")
    reference = table_row("1.05")
    model = dataclasses.replace(reference, **{figure: getattr(reference, figure) * factor})
    recovery = sweep(model, reference, tmp_path)
    assert recovery.passes() is passes
    assert recovery.worst == pytest.approx(abs(factor - 1), abs=5e-4)


@pytest.mark.parametrize("f_s_error, q_error, passes", [
    (0.0, 0.021, False),
    (0.0, -0.021, False),
    (0.0, 0.019, True),
    (0.021, 0.0, False),
    (-0.019, 0.0, True),
    (0.019, -0.019, True),
])
def test_two_percent_limit(f_s_error, q_error, passes):
    recovery = bvd_ac.Recovery("1.05", 1.05e9 * (1 + f_s_error), 1450 * (1 + q_error), 1.05e9, 1450)
    assert recovery.passes() is passes


def test_worst_pick_in_both_orders():
    small = bvd_ac.Recovery("0.84", 0.84e9 * 1.001, 1900, 0.84e9, 1900)
    large = bvd_ac.Recovery("1.17", 1.17e9, 2200 * 0.985, 1.17e9, 2200)
    for order in ([small, large], [large, small]):
        chosen, figure = bvd_ac.worst(order)
        assert (chosen.name, figure) == ("1.17", "Q")
    f_s_first = bvd_ac.Recovery("1.30", 1.30e9 * 0.99, 1700 * 1.002, 1.30e9, 1700)
    assert bvd_ac.worst([f_s_first])[1] == "f_s"
    with pytest.raises(bvd_ac.SweepError):
        bvd_ac.worst([])


def test_recover_a_lorentzian():
    print("recovering a series RLC computed in numpy")
    frequency = np.linspace(0.97e9, 1.03e9, 20001)
    l_m, r_m, f_s = 10e-6, 50.0, 1e9
    c_m = 1 / ((2 * np.pi * f_s) ** 2 * l_m)
    omega = 2 * np.pi * frequency
    conductance = np.real(1 / (r_m + 1j * (omega * l_m - 1 / (omega * c_m))))
    f_found, q_found = bvd_ac.recover(frequency, conductance)
    assert f_found == pytest.approx(f_s, rel=1e-6, abs=0)
    assert q_found == pytest.approx(2 * np.pi * f_s * l_m / r_m, rel=1e-3, abs=0)


def test_recover_refuses_an_edge_peak_or_a_narrow_sweep():
    frequency = np.linspace(1e9, 2e9, 11)
    with pytest.raises(bvd_ac.SweepError, match="sweep's edge"):
        bvd_ac.recover(frequency, np.linspace(1, 2, 11))
    with pytest.raises(bvd_ac.SweepError, match="half its peak"):
        bvd_ac.recover(frequency, np.array([0.9, 0.95, 1, 1.2, 1.5, 2, 1.5, 1.2, 1.1, 1.05, 1.0]))


@pytest.mark.parametrize("case, words", [
    ("empty_sweep", "the sweep is empty"),
    ("head_only", "the sweep is empty"),
    ("garbled_sweep", "garbled_sweep.txt:3: cannot read"),
    ("absent", "ngspice wrote no sweep"),
])
def test_bad_sweep_fails(case, words):
    print(f"reading {case}.txt")
    with pytest.raises(bvd_ac.SweepError, match=words):
        bvd_ac.read_sweep(CASES / f"{case}.txt")


def test_short_sweep_fails(tmp_path):
    sweep_file = tmp_path / "admittance.txt"
    sweep_file.write_text(" frequency real(y) imag(y)\n 1e9 1e-3 0\n 2e9 1e-3 0\n")
    with pytest.raises(bvd_ac.SweepError, match="2 points, the sweep asked for 3"):
        bvd_ac.read_sweep(sweep_file, points=3)


def test_missing_ngspice_fails(tmp_path):
    print("sweeping with an ngspice that is not there")
    with pytest.raises(bvd_ac.SweepError, match="ngspice not found"):
        bvd_ac.check_table(bvd.read_table(FIXTURE), tmp_path, "fixture", ngspice=str(tmp_path / "ngspice"))


def test_silent_ngspice_fails(tmp_path):
    print("sweeping with an ngspice that writes nothing")
    with pytest.raises(bvd_ac.SweepError, match="ngspice wrote no sweep"):
        bvd_ac.check_table(bvd.read_table(FIXTURE), tmp_path, "fixture", ngspice=str(CASES / "silent_ngspice"))


def test_models_command(tmp_path, capsys):
    print("running eggtimer models on the fixture")
    assert cli.main(["models", "--table", str(FIXTURE), "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "PASS: all 5 models within 2 %" in out
    assert (tmp_path / "resonator_1p05.inc").is_file()
    assert cli.main(["models", "--table", str(FIXTURE), "--out", str(tmp_path),
                     "--ngspice", str(tmp_path / "ngspice")]) == 1
    assert cli.main(["models", "--table", str(CASES / "negative_q.csv"), "--out", str(tmp_path)]) == 1
