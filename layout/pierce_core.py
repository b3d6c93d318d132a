# Pierce core layout

import argparse
import sys
from pathlib import Path

import klayout.db as db

from eggtimer.netlist import NetlistError, read_subcircuit
from layout import mim, mos, rings, tech, vias

CELL = "pierce_core"
PINS = ("XI", "XO", "EN", "VDD1", "VDD", "VSS")
MOS_KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# Rows from the bottom up. XI and XO devices sit in the middle, next to the caps.
ROWS = ["XMENN", "XMENP", "XMHO", "XMHI", "XM1", "XM3", "XM2", "XMSW"]
CAPS = ("XC1", "XC2")

# Vertical trunks on Metal3, nearest the devices first. XI and everything it
# meets stay left, XO right, so that the two never run side by side.
LEFT_TRUNKS = ["XI", "VSS", "ENB", "EN"]
RIGHT_TRUNKS = ["XO", "VP", "VDD1", "VDD"]

TRUNK_WIDTH_UM = {"VSS": 1.0, "VDD1": 1.0, "VDD": 1.0}
SIGNAL_TRUNK_UM = 0.5
TRUNK_PITCH_UM = 3.0
ROW_GAP_UM = 1.5
RING_SIDE_ROOM_UM = 1.2
RING_WIDTH_UM = 0.5
COLUMN_TO_TRUNK_UM = 2.0
CAP_GAP_UM = 4.0
STACK_UM = 1.7
BUS_STRAP_UM = 3.0
GATE_VIA_PAD_UM = 0.39
GATE_LANDING_RISE_UM = 0.30
RING_TOP_ROOM_UM = 0.6
METAL1_SPACE_UM = 0.18


class Core:
    def __init__(self, netlist):
        self.netlist = netlist
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.stubs = {}
        self.trunk_x = {}

    def um(self, value):
        return tech.to_dbu(self.layout, value)

    def shapes(self, layer):
        return self.top.shapes(tech.layer_index(self.layout, layer))

    def side_of(self, net):
        if net in LEFT_TRUNKS:
            return "left"
        if net in RIGHT_TRUNKS:
            return "right"
        raise ValueError(f"net {net} has no trunk")

    def stub(self, net, box):
        """Record a Metal2 box that must reach the trunk of net."""
        self.stubs.setdefault(net, []).append(box)

    # place one device in its ring, bottom-left corner at (0, y)
    def place_device(self, name, y):
        device = self.netlist.device(name)
        kind = MOS_KINDS[device.model]
        cell, terminals = mos.draw_mos(self.layout, name, kind, device.w_um, device.l_um, device.fingers)
        body = cell.bbox()
        room = self.um(RING_SIDE_ROOM_UM)
        rise = self.um(RING_TOP_ROOM_UM)
        inner = db.Box(body.left - room, body.bottom - rise, body.right + room, body.top + rise)
        ring_kind = "n" if kind == "pmos" else "p"
        ring, ring_terminals = rings.draw_guard_ring(self.layout, f"{name}_ring", ring_kind, inner,
                                                     width_um=RING_WIDTH_UM)
        outline = ring.bbox()
        shift = db.Trans(db.Vector(-outline.left, y - outline.bottom))
        self.top.insert(db.CellInstArray(cell.cell_index(), shift))
        self.top.insert(db.CellInstArray(ring.cell_index(), shift))
        placed = {key: [(layer, box.transformed(shift)) for layer, box in boxes]
                  for key, boxes in terminals.items()}
        body = body.transformed(shift)

        # sources and drains: stretch the Metal2 bar towards its trunk
        for key, pin in (("S", "s"), ("D", "d")):
            net = device.nets[pin]
            _, bar = placed[key][0]
            self.stub(net, bar)

        # gate: carry Metal1 out of the device and up above the drain bar, then to Metal2
        _, gate = placed["G"][0]
        net = device.nets["g"]
        pad = self.um(GATE_VIA_PAD_UM)
        clear = self.um(METAL1_SPACE_UM) + pad
        bars_top = max(box.top for key in ("S", "D") for _, box in placed[key])
        bottom = max(gate.bottom, bars_top + self.um(GATE_LANDING_RISE_UM))
        if self.side_of(net) == "left":
            landing = db.Box(body.left - clear - pad, bottom, body.left - clear, bottom + pad)
            reach = db.Box(landing.left, gate.bottom, gate.right, landing.top)
        else:
            landing = db.Box(body.right + clear, bottom, body.right + clear + pad, bottom + pad)
            reach = db.Box(gate.left, gate.bottom, landing.right, landing.top)
        self.shapes("Metal1").insert(reach)
        vias.cut_array(self.layout, self.top, "Via1", landing, 0.05)
        self.shapes("Metal2").insert(landing)
        self.stub(net, landing)

        # ring tie at a bottom corner, below every bar of the device
        tie_net = device.nets["b"]
        ring_bottom, _, ring_left, _ = [box.transformed(shift) for _, box in ring_terminals["tie"]]
        side = ring_left.width()
        if self.side_of(tie_net) == "left":
            tie_box = db.Box(ring_bottom.left, ring_bottom.bottom, ring_bottom.left + side, ring_bottom.top)
        else:
            tie_box = db.Box(ring_bottom.right - side, ring_bottom.bottom, ring_bottom.right, ring_bottom.top)
        vias.cut_array(self.layout, self.top, "Via1", tie_box, 0.05)
        self.shapes("Metal2").insert(tie_box)
        self.stub(tie_net, tie_box)
        return outline.transformed(shift)

    def place_rows(self):
        y = 0
        column = db.Box()
        for name in ROWS:
            outline = self.place_device(name, y)
            column += outline
            y = outline.top + self.um(ROW_GAP_UM)
        self.column = column

    def trunk_positions(self):
        pitch = self.um(TRUNK_PITCH_UM)
        start = self.um(COLUMN_TO_TRUNK_UM)
        for index, net in enumerate(LEFT_TRUNKS):
            self.trunk_x[net] = self.column.left - start - index * pitch
        for index, net in enumerate(RIGHT_TRUNKS):
            self.trunk_x[net] = self.column.right + start + index * pitch

    def trunk_width(self, net):
        return self.um(TRUNK_WIDTH_UM.get(net, SIGNAL_TRUNK_UM))

    def draw_trunks(self):
        self.trunks = {}
        for net, boxes in self.stubs.items():
            x = self.trunk_x[net]
            half = tech.snap(self.trunk_width(net) / 2)
            low = min(box.bottom for box in boxes)
            high = max(box.top for box in boxes)
            trunk = db.Box(x - half, low, x + half, high)
            self.trunks[net] = trunk
            crossing = db.Region()
            for box in boxes:
                if x < box.left:
                    run = db.Box(x - half, box.bottom, box.right, box.top)
                else:
                    run = db.Box(box.left, box.bottom, x + half, box.top)
                self.shapes("Metal2").insert(run)
                crossing.insert(db.Box(x - half, box.bottom, x + half, box.top))
            for area in crossing.merged().each():
                vias.cut_array(self.layout, self.top, "Via2", area.bbox(), 0.05)
            self.shapes("Metal3").insert(trunk)

    def place_caps(self):
        """C1 left of the left trunks, C2 right of the right trunks, both on a Metal5 VSS bus."""
        gap = self.um(CAP_GAP_UM)
        stack = self.um(STACK_UM)
        bus_height = self.um(2.0)
        bus_top = self.column.bottom - self.um(2.0)
        bus_bottom = bus_top - bus_height
        plates = {}
        for name, side in zip(CAPS, ("left", "right")):
            device = self.netlist.device(name)
            cell, terminals = mim.draw_cmim(self.layout, name, device.w_um, device.l_um)
            outline = cell.bbox()
            if side == "left":
                edge = min(self.trunks[net].left for net in LEFT_TRUNKS if net in self.trunks)
                x = edge - gap - stack - gap - outline.right
            else:
                edge = max(self.trunks[net].right for net in RIGHT_TRUNKS if net in self.trunks)
                x = edge + gap + stack + gap - outline.left
            # centre the plate on its trunk, clear of the VSS bus
            trunk = self.trunks[device.nets["plus"]]
            y = max(tech.snap(trunk.center().y - outline.height() / 2), bus_top + self.um(1.0))
            shift = db.Trans(db.Vector(x, y - outline.bottom))
            self.top.insert(db.CellInstArray(cell.cell_index(), shift))
            plates[name] = {key: box.transformed(shift) for key, [(_, box)] in terminals.items()}

            # resonator node: via stack on its trunk, TopMetal1 strap to the plate
            top_plate = plates[name]["top"]
            y = tech.snap(top_plate.center().y - stack / 2)
            y = max(trunk.bottom, min(y, trunk.top - stack))
            left = tech.snap(trunk.center().x - stack // 2)
            landing = db.Box(left, y, left + stack, y + stack)
            vias.via_stack(self.layout, self.top, "Metal3", "TopMetal1", landing)
            if side == "left":
                strap = db.Box(top_plate.right - stack, landing.bottom, landing.right, landing.top)
            else:
                strap = db.Box(landing.left, landing.bottom, top_plate.left + stack, landing.top)
            self.shapes("TopMetal1").insert(strap)

            # bottom plate down to the bus
            bottom_plate = plates[name]["bottom"]
            middle = bottom_plate.center().x
            width = self.um(BUS_STRAP_UM)
            self.shapes("Metal5").insert(db.Box(tech.snap(middle - width / 2), bus_bottom,
                                                tech.snap(middle - width / 2) + width, bottom_plate.bottom))

        # VSS bus on Metal5 under the column, joined to the VSS trunk
        left = plates[CAPS[0]]["bottom"].left
        right = plates[CAPS[1]]["bottom"].right
        bus = db.Box(left, bus_bottom, right, bus_top)
        self.shapes("Metal5").insert(bus)
        vss = self.trunks["VSS"]
        drop = db.Box(vss.left, bus_bottom, vss.right, vss.bottom)
        self.shapes("Metal3").insert(drop)
        half = stack // 2
        centre = vss.center().x
        landing = db.Box(tech.snap(centre - half), bus_bottom, tech.snap(centre - half) + stack, bus_bottom + stack)
        vias.via_stack(self.layout, self.top, "Metal3", "Metal5", landing)

    def label_pins(self):
        for net in PINS:
            trunk = self.trunks[net]
            pin_layer, text_layer = tech.PIN_LAYERS["Metal3"]
            self.top.shapes(self.layout.layer(*pin_layer)).insert(trunk)
            self.top.shapes(self.layout.layer(*text_layer)).insert(db.Text(net, db.Trans(trunk.center())))

    def build(self):
        self.place_rows()
        self.trunk_positions()
        self.draw_trunks()
        self.place_caps()
        self.label_pins()
        return self.layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the Pierce core from its netlist")
    parser.add_argument("netlist")
    parser.add_argument("gds")
    args = parser.parse_args(argv)

    # read sizes, then draw
    print(f"reading {args.netlist}")
    try:
        netlist = read_subcircuit(args.netlist, CELL)
        for name in ROWS + list(CAPS):
            netlist.device(name)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("drawing pierce_core")
    layout = Core(netlist).build()
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.gds)
    print(f"wrote {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
