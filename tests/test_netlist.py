"""Netlist reader tests"""

from pathlib import Path

import pytest

from eggtimer.netlist import (BUFFERED_PINS, CORE_PIN_SETS, PLAIN_PINS, NetlistError, bench_nets, pin_sets_text,
                              read_subcircuit, spice_number)

CASES = Path(__file__).parent / "cases" / "netlist"
ROOT = Path(__file__).parents[1]
BUFFERED = Path(__file__).parent / "cases" / "cores" / "pierce_cascode_out.spice"


def test_reads_sizes_and_continuation():
    print("reading good.spice")
    core = read_subcircuit(CASES / "good.spice", "core")
    assert core.pins == ["XI", "XO", "VDD", "VSS"]
    assert (core.device("XM1").w_um, core.device("XM1").l_um, core.device("XM1").fingers) == (40.0, 0.13, 8)
    assert (core.device("XM2").w_um, core.device("XM2").l_um, core.device("XM2").fingers) == (70.0, 0.13, 14)
    assert core.device("XC1").nets == {"plus": "XI", "minus": "VSS"}


def test_reads_resistors_with_their_body():
    print("reading resistors.spice")
    core = read_subcircuit(CASES / "resistors.spice", "core")
    feedback, divider = core.device("XRF"), core.device("XRD")
    assert (feedback.model, feedback.nets) == ("rppd", {"plus": "XI", "minus": "XO", "body": "VSS"})
    assert (feedback.w_um, feedback.l_um, feedback.params["b"]) == (0.5, 20.0, 0)
    assert (divider.model, divider.nets) == ("rhigh", {"plus": "VDD", "minus": "XI", "body": "VSS"})
    assert (divider.w_um, divider.l_um) == (0.5, 10.0)


def test_reads_the_project_netlist():
    print("reading design/pierce_core.spice")
    core = read_subcircuit(Path(__file__).parents[1] / "design" / "pierce_core.spice", "pierce_core")
    assert core.pins == ["XI", "XO", "EN", "VDD1", "VDD", "VSS"]
    assert core.device("XM1").model == "sg13_lv_nmos"
    assert core.device("XM2").model == "sg13_lv_pmos"


@pytest.mark.parametrize("case, line, words", [
    ("garbled_size", 3, "cannot read w=4Ou"),
    ("unknown_device", 4, "unknown device sg13_lv_pfet"),
    ("multiplier", 3, "repeat the instance"),
    ("missing_size", 3, "has no l"),
    ("no_ends", 2, "has no .ends"),
    ("no_model", 4, "device XM2 has no model"),
    ("pin_count", 3, "XM1 has 3 nets, sg13_lv_nmos needs 4"),
    ("zero_width", 4, "XC1 has w=0, not positive"),
    ("negative_length", 4, "XM2 has l=-0.13u, not positive"),
    ("fractional_fingers", 3, "XM1 has ng=7.5, a fractional finger count"),
    ("nameless_subckt", 3, ".subckt without a name"),
    ("dot_card", 3, "unexpected .param inside core"),
    ("mos_card", 3, "M1 is not a subcircuit instance of a kit device"),
    ("resistor_card", 5, "R1 is not a subcircuit instance of a kit device"),
    ("placed_twice", 5, "XM1 is placed twice"),
    ("continuation_first", 2, "continuation with nothing before it"),
    ("resistor_two_nets", 3, "XRF has 2 nets, rppd needs 3"),
    ("resistor_four_nets", 4, "XRD has 4 nets, rhigh needs 3"),
    ("resistor_bends", 4, "XRF has b=1, but resistors are drawn without bends"),
    ("resistor_no_bends", 3, "XRD has no b"),
    ("resistor_multiplier", 4, "XRF has m=2; repeat the instance instead"),
    ("resistor_no_length", 3, "XRD has no l"),
    ("resistor_rpoly", 3, "unknown device rpoly in XRF"),
])
def test_bad_netlist_names_the_line(case, line, words):
    print(f"reading {case}.spice")
    with pytest.raises(NetlistError) as error:
        read_subcircuit(CASES / f"{case}.spice", "core")
    assert f"{case}.spice:{line}:" in str(error.value)
    assert words in str(error.value)


def test_missing_device_names_the_subcircuit_line():
    print("asking missing_device.spice for XM2")
    core = read_subcircuit(CASES / "missing_device.spice", "core")
    with pytest.raises(NetlistError) as error:
        core.device("XM2")
    assert "missing_device.spice:2:" in str(error.value)
    assert "no device XM2" in str(error.value)


def test_missing_file_and_subcircuit_fail():
    print("reading a file that is not there")
    with pytest.raises(NetlistError, match="no such netlist"):
        read_subcircuit(CASES / "absent.spice", "core")
    with pytest.raises(NetlistError, match="no subcircuit other"):
        read_subcircuit(CASES / "good.spice", "other")


def test_empty_file_fails(tmp_path):
    print("reading an empty file")
    empty = tmp_path / "empty.spice"
    empty.write_bytes(b"")
    with pytest.raises(NetlistError) as error:
        read_subcircuit(empty, "core")
    assert "empty.spice: no subcircuit core" in str(error.value)


def test_binary_junk_fails():
    print("reading binary_junk.spice")
    with pytest.raises(NetlistError) as error:
        read_subcircuit(CASES / "binary_junk.spice", "core")
    assert "binary_junk.spice: not a text netlist" in str(error.value)


def test_spice_numbers():
    print("reading SPICE numbers with suffixes")
    assert spice_number("130n") == pytest.approx(1.3e-7, rel=1e-6, abs=0)
    assert spice_number("1meg") == pytest.approx(1e6, rel=1e-6, abs=0)
    assert spice_number("16.28u") == pytest.approx(16.28e-6, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        spice_number("4Ou")


# testbench nets of a core

def with_pins(folder, pins):
    """The buffered case core with its pin list replaced."""
    path = folder / "core.spice"
    text = BUFFERED.read_text()
    assert text.count(".subckt pierce_cascode XI XO OUT EN VDD1 VDD VSS\n") == 1
    path.write_text(text.replace(".subckt pierce_cascode XI XO OUT EN VDD1 VDD VSS\n",
                                 f".subckt pierce_cascode {pins}\n"))
    return path


def test_plain_core_gives_todays_nets():
    nets = bench_nets(ROOT / "design" / "pierce_core.spice", "pierce_core")
    print(f"pierce_core: {nets}")
    assert nets == ["XI", "XO", "EN", "VDD1", "VDD", "0"]


def test_buffered_core_gives_out_in_its_place():
    nets = bench_nets(BUFFERED, "pierce_cascode")
    print(f"{BUFFERED.name}: {nets}")
    assert nets == ["XI", "XO", "OUT", "EN", "VDD1", "VDD", "0"]


@pytest.mark.parametrize("pins, nets", [
    ("VSS EN OUT XO XI VDD VDD1", ["0", "EN", "OUT", "XO", "XI", "VDD", "VDD1"]),
    ("XI XO EN VDD1 VDD VSS OUT", ["XI", "XO", "EN", "VDD1", "VDD", "0", "OUT"]),
    ("XO XI VDD VDD1 EN VSS", ["XO", "XI", "VDD", "VDD1", "EN", "0"]),
    ("xi xo out en vdd1 vdd vss", ["XI", "XO", "OUT", "EN", "VDD1", "VDD", "0"]),
])
def test_pins_in_another_order_keep_their_order(pins, nets, tmp_path):
    found = bench_nets(with_pins(tmp_path, pins), "pierce_cascode")
    print(f"{pins}: {found}")
    assert found == nets


@pytest.mark.parametrize("pins, words", [
    ("XI OUT EN VDD1 VDD VSS", "(no XO)"),
    ("XI XO OUT EN VDD1 VDD VSS TEST", "(an unknown pin TEST)"),
    ("XI XO TEST EN VDD1 VDD VSS", "(an unknown pin TEST)"),
    ("XI XO OUT OUT EN VDD1 VDD VSS", "(OUT given 2 times)"),
    ("XI XO OUT EN VDD1 VDD VSS VSS VSS", "(VSS given 3 times)"),
    ("XI XO OUT EN VDD1 VDD", "(no VSS)"),
    ("XI XO EN VDD1 VDD VSS VBN VBP", "(an unknown pin VBN, an unknown pin VBP)"),
])
def test_other_pin_sets_are_refused(pins, words, tmp_path):
    path = with_pins(tmp_path, pins)
    with pytest.raises(NetlistError) as error:
        bench_nets(path, "pierce_cascode")
    print(f"{pins}: {error.value}")
    assert str(error.value) == (f"{path}: pierce_cascode has pins {pins} {words}, but a testbench takes "
                                f"XI XO EN VDD1 VDD VSS with or without OUT")


def test_gate_pins_pass_only_where_allowed(tmp_path):
    cascode = PLAIN_PINS + ("VBN", "VBP")
    allowed = (*CORE_PIN_SETS, cascode)
    assert bench_nets(with_pins(tmp_path, " ".join(cascode)), "pierce_cascode", allowed)[-2:] == ["VBN", "VBP"]
    with pytest.raises(NetlistError) as error:
        bench_nets(with_pins(tmp_path, "XI XO EN VDD1 VDD VSS VBN"), "pierce_cascode", allowed)
    print(error.value)
    assert "(no VBP), but a testbench takes XI XO EN VDD1 VDD VSS alone, with OUT or with VBN VBP" in str(error.value)
    with pytest.raises(NetlistError) as error:
        bench_nets(with_pins(tmp_path, "XI XO OUT EN VDD1 VDD VSS VBN VBP"), "pierce_cascode", allowed)
    print(error.value)
    assert "VBP (an extra OUT), but" in str(error.value)


def test_pin_sets_in_words():
    assert pin_sets_text((PLAIN_PINS,)) == "XI XO EN VDD1 VDD VSS"
    assert pin_sets_text((PLAIN_PINS, BUFFERED_PINS)) == "XI XO EN VDD1 VDD VSS with or without OUT"


def test_bench_nets_of_a_missing_or_garbled_netlist_fail(tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        bench_nets(tmp_path / "absent.spice", "pierce_cascode")
    with pytest.raises(NetlistError, match="no subcircuit other"):
        bench_nets(BUFFERED, "other")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(BUFFERED.read_text().replace("w=2u l=0.13u", "w=2Ou l=0.13u", 1))
    with pytest.raises(NetlistError, match="cannot read w=2Ou"):
        bench_nets(garbled, "pierce_cascode")
