"""MOS and MIM tables swept in ngspice"""

import hashlib
import json
import math
import os
import re
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from eggtimer import kit as pdk
from eggtimer import spice

FORMAT = 3
FIELDS = ("id", "gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdb", "csb",
          "cgsol", "cgdol", "cjs", "cjd", "cdg", "vdsat", "vth", "cds", "csd", "csg")
PER_UM = tuple(name for name in FIELDS if name not in ("vdsat", "vth"))
DEVICES = {"nmos": pdk.NMOS, "pmos": pdk.PMOS}
AXES = {"nmos": ("V_GS", "V_DS", "V_SB"), "pmos": ("V_SG", "V_SD", "V_BS")}

# PSP operating-point vectors summed into each field. The kit models carry no
# cgbol (their gate-bulk overlap, lp_cgbov, is about 1e-28 F), so cgg is the
# intrinsic value plus the source and drain overlaps. PSP gives cdg, cds, csd
# and csg as -dQ_x/dV_y. cds and csd are intrinsic only, because no overlap or
# junction joins drain and source. Both read negative in triode.
SUMS = {
    "gm": ("gm",),
    "gmb": ("gmb",),
    "gds": ("gds",),
    "cgg": ("cgg", "cgsol", "cgdol"),
    "cgs": ("cgs", "cgsol"),
    "cgd": ("cgd", "cgdol"),
    "cdb": ("cdb", "cjd"),
    "csb": ("csb", "cjs"),
    "cgsol": ("cgsol",),
    "cgdol": ("cgdol",),
    "cjs": ("cjs",),
    "cjd": ("cjd",),
    "cdg": ("cdg",),
    "vdsat": ("vdss",),
    "vth": ("vth",),
    "cds": ("cds",),
    "csd": ("csd",),
    "csg": ("csg", "cgsol"),
}
OP_NAMES = tuple(dict.fromkeys(name for names in SUMS.values() for name in names))
VOLTAGES = ("v(g)", "v(d)", "v(b)", "i(vd)")

# A second device of this many fingers sits beside the swept one. The overlap
# capacitance per um falls with the finger count, and the twin measures how.
TWIN_FINGERS = 8
OVERLAP_BIAS = 0.6

# A coordinate may sit this far outside the grid, in steps, to absorb rounding.
EDGE = 1e-6
MIM_SIZES_UM = (10.0, 30.0)
MIM_HZ = 1e6
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+['\"]?([^'\"\s]+)['\"]?\s*(\S+)?", re.IGNORECASE)


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Geometry:
    kind: str
    l_um: float
    finger_um: float
    fingers: int = 2

    def __post_init__(self):
        if self.kind not in DEVICES:
            raise TableError(f"unknown device kind {self.kind!r}: use nmos or pmos")
        if not (self.l_um > 0 and self.finger_um > 0 and int(self.fingers) == self.fingers >= 1):
            raise TableError(f"{self.kind}: L={self.l_um} um with {self.fingers} fingers of "
                             f"{self.finger_um} um is not a device")

    @property
    def w_um(self):
        return self.finger_um * self.fingers

    @property
    def device(self):
        return DEVICES[self.kind]

    @property
    def label(self):
        return f"{self.kind} L={self.l_um:g} um {self.fingers}x{self.finger_um:g} um"

    @property
    def tag(self):
        return f"{self.kind}_l{self.l_um:g}_w{self.finger_um:g}x{self.fingers}"


@dataclass(frozen=True)
class Grid:
    vgs: tuple
    vds: tuple
    vsb: tuple
    geometries: tuple

    def __post_init__(self):
        for name in ("vgs", "vds", "vsb"):
            try:
                start, stop, step = (float(value) for value in getattr(self, name))
            except (TypeError, ValueError):
                raise TableError(f"grid {name} must be (start, stop, step)") from None
            steps = (stop - start) / step if step > 0 else 0
            if not (steps >= 1 and abs(steps - round(steps)) < 1e-6):
                raise TableError(f"grid {name}: {start:g} to {stop:g} V is not a whole number "
                                 f"of {step:g} V steps")
            object.__setattr__(self, name, (start, stop, step))
        geometries = tuple(self.geometries)
        if not geometries or len(set(geometries)) != len(geometries):
            raise TableError("the grid needs at least one geometry and no repeats")
        object.__setattr__(self, "geometries", geometries)

    def count(self, name):
        start, stop, step = getattr(self, name)
        return round((stop - start) / step) + 1

    def axis(self, name):
        start, _, step = getattr(self, name)
        return start + step * np.arange(self.count(name))

    @property
    def shape(self):
        return self.count("vsb"), self.count("vds"), self.count("vgs")

    @property
    def size(self):
        return math.prod(self.shape)

    def describe(self):
        return {"vgs": list(self.vgs), "vds": list(self.vds), "vsb": list(self.vsb),
                "geometries": [asdict(geometry) for geometry in self.geometries]}

    @classmethod
    def from_description(cls, text):
        return cls(tuple(text["vgs"]), tuple(text["vds"]), tuple(text["vsb"]),
                   tuple(Geometry(**geometry) for geometry in text["geometries"]))

    @property
    def digest(self):
        return hashlib.sha256(json.dumps(self.describe(), sort_keys=True).encode()).hexdigest()


DEFAULT_GRID = Grid(
    vgs=(-0.4, 1.32, 0.02),
    vds=(0.0, 1.32, 0.02),
    vsb=(0.0, 0.9, 0.1),
    geometries=tuple(Geometry(kind, l_um, finger_um) for kind in ("nmos", "pmos")
                     for l_um in (0.13, 0.2, 0.35, 0.5) for finger_um in (2.0, 5.0, 10.0))
    + (Geometry("nmos", 0.13, 1.0, 1), Geometry("pmos", 0.13, 1.0, 1), Geometry("nmos", 4.0, 0.15, 1))
    # header source and swing detector of the drawn cascoded core
    + (Geometry("pmos", 0.3, 5.0), Geometry("pmos", 0.3, 4.0, 1))
    # transmission gate pMOS and second inverter of the output buffer's input
    + (Geometry("pmos", 4.0, 0.5, 1), Geometry("nmos", 0.13, 0.5, 1), Geometry("pmos", 0.13, 0.9, 1)),
)

# The current per um changes by several percent from one finger width to the
# next (18.4, 25.7 and 30.4 uA/um at 2, 5 and 10 um for nmos L=0.13 um at
# 0.6 V), so a device is looked up only at its own finger width.
FINGER_MATCH = 0.01


@dataclass(frozen=True)
class Point:
    id: float
    gm: float
    gmb: float
    gds: float
    cgg: float
    cgs: float
    cgd: float
    cdb: float
    csb: float
    cgsol: float
    cgdol: float
    cjs: float
    cjd: float
    cdg: float
    vdsat: float
    vth: float
    cds: float
    csd: float
    csg: float

    def scaled(self, w_um):
        return replace(self, **{name: getattr(self, name) * w_um for name in PER_UM})


class DeviceTable:
    """One geometry at one corner, per um of width, on a uniform grid.

    Note that in weak inversion id and gm read up to about 4 % high midway
    between 20 mV points, because they bow exponentially between them. Their
    ratio gm/id stays within about 1 %.
    """

    def __init__(self, geometry, corner, grid, data, edge=0.0):
        self.geometry = geometry
        self.corner = corner
        self.grid = grid
        self.data = data
        self.edge = edge
        self._axes = []
        for name, axis in zip(("vgs", "vds", "vsb"), AXES[geometry.kind]):
            start, _, step = getattr(grid, name)
            self._axes.append((start, step, grid.count(name), axis))
        self._ids = None

    def __repr__(self):
        return f"DeviceTable({self.geometry.label} at {self.corner.name})"

    def _locate(self, value, axis):
        start, step, count, name = self._axes[axis]
        position = (value - start) / step
        if not -EDGE <= position <= count - 1 + EDGE:
            raise TableError(f"{self.geometry.label} at {self.corner.name}: {name} = {value:g} V is outside "
                             f"the table ({start:g} to {start + step * (count - 1):g} V)")
        index = min(max(int(position), 0), count - 2)
        return index, position - index

    def at(self, vgs, vds, vsb=0.0):
        """Every field at one bias, by multilinear interpolation."""
        i, a = self._locate(vgs, 0)
        j, b = self._locate(vds, 1)
        k, c = self._locate(vsb, 2)
        cube = self.data[:, k:k + 2, j:j + 2, i:i + 2].astype(float)
        weights = np.multiply.outer(np.multiply.outer([1 - c, c], [1 - b, b]), [1 - a, a])
        return Point(*(float(value) for value in np.tensordot(cube, weights, axes=3)))

    def overlap_scale(self, fingers):
        """Overlap capacitance per um of a device with this many fingers, relative to the table's."""
        return (1 + self.edge / fingers) / (1 + self.edge / self.geometry.fingers)

    def current(self, vgs, vds, vsb=0.0):
        """Drain current per um, interpolated like at() but without numpy."""
        i, a = self._locate(vgs, 0)
        j, b = self._locate(vds, 1)
        k, c = self._locate(vsb, 2)
        ids = self._ids
        if ids is None:
            ids = self._ids = self.data[0].astype(float).ravel().tolist()
        row = self._axes[0][2]
        plane = row * self._axes[1][2]

        # along V_GS on the four neighbouring lines, then V_DS, then V_SB
        n = k * plane + j * row + i
        low_low = ids[n] + a * (ids[n + 1] - ids[n])
        n += row
        low_high = ids[n] + a * (ids[n + 1] - ids[n])
        n += plane - row
        high_low = ids[n] + a * (ids[n + 1] - ids[n])
        n += row
        high_high = ids[n] + a * (ids[n + 1] - ids[n])
        low = low_low + b * (low_high - low_low)
        high = high_low + b * (high_high - high_low)
        return low + c * (high - low)


@dataclass
class CornerTables:
    corner: pdk.Corner
    grid: Grid
    devices: dict
    cmim_area: float
    cmim_perimeter: float
    kit: str = pdk.KIT
    models: str = ""
    digest: str = ""
    path: Path | None = None
    cached: bool = False
    runs: int = 0

    def device(self, kind, l_um, finger_um):
        """The table of this kind, L and finger width."""
        matches = [geometry for geometry in self.devices
                   if geometry.kind == kind and abs(geometry.l_um - l_um) <= 1e-6]
        if not matches:
            lengths = sorted({geometry.l_um for geometry in self.devices if geometry.kind == kind})
            raise TableError(f"{self.corner.name}: no {kind} table at L={l_um:g} um "
                             f"(tables hold L = {', '.join(f'{value:g}' for value in lengths) or 'none'} um)")
        if finger_um <= 0:
            raise TableError(f"{kind} L={l_um:g} um: finger width {finger_um:g} um is not positive")
        for geometry in matches:
            if abs(finger_um / geometry.finger_um - 1) <= FINGER_MATCH:
                return self.devices[geometry]
        widths = ", ".join(f"{geometry.finger_um:g}" for geometry in sorted(matches, key=lambda g: g.finger_um))
        raise TableError(f"{self.corner.name}: no {kind} table at L={l_um:g} um with {finger_um:g} um fingers "
                         f"(tables hold {widths} um)")

    def cmim(self, w_um, l_um):
        return self.cmim_area * w_um * l_um + self.cmim_perimeter * 2 * (w_um + l_um)


# model files and cache keys

def model_files(library):
    """A model library and every file it includes, in a stable order."""
    found, pending = [], [Path(library)]
    while pending:
        path = pending.pop(0)
        if path in found:
            continue
        if not path.is_file():
            raise TableError(f"{path}: model file missing from the kit")
        found.append(path)
        for line in path.read_text(errors="replace").splitlines():
            match = INCLUDE.match(line)
            if not match:
                continue
            keyword, name, section = match.groups()
            # a one-word .lib line opens a section, it names no file
            if keyword.lower() == "lib" and section is None:
                continue
            pending.append(path.parent / name)
    return found


def models_digest(kit=pdk.KIT):
    folder = pdk.models_folder(kit)
    paths = model_files(folder / pdk.MOS_LIB) + model_files(folder / pdk.CAP_LIB) + model_files(folder / pdk.RES_LIB)
    paths += [pdk.kit_root(kit) / "libs.tech" / "ngspice" / "osdi" / name for name in pdk.OSDI]
    digest = hashlib.sha256()
    for path in paths:
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def mos_key(corner):
    """Corners of one process and temperature share their MOS sweeps.

    The MIM and resistor corners set no MOS model parameter, so their MOS
    tables are equal to the last bit.
    """
    return corner.process, corner.temp


def mos_label(corner):
    return f"{corner.process} {corner.temp:g} C"


def mos_folder(corner):
    return f"mos-{corner.process}-{corner.temp:g}C"


def table_digest(kit, corner, grid, models):
    key = {"format": FORMAT, "kit": kit, "corner": asdict(corner), "grid": grid.digest, "models": models}
    return hashlib.sha256(json.dumps(key, sort_keys=True).encode()).hexdigest()


# decks and their output

def number(value):
    return f"{value:.6g}"


def device_deck(geometry, corner, grid, kit):
    inner = f"@n.xm1.{pdk.INNER[geometry.device]}"
    vectors = list(VOLTAGES) + [f"{inner}[{name}]" for name in OP_NAMES]

    # place the pmos sources the other way round to sweep positive axis values
    if geometry.kind == "nmos":
        sources = ["VG g 0 dc 0", "VD d 0 dc 0", "VB 0 b dc 0"]
    else:
        sources = ["VG 0 g dc 0", "VD 0 d dc 0", "VB b 0 dc 0"]

    # Each sweep ends half a step past its last point. Rounding in ngspice then
    # neither drops that point nor adds another.
    sweeps = []
    for name in ("vgs", "vds"):
        start, stop, step = getattr(grid, name)
        sweeps.append(f"{number(start)} {number(stop + step / 2)} {number(step)}")
    vsb = " ".join(number(value) for value in grid.axis("vsb"))
    return "\n".join([
        f"gmid: {geometry.device} L={number(geometry.l_um)} um {geometry.fingers}x{number(geometry.finger_um)} um "
        f"at {mos_label(corner)}",
        *pdk.model_lines(corner, kit),
        *sources,
        f"XM1 d g 0 b {geometry.device} w={number(geometry.w_um)}u l={number(geometry.l_um)}u ng={geometry.fingers}",
        ".option num_threads=1",
        ".control",
        "save " + " ".join(vectors),
        "set filetype=binary",
        f"foreach vsb {vsb}",
        "  alter VB dc = $vsb",
        f"  dc VG {sweeps[0]} VD {sweeps[1]}",
        "  write vsb_{$vsb}.raw " + " ".join(vectors),
        "  destroy all",
        "end",
        ".endc",
        ".end",
        "",
    ]), vectors


def read_sweep(path, vectors, geometry, grid, vsb):
    """Fields of one V_SB plane from a binary raw file, shaped (field, V_DS, V_GS)."""
    names, rows = spice.read_raw(path, error=TableError)
    if names != ["v-sweep"] + vectors:
        raise TableError(f"{path}: unexpected vectors {' '.join(names)}")
    if rows.shape[0] != grid.count("vds") * grid.count("vgs"):
        raise TableError(f"{path}: {rows.shape[0]} points, expected {grid.count('vds') * grid.count('vgs')}")
    if not np.all(np.isfinite(rows)):
        raise TableError(f"{path}: the sweep holds values that are not finite")
    columns = {name: rows[:, index + 1].reshape(grid.count("vds"), grid.count("vgs"))
               for index, name in enumerate(vectors)}

    # check the bias of every point against the grid
    polarity = 1 if geometry.kind == "nmos" else -1
    expected = {"v(g)": polarity * grid.axis("vgs")[None, :],
                "v(d)": polarity * grid.axis("vds")[:, None],
                "v(b)": -polarity * vsb}
    for name, value in expected.items():
        if np.max(np.abs(columns[name] - value)) > 1e-6:
            raise TableError(f"{path}: {name} does not follow the grid")

    # PSP reports pmos currents, conductances, voltages and capacitances with
    # nmos signs, and they are kept as read. The drain current is taken from
    # the drain source, whose orientation makes it positive for both kinds.
    inner = vectors[len(VOLTAGES)].split("[")[0]
    planes = [-columns["i(vd)"]]
    for name in FIELDS[1:]:
        planes.append(sum(columns[f"{inner}[{part}]"] for part in SUMS[name]))
    return np.stack(planes)


def sweep_device(geometry, corner, grid, kit, folder, ngspice, init):
    deck, vectors = device_deck(geometry, corner, grid, kit)
    spice.run(deck, folder, ngspice, init=init, error=TableError)
    paths = [folder / f"vsb_{number(vsb)}.raw" for vsb in grid.axis("vsb")]
    data = np.stack([read_sweep(path, vectors, geometry, grid, vsb)
                     for path, vsb in zip(paths, grid.axis("vsb"))], axis=1)

    # Delete the raw files once they are read, because they take about 9 MB a run.
    # A failed read leaves them in the run folder.
    for path in paths:
        path.unlink()

    # scale to one um of width
    data[[FIELDS.index(name) for name in PER_UM]] /= geometry.w_um
    return data.astype(np.float32)


def overlap_deck(corner, grid, kit):
    """Every geometry beside a twin of more fingers, at one bias."""
    lines = [f"overlap: every geometry and its {TWIN_FINGERS}-finger twin at {mos_label(corner)}",
             *pdk.model_lines(corner, kit),
             f"VN gn 0 dc {OVERLAP_BIAS}", f"VP gp 0 dc {-OVERLAP_BIAS}"]
    control = []
    for index, geometry in enumerate(grid.geometries):
        node = "gn" if geometry.kind == "nmos" else "gp"
        for name, fingers in ((f"XR{index}", geometry.fingers), (f"XT{index}", TWIN_FINGERS)):
            width = geometry.finger_um * fingers
            lines.append(f"{name} {node} {node} 0 0 {geometry.device} w={number(width)}u "
                         f"l={number(geometry.l_um)}u ng={fingers}")
            inner = f"@n.{name.lower()}.{pdk.INNER[geometry.device]}"
            control += [f"let overlap = ({inner}[cgsol] + {inner}[cgdol]) / {number(width)}",
                        f'echo "{name.lower()} = $&overlap"']
    return "\n".join(lines + [".option num_threads=1", ".control", "op", "option numdgt=10", *control,
                               ".endc", ".end", ""])


def sweep_overlap(corner, grid, kit, folder, ngspice, init):
    """k in overlap = W (1 + k/ng) for every geometry, from its twin.

    The ratio of twin to device is the same at every bias to a few parts in a
    thousand, so one bias serves.
    """
    spice.run(overlap_deck(corner, grid, kit), folder, ngspice, init=init, error=TableError)
    names = [f"{prefix}{index}" for index in range(len(grid.geometries)) for prefix in ("xr", "xt")]
    try:
        found = spice.echoed(folder / "run.out", names)
    except spice.SpiceError as error:
        raise TableError(str(error)) from None
    edges = {}
    for index, geometry in enumerate(grid.geometries):
        ratio = found[f"xt{index}"] / found[f"xr{index}"]
        denominator = ratio / geometry.fingers - 1 / TWIN_FINGERS
        if not math.isfinite(ratio) or abs(denominator) < 1e-9:
            raise TableError(f"{folder}: overlap ratio {ratio:g} of {geometry.label} gives no edge term")
        edges[geometry] = (1 - ratio) / denominator
    return edges


def mim_deck(corner, kit):
    small, large = MIM_SIZES_UM
    return "\n".join([
        f"cmim: {pdk.CMIM} at {number(small)} and {number(large)} um squares at {corner.name}",
        *pdk.model_lines(corner, kit),
        "VS s 0 dc 0 ac 1",
        f"XCS s 0 {pdk.CMIM} w={number(small)}u l={number(small)}u",
        "VL l 0 dc 0 ac 1",
        f"XCL l 0 {pdk.CMIM} w={number(large)}u l={number(large)}u",
        ".option num_threads=1",
        ".control",
        f"ac lin 1 {MIM_HZ:g} {MIM_HZ:g}",
        f"let c_small = -imag(i(vs)) / (2 * pi * {MIM_HZ:g})",
        f"let c_large = -imag(i(vl)) / (2 * pi * {MIM_HZ:g})",
        "option numdgt=10",
        "print c_small c_large",
        ".endc",
        ".end",
        "",
    ])


def sweep_mim(corner, kit, folder, ngspice, init):
    """Area and perimeter coefficients from the AC capacitance of two squares."""
    spice.run(mim_deck(corner, kit), folder, ngspice, init=init, error=TableError)
    try:
        found = spice.echoed(folder / "run.out", ("c_small", "c_large"))
    except spice.SpiceError as error:
        raise TableError(str(error)) from None
    matrix = [[side * side, 4 * side] for side in MIM_SIZES_UM]
    area, perimeter = np.linalg.solve(matrix, [found["c_small"], found["c_large"]])
    if not (area > 0 and perimeter >= 0):
        raise TableError(f"{folder}: cap_cmim gives {area:g} F/um2 and {perimeter:g} F/um")
    return float(area), float(perimeter)


# storage

def save(tables, path):
    header = {
        "format": FORMAT,
        "kit": tables.kit,
        "corner": asdict(tables.corner),
        "grid": tables.grid.describe(),
        "models": tables.models,
        "digest": tables.digest,
        "fields": list(FIELDS),
        "cmim_area": tables.cmim_area,
        "cmim_perimeter": tables.cmim_perimeter,
        "overlap_edge": {geometry.tag: table.edge for geometry, table in tables.devices.items()},
    }
    arrays = {geometry.tag: table.data for geometry, table in tables.devices.items()}

    # write beside the target and rename, so a stopped run leaves no half file
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f"{path.name}.{os.getpid()}.partial")
    with partial.open("wb") as handle:
        np.savez(handle, header=np.array(json.dumps(header)), **arrays)
    os.replace(partial, path)


def load(path, digest=None):
    """Tables of one corner from a file written by sweep()."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no table file")
    try:
        archive = np.load(path, allow_pickle=False)
        if not isinstance(archive, np.lib.npyio.NpzFile):
            raise ValueError("not an npz archive")
        with archive:
            members = {name: archive[name] for name in archive.files}
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: unreadable table file ({error})") from None

    try:
        header = json.loads(str(members.pop("header")[()]))
        kit = header["kit"]
        corner = pdk.Corner(**header["corner"])
        grid = Grid.from_description(header["grid"])
        cmim_area, cmim_perimeter = float(header["cmim_area"]), float(header["cmim_perimeter"])
        models = header["models"]
        claimed = header["digest"]
        edges = {tag: float(value) for tag, value in header["overlap_edge"].items()}
        if header["format"] != FORMAT or header["fields"] != list(FIELDS):
            raise ValueError(f"format {header['format']} with fields {header['fields']}")
    except (KeyError, TypeError, ValueError, AttributeError, TableError) as error:
        raise TableError(f"{path}: unreadable header ({error})") from None

    # the header must hash to its own digest, and to the caller's when given
    if table_digest(kit, corner, grid, models) != claimed:
        raise TableError(f"{path}: header does not match its digest")
    if digest is not None and claimed != digest:
        raise TableError(f"{path}: tables are for another kit, corner, grid or model set")
    if not (math.isfinite(cmim_area) and math.isfinite(cmim_perimeter) and cmim_area > 0):
        raise TableError(f"{path}: bad cap_cmim coefficients")

    devices = {}
    shape = (len(FIELDS),) + grid.shape
    for geometry in grid.geometries:
        data = members.get(geometry.tag)
        if data is None or data.shape != shape or data.dtype != np.float32:
            raise TableError(f"{path}: {geometry.label} table missing or of the wrong shape")
        if not np.all(np.isfinite(data)):
            raise TableError(f"{path}: {geometry.label} table holds values that are not finite")
        if not math.isfinite(edges.get(geometry.tag, math.nan)):
            raise TableError(f"{path}: {geometry.label} has no overlap edge term")
        devices[geometry] = DeviceTable(geometry, corner, grid, data, edges[geometry.tag])
    return CornerTables(corner, grid, devices, cmim_area, cmim_perimeter, kit, models, claimed, path)


# sweeps

def sweep(corners, grid=DEFAULT_GRID, kit=pdk.KIT, folder=Path("build/gmid"), workers=2, ngspice="ngspice",
          log=print):
    """Tables of every corner, from the cache or from one ngspice run per geometry."""
    if workers < 1:
        raise TableError(f"workers must be at least 1, not {workers}")
    try:
        init = pdk.spiceinit(kit)
        models = models_digest(kit)
        for corner in corners:
            pdk.model_lines(corner, kit)
    except pdk.KitError as error:
        raise TableError(str(error)) from None
    home = Path(folder) / kit

    # take every corner whose file is already there from the cache
    found, pending = {}, {}
    for corner in dict.fromkeys(corners):
        digest = table_digest(kit, corner, grid, models)
        path = home / f"{corner.name}-{digest[:16]}.npz"
        if path.is_file():
            found[corner.name] = load(path, digest)
            found[corner.name].cached = True
            log(f"{corner.name}: cached tables used ({path})")
        else:
            pending[corner] = digest, path
    if not pending:
        return {corner.name: found[corner.name] for corner in corners}
    try:
        spice.executable(ngspice)
    except spice.SpiceError as error:
        raise TableError(str(error)) from None

    # one run per geometry and one for the overlap at every process and
    # temperature, and one for the MIM at every corner
    groups = {}
    for corner in pending:
        groups.setdefault(mos_key(corner), []).append(corner)
    jobs = [(group[0], geometry) for group in groups.values() for geometry in grid.geometries + ("overlap",)]
    jobs += [(corner, "cmim") for corner in pending]
    shared = {key: {} for key in groups}
    results = {corner.name: {} for corner in pending}
    done = 0

    def run(corner, geometry):
        start = time.monotonic()
        if geometry == "cmim":
            result = sweep_mim(corner, kit, home / "runs" / corner.key / "cmim", ngspice, init)
        else:
            runs = home / "runs" / mos_folder(corner)
            if geometry == "overlap":
                result = sweep_overlap(corner, grid, kit, runs / "overlap", ngspice, init)
            else:
                result = sweep_device(geometry, corner, grid, kit, runs / geometry.tag, ngspice, init)
        return result, time.monotonic() - start

    def complete(corner):
        return "cmim" in results[corner.name] and len(shared[mos_key(corner)]) == len(grid.geometries) + 1

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run, corner, geometry): (corner, geometry) for corner, geometry in jobs}
        try:
            for future in as_completed(futures):
                corner, geometry = futures[future]
                result, seconds = future.result()
                done += 1
                if geometry == "cmim":
                    log(f"[{done}/{len(jobs)}] {corner.name} {pdk.CMIM}: 2 sizes, {seconds:.1f} s")
                    results[corner.name]["cmim"] = result
                else:
                    what = "overlap against finger count" if geometry == "overlap" else \
                        f"{geometry.label}: {grid.size} points"
                    log(f"[{done}/{len(jobs)}] {mos_label(corner)} {what}, {seconds:.1f} s")
                    shared[mos_key(corner)][geometry] = result

                # write a corner as soon as its last run is in
                for waiting in groups[mos_key(corner)]:
                    if waiting.name not in found and complete(waiting):
                        digest, path = pending[waiting]
                        first = waiting is groups[mos_key(waiting)][0]
                        found[waiting.name] = finish(waiting, grid, kit, models, digest, path,
                                                     dict(shared[mos_key(waiting)], **results[waiting.name]),
                                                     len(grid.geometries) + 2 if first else 1)
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    return {corner.name: found[corner.name] for corner in corners}


def finish(corner, grid, kit, models, digest, path, results, runs):
    """Tables of one corner from its runs, written to the cache; runs counts those swept for it alone."""
    results = dict(results)
    area, perimeter = results.pop("cmim")
    edges = results.pop("overlap")
    devices = {geometry: DeviceTable(geometry, corner, grid, results[geometry], edges[geometry])
               for geometry in grid.geometries}
    tables = CornerTables(corner, grid, devices, area, perimeter, kit, models, digest, path, runs=runs)
    save(tables, path)
    return tables
