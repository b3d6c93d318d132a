"""Via stack tests"""

import klayout.db as db
import pytest

from layout import tech, vias


def new_cell():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("top")


def test_stack_draws_every_level():
    print("drawing a Metal1 to TopMetal1 stack")
    layout, cell = new_cell()
    box = db.Box(0, 0, 2000, 2000)
    drawn = vias.via_stack(layout, cell, "Metal1", "TopMetal1", box)
    assert list(drawn) == tech.METAL_STACK
    for (lower, upper), cut in tech.VIA_BETWEEN.items():
        cuts = db.Region(cell.shapes(tech.layer_index(layout, cut)))
        assert not cuts.is_empty(), cut
        assert (cuts - db.Region(box)).is_empty(), f"{cut} leaves the box"


def test_small_or_off_grid_box_fails():
    print("asking for a stack below the minimum size")
    layout, cell = new_cell()
    with pytest.raises(ValueError, match="below the minimum"):
        vias.via_stack(layout, cell, "Metal5", "TopMetal1", db.Box(0, 0, 1000, 1000))
    with pytest.raises(ValueError, match="off the"):
        vias.via_stack(layout, cell, "Metal1", "Metal2", db.Box(0, 0, 401, 400))
    with pytest.raises(ValueError, match="lies above"):
        vias.via_stack(layout, cell, "Metal3", "Metal1", db.Box(0, 0, 400, 400))


@pytest.mark.parametrize("bottom, top, side_um, fits", [
    ("Metal1", "Metal2", 0.38, True),
    ("Metal1", "Metal2", 0.375, False),
    ("Metal5", "TopMetal1", 1.64, True),
    ("Metal5", "TopMetal1", 1.635, False),
])
def test_stack_box_limits(bottom, top, side_um, fits):
    print(f"drawing a {bottom} to {top} stack of {side_um} um")
    layout, cell = new_cell()
    side = tech.to_dbu(layout, side_um)
    if fits:
        vias.via_stack(layout, cell, bottom, top, db.Box(0, 0, side, side))
    else:
        with pytest.raises(ValueError, match="below the minimum"):
            vias.via_stack(layout, cell, bottom, top, db.Box(0, 0, side, side))


def test_empty_or_short_array_names_its_owner():
    print("asking for Via2 cuts in boxes too small for them")
    layout, cell = new_cell()
    with pytest.raises(ValueError, match="XO trunk: 0 Via2 cuts fit in a box of 0.280 x 1.000 um, 1 needed"):
        vias.cut_array(layout, cell, "Via2", db.Box(0, 0, 280, 1000), 0.05, owner="XO trunk")
    with pytest.raises(ValueError, match="VSS trunk: 4 Via2 cuts fit .* 5 needed"):
        vias.cut_array(layout, cell, "Via2", db.Box(0, 0, 700, 700), 0.05, owner="VSS trunk", least=5)
    assert cell.shapes(tech.layer_index(layout, "Via2")).is_empty()

    # the smallest box for one cut with its enclosure
    assert len(vias.cut_array(layout, cell, "Via2", db.Box(0, 0, 290, 290), 0.05, owner="XO trunk")) == 1


def test_stack_refuses_too_few_cuts_for_its_current():
    print("asking a 0.38 um Metal2 to Metal3 stack for 0.2 mA")
    layout, cell = new_cell()
    with pytest.raises(ValueError, match="XC1 plus: 1 Via2 cuts fit .* 2 needed"):
        vias.via_stack(layout, cell, "Metal2", "Metal3", db.Box(0, 0, 380, 380), owner="XC1 plus", current_ma=0.2)
    vias.via_stack(layout, cell, "Metal2", "Metal3", db.Box(0, 0, 380, 380), owner="XC1 plus", current_ma=0.1)


def test_ratings_round_up_past_the_limit():
    print("sizing straps and cuts at and just past their ratings")
    assert tech.width_for(1.0, 0.5) == 1.0
    assert tech.width_for(1.001, 0.5) == 1.005
    assert tech.width_for(0.2, 0.5) == 0.5
    assert tech.cuts_for(0.1) == 1
    assert tech.cuts_for(0.1001) == 2
    assert tech.cuts_for(2.5) == 25
