# Via stacks and cut arrays

import klayout.db as db

from layout import tech

# smallest box a stack accepts (Metal2 area rule, one via with endcaps)
MIN_BOX_UM = 0.38
# smallest box of a stack that reaches TopMetal1 (TM1.a)
MIN_BOX_TOP_UM = 1.64

# cut rules: size, space, space inside a large array, enclosure by both metals
# Every via gets the 0.05 um endcap enclosure on all four sides, so no side
# needs to be told apart as an endcap.
CUT_RULES = {
    "Cont": (0.16, 0.18, 0.20, 0.05),
    "Via1": (0.19, 0.22, 0.29, 0.05),
    "Via2": (0.19, 0.22, 0.29, 0.05),
    "Via3": (0.19, 0.22, 0.29, 0.05),
    "Via4": (0.19, 0.22, 0.29, 0.05),
    "TopVia1": (0.42, 0.42, 0.42, 0.42),
}

# rows and columns above which the array space applies (Cnt.b1, Vn.b1)
LARGE_ARRAY = {"Cont": 4}
LARGE_ARRAY_DEFAULT = 3


def _count(length, size, space, enclosure):
    return max(0, (length - 2 * enclosure + space) // (size + space))


def _on_grid(box):
    return all(value % tech.GRID_DBU == 0 for value in (box.left, box.bottom, box.right, box.top))


def array_shape(layout, cut, box, enclosure_um=None):
    """Return (columns, rows, space) of the largest cut array that fits in box."""
    size_um, space_um, array_space_um, metal_enclosure_um = CUT_RULES[cut]
    if enclosure_um is None:
        enclosure_um = metal_enclosure_um
    size = tech.to_dbu(layout, size_um)
    enclosure = tech.to_dbu(layout, enclosure_um)

    # count with the normal space, then again with the array space if large
    space = tech.to_dbu(layout, space_um)
    columns = _count(box.width(), size, space, enclosure)
    rows = _count(box.height(), size, space, enclosure)
    limit = LARGE_ARRAY.get(cut, LARGE_ARRAY_DEFAULT)
    if columns > limit and rows > limit:
        space = tech.to_dbu(layout, array_space_um)
        columns = _count(box.width(), size, space, enclosure)
        rows = _count(box.height(), size, space, enclosure)
    if columns < 1 or rows < 1:
        columns = rows = 0
    return columns, rows, space


def cut_array(layout, cell, cut, box, enclosure_um=None, owner="", least=1):
    """Fill box with a centred array of cut shapes and return their boxes.

    Fewer than least cuts is an error that names owner, the device or net drawn.
    """
    size = tech.to_dbu(layout, CUT_RULES[cut][0])
    columns, rows, space = array_shape(layout, cut, box, enclosure_um)
    if columns * rows < least:
        raise ValueError(
            f"{owner or cell.name}: {columns * rows} {cut} cuts fit in a box of {box.width() * layout.dbu:.3f} x "
            f"{box.height() * layout.dbu:.3f} um, {least} needed")

    # centre the array on the grid
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    left = box.left + tech.snap_down((box.width() - span_x) // 2)
    bottom = box.bottom + tech.snap_down((box.height() - span_y) // 2)

    shapes = cell.shapes(tech.layer_index(layout, cut))
    placed = []
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            placed.append(db.Box(x, y, x + size, y + size))
            shapes.insert(placed[-1])
    return placed


def min_box_um(bottom, top):
    if "TopMetal1" in (bottom, top):
        return MIN_BOX_TOP_UM
    return MIN_BOX_UM


def via_stack(layout, cell, bottom, top, box, owner="", current_ma=0.0):
    """Draw every metal from bottom to top over box with full via arrays between.

    Returns {metal name: box} of the metals drawn.
    """
    stack = tech.METAL_STACK
    if bottom not in stack or top not in stack:
        raise ValueError(f"via_stack: unknown metal {bottom!r} or {top!r}, expected one of {stack}")
    low, high = stack.index(bottom), stack.index(top)
    if low > high:
        raise ValueError(f"via_stack: bottom {bottom} lies above top {top}")

    # check the box before drawing anything
    minimum = tech.to_dbu(layout, min_box_um(bottom, top))
    if box.width() < minimum or box.height() < minimum:
        raise ValueError(
            f"via_stack {bottom}->{top}: box {box.width() * layout.dbu:.3f} x "
            f"{box.height() * layout.dbu:.3f} um is below the minimum "
            f"{minimum * layout.dbu:.2f} x {minimum * layout.dbu:.2f} um")
    if not _on_grid(box):
        raise ValueError(f"via_stack: box {box} is off the {tech.GRID_DBU * layout.dbu:.3f} um grid")

    # draw the metals and the cuts between them
    drawn = {}
    for index in range(low, high + 1):
        metal = stack[index]
        cell.shapes(tech.layer_index(layout, metal)).insert(box)
        drawn[metal] = box
        if index < high:
            cut = tech.VIA_BETWEEN[(metal, stack[index + 1])]
            cut_array(layout, cell, cut, box, owner=owner, least=tech.cuts_for(current_ma))
    return drawn
