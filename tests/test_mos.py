"""MOS layout tests"""

import klayout.db as db
import pytest

from layout import mos, tech

SIZES = [
    ("nmos", 40.0, 0.13, 4),
    ("pmos", 70.0, 0.13, 14),
    ("pmos", 60.0, 0.13, 12),
    ("nmos", 0.15, 4.0, 1),
    ("nmos", 1.0, 0.13, 1),
    ("nmos", 0.15, 0.13, 1),
    ("nmos", 20.0, 0.13, 2),
]

# each limit at the limit itself (above) and at the first grid value past it
BAD_SIZES = [
    ("nmos", 1.0, 0.13, 3, "grid"),
    ("nmos", 0.29, 0.13, 2, "outside"),
    ("pmos", 20.01, 0.13, 2, "outside"),
    ("nmos", 1.0, 0.125, 1, "below"),
    ("nmos", 1.0, 0.1325, 1, "grid"),
    ("cmos", 1.0, 0.13, 1, "kind"),
    ("nmos", 1.0, 0.13, 0, "fingers"),
]


def draw(kind, w_um, l_um, fingers, current_ma=0.0):
    layout = db.Layout()
    layout.dbu = 0.001
    cell, terminals = mos.draw_mos(layout, "device", kind, w_um, l_um, fingers, current_ma=current_ma)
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


def test_bars_lie_on_opposite_sides_of_the_channel():
    print("checking the bars of a 40 um nmos")
    layout, cell, terminals = draw("nmos", 40.0, 0.13, 4, current_ma=2.5)
    source = terminals["S"][0][1]
    drain = terminals["D"][0][1]
    active = region(layout, cell, "Activ").bbox()
    poly = region(layout, cell, "GatPoly").bbox()
    assert drain.top < poly.bottom and source.bottom > poly.top
    assert source.bottom - drain.top > active.height()

    # the two nets stay apart on Metal2
    metal2 = region(layout, cell, "Metal2")
    assert metal2.count() == 2
    assert not metal2.interacting(db.Region(source)).interacting(db.Region(drain)).count()


@pytest.mark.parametrize("fingers, current_ma, strip_um", [
    (4, 2.5, 1.25),
    (4, 0.52, 0.26),
    (4, 0.525, 0.27),
    (1, 0.26, 0.26),
    (1, 0.265, 0.27),
])
def test_fingers_widen_for_their_current(fingers, current_ma, strip_um):
    print(f"drawing 40 um in {fingers} fingers for {current_ma} mA")
    layout, cell, terminals = draw("nmos", 40.0 if fingers > 1 else 10.0, 0.13, fingers, current_ma)
    columns = (region(layout, cell, "Metal1") & region(layout, cell, "Activ")).merged()
    widths = {polygon.bbox().width() for polygon in columns.each()}
    print(f"  Metal1 fingers {sorted(width * layout.dbu for width in widths)} um")
    assert columns.count() == fingers + 1
    assert widths == {tech.to_dbu(layout, strip_um)}

    # bars and cuts for the whole current
    for key in ("S", "D"):
        bar = terminals[key][0][1]
        assert bar.height() >= tech.to_dbu(layout, max(0.4, current_ma / tech.CURRENT_MA_PER_UM))
    drain = db.Region(terminals["D"][0][1])
    assert region(layout, cell, "Via1").interacting(drain).count() * tech.CURRENT_MA_PER_CUT >= current_ma


def test_narrow_fingers_refuse_a_large_current():
    print("asking 0.15 um fingers for 0.3 mA")
    with pytest.raises(ValueError, match="too narrow for 0.300 mA"):
        draw("nmos", 0.15, 0.13, 1, 0.3)


@pytest.mark.parametrize("kind, w_um, l_um, fingers, word", BAD_SIZES)
def test_bad_size_raises(kind, w_um, l_um, fingers, word):
    print(f"expecting an error for {kind} w={w_um} l={l_um} fingers={fingers}")
    with pytest.raises(ValueError, match=word):
        draw(kind, w_um, l_um, fingers)


@pytest.mark.parametrize("current_ma", [1.2, 1.22, 2.02, 2.04, 2.5])
def test_via1_keeps_its_enclosure_at_any_width(current_ma):
    print(f"drawing 40 um in 4 fingers for {current_ma} mA")
    layout, cell, _ = draw("nmos", 40.0, 0.13, 4, current_ma)
    via1 = region(layout, cell, "Via1")

    # V1.c and M2.c on every side
    assert (via1.sized(tech.to_dbu(layout, 0.01)) - region(layout, cell, "Metal1")).is_empty()
    assert (via1.sized(tech.to_dbu(layout, 0.005)) - region(layout, cell, "Metal2")).is_empty()
