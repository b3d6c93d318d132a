# Thin-oxide MOS transistors

import klayout.db as db

from layout import tech, vias

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

MIN_FINGER_UM = 0.15
MAX_FINGER_UM = 10.0
MIN_LENGTH_UM = 0.13

# front-end rules (um)
CONT_UM = 0.16
CONT_TO_GATE_UM = 0.11
CONT_ENCLOSURE_UM = 0.07
DIFF_TO_POLY_UM = 0.07
GATE_ENDCAP_UM = 0.18
PSD_ENCLOSURE_UM = 0.30
NWELL_ENCLOSURE_UM = 0.31

# Fingers narrower than a contact pad get a pad of this height on each diffusion.
PAD_UM = CONT_UM + 2 * CONT_ENCLOSURE_UM

# gate strap
POLY_BAR_UM = PAD_UM
POLY_BAR_MIN_LENGTH_UM = 0.40
POLY_BAR_OFFSET_UM = 0.18

# metal rules (um)
METAL1_ENDCAP_UM = 0.05
METAL1_MIN_AREA_UM2 = 0.09
VIA1_UM = 0.19
METAL2_ENDCAP_UM = 0.05
METAL2_SPACE_UM = 0.24
# The shortest drain finger spans just its bar, so the bar also meets M1.d.
BAR_MIN_UM = 0.35
BAR_MAX_UM = 1.0


def _check(kind, w_um, l_um, fingers):
    if kind not in DEVICES:
        raise ValueError(f"kind must be one of {sorted(DEVICES)}, not {kind!r}")
    if not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a positive integer, not {fingers!r}")

    # check the finger width
    finger_nm = w_um * 1000.0 / fingers
    if abs(finger_nm - round(finger_nm / 5) * 5) > 1e-6:
        raise ValueError(
            f"finger width {w_um} um / {fingers} = {finger_nm / 1000:.6f} um is not on the 5 nm grid")
    finger_um = round(finger_nm / 5) * 5 / 1000
    if not MIN_FINGER_UM <= finger_um <= MAX_FINGER_UM:
        raise ValueError(
            f"finger width {finger_um} um is outside {MIN_FINGER_UM} to {MAX_FINGER_UM} um")

    # check the gate length
    length_nm = l_um * 1000.0
    if abs(length_nm - round(length_nm / 5) * 5) > 1e-6:
        raise ValueError(f"gate length {l_um} um is not on the 5 nm grid")
    if l_um < MIN_LENGTH_UM - 1e-9:
        raise ValueError(f"gate length {l_um} um is below {MIN_LENGTH_UM} um")
    return finger_um


def draw_mos(layout, name, kind, w_um, l_um, fingers):
    """Draw a multi-finger sg13_lv_nmos or sg13_lv_pmos and return (cell, terminals).

    Gates run vertically over one Activ strip, with diffusions S D S D from the left.
    Source and drain Metal1 fingers are strapped by two Metal2 bars, drains on the
    upper bar and sources on the lower one. The gates join in a GatPoly bar above
    the Activ, contacted and covered by Metal1. Terminals are
    {"S": [(metal, box)], "D": [...], "G": [...]} in the cell's coordinates.
    """
    finger_um = _check(kind, w_um, l_um, fingers)
    cell = layout.create_cell(name)

    def dbu(um):
        return tech.to_dbu(layout, um)

    def shapes(layer):
        return cell.shapes(tech.layer_index(layout, layer))

    width = dbu(finger_um)
    length = dbu(l_um)
    padded = width < dbu(PAD_UM)

    # size the diffusions between gates
    if padded:
        diffusion = 2 * dbu(DIFF_TO_POLY_UM) + dbu(PAD_UM)
    else:
        diffusion = dbu(CONT_UM) + 2 * dbu(CONT_TO_GATE_UM)
    pitch = diffusion + length
    total = fingers * pitch + diffusion

    # draw Activ, with contact pads on narrow fingers
    if padded:
        pad_bottom = tech.snap_down((width - dbu(PAD_UM)) // 2)
        pad_top = pad_bottom + dbu(PAD_UM)
        inset = dbu(DIFF_TO_POLY_UM)
        shapes("Activ").insert(db.Box(inset, 0, total - inset, width))
        active_top = pad_top
    else:
        shapes("Activ").insert(db.Box(0, 0, total, width))
        active_top = width

    # contact every diffusion in one column
    columns = []
    for index in range(fingers + 1):
        left = index * pitch
        if padded:
            pad = db.Box(left + inset, pad_bottom, left + diffusion - inset, pad_top)
            shapes("Activ").insert(pad)
            area = pad.enlarged(-dbu(CONT_ENCLOSURE_UM), -dbu(CONT_ENCLOSURE_UM))
        else:
            gap = dbu(CONT_TO_GATE_UM)
            area = db.Box(left + gap, dbu(CONT_ENCLOSURE_UM),
                          left + diffusion - gap, width - dbu(CONT_ENCLOSURE_UM))
        placed = vias.cut_array(layout, cell, "Cont", area, 0)
        columns.append(db.Region(placed).bbox())

    # run the gate fingers up into the poly bar
    bar_bottom = active_top + dbu(POLY_BAR_OFFSET_UM)
    bar_top = bar_bottom + dbu(POLY_BAR_UM)
    gates = []
    for index in range(fingers):
        left = index * pitch + diffusion
        gates.append(db.Box(left, -dbu(GATE_ENDCAP_UM), left + length, bar_top))
        shapes("GatPoly").insert(gates[-1])

    # stretch a short poly bar to fit a contact and its Metal1
    bar_left, bar_right = gates[0].left, gates[-1].right
    if bar_right - bar_left < dbu(POLY_BAR_MIN_LENGTH_UM):
        bar_left = tech.snap_down((bar_left + bar_right) // 2 - dbu(POLY_BAR_MIN_LENGTH_UM) // 2)
        bar_right = bar_left + dbu(POLY_BAR_MIN_LENGTH_UM)
    poly_bar = db.Box(bar_left, bar_bottom, bar_right, bar_top)
    shapes("GatPoly").insert(poly_bar)

    # contact the poly bar and cover it with Metal1
    enclosure = dbu(CONT_ENCLOSURE_UM)
    placed = vias.cut_array(layout, cell, "Cont", poly_bar.enlarged(-enclosure, -enclosure), 0)
    gate_metal = db.Region(placed).bbox().enlarged(dbu(METAL1_ENDCAP_UM), dbu(METAL1_ENDCAP_UM))
    min_length = -(-int(METAL1_MIN_AREA_UM2 / layout.dbu ** 2) // gate_metal.height())
    if gate_metal.width() < min_length:
        grow = -(-(min_length - gate_metal.width()) // 2)
        gate_metal = gate_metal.enlarged(tech.snap_up(grow), 0)
    shapes("Metal1").insert(gate_metal)

    # place the drain bar at the top of the fingers and the source bar below it
    endcap = dbu(METAL1_ENDCAP_UM)
    finger_top = columns[0].top + endcap
    finger_bottom = columns[0].bottom - endcap
    bar_height = min(max(finger_top - finger_bottom, dbu(BAR_MIN_UM)), dbu(BAR_MAX_UM))
    drain_bar_y = (finger_top - bar_height, finger_top)
    source_top = drain_bar_y[0] - dbu(METAL2_SPACE_UM)
    source_bar_y = (source_top - bar_height, source_top)

    # run each Metal1 finger down to its own bar
    fingers_metal = {"S": [], "D": []}
    for index, column in enumerate(columns):
        net = "S" if index % 2 == 0 else "D"
        strap_bottom = source_bar_y[0] if net == "S" else drain_bar_y[0]
        bottom = min(finger_bottom, strap_bottom)
        strip = db.Box(column.left - endcap, bottom, column.right + endcap, finger_top)
        shapes("Metal1").insert(strip)
        fingers_metal[net].append(strip)

    # lay both Metal2 bars across all fingers, with Via1 only on their own net
    left = min(strip.left for strips in fingers_metal.values() for strip in strips)
    right = max(strip.right for strips in fingers_metal.values() for strip in strips)
    terminals = {"G": [("Metal1", gate_metal)]}
    half_via = dbu(VIA1_UM) // 2
    via_endcap = dbu(METAL2_ENDCAP_UM)
    for net, (bottom, top) in (("D", drain_bar_y), ("S", source_bar_y)):
        bar = db.Box(left, bottom, right, top)
        shapes("Metal2").insert(bar)
        terminals[net] = [("Metal2", bar)]
        for strip in fingers_metal[net]:
            centre = strip.center().x
            area = db.Box(centre - half_via, bottom + via_endcap,
                          centre + dbu(VIA1_UM) - half_via, top - via_endcap)
            if not vias.cut_array(layout, cell, "Via1", area, 0):
                raise ValueError(f"{name}: no Via1 fits on a {net} finger")

    # add the pmos implant and well
    if kind == "pmos":
        active = db.Region(cell.begin_shapes_rec(tech.layer_index(layout, "Activ"))).bbox()
        shapes("pSD").insert(active.enlarged(dbu(PSD_ENCLOSURE_UM), dbu(PSD_ENCLOSURE_UM)))
        shapes("NWell").insert(active.enlarged(dbu(NWELL_ENCLOSURE_UM), dbu(NWELL_ENCLOSURE_UM)))

    return cell, terminals
