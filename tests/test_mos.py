"""MOS layout tests"""

import klayout.db as db
import pytest

from layout import mos, tech

SIZES = [
    ("nmos", 40.0, 0.13, 8),
    ("pmos", 70.0, 0.13, 14),
    ("pmos", 60.0, 0.13, 12),
    ("nmos", 0.15, 4.0, 1),
    ("nmos", 1.0, 0.13, 1),
]

BAD_SIZES = [
    ("nmos", 1.0, 0.13, 3, "grid"),
    ("nmos", 0.2, 0.13, 2, "outside"),
    ("pmos", 22.0, 0.13, 2, "outside"),
    ("nmos", 1.0, 0.12, 1, "below"),
    ("nmos", 1.0, 0.1325, 1, "grid"),
    ("cmos", 1.0, 0.13, 1, "kind"),
    ("nmos", 1.0, 0.13, 0, "fingers"),
]


def draw(kind, w_um, l_um, fingers):
    layout = db.Layout()
    layout.dbu = 0.001
    cell, terminals = mos.draw_mos(layout, "device", kind, w_um, l_um, fingers)
    return layout, cell, terminals


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(tech.layer_index(layout, name))).merged()


@pytest.mark.parametrize("kind, w_um, l_um, fingers", SIZES)
def test_gates_have_the_requested_size(kind, w_um, l_um, fingers):
    print(f"drawing {kind} w={w_um} l={l_um} fingers={fingers}")
    layout, cell, terminals = draw(kind, w_um, l_um, fingers)

    # measure every channel from Activ AND GatPoly
    gates = region(layout, cell, "Activ") & region(layout, cell, "GatPoly")
    boxes = [polygon.bbox() for polygon in gates.each()]
    print(f"found {len(boxes)} gates")
    assert len(boxes) == fingers
    assert all(polygon.is_box() for polygon in gates.each())
    assert {box.width() for box in boxes} == {tech.to_dbu(layout, l_um)}
    assert {box.height() for box in boxes} == {tech.to_dbu(layout, w_um / fingers)}
    assert sum(box.height() for box in boxes) == tech.to_dbu(layout, w_um)

    # implant and well by kind
    psd = region(layout, cell, "pSD")
    nwell = region(layout, cell, "NWell")
    if kind == "pmos":
        assert (gates - psd).is_empty() and (gates - nwell).is_empty()
    else:
        assert psd.is_empty() and nwell.is_empty()
    assert region(layout, cell, "nSD").is_empty()


@pytest.mark.parametrize("kind, w_um, l_um, fingers", SIZES)
def test_terminals_lie_on_their_metal(kind, w_um, l_um, fingers):
    print(f"checking terminals of {kind} w={w_um} fingers={fingers}")
    layout, cell, terminals = draw(kind, w_um, l_um, fingers)
    assert set(terminals) == {"S", "D", "G"}
    for net, shapes in terminals.items():
        assert shapes
        for metal, box in shapes:
            assert metal in ("Metal1", "Metal2")
            assert (db.Region(box) - region(layout, cell, metal)).is_empty(), f"{net} box off {metal}"

    # every contact and via is covered on both sides
    contacts = region(layout, cell, "Cont")
    assert (contacts - region(layout, cell, "Metal1")).is_empty()
    via1 = region(layout, cell, "Via1")
    assert not via1.is_empty()
    assert (via1 - region(layout, cell, "Metal1")).is_empty()
    assert (via1 - region(layout, cell, "Metal2")).is_empty()


def test_source_and_drain_bars_are_apart():
    print("checking the Metal2 bars of a 40 um nmos")
    layout, cell, terminals = draw("nmos", 40.0, 0.13, 8)
    source = db.Region(terminals["S"][0][1])
    drain = db.Region(terminals["D"][0][1])
    assert (source & drain).is_empty()
    assert region(layout, cell, "Metal2").count() == 2


@pytest.mark.parametrize("kind, w_um, l_um, fingers, word", BAD_SIZES)
def test_bad_size_raises(kind, w_um, l_um, fingers, word):
    print(f"expecting an error for {kind} w={w_um} l={l_um} fingers={fingers}")
    with pytest.raises(ValueError, match=word):
        draw(kind, w_um, l_um, fingers)
