"""MIM capacitor layout tests"""

import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from eggtimer.netlist import logical_lines
from layout import mim, tech

SIZES = [
    (16.28, 16.28, 400.0),
    (23.04, 23.04, 800.0),
    (10.005, 20.5, None),
    (1.14, 2.0, None),
    (1.14, 1.145, None),
    (1.145, 1.14, None),
    (75.0, 75.0, None),
]

# the shell's PDK may name another kit, so only the root is taken from it
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
CAP_LIB = MODELS / "capacitors_mod.lib"


def draw(w_um, l_um):
    layout = db.Layout()
    layout.dbu = 0.001
    cell, terminals = mim.draw_cmim(layout, "cmim", w_um, l_um)
    return layout, cell, terminals


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(tech.layer_index(layout, name))).merged()


def dbu(layout, um):
    return tech.to_dbu(layout, um)


def cards(path):
    return [card for _, card in logical_lines(path.read_text())]


def kit_number(text, where):
    try:
        return float(text.strip("{}'\""))
    except ValueError:
        pytest.fail(f"{where}: cannot read {text} as a plain number")


def model_settings(path, model):
    for card in cards(path):
        match = re.match(rf"\.model\s+{model}\s+\w+\s*\((.*)\)", card, re.IGNORECASE)
        if match:
            return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*([^\s=]+)", match.group(1))}
    pytest.fail(f"{path}: no .model {model}")


def param_in(lines, name):
    for card in lines:
        match = re.match(rf"\.param\s+{name}\s*=\s*(\S+)", card, re.IGNORECASE)
        if match:
            return match.group(1)
    return None


def included(lines):
    return [word.strip("'\"") for card in lines if card.lower().startswith(".include") for word in card.split()[1:]]


def typical_sections(path):
    """Yield the cards of each typical .LIB section of a corner library."""
    section, name = None, ""
    for card in cards(path):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            section, name = [], words[1].lower()
        elif keyword == ".endl" and section is not None:
            if name.endswith("_typ"):
                yield section
            section = None
        elif section is not None:
            section.append(card)


def typical_param(name):
    # search the model lib and the files it includes
    lib_cards = cards(CAP_LIB)
    sources = [CAP_LIB] + [MODELS / other for other in included(lib_cards)]
    for source in sources:
        if source.is_file():
            value = param_in(cards(source), name)
            if value is not None:
                return kit_number(value, source), source

    # search the typical sections that include the model lib
    for corner in sorted(MODELS.glob("*.lib")):
        for section in typical_sections(corner):
            value = param_in(section, name)
            if value is not None and CAP_LIB.name in included(section):
                return kit_number(value, corner), corner
    pytest.fail(f"no typical .param {name} in {CAP_LIB}, its includes or a corner library beside it")


@pytest.fixture(scope="module")
def kit_coefficients():
    print(f"reading cmim_core from {CAP_LIB}")
    if not CAP_LIB.is_file():
        pytest.fail(f"{CAP_LIB}: kit model file not found")
    settings = model_settings(CAP_LIB, "cmim_core")
    if "cj" not in settings or "cjsw" not in settings:
        pytest.fail(f"{CAP_LIB}: cmim_core has no CJ or CJSW")

    # resolve CJ, which names a corner parameter
    area = settings["cj"]
    if re.match(r"^[a-z_]\w*$", area, re.IGNORECASE):
        area, where = typical_param(area)
        print(f"  CJ={settings['cj']}={area:g} from {where.name}")
    else:
        area = kit_number(area, CAP_LIB)
    perimeter = kit_number(settings["cjsw"], CAP_LIB)
    print(f"  CJ={area:g} CJSW={perimeter:g}")
    return area, perimeter


def measured_ff(w_um, l_um, coefficients):
    """Capacitance of the drawn MIM plate from the kit's CJ and CJSW."""
    layout, cell, _ = draw(w_um, l_um)
    plate = region(layout, cell, "MIM")
    area_um2 = plate.area() * layout.dbu ** 2
    perimeter_um = plate.perimeter() * layout.dbu

    # cap_cmim hands w and l to cmim_core in micrometres (l=l/sf), so CJ counts per um2 and CJSW per um.
    area, perimeter = coefficients
    return (area * area_um2 + perimeter * perimeter_um) * 1e15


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


@pytest.mark.parametrize("w_um, l_um, target_ff", [size for size in SIZES if size[2] is not None])
def test_drawn_plate_gives_the_design_capacitance(w_um, l_um, target_ff, kit_coefficients):
    print(f"measuring the drawn {w_um} x {l_um} um plate against {target_ff} fF")
    capacitance = measured_ff(w_um, l_um, kit_coefficients)
    print(f"  {capacitance:.2f} fF")
    assert capacitance == pytest.approx(target_ff, rel=0.01, abs=0)


@pytest.mark.parametrize("w_um, l_um, wrong_ff", [(16.28, 16.28, 800.0), (23.04, 23.04, 400.0)])
def test_wrong_plate_size_is_caught(w_um, l_um, wrong_ff, kit_coefficients):
    print(f"measuring the drawn {w_um} x {l_um} um plate against the wrong {wrong_ff} fF")
    capacitance = measured_ff(w_um, l_um, kit_coefficients)
    assert capacitance != pytest.approx(wrong_ff, rel=0.01, abs=0)


@pytest.mark.parametrize("w_um, l_um, target_ff", SIZES)
def test_model_capacitance_matches_the_drawn_plate(w_um, l_um, target_ff, kit_coefficients):
    print(f"comparing mim.capacitance_ff with the drawn {w_um} x {l_um} um plate")
    expected = measured_ff(w_um, l_um, kit_coefficients)
    capacitance = mim.capacitance_ff(w_um, l_um)
    print(f"  {capacitance:.3f} fF against {expected:.3f} fF")
    assert capacitance == pytest.approx(expected, rel=1e-6, abs=0)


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
    (1.135, 5.0, "w=1.135 um is below the minimum MIM width 1.14 um"),
    (5.0, 1.135, "l=1.135 um is below the minimum MIM width 1.14 um"),
    (1.14, 1.14, "area 1.2996 um2 is below the minimum 1.3 um2"),
    (75.0, 75.005, "above the maximum 5625.0 um2"),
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
