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
METAL1_SPACE_UM = 0.18
VIA1_UM = 0.19
VIA1_SPACE_UM = 0.22
# Metal1 beside a Via1 (V1.c), more than the 0.005 um that Metal2 needs
VIA1_SIDE_ENCLOSURE_UM = 0.01
METAL2_ENDCAP_UM = 0.05
METAL2_SPACE_UM = 0.21

# The shortest source finger is stretched away from the gate to meet M1.d.
FINGER_MIN_UM = 0.35
BAR_MIN_UM = 0.40
# room between the gate Metal1 and the source bar for the gate's Via1 landing
SOURCE_BAR_GAP_UM = 0.40
# drain bar below the gate endcaps, to keep gate to drain overlap out
DRAIN_BAR_GAP_UM = 0.20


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


def _cut_count(layout, bar):
    columns, rows, _ = vias.array_shape(layout, "Via1", bar, METAL2_ENDCAP_UM)
    return columns * rows


def draw_mos(layout, name, kind, w_um, l_um, fingers, current_ma=0.0):
    """Draw a multi-finger sg13_lv_nmos or sg13_lv_pmos and return (cell, terminals).

    Gates run vertically over one Activ strip, with diffusions S D S D from the left.
    The gates join in a contacted GatPoly bar above the Activ. Drain fingers run
    down on Metal1 into a Metal1 and Metal2 drain bar below the gate endcaps.
    Source fingers rise on Metal2 over the gate strap into a Metal2 source bar
    above it, so the two bars lie on opposite sides. Fingers, bars and cuts are
    sized for current_ma of DC current. Terminals are
    {"S": [(metal, box)], "D": [...], "G": [...]} in the cell's coordinates.
    """
    try:
        finger_um = _check(kind, w_um, l_um, fingers)
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from None
    cell = layout.create_cell(name)

    def dbu(um):
        return tech.to_dbu(layout, um)

    def shapes(layer):
        return cell.shapes(tech.layer_index(layout, layer))

    width = dbu(finger_um)
    length = dbu(l_um)
    padded = width < dbu(PAD_UM)

    # widen the Metal1 fingers to carry the busiest finger's current
    finger_ma = current_ma * min(2, fingers) / fingers
    least_strip_um = CONT_UM + 2 * METAL1_ENDCAP_UM
    strip = dbu(tech.width_for(finger_ma, least_strip_um))
    strip += strip % (2 * tech.GRID_DBU)
    if padded and strip > dbu(least_strip_um):
        raise ValueError(f"{name}: fingers of {finger_um} um are too narrow for {finger_ma:.3f} mA each")
    finger_cuts = tech.cuts_for(finger_ma)

    # size the diffusions between gates around the fingers
    if padded:
        diffusion = 2 * dbu(DIFF_TO_POLY_UM) + dbu(PAD_UM)
    else:
        diffusion = strip + 2 * (dbu(CONT_TO_GATE_UM) - dbu(METAL1_ENDCAP_UM))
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
        placed = vias.cut_array(layout, cell, "Cont", area, 0, owner=name, least=finger_cuts)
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
    placed = vias.cut_array(layout, cell, "Cont", poly_bar.enlarged(-enclosure, -enclosure), 0, owner=name)
    gate_metal = db.Region(placed).bbox().enlarged(dbu(METAL1_ENDCAP_UM), dbu(METAL1_ENDCAP_UM))
    min_length = -(-int(METAL1_MIN_AREA_UM2 / layout.dbu ** 2) // gate_metal.height())
    if gate_metal.width() < min_length:
        grow = -(-(min_length - gate_metal.width()) // 2)
        gate_metal = gate_metal.enlarged(tech.snap_up(grow), 0)
    shapes("Metal1").insert(gate_metal)

    # cover each contact column with a Metal1 finger
    endcap = dbu(METAL1_ENDCAP_UM)
    finger_top = columns[0].top + endcap
    finger_bottom = min(columns[0].bottom - endcap, finger_top - dbu(FINGER_MIN_UM))
    strips = {"S": [], "D": []}
    for index, column in enumerate(columns):
        net = "S" if index % 2 == 0 else "D"
        middle = index * pitch + diffusion // 2
        half = max(strip, column.width() + 2 * endcap) // 2
        strips[net].append(db.Box(middle - half, finger_bottom, middle + half, finger_top))

    # place the drain bar below the gate endcaps and the source bar above the gate strap
    bar_height = dbu(tech.width_for(current_ma, BAR_MIN_UM))
    drain_top = min(finger_bottom - dbu(max(METAL1_SPACE_UM, METAL2_SPACE_UM)),
                    -dbu(GATE_ENDCAP_UM) - dbu(DRAIN_BAR_GAP_UM))
    drain_bar = db.Box(strips["D"][0].left, drain_top - bar_height, strips["D"][-1].right, drain_top)
    source_bottom = gate_metal.top + dbu(SOURCE_BAR_GAP_UM)
    source_bar = db.Box(strips["S"][0].left, source_bottom, strips["S"][-1].right, source_bottom + bar_height)
    for bar in (drain_bar, source_bar):
        if bar.width() < dbu(BAR_MIN_UM):
            grow = tech.snap_up(-(-(dbu(BAR_MIN_UM) - bar.width()) // 2))
            bar.left, bar.right = bar.left - grow, bar.right + grow

    # grow a short drain bar away from the channel until its Via1 cuts carry the current
    while _cut_count(layout, drain_bar) < tech.cuts_for(current_ma):
        drain_bar.bottom -= dbu(VIA1_UM + VIA1_SPACE_UM)

    # run the drain fingers down into the drain bar on Metal1 and Metal2
    for strip in strips["D"]:
        shapes("Metal1").insert(db.Box(strip.left, drain_bar.bottom, strip.right, strip.top))
    shapes("Metal1").insert(drain_bar)
    shapes("Metal2").insert(drain_bar)
    vias.cut_array(layout, cell, "Via1", drain_bar, METAL2_ENDCAP_UM, owner=name,
                   least=tech.cuts_for(current_ma))

    # lift the source fingers to Metal2 and run them up into the source bar
    side = dbu(VIA1_SIDE_ENCLOSURE_UM)
    for strip in strips["S"]:
        shapes("Metal1").insert(strip)
        shapes("Metal2").insert(db.Box(strip.left, strip.bottom, strip.right, source_bar.top))
        area = db.Box(strip.left + side, strip.bottom + endcap, strip.right - side, strip.top - endcap)
        vias.cut_array(layout, cell, "Via1", area, 0, owner=name, least=finger_cuts)
    shapes("Metal2").insert(source_bar)

    # add the pmos implant and well
    if kind == "pmos":
        active = db.Region(cell.begin_shapes_rec(tech.layer_index(layout, "Activ"))).bbox()
        shapes("pSD").insert(active.enlarged(dbu(PSD_ENCLOSURE_UM), dbu(PSD_ENCLOSURE_UM)))
        shapes("NWell").insert(active.enlarged(dbu(NWELL_ENCLOSURE_UM), dbu(NWELL_ENCLOSURE_UM)))

    terminals = {"G": [("Metal1", gate_metal)], "S": [("Metal2", source_bar)], "D": [("Metal2", drain_bar)]}
    return cell, terminals
