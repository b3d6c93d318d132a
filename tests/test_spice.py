"""Bench rendering tests"""

from pathlib import Path

import pytest

from eggtimer import spice

BENCH = Path(__file__).parent / "cases" / "spice" / "swap.sp"
SUPPLY = "VDD VDD 0 {vdd}"
CORE = "XDUT A B pierce_core"


class BenchError(spice.SpiceError):
    pass


def swaps():
    return {SUPPLY: ["VDD VDD 0 1.2"], CORE: ["XDUT A B VBN pierce_cascode", "VBN VBN 0 0.75"]}


def render_edited(edit, tmp_path):
    bench = tmp_path / "swap.sp"
    bench.write_text(edit(BENCH.read_text()))
    with pytest.raises(BenchError) as error:
        spice.render(bench, swaps(), BenchError)
    print(error.value)
    assert str(bench) in str(error.value)
    return str(error.value)


def test_exact_lines_are_swapped_and_the_rest_kept():
    bench = BENCH.read_text().splitlines()
    deck = spice.render(BENCH, swaps(), BenchError)
    print(deck)
    at_supply, at_core = bench.index(SUPPLY), bench.index("  " + CORE)
    expected = bench[:at_supply] + ["VDD VDD 0 1.2"] + bench[at_supply + 1:at_core] + \
        ["XDUT A B VBN pierce_cascode", "VBN VBN 0 0.75"] + bench[at_core + 1:]
    assert deck == "\n".join(expected) + "\n"


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace(SUPPLY + "\n", ""), f"the line '{SUPPLY}' is there 0 times"),
    (lambda text: text.replace(CORE, "XDUT A B other_core"), f"the line '{CORE}' is there 0 times"),
    (lambda text: text.replace(SUPPLY, SUPPLY + "\n" + SUPPLY), f"the line '{SUPPLY}' is there 2 times"),
    (lambda text: text.replace("  " + CORE, "  " + CORE + "\n" + CORE + "  "), f"the line '{CORE}' is there 2 times"),
])
def test_missing_or_doubled_line_fails(edit, words, tmp_path):
    assert words in render_edited(edit, tmp_path)


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("RLOAD B 0 1k", "RLOAD B 0 {vdd}"), ":7: 'RLOAD B 0 {vdd}' is a line that eggtimer"),
    (lambda text: text.replace(".end\n", ".include $ROOT/other.inc\n.end\n"), ":13: '.include $ROOT/other.inc'"),
    (lambda text: text.replace("RLOAD", "xdut B 0 other\nRLOAD"), ":7: 'xdut B 0 other' names xdut again"),
    (lambda text: text.replace("RLOAD", "vdd VDD 0 1.0\nRLOAD"), ":7: 'vdd VDD 0 1.0' names vdd again"),
])
def test_stray_placeholder_or_second_instance_fails(edit, words, tmp_path):
    assert words in render_edited(edit, tmp_path)


def test_name_inside_control_or_in_the_title_is_kept(tmp_path):
    bench = tmp_path / "swap.sp"
    text = BENCH.read_text().replace("print v(b)", "print v(b)\nxdut")
    bench.write_text("VDD title line" + text[text.index("\n"):])
    deck = spice.render(bench, swaps(), BenchError).splitlines()
    print("\n".join(deck))
    assert deck[0] == "VDD title line" and "xdut" in deck


def test_missing_or_unreadable_bench_fails(tmp_path):
    with pytest.raises(BenchError, match="swap.sp"):
        spice.render(tmp_path / "swap.sp", swaps(), BenchError)
    (tmp_path / "swap.sp").write_bytes(b"swap\nVDD VDD 0 {vdd}\n\xff\xfe\n")
    with pytest.raises(BenchError, match="can't decode"):
        spice.render(tmp_path / "swap.sp", swaps(), BenchError)
