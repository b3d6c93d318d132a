# Guard rings

import klayout.db as db

from layout import tech, vias

# ring rules (um)
MIN_WIDTH_UM = 0.30
CONT_SPACE_UM = 0.18
CONT_ENCLOSURE_UM = 0.07
PSD_ENCLOSURE_UM = 0.03
NWELL_ENCLOSURE_UM = 0.24


def draw_guard_ring(layout, name, kind, inner_box, width_um=0.5, clearance_um=0.4):
    """Draw a closed, contacted tap ring around inner_box and return (cell, terminals).

    Kind "p" is a p+ substrate ring (Activ and pSD), kind "n" an n+ ring whose NWell
    covers the ring and all it encloses. The Activ and Metal1 loops are width_um wide
    and keep clearance_um from inner_box; nothing of the ring except NWell comes
    nearer than that. Terminals are {"tie": [("Metal1", box), ...]}, one box per side.
    """
    if kind not in ("p", "n"):
        raise ValueError(f"guard ring kind must be 'p' or 'n', not {kind!r}")
    if width_um < MIN_WIDTH_UM - 1e-9:
        raise ValueError(f"guard ring width {width_um} um is below {MIN_WIDTH_UM} um")

    def dbu(um):
        return tech.to_dbu(layout, um)

    width = dbu(width_um)
    if width % tech.GRID_DBU:
        raise ValueError(f"guard ring width {width_um} um is off the 5 nm grid")
    cell = layout.create_cell(name)

    def shapes(layer):
        return cell.shapes(tech.layer_index(layout, layer))

    # snap the hole and outline to the grid
    clearance = dbu(clearance_um)
    inner = db.Box(tech.snap_down(inner_box.left - clearance), tech.snap_down(inner_box.bottom - clearance),
                   tech.snap_up(inner_box.right + clearance), tech.snap_up(inner_box.top + clearance))
    outer = inner.enlarged(width, width)
    ring = db.Region(outer) - db.Region(inner)

    # draw the diffusion and metal loops
    shapes("Activ").insert(ring)
    shapes("Metal1").insert(ring)

    # contact the bottom and top rows, then the sides between them
    enclosure = dbu(CONT_ENCLOSURE_UM)
    space = dbu(CONT_SPACE_UM)
    bottom_side = db.Box(outer.left, outer.bottom, outer.right, inner.bottom)
    top_side = db.Box(outer.left, inner.top, outer.right, outer.top)
    low = vias.cut_array(layout, cell, "Cont", bottom_side, enclosure_um=CONT_ENCLOSURE_UM, owner=name)
    high = vias.cut_array(layout, cell, "Cont", top_side, enclosure_um=CONT_ENCLOSURE_UM, owner=name)
    side_bottom = tech.snap_up(max(cut.top for cut in low) + space - enclosure)
    side_top = tech.snap_down(min(cut.bottom for cut in high) - space + enclosure)
    left_side = db.Box(outer.left, side_bottom, inner.left, side_top)
    right_side = db.Box(inner.right, side_bottom, outer.right, side_top)
    # A short ring may leave no room on its sides; the rows above and below tie it.
    for side in (left_side, right_side):
        if side.height() > 0:
            vias.cut_array(layout, cell, "Cont", side, enclosure_um=CONT_ENCLOSURE_UM, owner=name, least=0)

    # add the implant or the well
    if kind == "p":
        grow = dbu(PSD_ENCLOSURE_UM)
        shapes("pSD").insert(db.Region(outer.enlarged(grow, grow)) - db.Region(inner.enlarged(-grow, -grow)))
    else:
        grow = dbu(NWELL_ENCLOSURE_UM)
        shapes("NWell").insert(outer.enlarged(grow, grow))

    # return one tie box per side of the Metal1 loop
    terminals = {"tie": [
        ("Metal1", bottom_side),
        ("Metal1", top_side),
        ("Metal1", db.Box(outer.left, inner.bottom, inner.left, inner.top)),
        ("Metal1", db.Box(inner.right, inner.bottom, outer.right, inner.top)),
    ]}
    return cell, terminals
