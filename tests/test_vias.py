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
