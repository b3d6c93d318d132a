"""Cascoded core design checks"""

from pathlib import Path

import pytest

from eggtimer import kit, spice
from eggtimer.netlist import read_subcircuit

ROOT = Path(__file__).parents[1]
NETLIST = ROOT / "design" / "pierce_cascode.spice"
LEAST_DECAP = 5e-12


def capacitance(corner, w_um, l_um, folder):
    """Capacitance of one cap_cmim from an AC run at 1 MHz."""
    folder = Path(folder)
    deck = "\n".join([
        "cap_cmim capacitance",
        f".lib {kit.models_folder() / kit.CAP_LIB} cap_{corner}",
        f"XC plus 0 cap_cmim w={w_um}u l={l_um}u",
        "VAC plus 0 dc 0 ac 1",
        ".option num_threads=1",
        ".control",
        "ac lin 1 1meg 1meg",
        "let c = abs(imag(i(vac))) / (2 * pi * 1e6)",
        'echo "c = $&c"',
        ".endc",
        ".end",
    ]) + "\n"
    spice.run(deck, folder, init=kit.spiceinit())
    return spice.echoed(folder / "run.out", ("c",))["c"]


@pytest.mark.parametrize("name", ["XCBN", "XCBP"])
def test_cascode_gate_decaps_hold_five_picofarads(name, tmp_path):
    device = read_subcircuit(NETLIST, "pierce_cascode").device(name)
    for corner in kit.PASSIVE_CORNERS:
        value = capacitance(corner, device.w_um, device.l_um, tmp_path / corner)
        print(f"{name} {device.w_um:g} x {device.l_um:g} um at cap_{corner}: {value * 1e12:.3f} pF")
        assert value >= LEAST_DECAP


def test_capacitance_run_matches_the_plate_area(tmp_path):
    # 4 times the area gives close to 4 times the capacitance, the edge aside
    small = capacitance("typ", 30, 30, tmp_path / "small")
    large = capacitance("typ", 60, 60, tmp_path / "large")
    print(f"30 um {small * 1e12:.4f} pF, 60 um {large * 1e12:.4f} pF")
    assert 3.8 < large / small < 4.0


def test_gate_decaps_and_holds_return_to_their_rails():
    core = read_subcircuit(NETLIST, "pierce_cascode")

    # VBN decap to VSS and VBP decap to VP
    assert core.device("XCBN").nets == {"plus": "VBN", "minus": "VSS"}
    assert core.device("XCBP").nets == {"plus": "VBP", "minus": "VP"}

    # start-up devices conduct only while EN is high
    assert core.device("XMSUN").nets["g"] == "EN"
    assert core.device("XMSUP").nets["g"] == "EN"

    # VBN held at VSS and VBP at VP while EN is low
    assert core.device("XMHN").nets == {"d": "VBN", "g": "ENB", "s": "VSS", "b": "VSS"}
    pair = {core.device(name).nets["g"]: (core.device(name).nets["d"], core.device(name).nets["s"])
            for name in ("XMHPN", "XMHPP")}
    assert pair == {"ENB": ("VBP", "VP"), "EN": ("VBP", "VP")}
