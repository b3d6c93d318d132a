"""Sizing of the Pierce core for each resonator"""

import math
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field, replace
from pathlib import Path

from eggtimer import benches, gmid, kit, pierce, zin
from eggtimer.pierce import Size

TEMPLATES = Path(__file__).parent / "templates"

# Wiring allowance from the RC-extracted first core: `eggtimer coupling --pairs` on the
# netlist of the signoff run at commit db5b57a, whose layout is that of commit 5f85fdd.
# XI-XO is 1.591 fF. XI has 22.764 fF to the other nets (VSS 17.818, VDD1 2.723,
# VP 1.446, ENB 0.751, VDD and EN 0.026) and XO 40.850 fF (VSS 23.645, VP 11.015,
# VDD1 6.169, ENB 0.021), all of them AC ground or close to it.
WIRING = {"wiring_xi_xo": 1.591e-15, "wiring_xi": 22.764e-15, "wiring_xo": 40.850e-15}

# cascode gates behind the bias cell, as eggtimer analyse models it
BIAS_RESISTANCE = 20e3
DECAP = 5e-12

# table geometries the search may use
LENGTHS_UM = (0.13, 0.2, 0.35, 0.5)
FINGERS_UM = (2.0, 5.0, 10.0)
MAX_FINGERS = 200
CAP_SIDE_UM = (5.0, 60.0)
GATE_RANGE = (0.3, 1.1)
GRID_UM = 0.005

FIXED = {
    "XM3": Size("nmos", 0.15, 4.0, 1),
    "XMHI": Size("nmos", 1.0, 0.13, 1),
    "XMHO": Size("nmos", 1.0, 0.13, 1),
}
SIZED = {"plain": ("XM1", "XM2", "XMSW"), "cascode": ("XM1", "XM1C", "XM2", "XM2C", "XMSW")}
PAIRS = {"plain": (("XM1", "XM2"),), "cascode": (("XM1", "XM2"), ("XM1C", "XM2C"))}
CAPACITORS = ("XC1", "XC2")

# Every search starts from the first core and from the schematic searches of
# the plan: the plain optimum (W1 30 um, W2 50 um, L 0.2 um) and the cascoded
# core (M1 50/0.2 um, M2 100/0.2 um, cascodes 400/0.13 um, 200 fF each).
STARTS = {
    "plain": (
        {"devices": {"XM1": Size("nmos", 40.0, 0.13, 4), "XM2": Size("pmos", 70.0, 0.13, 14),
                     "XMSW": Size("pmos", 60.0, 0.13, 12)},
         "capacitors": {"XC1": 16.28, "XC2": 23.04}, "gates": (None, None)},
        {"devices": {"XM1": Size("nmos", 30.0, 0.2, 6), "XM2": Size("pmos", 50.0, 0.2, 10),
                     "XMSW": Size("pmos", 60.0, 0.13, 12)},
         "capacitors": {"XC1": 16.28, "XC2": 23.04}, "gates": (None, None)},
    ),
    "cascode": (
        {"devices": {"XM1": Size("nmos", 50.0, 0.2, 10), "XM1C": Size("nmos", 400.0, 0.13, 80),
                     "XM2": Size("pmos", 100.0, 0.2, 20), "XM2C": Size("pmos", 400.0, 0.13, 80),
                     "XMSW": Size("pmos", 60.0, 0.13, 12)},
         "capacitors": {"XC1": 11.495, "XC2": 11.495}, "gates": (0.75, 0.85)},
    ),
}

# The off current of the header at typical and 27 C is held to this. The fast
# corner at 27 C leaks about nine times as much (tests/test_sizing.py runs both).
SLEEP_BUDGET = 10e-9
HEADROOM_FLOOR = 0.02
HEADROOM_SCALE = 0.05
# A move must raise the soft minimum by this share, and a search ends after
# MAX_MOVES moves at most.
MARGIN_STEP = 2e-3
MAX_MOVES = 60
SHARPNESS = 30.0

DEFAULT_MARGIN = 2.0
# chosen supplies are set to 0.1 mV
SUPPLY_DIGITS = 4
REACH_FRACTION = 0.8


class SizingError(RuntimeError):
    pass


def spec_limit(name, bound, path=None):
    """A bound of a row of the specification."""
    path = kit.limits_path(path)
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from None
    for row in rows:
        if row.get("name") == name:
            value = row.get(bound)
            if not isinstance(value, (int, float)):
                raise SizingError(f"{path}: row {name} has no {bound}")
            return float(value)
    raise SizingError(f"{path}: no row named {name}")


@dataclass(frozen=True)
class Limits:
    current: float
    headroom: float = HEADROOM_FLOOR
    sleep: float = SLEEP_BUDGET

    @classmethod
    def from_spec(cls, path=None, **settings):
        return cls(spec_limit("core_current", "max", path) * 1e-3, **settings)


@dataclass(frozen=True)
class Design:
    """Sizes of one core: devices, square capacitor sides and cascode gate voltages."""
    topology: str
    devices: tuple
    capacitors: tuple
    vbn: float | None = None
    vbp_below: float | None = None

    @classmethod
    def starts(cls, topology):
        if topology not in STARTS:
            raise SizingError(f"unknown topology {topology!r}: {', '.join(STARTS)}")
        return [cls(topology, tuple(sorted(start["devices"].items())), tuple(sorted(start["capacitors"].items())),
                    *start["gates"]) for start in STARTS[topology]]

    def size(self, name):
        return dict(self.devices)[name]

    def side(self, name):
        return dict(self.capacitors)[name]

    def core(self, name=""):
        devices = dict(FIXED, **dict(self.devices))
        capacitors = {capacitor: (side, side) for capacitor, side in self.capacitors}
        return pierce.Core(self.topology, devices, capacitors, name)

    def conditions(self, base):
        if self.topology == "plain":
            return base
        return replace(base, vbn=self.vbn, vbp_below=self.vbp_below)

    def with_devices(self, **sizes):
        return replace(self, devices=tuple(sorted(dict(self.devices, **sizes).items())))

    def with_capacitors(self, **sides):
        return replace(self, capacitors=tuple(sorted(dict(self.capacitors, **sides).items())))


def conditions_for(topology, vdd1=1.2, wiring=True):
    """Supply, gate network and wiring allowance that sizing and the benches share."""
    settings = dict(WIRING) if wiring else {}
    if topology == "cascode":
        settings.update(bias_conductance=1 / BIAS_RESISTANCE, decap=DECAP)
    return pierce.Conditions(vdd1=vdd1, **settings)


# moves of the search

def on_grid(value):
    return round(round(value / GRID_UM) * GRID_UM, 6)


FINGER_FACTORS = (1.5, 1.2, 1.08)
CAP_FACTORS = (1.2, 1.05)
GATE_STEPS = (0.04, 0.01)


def device_sizes(name, size):
    """Neighbours of one device, with a label each: finger count, finger width and length."""
    for factor in FINGER_FACTORS:
        for direction, scale in (("up", factor), ("down", 1 / factor)):
            fingers = round(size.fingers * scale)
            if fingers == size.fingers:
                fingers += 1 if direction == "up" else -1
            if 1 <= fingers <= MAX_FINGERS:
                yield f"fingers {direction} {factor:g}", replace(size, w_um=size.finger_um * fingers, fingers=fingers)
    for finger in FINGERS_UM:
        if abs(finger - size.finger_um) > 1e-9:
            fingers = max(1, round(size.w_um / finger))
            if fingers <= MAX_FINGERS:
                yield f"finger {finger:g} um", replace(size, w_um=finger * fingers, fingers=fingers)
    if name == "XMSW":
        return
    index = min(range(len(LENGTHS_UM)), key=lambda number: abs(LENGTHS_UM[number] - size.l_um))
    for step, direction in ((-1, "shorter"), (1, "longer")):
        if 0 <= index + step < len(LENGTHS_UM):
            yield direction, replace(size, l_um=LENGTHS_UM[index + step])


def scaled(size, factor):
    fingers = max(1, round(size.fingers * factor))
    return replace(size, w_um=size.finger_um * fingers, fingers=fingers)


def neighbours(design):
    """(label, design) of every design one move away, in a fixed order."""
    for name in SIZED[design.topology]:
        for label, size in device_sizes(name, design.size(name)):
            yield f"{name} {label}", design.with_devices(**{name: size})
    for pair in PAIRS[design.topology]:
        for factor in FINGER_FACTORS:
            for direction, scale in (("up", factor), ("down", 1 / factor)):
                sizes = {name: scaled(design.size(name), scale) for name in pair}
                if all(size.fingers <= MAX_FINGERS for size in sizes.values()):
                    yield f"{'+'.join(pair)} {direction} {factor:g}", design.with_devices(**sizes)
    for factor in CAP_FACTORS:
        for direction, scale in (("up", factor), ("down", 1 / factor)):
            for names in (("XC1",), ("XC2",), CAPACITORS):
                sides = {name: on_grid(design.side(name) * scale) for name in names}
                if all(CAP_SIDE_UM[0] <= side <= CAP_SIDE_UM[1] for side in sides.values()):
                    yield f"{'+'.join(names)} {direction} {factor:g}", design.with_capacitors(**sides)
    if design.topology == "cascode":
        for step in GATE_STEPS:
            for field_name in ("vbn", "vbp_below"):
                for sign in (1, -1):
                    value = round(getattr(design, field_name) + sign * step, 6)
                    if GATE_RANGE[0] <= value <= GATE_RANGE[1]:
                        yield f"{field_name} {sign * step:+g} V", replace(design, **{field_name: value})


# evaluation

@dataclass
class CornerResult:
    corner: str
    margin: float
    current: float
    headroom: dict
    failure: str = ""

    @property
    def least_headroom(self):
        return pierce.least(self.headroom) if self.headroom else ("", math.inf)


def violation(result, limits):
    """How far a corner lies outside the current and headroom limits, 0 inside them."""
    if result.failure:
        return math.inf
    over = max(0.0, result.current - limits.current) / limits.current
    short = max(0.0, limits.headroom - result.least_headroom[1]) / HEADROOM_SCALE
    return over + short


def sleep_current(design, tables, vdd1):
    """Off current of the header with VDD1 across it, at the corner of these tables."""
    return pierce.device_current(tables, design.size("XMSW"), 0.0, vdd1, 0.0)


def soft_least(margins, sharpness):
    """Smooth lower bound of the least margin. Adding a corner can only lower it."""
    lowest = min(margins)
    return lowest - math.log(sum(math.exp(-sharpness * (margin - lowest)) for margin in margins)) / sharpness


@dataclass
class Evaluation:
    design: Design
    corners: dict = field(default_factory=dict)
    sleep: float = 0.0

    def violation(self, limits):
        values = [violation(result, limits) for result in self.corners.values()]
        values.append(max(0.0, self.sleep - limits.sleep) / limits.sleep)
        return max(values)

    @property
    def worst(self):
        """The corner with the least margin."""
        for result in self.corners.values():
            if result.failure or math.isnan(result.margin):
                raise SizingError(f"corner {result.corner}: {result.failure or 'no margin'}")
        return min(self.corners.values(), key=lambda result: result.margin)

    @property
    def worst_margin(self):
        return self.worst.margin

    @property
    def score(self):
        return soft_least([result.margin for result in self.corners.values()], SHARPNESS)


class Search:
    """Coordinate search over the table geometries for the largest worst-corner margin.

    The objective is a soft minimum of the corner margins, so that a move that
    lifts the second-worst corner while the worst stays is still taken.
    """

    def __init__(self, resonator, tables_by_corner, base, limits, log=print):
        self.resonator = resonator
        self.tables = tables_by_corner
        self.base = base
        self.limits = limits
        self.log = log
        self.cache = {}
        self.evaluations = 0
        self.typical = typical_of(tables_by_corner)

    def corner(self, design, name):
        key = (design, name)
        if key not in self.cache:
            self.evaluations += 1
            try:
                found = pierce.quick(design.core(), self.tables[name], self.resonator, design.conditions(self.base))
                self.cache[key] = CornerResult(name, found.margin, found.bias.current, found.headroom)
            except pierce.PierceError as error:
                self.cache[key] = CornerResult(name, math.nan, math.nan, {}, str(error))
        return self.cache[key]

    def evaluate(self, design, order=None, best=None):
        """Every corner of a design, or None as soon as a corner shows that it cannot beat best."""
        evaluation = Evaluation(design, sleep=sleep_current(design, self.typical, self.base.vdd1))
        for name in order or self.tables:
            evaluation.corners[name] = self.corner(design, name)
            if best is not None and not self.may_beat(evaluation, best):
                return None
        return evaluation

    def may_beat(self, partial, best):
        # Both the largest violation and the soft minimum of a part of the
        # corners bound those of all corners, so a partial loss is final.
        limits = self.limits
        best_violation = best.violation(limits)
        if best_violation > 0:
            return partial.violation(limits) < best_violation
        return partial.violation(limits) == 0 and partial.score > best.score * (1 + MARGIN_STEP)

    def run(self, start):
        best = self.evaluate(start)
        self.log(f"  start: {describe_evaluation(best, self.limits)}")
        moves, last = 0, None
        while moves < MAX_MOVES:
            # weakest corners of the best design first, and the last good move first
            order = sorted(best.corners, key=lambda name: (-violation(best.corners[name], self.limits),
                                                          best.corners[name].margin))
            candidates = sorted(neighbours(best.design), key=lambda item: item[0] != last)
            for label, design in candidates:
                found = self.evaluate(design, order, best)
                if found is None or not self.may_beat(found, best):
                    continue
                best, last = found, label
                moves += 1
                self.log(f"  move {moves} ({label}): {describe_evaluation(best, self.limits)}")
                break
            else:
                break
        if moves == MAX_MOVES:
            self.log(f"  stopped after {MAX_MOVES} moves")
        self.log(f"  {moves} moves, {self.evaluations} corner evaluations")
        return best


def describe_evaluation(evaluation, limits):
    over = evaluation.violation(limits)
    try:
        worst = evaluation.worst
        text = f"worst margin {worst.margin:.3f} at {worst.corner}"
    except SizingError as error:
        text = str(error)
    return text + ("" if over == 0 else f", outside the limits by {over:.3g}")


# netlists

PINS = {"plain": zin.PLAIN_PINS, "cascode": zin.CASCODE_PINS}
MODELS = {"nmos": kit.NMOS, "pmos": kit.PMOS}


def netlist_text(design, subckt, resonator_name, source):
    """SPICE subcircuit of a sized core. Its gate voltages stay outside, on the VBN and VBP pins."""
    sizes = dict(FIXED, **dict(design.devices))

    def device(name):
        size = sizes[name]
        nets = " ".join(pierce.NETLIST_NETS[name][design.topology])
        return (f"{name} {nets} {MODELS[size.kind]} w={size.w_um:.6g}u l={size.l_um:.6g}u "
                f"ng={size.fingers}")

    def capacitor(name):
        side = design.side(name)
        plus, minus = pierce.CAPACITORS[name]
        return f"{name} {plus} {minus} {kit.CMIM} w={side:.6g}u l={side:.6g}u"

    return benches.environment(TEMPLATES).get_template("core.spice.j2").render(
        subckt=subckt, topology=design.topology, resonator=resonator_name, source=source,
        pins=PINS[design.topology], device=device, capacitor=capacitor)


def write_netlist(design, path, subckt, resonator_name, source):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist_text(design, subckt, resonator_name, source))
    return path


# sizing of each resonator

LAID_OUT = "1.05"


@dataclass
class Sized:
    """A sized core, with its supply for the chosen margin at typical."""
    resonator: object
    design: Design
    base: pierce.Conditions
    evaluation: Evaluation
    bound: float
    best: tuple
    vdd1: float | None
    target: float | None
    laid_out: bool = False

    @property
    def merit(self):
        """Worst-corner margin of the laid-out core, best margin at typical of the others."""
        return self.evaluation.worst_margin if self.laid_out else self.best[1]

    @property
    def topology(self):
        return self.design.topology

    @property
    def started(self):
        return self.vdd1 is not None

    @property
    def conditions(self):
        return replace(self.design.conditions(self.base), vdd1=self.vdd1 if self.started else self.best[0])

    @property
    def subckt(self):
        return f"pierce_{self.resonator.tag}_{self.topology}"

    def core(self):
        return self.design.core(self.subckt)


def typical_of(tables_by_corner):
    for tables in tables_by_corner.values():
        if tables.corner.process == "tt" and tables.corner.temp == 27:
            return tables
    raise SizingError("no typical corner (tt at 27 C) among the tables")


def target_margin(best_margin, default=DEFAULT_MARGIN):
    """The margin to set V_DD1 for: the default, or a share of the best where the default is out of reach."""
    if not math.isfinite(best_margin):
        raise SizingError(f"best margin {best_margin!r} is not a number")
    if best_margin > default:
        return default
    target = REACH_FRACTION * best_margin
    return target if target > 1 else None


def size(resonator, tables_by_corner, topology, limits, log=print):
    """Size one topology for one resonator and choose its supply.

    The laid-out resonator is sized for the worst of all corners at 1.2 V. The
    others are sized at typical, then V_DD1 is set for the target margin there.
    """
    laid_out = resonator.name == LAID_OUT
    typical = typical_of(tables_by_corner)
    corners = tables_by_corner if laid_out else {typical.corner.name: typical}
    base = conditions_for(topology)
    search = Search(resonator, corners, base, limits, log=log)
    best = None
    for number, start in enumerate(Design.starts(topology), start=1):
        log(f"{resonator.name} GHz {topology}, start {number}")
        found = search.run(start)
        if best is None or search.may_beat(found, best):
            best = found
    if best.violation(limits) > 0:
        raise SizingError(f"{resonator.name} GHz {topology}: no design found inside the limits "
                          f"({describe_evaluation(best, limits)})")
    design = best.design
    worst = best.worst
    bound = pierce.analyse(design.core(), corners[worst.corner], resonator, design.conditions(base)).bound_margin

    # supply for the chosen margin at typical
    core, conditions = design.core(), design.conditions(base)
    scan = pierce.supply_for_margin(core, typical, resonator, math.inf, conditions)
    if laid_out:
        return Sized(resonator, design, base, best, bound, scan.best, base.vdd1, None, laid_out=True)
    target = target_margin(scan.best[1])
    vdd1 = None
    if target is not None:
        vdd1 = round(pierce.supply_for_margin(core, typical, resonator, target, conditions).vdd1, SUPPLY_DIGITS)
    return Sized(resonator, design, base, best, bound, scan.best, vdd1, target)


def choose(candidates):
    """The topology with the larger worst-corner margin."""
    if not candidates:
        raise SizingError("no sized core to choose from")
    return max(candidates, key=lambda sized: (sized.started, sized.merit))


# tables of each sizing process, loaded once from the cache files
_TABLES = {}


def _load_tables(paths):
    for name, path in paths.items():
        _TABLES[name] = gmid.load(path)


def _size_job(resonator, topology, limits):
    lines = []
    return size(resonator, _TABLES, topology, limits, log=lines.append), lines


def size_all(resonators, tables_by_corner, limits, folder, workers=1, log=print):
    """Both topologies of every resonator, their netlists, and the chosen core of each.

    With more than one worker the searches run in processes of their own, each
    loading the tables from their cache files, and each search's lines are
    printed once it ends.
    """
    jobs = [(resonator, topology) for resonator in resonators for topology in pierce.TOPOLOGIES]
    results = {}
    if workers <= 1:
        for resonator, topology in jobs:
            results[resonator.name, topology] = size(resonator, tables_by_corner, topology, limits, log=log)
    else:
        paths = {name: tables.path for name, tables in tables_by_corner.items()}
        if any(path is None for path in paths.values()):
            raise SizingError("parallel sizing needs tables that are stored in the cache")

        # the laid-out resonator's searches run over every corner, so they start first
        jobs.sort(key=lambda job: job[0].name != LAID_OUT)
        with ProcessPoolExecutor(max_workers=workers, initializer=_load_tables, initargs=(paths,)) as pool:
            futures = {pool.submit(_size_job, resonator, topology, limits): (resonator, topology)
                       for resonator, topology in jobs}
            try:
                for future in as_completed(futures):
                    resonator, topology = futures[future]
                    sized, lines = future.result()
                    for line in lines:
                        log(line)
                    results[resonator.name, topology] = sized
            except BaseException:
                pool.shutdown(wait=True, cancel_futures=True)
                raise

    # netlists, and the better topology of each resonator
    chosen = {}
    for resonator in resonators:
        candidates = [results[resonator.name, topology] for topology in pierce.TOPOLOGIES]
        for sized in candidates:
            write_netlist(sized.design, netlist_path(folder, sized), sized.subckt, resonator.name, "eggtimer size")
        chosen[resonator.name] = (choose(candidates), candidates)
    return chosen


def netlist_path(folder, sized):
    return Path(folder) / f"{sized.subckt}.spice"
