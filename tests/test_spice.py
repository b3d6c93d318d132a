"""Bench rendering tests"""

import os
from pathlib import Path

import pytest

from eggtimer import cli, spice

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


# binary raw files

RAW_DECK = """raw: resistor divider swept in DC
VIN in 0 dc 0
R1 in out 1k
R2 out 0 3k
.option num_threads=1
.control
save v(in) v(out) i(vin)
set filetype=binary
dc VIN 0 1.2 0.4
write sweep.raw v(in) v(out) i(vin)
.endc
.end
"""


@pytest.fixture(scope="module")
def raw_file(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    print(f"writing a binary raw file of a divider in {folder}")
    spice.run(RAW_DECK, folder)
    return folder / "sweep.raw"


def test_raw_file_holds_the_divider_by_hand(raw_file):
    names, values = spice.read_raw(raw_file)
    print(names)
    print(values)
    assert names == ["v-sweep", "v(in)", "v(out)", "i(vin)"]
    assert values.shape == (4, 4)

    # out is 3/4 of in, and 1.2 V drives 0.3 mA out of the source's positive pin
    assert values[:, 0].tolist() == pytest.approx([0.0, 0.4, 0.8, 1.2], rel=0, abs=1e-12)
    assert values[:, 2].tolist() == pytest.approx([0.0, 0.3, 0.6, 0.9], rel=0, abs=1e-12)
    assert values[:, 3].tolist() == pytest.approx([0.0, -0.1e-3, -0.2e-3, -0.3e-3], rel=0, abs=1e-15)


@pytest.mark.parametrize("name, expected", [
    ("v(v-sweep)", "v-sweep"), ("V(@N.XM1.NSG13_LV_NMOS[VDSS])", "@n.xm1.nsg13_lv_nmos[vdss]"),
    ("v(out)", "v(out)"), ("i(vd)", "i(vd)"), ("@n.xm1.nsg13_lv_nmos[gm]", "@n.xm1.nsg13_lv_nmos[gm]"),
])
def test_raw_names_are_read_as_saved(name, expected):
    assert spice.raw_name(name) == expected


def edited_raw(raw_file, tmp_path, edit):
    path = tmp_path / "edited.raw"
    path.write_bytes(edit(raw_file.read_bytes()))
    with pytest.raises(BenchError) as error:
        spice.read_raw(path, BenchError)
    print(error.value)
    assert str(path) in str(error.value)
    return str(error.value)


@pytest.mark.parametrize("edit, words", [
    (lambda data: data[:-8], "bytes of data, expected 128"),
    (lambda data: data + b"\0" * 8, "bytes of data, expected 128"),
    (lambda data: data.replace(b"Binary:\n", b"Values:\n"), "no binary data"),
    (lambda data: data.replace(b"Flags: real", b"Flags: complex"), "expected a real plot"),
    (lambda data: data.replace(b"No. Points: 4", b"No. Points: 5"), "expected 160"),
    (lambda data: data.replace(b"No. Points: 4", b"No. Points: four"), "no variable or point count"),
    (lambda data: data.replace(b"No. Variables: 4", b"No. Variables: 5"), "4 variables listed, 5 counted"),
    (lambda data: data.replace(b"\t2\tv(out)", b"\t3\tv(out)"), "unreadable variable line"),
    (lambda data: data.replace(b"Plotname:", b"Plotname"), "unreadable header line"),
    (lambda data: b"", "no binary data"),
])
def test_garbled_raw_file_fails(raw_file, tmp_path, edit, words):
    assert words in edited_raw(raw_file, tmp_path, edit)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(BenchError, match="ngspice wrote no raw file"):
        spice.read_raw(tmp_path / "none.raw", BenchError)


# workers

WORKER_COMMANDS = [["tables"], ["analyse"], ["size"], ["check-prediction"], ["enable"], ["bench", "zin"],
                   ["bench", "leakage"], ["bench", "headroom"]]


def test_cores_follow_the_affinity():
    print(f"this process may use {sorted(os.sched_getaffinity(0))}")
    assert spice.cores() == len(os.sched_getaffinity(0))


@pytest.mark.parametrize("words", WORKER_COMMANDS)
def test_workers_default_to_the_cores_that_may_be_used(words, monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 3, 5})
    arguments = cli.build_parser().parse_args(words)
    print(f"eggtimer {' '.join(words)}: {arguments.workers} workers on 3 cores")
    assert arguments.workers == 3
    assert cli.build_parser().parse_args(words + ["--workers", "7"]).workers == 7
