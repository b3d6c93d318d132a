"""Core layout generator tests"""

from pathlib import Path

import klayout.db as db
import pytest

from layout import pierce_core, tech

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "core"


def gate_width_um(layout, name):
    cell = layout.cell(name)
    active = db.Region(cell.begin_shapes_rec(tech.layer_index(layout, "Activ")))
    poly = db.Region(cell.begin_shapes_rec(tech.layer_index(layout, "GatPoly")))
    gates = (active & poly).merged()
    length = min(min(box.bbox().width(), box.bbox().height()) for box in gates.each())
    return gates.area() / length * layout.dbu


def build(netlist, tmp_path):
    gds = tmp_path / "core.gds"
    assert pierce_core.main([str(netlist), str(gds)]) == 0
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def test_sizes_follow_the_netlist(tmp_path):
    print("drawing the core from design/pierce_core.spice")
    layout = build(ROOT / "design" / "pierce_core.spice", tmp_path)
    assert gate_width_um(layout, "XM1") == pytest.approx(40.0)
    assert gate_width_um(layout, "XM2") == pytest.approx(70.0)
    print("drawing the core with M1 at half width")
    halved = build(CASES / "half_m1.spice", tmp_path)
    assert gate_width_um(halved, "XM1") == pytest.approx(20.0)
    assert gate_width_um(halved, "XM2") == pytest.approx(70.0)


def test_every_pin_is_labelled(tmp_path):
    print("looking for the pin labels")
    layout = build(ROOT / "design" / "pierce_core.spice", tmp_path)
    top = layout.cell("pierce_core")
    labels = set()
    for metal, (_, text) in tech.PIN_LAYERS.items():
        for shape in top.shapes(layout.layer(*text)).each():
            labels.add(shape.text.string)
    assert labels == set(pierce_core.PINS)


def test_missing_device_fails(tmp_path, capsys):
    print("drawing the core without M3")
    assert pierce_core.main([str(CASES / "no_m3.spice"), str(tmp_path / "core.gds")]) == 1
    assert "no_m3.spice:3: subcircuit pierce_core has no device XM3" in capsys.readouterr().err
    assert not (tmp_path / "core.gds").exists()
