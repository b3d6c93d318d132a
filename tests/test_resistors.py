"""Poly resistors rppd and rhigh in listed designs"""

import re
from pathlib import Path

import pytest

from eggtimer import cli, enable, kit, spice, views, xschem
from eggtimer.netlist import read_subcircuit
from eggtimer.pierce import Core, PierceError

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "resistors"
REFERENCE = CASES / "pierce_reference.toml"
PAIR = CASES / "pierce_resistors.toml"
CASCODE = ROOT / "design" / "pierce_cascode.spice"

# every resistor of pierce_reference.toml as xschem must write it
DRAWN = {
    "XRREF": "XRREF VDD1 NREF VSS rppd w=0.5u l=20u m=1 b=0",
    "XRTOP": "XRTOP VDD1 VDIV VSS rhigh w=0.5u l=10u m=1 b=0",
    "XRBOT": "XRBOT VDIV VSS VSS rhigh w=0.8u l=12.5u m=1 b=0",
    "XRBIAS": "XRBIAS XI XO SUBX rppd w=1.5u l=3.25u m=1 b=0",
}

# Resistance by hand, 2 rz / w + rsh l / (w + 2 dw): rz is 35e-6 ohm m (rppd) and 80e-6 ohm m (rhigh) an end,
# and dw, +6 nm (rppd) and -40 nm (rhigh), enters once in the kit's subcircuit and once in its r3_cmc card.
#   rppd 0.5u x 20u:   140 + rsh * 20 / 0.512
#   rhigh 0.5u x 10u:  320 + rsh * 10 / 0.42
SHEETS = {"typ": (260.0, 1360.0), "wcs": (286.0, 1700.0), "bcs": (234.0, 1020.0)}


def by_hand(res):
    rppd, rhigh = SHEETS[res]
    return {"r_ppd": 140 + rppd * 20 / 0.512, "r_high": 320 + rhigh * 10 / 0.42}


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reference")
    print(f"eggtimer schematic --design {REFERENCE.name} --out {folder}")
    assert cli.main(["schematic", "--design", str(REFERENCE), "--out", str(folder),
                     "--work", str(folder / "tool")]) == 0
    return folder


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    """xschem's netlist of one rppd from XI to XO and one rhigh from VDD1 to VDD."""
    folder = tmp_path_factory.mktemp("pair")
    print(f"eggtimer schematic --design {PAIR.name} --out {folder}")
    assert cli.main(["schematic", "--design", str(PAIR), "--out", str(folder), "--work", str(folder / "tool")]) == 0
    return folder / "pierce_resistors.spice"


# round trip through eggtimer schematic

def test_resistors_reach_xschem_netlist_with_model_nets_and_sizes(reference):
    drawn = reference / "pierce_reference.spice"
    lines = {line.split()[0]: line for line in drawn.read_text().splitlines() if line.startswith("X")}
    for name, line in DRAWN.items():
        print(lines[name])
        assert lines[name] == line
    assert xschem.differences(reference / "tool" / "pierce_reference.spice", drawn, "pierce_reference") == []

    # the reader's view of the same lines
    core = read_subcircuit(drawn, "pierce_reference")
    assert core.device("XRREF").nets == {"plus": "VDD1", "minus": "NREF", "body": "VSS"}
    assert (core.device("XRBOT").model, core.device("XRBOT").w_um, core.device("XRBOT").l_um) == ("rhigh", 0.8, 12.5)
    assert core.device("XRBIAS").params["b"] == 0
    assert len(core.devices) == 11


def test_tool_spice_writes_straight_resistors(reference):
    text = (reference / "tool" / "pierce_reference.spice").read_text()
    print("\n".join(line for line in text.splitlines() if line.startswith("XR")))
    assert "XRREF VDD1 NREF VSS rppd w=0.5u l=20u b=0" in text.splitlines()
    assert "XRTOP VDD1 VDIV VSS rhigh w=0.5u l=10u b=0" in text.splitlines()
    assert "m=" not in text


def test_schematic_gives_body_and_typical_resistance(reference):
    text = (reference / "pierce_reference.sch").read_text()
    instances = re.findall(r"^C \{sg13g2_pr/(rppd|rhigh)\.sym\} \S+ \S+ 0 0 \{(.*)\}$", text, re.MULTILINE)
    print(f"{len(instances)} resistor instances")
    assert [symbol for symbol, _ in instances] == ["rppd", "rhigh", "rhigh", "rppd"]
    assert instances[0][1] == "name=RREF model=rppd w=0.5u l=20u b=0 body=VSS value=10.3k m=1 spiceprefix=X"
    assert instances[3][1].startswith("name=RBIAS model=rppd w=1.5u l=3.25u b=0 body=SUBX ")

    # the drawing shows numbers, never the kit symbol's formula
    labels = re.findall(r"R=[^<]*", (reference / "pierce_reference.svg").read_text())
    print(f"resistance labels {labels}")
    assert labels == ["R=10.3k", "R=32.7k", "R=23.81k", "R=605.5"]


@pytest.mark.parametrize("model, w, l, ohms", [
    (kit.RPPD, 0.5e-6, 20e-6, 140 + 260 * 20 / 0.512),
    (kit.RHIGH, 0.5e-6, 10e-6, 320 + 1360 * 10 / 0.42),
    (kit.RHIGH, 0.8e-6, 12.5e-6, 200 + 1360 * 12.5 / 0.72),
])
def test_typical_resistance_formula(model, w, l, ohms):
    found = kit.resistance(model, w, l)
    print(f"{model} {w * 1e6:g}u x {l * 1e6:g}u: {found:.2f} ohm, by hand {ohms:.2f} ohm")
    assert found == pytest.approx(ohms, rel=1e-12, abs=0)


def test_resistance_of_another_model_fails():
    print("asking for the resistance of a cap_cmim")
    with pytest.raises(kit.KitError, match="'cap_cmim' is not a poly resistor"):
        kit.resistance(kit.CMIM, 1e-6, 1e-6)


# refusals in the design file

def on_device(name, pattern, replacement):
    def edit(text):
        line = re.search(rf'^.*\{{ name = "{name}",.*$', text, re.MULTILINE).group(0)
        changed = re.sub(pattern, replacement, line, count=1)
        assert changed != line
        return text.replace(line, changed)
    return edit


@pytest.mark.parametrize("case, edit, entry, words", [
    ("no l_um", on_device("XRREF", r", l_um = 20", ""), "XRREF in group 2", "no l_um"),
    ("no w_um", on_device("XRTOP", r", w_um = 0.5", ""), "XRTOP in group 3", "no w_um"),
    ("fingers on rppd", on_device("XRREF", r"l_um = 20", "l_um = 20, fingers = 1"), "XRREF in group 2",
     "fingers is not a field of kind rppd"),
    ("fingers on rhigh", on_device("XRBOT", r"l_um = 12.5", "l_um = 12.5, fingers = 2"), "XRBOT in group 3",
     "fingers is not a field of kind rhigh"),
    ("bends given", on_device("XRREF", r"l_um = 20", "l_um = 20, b = 0"), "XRREF in group 2",
     "b is not a field of kind rppd"),
    ("side of a capacitor", on_device("XRTOP", r"w_um = 0.5", "side_um = 0.5, w_um = 0.5"), "XRTOP in group 3",
     "side_um is not a field of kind rhigh"),
    ("two nets", on_device("XRREF", r', "VSS"\]', "]"), "XRREF in group 2",
     "nets VDD1 NREF given, rppd takes 3 (plus minus body)"),
    ("four nets", on_device("XRTOP", r'"VSS"\]', '"VSS", "VSS"]'), "XRTOP in group 3",
     "nets VDD1 VDIV VSS VSS given, rhigh takes 3 (plus minus body)"),
    ("kind rpoly", on_device("XRREF", r'kind = "rppd"', 'kind = "rpoly"'), "XRREF in group 2",
     "kind 'rpoly' is not nmos, pmos, cmim, rppd or rhigh"),
    ("kind in capitals", on_device("XRTOP", r'kind = "rhigh"', 'kind = "RHIGH"'), "XRTOP in group 3",
     "kind 'RHIGH' is not nmos, pmos, cmim, rppd or rhigh"),
    ("kind rsil", on_device("XRBOT", r'kind = "rhigh"', 'kind = "rsil"'), "XRBOT in group 3",
     "kind 'rsil' is not nmos, pmos, cmim, rppd or rhigh"),
    ("m of 2", on_device("XRREF", r"w_um", "m = 2, w_um"), "XRREF in group 2", "m= is not allowed"),
    ("m of 1", on_device("XRTOP", r"w_um", "m = 1, w_um"), "XRTOP in group 3", "m= is not allowed"),
    ("M of 2", on_device("XRBIAS", r"w_um", "M = 2, w_um"), "XRBIAS in group 4", "m= is not allowed"),
    ("zero width", on_device("XRREF", r"w_um = 0.5", "w_um = 0"), "XRREF in group 2", "w_um = 0 is not positive"),
    ("negative length", on_device("XRTOP", r"l_um = 10", "l_um = -10"), "XRTOP in group 3",
     "l_um = -10 is not positive"),
    ("length as text", on_device("XRBOT", r"l_um = 12.5", 'l_um = "12.5"'), "XRBOT in group 3",
     "l_um = '12.5' is not a number"),
    ("lone body net", on_device("XRBIAS", r'"SUBX"', '"SUBY"'), "XRBIAS in group 4", "net SUBY reaches no other device"),
])
def test_garbled_resistor_fails(case, edit, entry, words, tmp_path):
    path = tmp_path / "pierce_reference.toml"
    path.write_text(edit(REFERENCE.read_text()))
    with pytest.raises(xschem.XschemError) as error:
        views.read_design(path)
    print(f"{case}: {error.value}")
    assert str(error.value).startswith(f"{path}: {entry}: ")
    assert words in str(error.value)


def test_schematic_command_refuses_a_garbled_resistor(tmp_path, capsys):
    path = tmp_path / "pierce_reference.toml"
    path.write_text(on_device("XRREF", r", l_um = 20", "")(REFERENCE.read_text()))
    print(f"eggtimer schematic --design {path}")
    assert cli.main(["schematic", "--design", str(path), "--out", str(tmp_path / "views"),
                     "--work", str(tmp_path / "tool")]) == 1
    assert "XRREF in group 2: no l_um" in capsys.readouterr().err
    assert not (tmp_path / "views" / "pierce_reference.sch").exists()


# the netlist check between the tool and xschem

@pytest.mark.parametrize("case, old, new, words", [
    ("length", "XRREF VDD1 NREF VSS rppd w=0.5u l=20u", "XRREF VDD1 NREF VSS rppd w=0.5u l=21u",
     "XRREF l=2.1e-05, the tool has 2e-05"),
    ("body", "XRTOP VDD1 VDIV VSS rhigh", "XRTOP VDD1 VDIV VDD1 rhigh", "XRTOP body on VDD1, the tool has VSS"),
    ("ends swapped", "XRTOP VDD1 VDIV VSS", "XRTOP VDIV VDD1 VSS", "XRTOP plus on VDIV, the tool has VDD1"),
    ("model", "XRBOT VDIV VSS VSS rhigh", "XRBOT VDIV VSS VSS rppd", "XRBOT is a rppd, the tool has rhigh"),
])
def test_drawn_resistor_that_differs_is_found(case, old, new, words, reference, tmp_path):
    drawn = tmp_path / "drawn.spice"
    text = (reference / "pierce_reference.spice").read_text()
    assert old in text
    drawn.write_text(text.replace(old, new, 1))
    found = xschem.differences(reference / "tool" / "pierce_reference.spice", drawn, "pierce_reference")
    print(f"{case}: {found}")
    assert words in found


# readers of the core netlist that look at MOS devices only

def with_line(tmp_path, line, old=None):
    """design/pierce_cascode.spice with one line added before .ends, or one device line replaced."""
    text = CASCODE.read_text()
    if old is None:
        text = text.replace("\n.ends", f"\n{line}\n.ends", 1)
    else:
        found = re.search(rf"^{old} .*$", text, re.MULTILINE).group(0)
        text = text.replace(found, line, 1)
    path = tmp_path / "pierce_cascode.spice"
    path.write_text(text)
    return path


def test_model_and_enable_bench_skip_a_resistor_away_from_modelled_nodes(tmp_path):
    path = with_line(tmp_path, "XRPULL END VSS VSS rppd w=0.5u l=20u m=1 b=0")
    print(f"reading {path} with XRPULL from END to VSS")
    core = Core.from_netlist(path, "pierce_cascode")
    plain = Core.from_netlist(CASCODE, "pierce_cascode")
    assert (core.devices, core.capacitors) == (plain.devices, plain.capacitors)
    setup = enable.setup(path, "pierce_cascode")
    assert "XRPULL" not in setup.devices
    assert setup.devices == enable.setup(CASCODE, "pierce_cascode").devices


@pytest.mark.parametrize("case, line, old, words", [
    ("on a modelled node", "XRREF VDD1 VBN VSS rppd w=0.5u l=20u m=1 b=0", None,
     "XRREF on VBN is not in the model of the cascode core"),
    ("core MOS as a resistor", "XM1 CN XI VSS rppd w=0.5u l=20u m=1 b=0", "XM1",
     "XM1 is a rppd, the cascode core has a MOS here"),
    ("cell MOS as a resistor", "XMR1 CNR VR VSS rhigh w=0.5u l=10u m=1 b=0", "XMR1",
     "XMR1 is a rhigh on CNR VR VSS, the bias cell has a nmos on CNR VR VSS VSS"),
    ("decap as a resistor", "XCBN VBN VSS VSS rppd w=0.5u l=20u m=1 b=0", "XCBN",
     "XCBN is a rppd on VBN VSS VSS, the bias cell has a cmim on VBN VSS"),
    ("load capacitor as a resistor", "XC1 XI VSS VSS rppd w=0.5u l=20u m=1 b=0", "XC1",
     "XC1 must be a cap_cmim from XI to VSS"),
])
def test_model_refuses_a_resistor_in_place_of_a_device(case, line, old, words, tmp_path):
    path = with_line(tmp_path, line, old)
    with pytest.raises(PierceError) as error:
        Core.from_netlist(path, "pierce_cascode")
    print(f"{case}: {error.value}")
    assert words in str(error.value)


# ngspice resistance of the lines that xschem writes

def measure(netlist, res, folder):
    """Resistance of XRPPD and XRHIGH at a resistor corner, 10 mV across each, one ngspice run."""
    corner = kit.Corner(f"res_{res}", "tt", 27.0, "typ", res)
    deck = ["* rppd and rhigh of pierce_resistors at one resistor corner", *kit.model_lines(corner),
            f".include {netlist}", ".option num_threads=1",
            "XDUT XI XO EN VDD1 VDD 0 pierce_resistors",
            "VXI XI 0 0.01", "VXO XO 0 0", "VVDD1 VDD1 0 0.01", "VVDD VDD 0 0", "VEN EN 0 0",
            ".control", "op", "option numdgt=10",
            "let r_ppd = 0.01 / (-i(vxi))", "let r_high = 0.01 / (-i(vvdd1))",
            'echo "r_ppd = $&r_ppd"', 'echo "r_high = $&r_high"', ".endc", ".end"]
    run = spice.run("\n".join(deck) + "\n", folder, init=kit.spiceinit())
    return spice.echoed(run / "run.out", ("r_ppd", "r_high"))


def test_xschem_lines_simulate_at_typical(pair, tmp_path):
    lines = [line for line in pair.read_text().splitlines() if line.startswith("X")]
    print("\n".join(lines))
    assert lines == ["XRPPD XI XO VSS rppd w=0.5u l=20u m=1 b=0", "XRHIGH VDD1 VDD VSS rhigh w=0.5u l=10u m=1 b=0"]
    found = measure(pair, "typ", tmp_path / "typ")
    expected = by_hand("typ")
    print(f"res_typ: ngspice {found}, by hand {expected}")
    assert found["r_ppd"] == pytest.approx(expected["r_ppd"], rel=1e-4, abs=0)
    assert found["r_high"] == pytest.approx(expected["r_high"], rel=1e-4, abs=0)
    assert found["r_ppd"] == pytest.approx(kit.resistance(kit.RPPD, 0.5e-6, 20e-6), rel=1e-4, abs=0)
    assert found["r_high"] == pytest.approx(kit.resistance(kit.RHIGH, 0.5e-6, 10e-6), rel=1e-4, abs=0)


@pytest.mark.parametrize("order", [("wcs", "bcs"), ("bcs", "wcs")])
def test_worst_case_is_higher_than_best_case(order, pair, tmp_path):
    found = {res: measure(pair, res, tmp_path / res) for res in order}
    for res in order:
        print(f"res_{res}: ngspice {found[res]}, by hand {by_hand(res)}")
        for name, ohms in by_hand(res).items():
            assert found[res][name] == pytest.approx(ohms, rel=1e-4, abs=0)
    for name in ("r_ppd", "r_high"):
        assert found["wcs"][name] > found["bcs"][name]
