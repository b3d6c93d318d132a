"""Schematic, symbol and netlist of the cores"""

import sys
import tomllib
from pathlib import Path

from eggtimer import kit, project, sizing, xschem
from eggtimer.pierce import Size

DESIGN = ("design", "pierce_core.toml")
COMMAND = "eggtimer schematic"


def read_design(path):
    """Sizes of a core as a sizing design, with its subcircuit and resonator names."""
    path = Path(path)
    try:
        text = tomllib.loads(path.read_text())
        devices = {name: Size(entry["kind"], float(entry["w_um"]), float(entry["l_um"]), int(entry["fingers"]))
                   for name, entry in text["devices"].items()}
        capacitors = {name: float(side) for name, side in text["capacitors"].items()}
        topology, subckt, resonator = text["topology"], text["subckt"], str(text["resonator"])
        gates = (text.get("vbn"), text.get("vbp_below"))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise xschem.XschemError(f"{path}: {error}") from None
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise xschem.XschemError(f"{path}: no readable {error} in the design") from None
    if set(devices) != set(sizing.SIZED.get(topology, ())) or set(capacitors) != set(sizing.CAPACITORS):
        raise xschem.XschemError(f"{path}: a {topology} core sizes {', '.join(sizing.SIZED.get(topology, ()))} "
                                 f"and {', '.join(sizing.CAPACITORS)}")
    design = sizing.Design(topology, tuple(sorted(devices.items())), tuple(sorted(capacitors.items())), *gates)
    return design, subckt, resonator


def draw(tool_netlist, subckt, folder, netlist_path, source):
    """Schematic and symbol from the tool's SPICE, then xschem's netlist, which must hold the same devices."""
    schematic = xschem.write_views(tool_netlist, subckt, folder, COMMAND, source)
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
        direct = sizing.write_netlist(design, project.path((arguments.work,)) / f"{subckt}.spice", subckt,
                                      resonator, COMMAND)
        print(f"{COMMAND}: {subckt} from {arguments.design}, the tool's SPICE in {direct}")

        # schematic, symbol, xschem's netlist and the drawing
        schematic = draw(direct, subckt, out, out / f"{subckt}.spice", arguments.design)
        print(f"wrote {schematic}, {schematic.with_suffix('.sym')} and {out / f'{subckt}.spice'}, "
              f"the same devices as the tool's SPICE")
        drawing = xschem.svg(schematic, out / f"{subckt}.svg")
        print(f"wrote {drawing}")
    except (xschem.XschemError, kit.KitError, project.ProjectError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    return 0


def add_parser(commands):
    parser = commands.add_parser("schematic", help="xschem schematic, symbol and netlist of the signed-off core")
    parser.add_argument("--design", default="/".join(DESIGN), help="sizes of the core")
    parser.add_argument("--out", default="design", help="folder of the schematic, symbol, netlist and drawing")
    parser.add_argument("--work", default="build/views/tool", help="folder of the tool's own SPICE")
    parser.set_defaults(run=run)
    return parser
