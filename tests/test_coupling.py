"""Extracted coupling tests"""

import math
from pathlib import Path

import pytest

from eggtimer import bvd_ac, cli
from eggtimer.coupling import CouplingError, all_pairs, between

CASES = Path(__file__).parent / "cases" / "coupling"
SPLIT = CASES / "split_nets.spice"

# XI held at 0 V through VXI, so only capacitors from XO pieces to XI pieces carry current through it
DECK = """coupling check: AC current into XI with XO driven
.include {netlist}
X1 xi xo 0 0 core
VXI xi 0 dc 0
VXO xo 0 dc 0 ac {volts}
.option num_threads=1
.control
ac lin 1 {hertz} {hertz}
let farads = mag(i(vxi)) / (2 * pi * {hertz} * {volts})
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata coupling.txt farads
.endc
.end
"""


def simulated_coupling(netlist, folder, hertz=1e6, volts=1.0):
    deck = DECK.format(netlist=Path(netlist).resolve(), hertz=f"{hertz:g}", volts=f"{volts:g}")
    bvd_ac.run_ngspice(deck, folder)
    lines = [line.split() for line in (folder / "coupling.txt").read_text().splitlines() if line.strip()]
    assert lines[0] == ["frequency", "farads"]
    assert len(lines) == 2
    frequency, farads = (float(word) for word in lines[1])
    assert frequency == pytest.approx(hertz, rel=1e-6, abs=0)
    return farads


def test_split_nets_sum_by_hand():
    print("summing XI to XO in split_nets.spice")
    # Cw0 1.5f, Cw1 0.25f, Cw2 2e-16 across a continuation, Cw3 5.0e-17
    expected = 1.5e-15 + 0.25e-15 + 2e-16 + 5.0e-17
    found = between(SPLIT, "XI", "XO")
    assert found.farads == pytest.approx(expected, rel=1e-12, abs=0)
    assert found.count == 4
    assert found.describe() == "XI to XO: 2.000 fF (4 capacitors)"


def test_order_and_case_do_not_matter():
    print("comparing XI,XO with XO,XI and xo,xi")
    forward = between(SPLIT, "XI", "XO")
    for net_a, net_b in (("XO", "XI"), ("xo", "xi"), ("Xi", "xO")):
        backward = between(SPLIT, net_a, net_b)
        assert (backward.farads, backward.count) == (forward.farads, forward.count)
    assert between(SPLIT, "xo", "xi").describe() == "XO to XI: 2.000 fF (4 capacitors)"


def test_other_pairs_by_hand():
    print("checking the pairs of split_nets.spice that do not involve XO and XI together")
    assert between(SPLIT, "XI", "VSS").farads == pytest.approx(4.1e-15, rel=1e-12, abs=0)
    assert between(SPLIT, "VSS", "XO").farads == pytest.approx(3.3e-15, rel=1e-12, abs=0)
    assert between(SPLIT, "VDD", "XI").farads == pytest.approx(0.8e-15, rel=1e-12, abs=0)
    assert between(SPLIT, "VSS", "VDD").farads == pytest.approx(7e-15, rel=1e-12, abs=0)


def test_pairs_agree_with_single_pairs():
    print("listing every pair of split_nets.spice")
    pairs = all_pairs(SPLIT)
    names = [(pair.net_a, pair.net_b) for pair in pairs]
    assert names == [("VDD", "VSS"), ("VSS", "XI"), ("VSS", "XO"), ("XI", "XO"), ("VDD", "XO"), ("VDD", "XI")]
    for pair in pairs:
        single = between(SPLIT, pair.net_a, pair.net_b)
        assert (pair.farads, pair.count) == (single.farads, single.count)

    # Cw8 joins two pieces of XI and belongs to no pair
    assert math.fsum(pair.farads for pair in pairs) == pytest.approx(18.4e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("case", ["pairs_small_first", "pairs_large_first"])
def test_pairs_largest_total_first(case):
    print(f"ordering the pairs of {case}.spice")
    pairs = all_pairs(CASES / f"{case}.spice")

    # four 1f capacitors outweigh the single 3f one
    assert [(pair.net_a, pair.net_b, pair.count) for pair in pairs] == [
        ("XI", "XO", 4), ("VSS", "XO", 1), ("VSS", "XI", 1)]
    assert [pair.farads for pair in pairs] == pytest.approx([4e-15, 3e-15, 0.5e-15], rel=1e-12, abs=0)


@pytest.mark.parametrize("case, line, words", [
    ("garbled_value", 4, "cannot read the value 4.1Of of Cw1"),
    ("short_line", 4, "Cw1 needs two nodes and a value"),
    ("negative_value", 4, "Cw1 has a negative value -0.25f"),
    ("multiplier", 3, "Cw0 has fields after its value: m=2"),
])
def test_bad_capacitor_names_the_line(case, line, words):
    print(f"reading {case}.spice")
    with pytest.raises(CouplingError) as error:
        between(CASES / f"{case}.spice", "XI", "XO")
    assert f"{case}.spice:{line}:" in str(error.value)
    assert words in str(error.value)
    with pytest.raises(CouplingError, match=f"{case}.spice:{line}:"):
        all_pairs(CASES / f"{case}.spice")


def test_orphan_continuation_names_the_line():
    print("reading orphan_continuation.spice")
    with pytest.raises(CouplingError, match="orphan_continuation.spice:2: continuation"):
        between(CASES / "orphan_continuation.spice", "XI", "XO")


@pytest.mark.parametrize("net_a, net_b, words", [
    ("XI", "XOO", "no node of net XOO"),
    ("core", "XO", "no node of net core"),
    ("Cw0", "XI", "no node of net Cw0"),
    ("XI__label0xt1", "XO", "XI__label0xt1 is a piece of XI, name the whole net"),
    ("XI", "xi", "XI and xi are the same net"),
])
def test_bad_net_names_the_file(net_a, net_b, words):
    print(f"asking split_nets.spice for {net_a} to {net_b}")
    with pytest.raises(CouplingError) as error:
        between(SPLIT, net_a, net_b)
    assert str(error.value) == f"{SPLIT}: {words}"


def test_port_without_capacitors_reads_zero():
    print("asking pairs_small_first.spice for VDD, a port with no capacitor, to XI")
    found = between(CASES / "pairs_small_first.spice", "VDD", "XI")
    assert (found.farads, found.count) == (0.0, 0)
    assert found.describe() == "VDD to XI: 0.000 fF (0 capacitors)"



def test_port_list_gives_the_spelling(capsys):
    case = CASES / "port_spelling.spice"
    print("asking port_spelling.spice for XI to XO, written xi and xo on every element")
    found = between(case, "xo", "xi")
    assert (found.farads, found.count) == (pytest.approx(1.5e-15, rel=1e-12, abs=0), 2)
    assert found.describe() == "XO to XI: 1.500 fF (2 capacitors)"

    print("listing every pair of port_spelling.spice")
    assert [(pair.net_a, pair.net_b, pair.count) for pair in all_pairs(case)] == [
        ("VSS", "XO", 1), ("XI", "XO", 2), ("VSS", "XI", 1)]

    print("running eggtimer coupling on port_spelling.spice")
    capsys.readouterr()
    assert cli.main(["coupling", str(case), "xi", "xo"]) == 0
    assert capsys.readouterr().out == "XI to XO: 1.500 fF (2 capacitors)\n"


def test_instance_nets_give_the_spelling():
    case = CASES / "instance_nets.spice"
    print("asking instance_nets.spice for BN to BP, in capitals only on the instance X1")
    found = between(case, "bn", "bp")
    assert (found.farads, found.count) == (pytest.approx(0.25e-15, rel=1e-12, abs=0), 1)
    assert found.describe() == "BN to BP: 0.250 fF (1 capacitor)"

    # VBIAS is the fourth net of X1 and on no capacitor, the last word is the cell
    print("asking for VBIAS, on X1 alone, and for bias, the cell of X1")
    found = between(case, "vbias", "XI")
    assert found.describe() == "VBIAS to XI: 0.000 fF (0 capacitors)"
    with pytest.raises(CouplingError, match="no node of net bias"):
        between(case, "bias", "XI")

    print("listing every pair of instance_nets.spice")
    assert [(pair.net_a, pair.net_b, pair.count) for pair in all_pairs(case)] == [
        ("BN", "XI", 1), ("BP", "XO", 1), ("BN", "BP", 1)]


def test_first_port_without_capacitors_reads_zero():
    print("asking port_only_first.spice for VDD, its first port and on no element, to XI")
    found = between(CASES / "port_only_first.spice", "VDD", "XI")
    assert (found.farads, found.count) == (0.0, 0)
    assert found.describe() == "VDD to XI: 0.000 fF (0 capacitors)"

def test_missing_empty_and_capacitor_free_files(tmp_path):
    print("reading a file that is not there")
    with pytest.raises(CouplingError, match="absent.spice: no such netlist"):
        between(CASES / "absent.spice", "XI", "XO")
    print("reading an empty file")
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    with pytest.raises(CouplingError, match="empty.spice: no capacitor in the netlist"):
        between(empty, "XI", "XO")
    print("reading a file that is not text")
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"* coupling case: bytes that are not UTF-8\nCw0 XI XO 1f \xff\xfe\n")
    with pytest.raises(CouplingError, match="binary.spice: cannot read the netlist"):
        between(binary, "XI", "XO")
    print("reading no_capacitor.spice")
    with pytest.raises(CouplingError, match="no_capacitor.spice: no capacitor in the netlist"):
        all_pairs(CASES / "no_capacitor.spice")


def test_ngspice_agrees_with_the_sum(tmp_path):
    print("driving XO of split_nets.spice at 1 MHz in ngspice and reading the current into XI")
    simulated = simulated_coupling(SPLIT, tmp_path / "ac")
    parsed = between(SPLIT, "XI", "XO").farads
    print(f"parsed {parsed * 1e15:.6f} fF, simulated {simulated * 1e15:.6f} fF")
    assert simulated == pytest.approx(parsed, rel=0.01, abs=0)


def test_ngspice_agrees_on_the_pair_cases(tmp_path):
    for case in ("pairs_small_first", "pairs_large_first"):
        print(f"driving XO of {case}.spice at 1 MHz in ngspice")
        simulated = simulated_coupling(CASES / f"{case}.spice", tmp_path / case)
        assert simulated == pytest.approx(between(CASES / f"{case}.spice", "XO", "XI").farads, rel=0.01, abs=0)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    print("running the AC check with no ngspice on PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(bvd_ac.SweepError, match="ngspice not found"):
        simulated_coupling(SPLIT, tmp_path / "ac")


def test_coupling_command(capsys):
    print("running eggtimer coupling on split_nets.spice")
    capsys.readouterr()
    assert cli.main(["coupling", str(SPLIT), "XI", "XO"]) == 0
    assert capsys.readouterr().out == "XI to XO: 2.000 fF (4 capacitors)\n"
    assert cli.main(["coupling", str(SPLIT), "XO", "XI"]) == 0
    assert capsys.readouterr().out == "XO to XI: 2.000 fF (4 capacitors)\n"


def test_coupling_command_pairs(capsys):
    for case in ("pairs_small_first", "pairs_large_first"):
        print(f"running eggtimer coupling --pairs on {case}.spice")
        capsys.readouterr()
        assert cli.main(["coupling", str(CASES / f"{case}.spice"), "--pairs"]) == 0
        rows = [line.split() for line in capsys.readouterr().out.splitlines()]
        assert rows == [["net", "net", "fF", "capacitors"], ["XI", "XO", "4.000", "4"],
                        ["VSS", "XO", "3.000", "1"], ["VSS", "XI", "0.500", "1"]]


@pytest.mark.parametrize("arguments, words", [
    (["XI", "XOO"], "no node of net XOO"),
    (["XI"], "name two nets, or give --pairs"),
    ([], "name two nets, or give --pairs"),
])
def test_coupling_command_errors(arguments, words, capsys):
    print(f"running eggtimer coupling with {arguments}")
    capsys.readouterr()
    assert cli.main(["coupling", str(SPLIT)] + arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("eggtimer coupling: ")
    assert words in captured.err


def test_coupling_command_bad_file(capsys):
    print("running eggtimer coupling on garbled_value.spice")
    capsys.readouterr()
    assert cli.main(["coupling", str(CASES / "garbled_value.spice"), "XI", "XO", "--pairs"]) == 1
    err = capsys.readouterr().err
    assert err.startswith("eggtimer coupling: ") and "garbled_value.spice:4:" in err
