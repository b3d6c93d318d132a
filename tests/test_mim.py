"""MIM capacitor layout tests"""

import klayout.db as db
import pytest

from layout import mim, tech

SIZES = [(16.28, 16.28, 400.0), (23.04, 23.04, 800.0), (10.005, 20.5, None), (1.14, 2.0, None)]


def draw(w_um, l_um):
    layout = db.Layout()
    layout.dbu = 0.001
    cell, terminals = mim.draw_cmim(layout, "cmim", w_um, l_um)
    return layout, cell, terminals


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(tech.layer_index(layout, name))).merged()


def dbu(layout, um):
    return tech.to_dbu(layout, um)


@pytest.mark.parametrize("w_um, l_um, target_ff", SIZES)
def test_mim_has_the_requested_size(w_um, l_um, target_ff):
    print(f"drawing {w_um} x {l_um} um")
    layout, cell, terminals = draw(w_um, l_um)
    mim_region = region(layout, cell, "MIM")
    assert mim_region.count() == 1 and mim_region.is_box()
    box = mim_region.bbox()
    assert (box.width(), box.height()) == (dbu(layout, w_um), dbu(layout, l_um))
    assert mim_region.area() == dbu(layout, w_um) * dbu(layout, l_um)

    # bottom plate encloses the MIM by MIM.c
    metal5 = region(layout, cell, "Metal5")
    assert metal5.is_box()
    assert metal5.bbox() == box.enlarged(dbu(layout, 0.6), dbu(layout, 0.6))

    # top plate covers the MIM and meets TM1.a
    top = region(layout, cell, "TopMetal1")
    assert top.is_box()
    assert (mim_region - top).is_empty()
    assert min(top.bbox().width(), top.bbox().height()) >= dbu(layout, 1.64)

    # terminals are the plates
    assert terminals["top"] == [("TopMetal1", top.bbox())]
    assert terminals["bottom"] == [("Metal5", metal5.bbox())]

    if target_ff is not None:
        capacitance = mim.capacitance_ff(w_um, l_um)
        print(f"  model capacitance {capacitance:.1f} fF")
        assert capacitance == pytest.approx(target_ff, rel=0.01)


@pytest.mark.parametrize("w_um, l_um, target_ff", SIZES)
def test_vmim_cuts_follow_the_rules(w_um, l_um, target_ff):
    print(f"checking Vmim cuts of {w_um} x {l_um} um")
    layout, cell, _ = draw(w_um, l_um)
    shapes = cell.shapes(tech.layer_index(layout, "Vmim"))
    cuts = [shape.box for shape in shapes.each()]
    print(f"  {len(cuts)} cuts")
    assert cuts

    # size and grid (TV1.a, offgrid)
    size = dbu(layout, 0.42)
    grid = dbu(layout, tech.GRID_UM)
    for cut in cuts:
        assert (cut.width(), cut.height()) == (size, size)
        assert all(value % grid == 0 for value in (cut.left, cut.bottom))

    # enclosures (MIM.d, TV1.c, TV1.d)
    mim_box = region(layout, cell, "MIM").bbox()
    enclosures = {"MIM": 0.36, "Metal5": 0.10, "TopMetal1": 0.42}
    for name, enclosure in enclosures.items():
        inner = region(layout, cell, name).bbox().enlarged(-dbu(layout, enclosure), -dbu(layout, enclosure))
        assert all(inner.contains(cut.p1) and inner.contains(cut.p2) for cut in cuts), name

    # the deck checks MIM.d on TopVia1 only, so space is checked here (TV1.b)
    assert db.Region(cuts).space_check(dbu(layout, 0.42)).is_empty()
    assert region(layout, cell, "TopVia1").is_empty()

    # every cut lies over the MIM (MIM.h)
    assert (db.Region(cuts) - db.Region(mim_box)).is_empty()


@pytest.mark.parametrize("w_um, l_um, words", [
    (16.283, 16.28, "w=16.283 um is off the 0.005 um grid"),
    (16.28, 16.2801, "l=16.2801 um is off the 0.005 um grid"),
    (1.0, 5.0, "below the minimum MIM width"),
    (1.14, 1.14, "below the minimum 1.3 um2"),
    (80.0, 80.0, "above the maximum 5625.0 um2"),
])
def test_bad_size_raises(w_um, l_um, words):
    print(f"drawing {w_um} x {l_um} um, expecting an error")
    layout = db.Layout()
    layout.dbu = 0.001
    with pytest.raises(ValueError) as error:
        mim.draw_cmim(layout, "cmim", w_um, l_um)
    print(f"  {error.value}")
    assert words in str(error.value)
    assert layout.cells() == 0
