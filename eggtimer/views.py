"""Schematic, symbol and netlist of the cores"""

import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from eggtimer import benches, kit, project, sizing, xschem
from eggtimer.netlist import BUFFERED_PINS
from eggtimer.pierce import Size

DESIGN = ("design", "pierce_core.toml")
COMMAND = "eggtimer schematic"

# model, terminals and size fields of each kind of a listed device
KINDS = {
    "nmos": (kit.NMOS, ("d", "g", "s", "b"), ("w_um", "l_um", "fingers")),
    "pmos": (kit.PMOS, ("d", "g", "s", "b"), ("w_um", "l_um", "fingers")),
    "cmim": (kit.CMIM, ("plus", "minus"), ("side_um",)),
    "rppd": (kit.RPPD, ("plus", "minus", "body"), ("w_um", "l_um")),
    "rhigh": (kit.RHIGH, ("plus", "minus", "body"), ("w_um", "l_um")),
}
FIELDS = ("subckt", "topology", "resonator", "pins", "group")
NAME = re.compile(r"X[A-Za-z0-9_]+", re.IGNORECASE)
NET = re.compile(r"[A-Za-z0-9_]+")
SUBCKT = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
MULTIPLIER = re.compile(r"(?<![A-Za-z0-9_])m\s*=", re.IGNORECASE)

# xschem names its unlabelled nets so, and the netlist check refuses them
UNLABELLED = re.compile(r"net\d+", re.IGNORECASE)


@dataclass(frozen=True)
class Part:
    """One device of a listed core, its sizes in um."""
    name: str
    kind: str
    nets: tuple
    sizes: tuple

    @property
    def line(self):
        model = KINDS[self.kind][0]
        size = dict(self.sizes)
        if self.kind == "cmim":
            text = f"w={size['side_um']:.6g}u l={size['side_um']:.6g}u"
        elif model in kit.RESISTORS:
            text = f"w={size['w_um']:.6g}u l={size['l_um']:.6g}u b=0"
        else:
            text = f"w={size['w_um']:.6g}u l={size['l_um']:.6g}u ng={size['fingers']}"
        return f"{self.name} {' '.join(self.nets)} {model} {text}"


@dataclass(frozen=True)
class Group:
    title: str
    parts: tuple


@dataclass(frozen=True)
class Listed:
    """A core whose every device is listed, in titled groups."""
    topology: str
    pins: tuple
    groups: tuple

    @property
    def sheet(self):
        return [(group.title, [part.name for part in group.parts]) for group in self.groups]


def read_design(path):
    """A core's design file as (design, subckt, resonator name).

    The plain form sizes the tool's own topology and gives a sizing.Design. The listed form, with its
    [[group]] entries, gives a Listed.
    """
    path = Path(path)
    try:
        text = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise xschem.XschemError(f"{path}: {error}") from None
    if "group" in text:
        return read_listed(path, text)
    return read_plain(path, text)


def read_plain(path, text):
    try:
        devices = {name: Size(entry["kind"], float(entry["w_um"]), float(entry["l_um"]), int(entry["fingers"]))
                   for name, entry in text["devices"].items()}
        capacitors = {name: float(side) for name, side in text["capacitors"].items()}
        topology, subckt, resonator = text["topology"], text["subckt"], str(text["resonator"])
        gates = (text.get("vbn"), text.get("vbp_below"))
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise xschem.XschemError(f"{path}: no readable {error} in the design") from None
    if set(devices) != set(sizing.SIZED.get(topology, ())) or set(capacitors) != set(sizing.CAPACITORS):
        raise xschem.XschemError(f"{path}: a {topology} core sizes {', '.join(sizing.SIZED.get(topology, ()))} "
                                 f"and {', '.join(sizing.CAPACITORS)}")
    design = sizing.Design(topology, tuple(sorted(devices.items())), tuple(sorted(capacitors.items())), *gates)
    return design, subckt, resonator


def read_listed(path, text):
    def refuse(entry, problem):
        raise xschem.XschemError(f"{path}: {entry}: {problem}")

    # top level
    if any(key.lower() == "m" for key in text):
        refuse("top level", "m= is not allowed. Repeat the instance instead")
    if "devices" in text or "capacitors" in text:
        refuse("top level", "[[group]] entries and the plain form's [devices] or [capacitors] in one file")
    for key in FIELDS:
        if key not in text:
            refuse("top level", f"no {key}")
    unknown = sorted(set(text) - set(FIELDS))
    if unknown:
        refuse(unknown[0], "not a field of a listed design")
    subckt, topology, resonator, pins = (text[key] for key in FIELDS[:4])
    if not isinstance(subckt, str) or not SUBCKT.fullmatch(subckt):
        refuse("subckt", f"{subckt!r} is not a subcircuit name")
    if not isinstance(topology, str) or topology not in sizing.SIZED:
        refuse("topology", f"{topology!r} is not {' or '.join(sizing.SIZED)}")
    if isinstance(resonator, bool) or not isinstance(resonator, (str, int, float)) or not str(resonator):
        refuse("resonator", f"{resonator!r} is not a resonator name")
    plain = list(sizing.PINS["plain"])
    if pins not in (plain, list(BUFFERED_PINS)):
        refuse("pins", f"{pins!r} differ from pierce_core's pins {' '.join(plain)}, with or without OUT right "
                       f"after XO")
    if not isinstance(text["group"], list) or not text["group"]:
        refuse("group", "not a list of [[group]] entries")

    groups = [read_group(number, entry, refuse) for number, entry in enumerate(text["group"], start=1)]
    check_names(groups, refuse)
    check_nets(groups, pins, refuse)
    return Listed(topology, tuple(pins), tuple(groups)), subckt, str(resonator)


def read_group(number, entry, refuse):
    where = f"group {number}"
    if not isinstance(entry, dict):
        refuse(where, "not a table")
    if any(key.lower() == "m" for key in entry):
        refuse(where, "m= is not allowed. Repeat the instance instead")
    for key in ("title", "devices"):
        if key not in entry:
            refuse(where, f"no {key}")
    unknown = sorted(set(entry) - {"title", "devices"})
    if unknown:
        refuse(where, f"{unknown[0]} is not a field of a group")
    title = entry["title"]
    if not isinstance(title, str) or not title.strip() or "\n" in title:
        refuse(where, f"title {title!r} is not one line of text")
    if MULTIPLIER.search(title):
        refuse(where, f"m= in the title {title!r}")
    where = f"group {number} ({title})"
    if not isinstance(entry["devices"], list) or not entry["devices"]:
        refuse(where, "devices is not a list of device tables")
    parts = [read_part(number, index, device, refuse) for index, device in enumerate(entry["devices"], start=1)]
    return Group(title, tuple(parts))


def read_part(group, index, entry, refuse):
    where = f"device {index} of group {group}"
    if not isinstance(entry, dict):
        refuse(where, "not a table")
    if "name" not in entry:
        refuse(where, "no name")
    name = entry["name"]
    if not isinstance(name, str) or not NAME.fullmatch(name):
        refuse(where, f"name {name!r} is not an X followed by letters, digits and _")
    where = f"{name} in group {group}"

    # kind and fields
    if any(key.lower() == "m" for key in entry):
        refuse(where, "m= is not allowed. Repeat the instance instead")
    if "kind" not in entry:
        refuse(where, "no kind")
    kind = entry["kind"]
    if not isinstance(kind, str) or kind not in KINDS:
        refuse(where, f"kind {kind!r} is not {', '.join(list(KINDS)[:-1])} or {list(KINDS)[-1]}")
    _, terminals, fields = KINDS[kind]
    for key in ("nets", *fields):
        if key not in entry:
            refuse(where, f"no {key}")
    unknown = sorted(set(entry) - {"name", "kind", "nets", *fields})
    if unknown:
        refuse(where, f"{unknown[0]} is not a field of kind {kind}")

    # nets
    nets = entry["nets"]
    if not isinstance(nets, list) or not all(isinstance(net, str) and NET.fullmatch(net) for net in nets):
        refuse(where, f"nets {nets!r} is not a list of net names")
    if len(nets) != len(terminals):
        refuse(where, f"nets {' '.join(nets)} given, {kind} takes {len(terminals)} ({' '.join(terminals)})")

    # sizes
    sizes = []
    for key in fields:
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            refuse(where, f"{key} = {value!r} is not a number")
        if key == "fingers" and not isinstance(value, int):
            refuse(where, f"fingers = {value!r} is not a whole number")
        if value <= 0:
            refuse(where, f"{key} = {value!r} is not positive")
        sizes.append((key, value))
    return Part(name, kind, tuple(nets), tuple(sizes))


def check_names(groups, refuse):
    """Refuse a device name given twice, in any case, since SPICE does not tell them apart."""
    seen = {}
    for number, group in enumerate(groups, start=1):
        for part in group.parts:
            key = part.name.upper()
            if key in seen:
                first, where = seen[key]
                refuse(f"{part.name} in group {number}", f"{first} is already listed in group {where}")
            seen[key] = (part.name, number)


def check_nets(groups, pins, refuse):
    """Refuse net names that xschem would read otherwise, and nets that reach one device only."""
    spelling = {pin.upper(): pin for pin in pins}
    devices = {}
    for number, group in enumerate(groups, start=1):
        for part in group.parts:
            where = f"{part.name} in group {number}"
            for net in part.nets:
                if UNLABELLED.fullmatch(net):
                    refuse(where, f"net {net} has a name that xschem gives an unlabelled net")
                if spelling.setdefault(net.upper(), net) != net:
                    refuse(where, f"net {net} differs from {spelling[net.upper()]} only in case")
                devices.setdefault(net, {})[part.name] = where
    for net, reached in devices.items():
        if net not in pins and len(reached) == 1:
            refuse(next(iter(reached.values())), f"net {net} reaches no other device")


def spice_text(design, subckt, resonator, source):
    """The tool's own SPICE of a listed core, a comment with its title above each group."""
    return benches.environment(sizing.TEMPLATES).get_template("listed.spice.j2").render(
        subckt=subckt, topology=design.topology, resonator=resonator, source=source, pins=design.pins,
        groups=design.groups)


def write_spice(design, path, subckt, resonator, source):
    """The tool's own SPICE of a design of either form."""
    if not isinstance(design, Listed):
        return sizing.write_netlist(design, path, subckt, resonator, source)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(spice_text(design, subckt, resonator, source))
    return path


def draw(tool_netlist, subckt, folder, netlist_path, source, groups=None):
    """Schematic and symbol from the tool's SPICE, then xschem's netlist, which must hold the same devices."""
    schematic = xschem.write_views(tool_netlist, subckt, folder, COMMAND, source, groups)
    xschem.netlist(schematic, netlist_path)
    found = xschem.differences(tool_netlist, netlist_path, subckt)
    if found:
        raise xschem.XschemError(f"{netlist_path} differs from {tool_netlist}: {'; '.join(found)}")
    return schematic


def draw_sized(folder, subckt):
    """Views of a core that eggtimer size wrote, beside its netlist, and xschem's netlist in xschem/."""
    folder = Path(folder)
    return draw(folder / f"{subckt}.spice", subckt, folder, folder / "xschem" / f"{subckt}.spice",
                f"{subckt}.spice of eggtimer size")


def run(arguments):
    try:
        # the tool's own SPICE of the design
        source = project.file((arguments.design,))
        design, subckt, resonator = read_design(source)
        out = project.path((arguments.out,))
        direct = write_spice(design, project.path((arguments.work,)) / f"{subckt}.spice", subckt, resonator,
                             COMMAND)
        print(f"{COMMAND}: {subckt} from {arguments.design}, the tool's SPICE in {direct}")

        # schematic, symbol, xschem's netlist and the drawing
        groups = design.sheet if isinstance(design, Listed) else None
        schematic = draw(direct, subckt, out, out / f"{subckt}.spice", arguments.design, groups)
        print(f"wrote {schematic}, {schematic.with_suffix('.sym')} and {out / f'{subckt}.spice'}, "
              f"the same devices as the tool's SPICE")
        drawing = xschem.svg(schematic, out / f"{subckt}.svg")
        print(f"wrote {drawing}")
    except (xschem.XschemError, kit.KitError, project.ProjectError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    return 0


def add_parser(commands):
    parser = commands.add_parser("schematic", help="xschem schematic, symbol and netlist of a core")
    parser.add_argument("--design", default="/".join(DESIGN),
                        help="design file of the core, sized (plain form) or with every device listed")
    parser.add_argument("--out", default="design", help="folder of the schematic, symbol, netlist and drawing")
    parser.add_argument("--work", default="build/views/tool", help="folder of the tool's own SPICE")
    parser.set_defaults(run=run)
    return parser
