# MIM capacitor cap_cmim

import klayout.db as db

from layout import tech

# MIM rules (MIM.a, MIM.c, MIM.d, MIM.f, MIM.g)
MIM_MIN_SIDE_UM = 1.14
MIM_MIN_AREA_UM2 = 1.30
MIM_MAX_AREA_UM2 = 5625.0
METAL5_ENCLOSURE_UM = 0.60
MIM_VIA_ENCLOSURE_UM = 0.36

# Vmim cuts follow the TopVia1 rules (TV1.a, TV1.d)
VMIM_SIZE_UM = 0.42
TOPMETAL1_VIA_ENCLOSURE_UM = 0.42
TOPMETAL1_MIN_WIDTH_UM = 1.64

# The cuts are spaced 0.84 um, as in the kit's own MIM layouts and Magic's
# GDS output, although TV1.b allows 0.42 um.
VMIM_SPACE_UM = 0.84

# model coefficients from capacitors_mod.lib
AREA_FF_PER_UM2 = 1.5
PERIMETER_FF_PER_UM = 0.04


def capacitance_ff(w_um, l_um):
    return AREA_FF_PER_UM2 * w_um * l_um + PERIMETER_FF_PER_UM * 2 * (w_um + l_um)


def check_size(w_um, l_um):
    """Raise ValueError unless w x l is a legal cap_cmim on the 5 nm grid."""
    for label, value in (("w", w_um), ("l", l_um)):
        if not isinstance(value, (int, float)) or value != value:
            raise ValueError(f"cap_cmim {label}={value!r} is not a number")
        steps = value / tech.GRID_UM
        if abs(steps - round(steps)) > 1e-6:
            raise ValueError(f"cap_cmim {label}={value} um is off the {tech.GRID_UM} um grid")
        if value < MIM_MIN_SIDE_UM - 1e-9:
            raise ValueError(f"cap_cmim {label}={value} um is below the minimum MIM width {MIM_MIN_SIDE_UM} um (MIM.a)")

    area = w_um * l_um
    if area < MIM_MIN_AREA_UM2 - 1e-9:
        raise ValueError(f"cap_cmim area {area:.4f} um2 is below the minimum {MIM_MIN_AREA_UM2} um2 (MIM.f)")
    if area > MIM_MAX_AREA_UM2 + 1e-9:
        raise ValueError(f"cap_cmim area {area:.2f} um2 is above the maximum {MIM_MAX_AREA_UM2} um2 (MIM.g)")


def _via_positions(length, size, space, margin, grid):
    """Return the cut origins along one side, centred and snapped to the grid."""
    count = (length - 2 * margin + space) // (size + space)
    span = count * size + (count - 1) * space
    first = margin + ((length - 2 * margin - span) // 2 // grid) * grid
    return [first + index * (size + space) for index in range(count)]


def draw_cmim(layout, name, w_um, l_um):
    """Draw a cap_cmim of w_um x l_um in a new cell and return (cell, terminals).

    The MIM layer spans (0, 0) to (w, l). The TopMetal1 plate (PLUS) covers the
    MIM and the Metal5 plate (MINUS) encloses it by 0.6 um.
    """
    try:
        check_size(w_um, l_um)
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from None
    grid = tech.GRID_DBU
    width = tech.to_dbu(layout, w_um)
    length = tech.to_dbu(layout, l_um)
    cell = layout.create_cell(name)

    # draw the MIM and the bottom plate
    mim_box = db.Box(0, 0, width, length)
    cell.shapes(tech.layer_index(layout, "MIM")).insert(mim_box)
    m5_margin = tech.to_dbu(layout, METAL5_ENCLOSURE_UM)
    bottom = mim_box.enlarged(m5_margin, m5_margin)
    cell.shapes(tech.layer_index(layout, "Metal5")).insert(bottom)

    # widen the top plate past a narrow MIM to meet TM1.a
    min_top = tech.to_dbu(layout, TOPMETAL1_MIN_WIDTH_UM)
    grow_x = -(-max(0, min_top - width) // 2 // grid) * grid
    grow_y = -(-max(0, min_top - length) // 2 // grid) * grid
    top = mim_box.enlarged(grow_x, grow_y)
    cell.shapes(tech.layer_index(layout, "TopMetal1")).insert(top)

    # fill the overlap of MIM and top plate with Vmim cuts
    size = tech.to_dbu(layout, VMIM_SIZE_UM)
    space = tech.to_dbu(layout, VMIM_SPACE_UM)
    mim_margin = tech.to_dbu(layout, MIM_VIA_ENCLOSURE_UM)
    top_margin = tech.to_dbu(layout, TOPMETAL1_VIA_ENCLOSURE_UM)
    margin_x = max(mim_margin, top_margin - grow_x)
    margin_y = max(mim_margin, top_margin - grow_y)
    columns = _via_positions(width, size, space, margin_x, grid)
    rows = _via_positions(length, size, space, margin_y, grid)
    cuts = cell.shapes(tech.layer_index(layout, "Vmim"))
    for x in columns:
        for y in rows:
            cuts.insert(db.Box(x, y, x + size, y + size))

    terminals = {"top": [("TopMetal1", top)], "bottom": [("Metal5", bottom)]}
    return cell, terminals
