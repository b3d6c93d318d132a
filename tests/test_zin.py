"""Negative resistance testbench tests"""

from pathlib import Path

import pytest

from eggtimer import kit, zin

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
OUTPUTS = CASES / "zin"
RESONATOR = ROOT / "build" / "resonators" / "resonator_1p05.inc"
PLAIN = ROOT / "design" / "pierce_core.spice"
CASCODE = ROOT / "design" / "cascode_reference.spice"
BENCH = ROOT / "benches" / "zin.sp"
BUFFERED = Path(__file__).parent / "cases" / "cores" / "pierce_cascode_out.spice"

VDD1 = 1.2
IDEAL = zin.GateBias(vbn=0.75, vbp=VDD1 - 0.85)
FILTERED = zin.GateBias(vbn=0.75, vbp=VDD1 - 0.85, resistance=20e3, decap=0.5e-12)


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
    assert filtered.idd1_ma == pytest.approx(ideal.idd1_ma, rel=1e-4, abs=0)
    assert filtered.gain_margin != pytest.approx(ideal.gain_margin, rel=1e-3, abs=0)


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
    assert zin.relative_error(-90.0, -100.0) == pytest.approx(0.1, rel=1e-6, abs=0)
    assert zin.relative_error(110.0, 100.0) == pytest.approx(0.1, rel=1e-6, abs=0)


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


def test_hung_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(zin, "TIMEOUT_S", 1)
    program = tmp_path / "fake-ngspice"
    program.write_text("#!/bin/sh\nexec sleep 30\n")
    program.chmod(0o755)
    print("running the zin bench with an ngspice that never finishes, guard 1 s")
    with pytest.raises(zin.ZinError) as error:
        zin.simulate(PLAIN, "pierce_core", "typical", RESONATOR, tmp_path / "run", ngspice=str(program))
    print(error.value)
    assert f"{tmp_path / 'run'}: ngspice did not finish in 1 s" in str(error.value)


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
    assert "(no VBP), but a testbench takes XI XO EN VDD1 VDD VSS alone, with OUT or with VBN VBP" in str(error.value)


def rendered(bench=BENCH, netlist=CASCODE, subckt="pierce_cascode", bias=FILTERED, vdd1=1.1):
    nets = zin.core_nets(netlist, subckt, bias)
    return zin.render_deck(bench, netlist, subckt, kit.corner_named("typical"), Path("/r/res.inc"), nets,
                           vdd1, 1.2, bias)


def test_deck_is_the_signoff_bench():
    deck = rendered().splitlines()
    bench = BENCH.read_text().splitlines()
    kept = [line for line in bench if line.strip() not in
            (zin.RESONATOR_LINE, zin.VDD1_LINE, zin.VDD_LINE, zin.EN_LINE, zin.DUT_LINE)]
    print(f"{len(bench)} bench lines, {len(kept)} kept, {len(deck)} deck lines")

    # every other line of the bench, in its order
    position = 0
    for line in kept:
        position = deck.index(line, position) + 1
    assert deck[0] == bench[0]

    # the replaced lines carry this run's values
    for line in ("VDD1 VDD1 0 1.1", "VDD VDD 0 1.2", "VEN EN 0 1.2", ".include /r/res.inc",
                 f".include {CASCODE}", "XDUT XI XO EN VDD1 VDD 0 VBN VBP pierce_cascode",
                 "RBN VBN_SOURCE VBN 20000", "CBP VBP VDD1 5e-13", "VBP VBP_SOURCE 0 0.35"):
        assert line in deck, line
    assert not any("{vdd}" in line or "$ROOT" in line for line in deck)


def test_plain_deck_has_no_gate_drive():
    deck = rendered(netlist=PLAIN, subckt="pierce_core", bias=None, vdd1=1.2)
    print(deck)
    assert "XDUT XI XO EN VDD1 VDD 0 pierce_core" in deck.splitlines()
    assert "VBN" not in deck


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace(zin.DUT_LINE + "\n", ""), f"'{zin.DUT_LINE}' is there 0 times"),
    (lambda text: text.replace(zin.VDD1_LINE, zin.VDD1_LINE + "\n" + zin.VDD1_LINE), "is there 2 times"),
    (lambda text: text.replace("CRES XI XO {c0}", "CRES XI XO {vdd}"), ":14: 'CRES XI XO {vdd}'"),
    (lambda text: text.replace(zin.RESONATOR_LINE, ".include $ROOT/other.inc"), "'.include $ROOT/other.inc'"),
])
def test_changed_bench_fails(edit, words, tmp_path):
    bench = tmp_path / "zin.sp"
    bench.write_text(edit(BENCH.read_text()))
    with pytest.raises(zin.ZinError) as error:
        rendered(bench=bench)
    print(error.value)
    assert words in str(error.value)
    assert str(bench) in str(error.value)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(zin.ZinError) as error:
        rendered(bench=tmp_path / "zin.sp")
    print(error.value)
    assert "zin.sp" in str(error.value)


# a core with the buffered clock OUT

def without_out(folder):
    """The buffered case core with OUT left inside, so the core has six pins."""
    path = folder / "six_pins.spice"
    path.write_text(BUFFERED.read_text().replace(".subckt pierce_cascode XI XO OUT EN VDD1 VDD VSS\n",
                                                 ".subckt pierce_cascode XI XO EN VDD1 VDD VSS\n", 1))
    return path


def test_buffered_deck_has_out_in_its_place_and_unloaded():
    deck = rendered(netlist=BUFFERED, bias=None, vdd1=1.2).splitlines()
    found = [line for line in deck if not line.startswith("*") and "OUT" in line.upper().split()]
    print(f"lines on OUT: {found}")
    assert found == ["XDUT XI XO OUT EN VDD1 VDD 0 pierce_cascode"]
    assert "VBN" not in "\n".join(deck)


@pytest.mark.parametrize("pins, words", [
    ("XI OUT EN VDD1 VDD VSS", "(no XO)"),
    ("XI XO OUT EN VDD1 VDD VSS TEST", "(an unknown pin TEST)"),
    ("XI XO OUT EN VDD1 VDD VSS VBN VBP", "(an extra OUT)"),
])
def test_buffered_core_with_other_pins_raises(pins, words, tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(BUFFERED.read_text().replace(".subckt pierce_cascode XI XO OUT EN VDD1 VDD VSS\n",
                                                    f".subckt pierce_cascode {pins}\n", 1))
    with pytest.raises(zin.ZinError) as error:
        zin.core_nets(netlist, "pierce_cascode", None)
    print(error.value)
    assert f"has pins {pins} {words}, but a testbench takes" in str(error.value)


def test_buffered_core_takes_no_gate_bias():
    with pytest.raises(zin.ZinError, match="takes no gate bias"):
        zin.core_nets(BUFFERED, "pierce_cascode", IDEAL)


def test_unloaded_out_pin_leaves_the_figures_as_they_are(tmp_path):
    print("zin of the buffered case core at typical, with OUT a pin and with OUT inside")
    pin = zin.simulate(BUFFERED, "pierce_cascode", "typical", RESONATOR, tmp_path / "pin")
    inside = zin.simulate(without_out(tmp_path), "pierce_cascode", "typical", RESONATOR, tmp_path / "inside")
    print(f"gain margin {pin.gain_margin} and {inside.gain_margin}, IDD1 {pin.idd1_ma} and {inside.idd1_ma} mA")
    assert pin.gain_margin > 0
    for name in ("rezin_ohm", "imzin_ohm", "gain_margin", "idd1_ma", "v_xi", "v_xo"):
        assert getattr(pin, name) == pytest.approx(getattr(inside, name), rel=1e-6, abs=0), name
