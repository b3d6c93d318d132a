"""Process kit and corners"""

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from eggtimer import project

KIT = "ihp-sg13g2"
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
CMIM = "cap_cmim"
RPPD = "rppd"
RHIGH = "rhigh"

# OSDI instance inside each kit MOS subcircuit, for @-vectors
INNER = {NMOS: "nsg13_lv_nmos", PMOS: "nsg13_lv_pmos"}

# model files under libs.tech/ngspice/models and the sections each corner picks
MOS_LIB = "cornerMOSlv.lib"
CAP_LIB = "cornerCAP.lib"
RES_LIB = "cornerRES.lib"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "bcs", "wcs")

# poly resistors at res_typ: sheet resistance in ohm/sq, head resistance of each end in ohm m, width offset in m
RESISTORS = {RPPD: (260.0, 35e-6, 6e-9), RHIGH: (1360.0, 80e-6, -40e-9)}


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    cap: str = "typ"
    res: str = "typ"

    @property
    def key(self):
        return f"{self.name}-{self.process}-{self.temp:g}C-cap_{self.cap}-res_{self.res}"


def kit_root(kit=KIT):
    """The kit's folder under PDK_ROOT."""
    if kit != KIT:
        raise KitError(f"unknown kit {kit!r}: eggtimer knows only {KIT}")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    if not (root / "libs.tech" / "ngspice" / "models" / MOS_LIB).is_file():
        raise KitError(f"{root}: no {MOS_LIB} under libs.tech/ngspice/models (set PDK_ROOT)")
    return root


def models_folder(kit=KIT):
    return kit_root(kit) / "libs.tech" / "ngspice" / "models"


def spiceinit(kit=KIT):
    """Lines of a .spiceinit that load the kit's compact models."""
    folder = kit_root(kit) / "libs.tech" / "ngspice" / "osdi"
    lines = []
    for name in OSDI:
        path = folder / name
        if not path.is_file():
            raise KitError(f"{path}: compact model missing from the kit")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def model_lines(corner, kit=KIT, mismatch=False):
    """.lib lines that select the corner's MOS, MIM and resistor models, the MOS with mismatch if asked."""
    if corner.process not in PROCESSES:
        raise KitError(f"corner {corner.name}: unknown process {corner.process!r}")
    for what, value in (("cap", corner.cap), ("res", corner.res)):
        if value not in PASSIVE_CORNERS:
            raise KitError(f"corner {corner.name}: unknown {what} corner {value!r}")
    folder = models_folder(kit)
    section = f"mos_{corner.process}_mismatch" if mismatch else f"mos_{corner.process}"
    return [f".lib {folder / MOS_LIB} {section}",
            f".lib {folder / CAP_LIB} cap_{corner.cap}",
            f".lib {folder / RES_LIB} res_{corner.res}",
            f".temp {corner.temp:g}"]


def resistance(model, w, l):
    """Resistance in ohm of a straight kit poly resistor at res_typ, w and l in m.

    The kit's subcircuit adds the width offset to w, and its r3_cmc card adds it once more, so the
    offset counts twice here. The kit symbol's label counts it once, which reads 9 % low on a 0.5 um
    wide rhigh.
    """
    if model not in RESISTORS:
        raise KitError(f"{model!r} is not a poly resistor of {KIT}")
    sheet, head, offset = RESISTORS[model]
    return 2 * head / w + sheet * l / (w + 2 * offset)


def limits_path(path=None):
    """The specification, from the project unless a path is given."""
    return project.path(project.LIMITS) if path is None else Path(path)


def read_corners(path=None):
    """The locked corners of the specification, in its order."""
    path = limits_path(path)
    if not path.is_file():
        raise KitError(f"{path}: no specification, so run eggtimer from the project's root or give --root")
    try:
        rows = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: {error}") from None
    if not rows:
        raise KitError(f"{path}: no [[corner]] entries")
    corners = []
    for row in rows:
        try:
            corners.append(Corner(row["name"], row["process"], float(row["temp"]),
                                  row.get("cap", "typ"), row.get("res", "typ")))
        except (KeyError, TypeError, ValueError):
            raise KitError(f"{path}: corner {row!r} lacks a name, process or temperature") from None
    return corners


def select_corners(names=None, path=None):
    """Locked corners named in a comma-separated list, in its order, or all of them."""
    corners = read_corners(path)
    if names is None:
        return corners
    named = {corner.name: corner for corner in corners}
    wanted = [name.strip() for name in names.split(",") if name.strip()]
    unknown = [name for name in wanted if name not in named]
    if unknown or not wanted:
        raise KitError(f"no locked corner named {', '.join(unknown) or 'in the list'} "
                       f"(corners are {', '.join(named)})")
    return [named[name] for name in wanted]


def corner_named(name, path=None):
    for corner in read_corners(path):
        if corner.name == name:
            return corner
    raise KitError(f"{limits_path(path)}: no corner named {name!r}")


def layout_parameters(model, kit=KIT):
    """z1, z2 and wmin of a kit MOS, as its subcircuit line sets them, in um."""
    path = models_folder(kit) / "sg13g2_moslv_mod.lib"
    lines = path.read_text(errors="replace").splitlines()
    for number, line in enumerate(lines):
        if line.lower().split()[:2] == [".subckt", model]:
            settings = dict(re.findall(r"(\w+)=(\S+)", lines[number + 1]))
            try:
                return {name: float(settings[name]) * 1e6 for name in ("z1", "z2", "wmin")}
            except (KeyError, ValueError):
                raise KitError(f"{path}:{number + 2}: {model} sets no z1, z2 or wmin") from None
    raise KitError(f"{path}: no subcircuit {model}")


def diffusion_areas(model, w_um, fingers, kit=KIT):
    """Source and drain areas in um2 that the kit's subcircuit gives a device."""
    p = layout_parameters(model, kit)
    finger = max(w_um / fingers, p["wmin"])
    if fingers % 2:
        shared = finger * (p["z1"] + (fingers - 1) / 2 * p["z2"])
        return shared, shared
    return finger * (2 * p["z1"] + max(0, (fingers - 2) / 2) * p["z2"]), finger * p["z2"] / 2 * fingers
