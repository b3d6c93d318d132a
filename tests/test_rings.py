"""Guard ring layout tests"""

import re

import klayout.db as db
import pytest

from layout import rings, tech

INNER = db.Box(0, 0, 6000, 4500)


def draw(kind, width_um=0.5):
    layout = db.Layout()
    layout.dbu = 0.001
    cell, terminals = rings.draw_guard_ring(layout, "ring", kind, INNER, width_um=width_um)
    return layout, cell, terminals


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(tech.layer_index(layout, name))).merged()


def single_loop(found):
    polygons = list(found.each())
    return len(polygons) == 1 and polygons[0].holes() == 1


@pytest.mark.parametrize("kind", ["p", "n"])
@pytest.mark.parametrize("width_um", [0.3, 0.5, 1.0])
def test_ring_is_one_closed_loop(kind, width_um):
    print(f"drawing a {kind} ring {width_um} um wide")
    layout, cell, terminals = draw(kind, width_um)
    activ = region(layout, cell, "Activ")
    metal = region(layout, cell, "Metal1")
    assert single_loop(activ) and single_loop(metal)

    # the inner box sits in the hole
    hole = activ.holes()
    print(f"hole {hole.bbox()} around {INNER}")
    assert (db.Region(INNER) - hole).is_empty()
    assert (db.Region(INNER) & metal).is_empty()

    # contacts on the diffusion, under the metal
    contacts = region(layout, cell, "Cont")
    assert contacts.count() > 4
    assert (contacts - activ).is_empty() and (contacts - metal).is_empty()

    # implant or well by kind
    if kind == "p":
        assert (activ - region(layout, cell, "pSD")).is_empty()
        assert region(layout, cell, "NWell").is_empty()
    else:
        nwell = region(layout, cell, "NWell")
        assert (activ - nwell).is_empty() and (db.Region(INNER) - nwell).is_empty()
        assert region(layout, cell, "pSD").is_empty()

    # ties lie on the metal loop
    assert terminals["tie"]
    for layer, box in terminals["tie"]:
        assert layer == "Metal1"
        assert (db.Region(box) - metal).is_empty()


@pytest.mark.parametrize("kind, width_um, word", [
    ("x", 0.5, "kind"),
    ("p", 0.295, "width 0.295 um is below 0.3 um"),
    ("n", 0.295, "width 0.295 um is below 0.3 um"),
    ("n", 0.502, "grid"),
])
def test_bad_ring_raises(kind, width_um, word):
    print(f"expecting an error for kind {kind} width {width_um}")
    with pytest.raises(ValueError, match=re.escape(word)):
        draw(kind, width_um)
