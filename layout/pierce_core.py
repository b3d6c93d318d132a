# Pierce core layout

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from eggtimer import project
from eggtimer.netlist import NetlistError, read_subcircuit
from layout import mim, mos, rings, tech, vias

CELL = "pierce_core"
MOS_KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
CAP_MODEL = "cap_cmim"
SUBSTRATE = "VSS"

# Rows from the bottom up. M1, M2 and MSW stack so that the core current runs
# straight through Metal2 plates between their facing bars.
ROWS = ["XMENN", "XMENP", "XMHI", "XMHO", "XM3", "XM1", "XM2", "XMSW"]
CAPS = ("XC1", "XC2")

# M1 is turned upside down so that its drain bar faces the drain bar of M2.
FLIPPED = {"XM1"}

# facing bars joined by a plate, lower device first
JOINS = [(("XM1", "d"), ("XM2", "d")), (("XM2", "s"), ("XMSW", "d"))]
JOINED = {end for pair in JOINS for end in pair}

# Vertical trunks on Metal3, nearest the devices first. XI and everything it
# meets stay left, XO right, so that the two never run side by side.
LEFT_TRUNKS = ["XI", "VSS", "ENB", "EN"]
RIGHT_TRUNKS = ["XO", "VDD1", "VDD"]

# DC current of the core path, rated at the specification's core current limit.
# The enable inverter, the hold devices and the feedback bias carry none.
# A device or net missing here is refused rather than drawn at the narrowest width.
DEVICE_RATING = {"XM1": "core_current", "XM2": "core_current", "XMSW": "core_current",
                 "XMENN": None, "XMENP": None, "XMHI": None, "XMHO": None, "XM3": None}

# The supplies carry the core current. XI and XO carry the motional current,
# up to its limit, and no DC current outside the plates. So do the
# capacitors' via stacks and their bus. EN, ENB and VDD carry only the
# enable inverter's switching current.
TRUNK_RATING = {"VSS": "core_current", "VDD1": "core_current",
                "XI": "motional_current", "XO": "motional_current",
                "EN": None, "ENB": None, "VDD": None}
MOTIONAL = "motional_current"

TRUNK_MIN_UM = 0.5
TRUNK_SPACE_UM = 1.5
ROW_GAP_UM = 1.5
# NWells of different nets keep NW.b1 apart
NWELL_SPACE_UM = 1.8
RING_SIDE_ROOM_UM = 1.2
RING_WIDTH_UM = 0.5
COLUMN_TO_TRUNK_UM = 2.0
CAP_GAP_UM = 4.0
# four by four TopVia1 cuts
STACK_UM = 3.78
BUS_STRAP_UM = 3.0
GATE_VIA_PAD_UM = 0.39
RING_TOP_ROOM_UM = 0.6
METAL1_SPACE_UM = 0.18


class LayoutError(ValueError):
    pass


def spec_maxima(path):
    """Upper limits of the specification's rows, by name."""
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise LayoutError(f"{path}: no specification rows ({error})") from None
    return {row["name"]: float(row["max"]) for row in rows if "max" in row}


class Core:
    def __init__(self, netlist, limits):
        self.netlist = netlist
        self.limits = limits
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.stubs = {}
        self.bars = {}
        self.trunk_x = {}

    def um(self, value):
        return tech.to_dbu(self.layout, value)

    def shapes(self, layer):
        return self.top.shapes(tech.layer_index(self.layout, layer))

    def side_of(self, net, owner):
        if net in LEFT_TRUNKS:
            return "left"
        if net in RIGHT_TRUNKS:
            return "right"
        raise LayoutError(f"{owner}: net {net} has no trunk in the core layout")

    def limit(self, row):
        if row is None:
            return 0.0
        if row not in self.limits:
            raise LayoutError(f"the specification has no maximum for {row}, which rates the core straps")
        return self.limits[row]

    def device_current(self, name):
        if name not in DEVICE_RATING:
            raise LayoutError(f"{self.netlist.path}: device {name} has no current rating in the core layout")
        return self.limit(DEVICE_RATING[name])

    def net_current(self, net):
        if net not in TRUNK_RATING:
            raise LayoutError(f"{self.netlist.path}: net {net} has no current rating in the core layout")
        return self.limit(TRUNK_RATING[net])

    def stub(self, net, box, owner, current_ma=0.0):
        """Record a Metal2 box of owner that must reach the trunk of net."""
        self.stubs.setdefault(net, []).append((box, owner, current_ma))

    def orientation(self, name, device):
        """Turn the device so that each outer column lies on its own trunk's side."""
        mirror_x = False
        if device.fingers % 2 == 1:
            drain, source = device.nets["d"], device.nets["s"]
            if drain in LEFT_TRUNKS and source in RIGHT_TRUNKS:
                mirror_x = True
        if name in FLIPPED:
            return db.Trans(db.Trans.R180) if mirror_x else db.Trans(db.Trans.M0)
        return db.Trans(db.Trans.M90) if mirror_x else db.Trans(db.Trans.R0)

    # place one device in its ring, ring's bottom-left corner at (0, y)
    def place_device(self, name, y):
        device = self.netlist.device(name)
        kind = MOS_KINDS[device.model]
        current = self.device_current(name)
        cell, terminals = mos.draw_mos(self.layout, name, kind, device.w_um, device.l_um, device.fingers,
                                       current_ma=current)
        turn = self.orientation(name, device)
        body = cell.bbox().transformed(turn)

        # ring around the turned body
        room = self.um(RING_SIDE_ROOM_UM)
        rise = self.um(RING_TOP_ROOM_UM)
        inner = db.Box(body.left - room, body.bottom - rise, body.right + room, body.top + rise)
        ring_kind = "n" if kind == "pmos" else "p"
        ring, ring_terminals = rings.draw_guard_ring(self.layout, f"{name}_ring", ring_kind, inner,
                                                     width_um=RING_WIDTH_UM)
        outline = ring.bbox()
        shift = db.Trans(db.Vector(-outline.left, y - outline.bottom))
        self.top.insert(db.CellInstArray(cell.cell_index(), shift * turn))
        self.top.insert(db.CellInstArray(ring.cell_index(), shift))
        placed = {key: [(layer, box.transformed(shift * turn)) for layer, box in boxes]
                  for key, boxes in terminals.items()}
        body = body.transformed(shift)

        # sources and drains: record each bar for its trunk or its plate
        for key, pin in (("S", "s"), ("D", "d")):
            net = device.nets[pin]
            _, bar = placed[key][0]
            self.bars[(name, pin)] = (net, bar)
            if net in LEFT_TRUNKS or net in RIGHT_TRUNKS:
                # a joined bar hands its DC current to the plate
                self.stub(net, bar, f"{name} pin {pin}",
                          self.net_current(net) if (name, pin) in JOINED else current)

        # gate: carry Metal1 out of the device beside the gate strap, then to Metal2
        _, gate = placed["G"][0]
        net = device.nets["g"]
        pad = self.um(GATE_VIA_PAD_UM)
        clear = self.um(METAL1_SPACE_UM) + pad
        if self.side_of(net, name) == "left":
            landing = db.Box(body.left - clear - pad, gate.bottom, body.left - clear, gate.bottom + pad)
            reach = db.Box(landing.left, gate.bottom, gate.right, gate.top)
        else:
            landing = db.Box(body.right + clear, gate.bottom, body.right + clear + pad, gate.bottom + pad)
            reach = db.Box(gate.left, gate.bottom, landing.right, gate.top)
        self.shapes("Metal1").insert(reach)
        self.shapes("Metal1").insert(landing)
        vias.cut_array(self.layout, self.top, "Via1", landing, 0.05, owner=f"{name} gate")
        self.shapes("Metal2").insert(landing)
        self.stub(net, landing, f"{name} gate")

        # ring tie at a bottom corner, on the side of its trunk
        tie_net = device.nets["b"]
        if kind == "nmos" and tie_net != SUBSTRATE:
            raise LayoutError(f"{name}: body on {tie_net}, but its p+ ring ties the substrate, which is {SUBSTRATE}")
        ring_bottom, _, ring_left, _ = [box.transformed(shift) for _, box in ring_terminals["tie"]]
        side = ring_left.width()
        if self.side_of(tie_net, name) == "left":
            tie_box = db.Box(ring_bottom.left, ring_bottom.bottom, ring_bottom.left + side, ring_bottom.top)
        else:
            tie_box = db.Box(ring_bottom.right - side, ring_bottom.bottom, ring_bottom.right, ring_bottom.top)
        vias.cut_array(self.layout, self.top, "Via1", tie_box, 0.05, owner=f"{name} ring tie")
        self.shapes("Metal2").insert(tie_box)
        self.stub(tie_net, tie_box, f"{name} ring tie")
        return outline.transformed(shift)

    def row_gap(self, lower, upper):
        """Room between two rings, wider where two wells on different nets meet."""
        below, above = self.netlist.device(lower), self.netlist.device(upper)
        wells = [MOS_KINDS[device.model] == "pmos" for device in (below, above)]
        if all(wells) and below.nets["b"] != above.nets["b"]:
            return self.um(NWELL_SPACE_UM)
        return self.um(ROW_GAP_UM)

    def place_rows(self):
        y = 0
        column = db.Box()
        for index, name in enumerate(ROWS):
            if index:
                y = column.top + self.row_gap(ROWS[index - 1], name)
            column += self.place_device(name, y)
        self.column = column

    def join_bars(self):
        """Join facing bars with a Metal2 plate, so that the core current stays off the trunks."""
        for (low, low_pin), (high, high_pin) in JOINS:
            low_net, low_bar = self.bars[(low, low_pin)]
            high_net, high_bar = self.bars[(high, high_pin)]
            if low_net != high_net:
                raise LayoutError(f"{high}: pin {high_pin} is on {high_net}, but the layout joins it to "
                                  f"pin {low_pin} of {low} on {low_net}")
            if low_bar.top > high_bar.bottom:
                raise LayoutError(f"{low} and {high}: the bars to join do not face each other")
            plate = db.Box(max(low_bar.left, high_bar.left), low_bar.bottom,
                           min(low_bar.right, high_bar.right), high_bar.top)
            current = min(self.device_current(low), self.device_current(high))
            if plate.width() < self.um(tech.width_for(current, 0)):
                raise LayoutError(f"{low} and {high}: the plate is {plate.width() * self.layout.dbu:.2f} um wide, "
                                  f"too narrow for {current} mA")
            self.shapes("Metal2").insert(plate)

        # every bar without a trunk must be joined
        for (name, pin), (net, _) in self.bars.items():
            if net not in LEFT_TRUNKS + RIGHT_TRUNKS and (name, pin) not in JOINED:
                raise LayoutError(f"{name}: pin {pin} is on {net}, which has no trunk and no plate")

    def trunk_width(self, net):
        width = self.um(tech.width_for(self.net_current(net), TRUNK_MIN_UM))
        return width + width % (2 * tech.GRID_DBU)

    def trunk_room(self, net):
        """Width a trunk takes up, wider where a capacitor's via stack lands on it."""
        width = self.trunk_width(net)
        if any(self.netlist.device(name).nets["plus"] == net for name in CAPS):
            width = max(width, self.um(STACK_UM))
        return width + width % (2 * tech.GRID_DBU)

    def trunk_positions(self):
        space = self.um(TRUNK_SPACE_UM)
        edge = self.column.left - self.um(COLUMN_TO_TRUNK_UM) + space
        for net in LEFT_TRUNKS:
            room = self.trunk_room(net)
            left = tech.snap_down(edge - space - room)
            self.trunk_x[net] = left + room // 2
            edge = left
        edge = self.column.right + self.um(COLUMN_TO_TRUNK_UM) - space
        for net in RIGHT_TRUNKS:
            room = self.trunk_room(net)
            left = tech.snap_up(edge + space)
            self.trunk_x[net] = left + room // 2
            edge = left + room

    def draw_trunks(self):
        self.trunks = {}
        for net, stubs in self.stubs.items():
            x = self.trunk_x[net]
            width = self.trunk_width(net)
            left, right = x - width // 2, x - width // 2 + width
            low = min(box.bottom for box, _, _ in stubs)
            high = max(box.top for box, _, _ in stubs)
            trunk = db.Box(left, low, right, high)
            self.trunks[net] = trunk
            self.shapes("Metal3").insert(trunk)

            # run each stub to the trunk and drop Via2 where they cross
            for box, owner, current in stubs:
                if right < box.left:
                    run = db.Box(left, box.bottom, box.right, box.top)
                else:
                    run = db.Box(box.left, box.bottom, right, box.top)
                self.shapes("Metal2").insert(run)
                crossing = db.Box(left, box.bottom, right, box.top)
                vias.cut_array(self.layout, self.top, "Via2", crossing, 0.05, owner=f"{owner} on the {net} trunk",
                               least=tech.cuts_for(current))

    def trunk_of(self, net, owner):
        if net not in self.trunks:
            raise LayoutError(f"{owner}: net {net} has no trunk, because no transistor uses it")
        return self.trunks[net]

    def check_caps(self):
        """Find each cap's side from its plus net and the one net of the bottom plates."""
        self.cap_side = {}
        for name in CAPS:
            device = self.netlist.device(name)
            if device.model != CAP_MODEL:
                raise LayoutError(f"{name}: a {device.model}, but the layout places a {CAP_MODEL} here")
            side = self.side_of(device.nets["plus"], name)
            if side in self.cap_side.values():
                raise LayoutError(f"{name}: plus on {device.nets['plus']}, on the same side as another cap")
            self.cap_side[name] = side
        minus = {self.netlist.device(name).nets["minus"] for name in CAPS}
        if len(minus) != 1:
            raise LayoutError(f"{' and '.join(CAPS)}: bottom plates on {' and '.join(sorted(minus))}, "
                              f"but they share one bus")
        self.bus_net = minus.pop()
        self.side_of(self.bus_net, " and ".join(CAPS))

    def place_caps(self):
        """Each cap beside its plus trunk, its bottom plate on a Metal5 bus to the minus trunk."""
        gap = self.um(CAP_GAP_UM)
        stack = self.um(STACK_UM)
        bus_height = self.um(2.0)
        bus_top = self.column.bottom - self.um(2.0)
        bus_bottom = bus_top - bus_height
        plates = {}
        for name in CAPS:
            device = self.netlist.device(name)
            side = self.cap_side[name]
            cell, terminals = mim.draw_cmim(self.layout, name, device.w_um, device.l_um)
            outline = cell.bbox()
            if side == "left":
                edge = min(self.trunks[net].left for net in LEFT_TRUNKS if net in self.trunks)
                x = edge - gap - stack - gap - outline.right
            else:
                edge = max(self.trunks[net].right for net in RIGHT_TRUNKS if net in self.trunks)
                x = edge + gap + stack + gap - outline.left

            # centre the plate on its trunk, clear of the bus
            trunk = self.trunk_of(device.nets["plus"], name)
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
            vias.via_stack(self.layout, self.top, "Metal3", "TopMetal1", landing, owner=f"{name} plus",
                           current_ma=self.limit(MOTIONAL))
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

        # bus on Metal5 under the column, joined to the trunk of the bottom plates' net
        left = min(plate["bottom"].left for plate in plates.values())
        right = max(plate["bottom"].right for plate in plates.values())
        bus = db.Box(left, bus_bottom, right, bus_top)
        self.shapes("Metal5").insert(bus)
        trunk = self.trunk_of(self.bus_net, " and ".join(CAPS))
        drop = db.Box(trunk.left, bus_bottom, trunk.right, trunk.bottom)
        self.shapes("Metal3").insert(drop)
        width = max(stack, trunk.width())
        centre = trunk.center().x
        landing = db.Box(tech.snap(centre - width / 2), bus_bottom, tech.snap(centre - width / 2) + width,
                         bus_bottom + stack)
        vias.via_stack(self.layout, self.top, "Metal3", "Metal5", landing, owner=f"{self.bus_net} bus",
                       current_ma=self.limit(MOTIONAL))

    def label_pins(self):
        for net in self.netlist.pins:
            if net not in self.trunks:
                raise LayoutError(f"pin {net} of {CELL} has no trunk in the core layout")
            trunk = self.trunks[net]
            pin_layer, text_layer = tech.PIN_LAYERS["Metal3"]
            self.top.shapes(self.layout.layer(*pin_layer)).insert(trunk)
            self.top.shapes(self.layout.layer(*text_layer)).insert(db.Text(net, db.Trans(trunk.center())))

    def build(self):
        self.check_caps()
        self.place_rows()
        self.join_bars()
        self.trunk_positions()
        self.draw_trunks()
        self.place_caps()
        self.label_pins()
        return self.layout


def check_devices(netlist):
    """Refuse a netlist whose devices differ from the ones the layout places."""
    expected = ROWS + list(CAPS)
    for name in expected:
        netlist.device(name)
    for name, device in netlist.devices.items():
        if name not in expected:
            raise LayoutError(f"{netlist.path}:{device.line}: {name} has no place in the core layout")
        if name in ROWS and device.model not in MOS_KINDS:
            raise LayoutError(f"{netlist.path}:{device.line}: {name} is a {device.model}, but the layout "
                              f"places a MOS here")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the Pierce core from its netlist")
    parser.add_argument("netlist")
    parser.add_argument("gds")
    parser.add_argument("--root", help="project folder with the specification, default the working directory")
    args = parser.parse_args(argv)

    # read limits and sizes, then draw
    print(f"reading {args.netlist}")
    try:
        project.set_root(args.root)
        limits = spec_maxima(project.path(project.LIMITS))
        netlist = read_subcircuit(args.netlist, CELL)
        check_devices(netlist)
        print("drawing pierce_core")
        layout = Core(netlist, limits).build()
    except (NetlistError, ValueError, project.ProjectError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        project.set_root(None)
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.gds)
    print(f"wrote {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
