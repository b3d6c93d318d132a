"""Negative resistance testbench tests"""

import shutil
import subprocess
from pathlib import Path

import pytest

from eggtimer import spice, zin

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
OUTPUTS = CASES / "zin"
RESONATOR = ROOT / "build" / "resonators" / "resonator_1p05.inc"
PLAIN = ROOT / "design" / "pierce_core.spice"
CASCODE = CASES / "cores" / "cascode_core.spice"

VDD1 = 1.2
IDEAL = zin.GateBias(vbn=0.75, vbp=VDD1 - 0.85)
FILTERED = zin.GateBias(vbn=0.75, vbp=VDD1 - 0.85, resistance=20e3, decap=0.5e-12)


def signoff_rezin(folder):
    """Re(Z_in) that signoff's own zin bench gives for the plain core at typical."""
    program = shutil.which("signoff")
    if program is None:
        pytest.fail("signoff not found on PATH")
    command = [program, "sim", "signoff/pierce.toml", "zin", "--schematic", "--corner", "typical",
               "--samples", "0", "-j", "1", "--out", str(folder)]
    print(" ".join(command[1:]))

    # signoff exits 1 while the gain margin row is missed, so only its log is judged
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout.strip())
    log = folder / "spec" / "zin" / "typical" / "run.log"
    try:
        return spice.echoed(log, ["rezin_ohm"])["rezin_ohm"]
    except spice.SpiceError as error:
        pytest.fail(f"signoff sim gave no figure: {error}\n{result.stdout}{result.stderr}")


def test_plain_core_matches_signoff(tmp_path):
    reference = signoff_rezin(tmp_path / "signoff")
    run = zin.simulate(PLAIN, "pierce_core", "typical", RESONATOR, tmp_path / "zin")
    error = zin.relative_error(run.rezin_ohm, reference)
    print(f"Re(Z_in) {run.rezin_ohm:.3f} ohm here, {reference:.3f} ohm from signoff ({error:+.2e})")
    assert abs(error) <= 0.005


@pytest.mark.parametrize("corner", ["typical", "ss_wcs_cold"])
def test_plain_core_margin(corner, tmp_path):
    run = zin.simulate(PLAIN, "pierce_core", corner, RESONATOR, tmp_path)
    print(f"pierce_core at {corner}: gain margin {run.gain_margin:.3f}, "
          f"Re(Z_in) {run.rezin_ohm:.1f} ohm, IDD1 {run.idd1_ma:.3f} mA, XI {run.v_xi:.3f} V")
    assert run.rezin_ohm < 0
    assert run.gain_margin > 0
    assert run.folder == tmp_path


@pytest.mark.parametrize("corner", ["typical", "ss_wcs_cold"])
def test_cascode_core_runs(corner, tmp_path):
    ideal = zin.simulate(CASCODE, "pierce_cascode", corner, RESONATOR, tmp_path / "ideal", vdd1=VDD1, bias=IDEAL)
    filtered = zin.simulate(CASCODE, "pierce_cascode", corner, RESONATOR, tmp_path / "filtered", vdd1=VDD1,
                            bias=FILTERED)
    for label, run in (("ideal bias", ideal), ("20 kohm and 0.5 pF", filtered)):
        print(f"pierce_cascode at {corner}, {label}: gain margin {run.gain_margin:.3f}, "
              f"IDD1 {run.idd1_ma:.3f} mA, XI {run.v_xi:.4f} V, XO {run.v_xo:.4f} V")
        assert run.gain_margin > 0
        assert 0 < run.idd1_ma < 2.5
        assert run.v_xi == pytest.approx(run.v_xo, abs=1e-3)

    # the bias network carries no DC current, so only the AC figure moves
    assert filtered.idd1_ma == pytest.approx(ideal.idd1_ma, rel=1e-4)
    assert filtered.gain_margin != pytest.approx(ideal.gain_margin, rel=1e-3)


@pytest.mark.parametrize("tool, reference, passes", [
    (109.5, 100.0, True),
    (90.5, 100.0, True),
    (110.5, 100.0, False),
    (89.5, 100.0, False),
    (-109.5, -100.0, True),
    (-90.5, -100.0, True),
    (-110.5, -100.0, False),
    (-89.5, -100.0, False),
])
def test_ten_percent_limit(tool, reference, passes):
    print(f"{tool} against {reference}: {zin.relative_error(tool, reference):+.3f}")
    assert zin.within(tool, reference) is passes


def test_relative_error_sign():
    assert zin.relative_error(-90.0, -100.0) == pytest.approx(0.1)
    assert zin.relative_error(110.0, 100.0) == pytest.approx(0.1)


@pytest.mark.parametrize("reference", [0.0, float("nan"), float("inf"), float("-inf")])
def test_bad_reference_raises(reference):
    print(f"relative error against {reference}")
    with pytest.raises(zin.ZinError):
        zin.relative_error(1.0, reference)
    with pytest.raises(zin.ZinError):
        zin.within(1.0, reference)


def test_good_output_reads():
    run = zin.read_run(OUTPUTS / "good.out")
    print(run)
    assert (run.rezin_ohm, run.imzin_ohm, run.gain_margin) == (-213.29, -482.198, 2.60109)
    assert (run.idd1_ma, run.v_xi, run.v_xo) == (0.886203, 0.569271, 0.569261)


@pytest.mark.parametrize("output, words", [
    ("missing_figure.out", "printed no imzin_ohm"),
    ("nan_figure.out", "gain_margin = nan is not finite"),
    ("garbled_figure.out", "rezin_ohm = 'abc' is not a number"),
    ("repeated_figure.out", "v_xo printed twice"),
])
def test_bad_output_fails(output, words):
    print(f"reading {output}")
    with pytest.raises(zin.ZinError) as error:
        zin.read_run(OUTPUTS / output)
    print(f"  {error.value}")
    assert words in str(error.value)
    assert str(OUTPUTS) in str(error.value)


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(zin.ZinError) as error:
        zin.simulate(PLAIN, "pierce_core", "typical", RESONATOR, tmp_path, ngspice="no-such-ngspice")
    print(error.value)
    assert "ngspice not found" in str(error.value)
    assert "no-such-ngspice" in str(error.value)


def test_cascode_core_without_bias_raises(tmp_path):
    with pytest.raises(zin.ZinError) as error:
        zin.simulate(CASCODE, "pierce_cascode", "typical", RESONATOR, tmp_path)
    print(error.value)
    assert "needs a gate bias" in str(error.value)


def test_plain_core_with_bias_raises(tmp_path):
    with pytest.raises(zin.ZinError) as error:
        zin.simulate(PLAIN, "pierce_core", "typical", RESONATOR, tmp_path, bias=IDEAL)
    print(error.value)
    assert "takes no gate bias" in str(error.value)


@pytest.mark.parametrize("bias, words", [
    (zin.GateBias(0.75, 0.35, decap=0.5e-12), "needs a source resistance"),
    (zin.GateBias(0.75, 0.35, resistance=-1.0), "must not be negative"),
    (zin.GateBias(float("nan"), 0.35), "not a finite number"),
])
def test_bad_bias_raises(bias, words, tmp_path):
    with pytest.raises(zin.ZinError) as error:
        zin.simulate(CASCODE, "pierce_cascode", "typical", RESONATOR, tmp_path, bias=bias)
    print(error.value)
    assert words in str(error.value)


def test_core_with_other_pins_raises(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(PLAIN.read_text().replace("XI XO EN VDD1 VDD VSS\n", "XI XO EN VDD1 VDD VSS VBN\n"))
    with pytest.raises(zin.ZinError) as error:
        zin.simulate(netlist, "pierce_core", "typical", RESONATOR, tmp_path / "run")
    print(error.value)
    assert "with or without VBN VBP" in str(error.value)
