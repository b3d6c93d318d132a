"""Critical current from a V_DD1 sweep of the zin testbench"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from eggtimer import benches, pierce

BENCH = "critical_current.sp"
START = pierce.CRITICAL_START
STOP = pierce.SUPPLY_RANGE[1]
STEP = 0.01
POINT = re.compile(r"^point\s+(.*)$")


class CriticalError(benches.BenchError):
    pass


@dataclass(frozen=True)
class Point:
    vdd1: float
    current: float
    rezin: float
    r_m: float

    @property
    def margin(self):
        return -self.rezin / self.r_m


@dataclass
class Sweep:
    points: list
    folder: Path | None = None

    def at(self, vdd1):
        """The point printed for this supply."""
        for point in self.points:
            if abs(point.vdd1 - vdd1) < 1e-9:
                return point
        raise CriticalError(f"the sweep has no point at {vdd1:g} V")

    @property
    def best(self):
        return max(self.points, key=lambda point: point.margin)

    def crossing(self):
        """V_DD1 and current where the margin first rises through 1, or None.

        Both are interpolated linearly between the two points around the crossing.
        """
        for before, after in zip(self.points, self.points[1:]):
            if before.margin < 1 <= after.margin:
                share = (1 - before.margin) / (after.margin - before.margin)
                return (before.vdd1 + share * (after.vdd1 - before.vdd1),
                        before.current + share * (after.current - before.current))
        if self.points[0].margin >= 1:
            raise CriticalError(f"the margin is {self.points[0].margin:.3f} already at {self.points[0].vdd1:g} V, "
                                "so the crossing lies below the sweep")
        return None


def supplies(extra=()):
    """Sweep points from START to STOP in STEP, with any extra supply in its place."""
    count = round((STOP - START) / STEP)
    values = {round(START + number * STEP, 6) for number in range(count + 1)}
    values |= {round(value, 6) for value in extra}
    return sorted(values)


def read_sweep(path, r_m, expected):
    """Points that the bench printed, which must be exactly the expected supplies."""
    path = Path(path)
    if not path.is_file():
        raise CriticalError(f"{path}: no ngspice output")
    points = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = POINT.match(line.strip())
        if not match:
            continue
        fields = match.group(1).split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CriticalError(f"{path}:{number}: point {match.group(1)!r} is not three numbers") from None
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise CriticalError(f"{path}:{number}: point {match.group(1)!r} is not three finite numbers")
        points.append(Point(*values, r_m))
    printed = [point.vdd1 for point in points]
    if len(printed) != len(expected) or any(abs(a - b) > 1e-9 for a, b in zip(printed, expected)):
        raise CriticalError(f"{path}: {len(printed)} points printed, expected {len(expected)} "
                            f"from {expected[0]:g} V to {expected[-1]:g} V")
    return Sweep(points, path.parent)


def simulate(netlist, subckt, corner, resonator, resonator_include, conditions, folder, extra=(),
             ngspice="ngspice"):
    expected = supplies(extra)
    deck = benches.render(BENCH, netlist, subckt, corner, resonator_include, conditions, supplies=expected)
    folder = benches.run(deck, folder, ngspice)
    return read_sweep(Path(folder) / "run.out", resonator.r_m, expected)
