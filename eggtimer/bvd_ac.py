"""Admittance sweep of the resonator models"""

import math
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from eggtimer import resonator as bvd
from eggtimer import spice

TOLERANCE = 0.02
# the sweep spans 3 % either side of f_s, so a model 2 % off still shows its peak inside
SPAN = 0.03
# Linear interpolation of the half-power points at this density reads Q within about 0.02 %.
POINTS_PER_BANDWIDTH = 50
OUTPUT = "admittance.txt"
TEMPLATES = Path(__file__).parent / "templates"


class SweepError(spice.SpiceError):
    pass


@dataclass(frozen=True)
class Recovery:
    name: str
    f_s: float
    q: float
    f_s_table: float
    q_table: float

    @property
    def f_s_error(self):
        return self.f_s / self.f_s_table - 1

    @property
    def q_error(self):
        return self.q / self.q_table - 1

    @property
    def worst(self):
        return max(abs(self.f_s_error), abs(self.q_error))

    def passes(self, tolerance=TOLERANCE):
        return bool(self.worst <= tolerance)


def render_deck(resonator, include, points, start, stop):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("bvd_ac.sp.j2").render(
        resonator=resonator, include=include, points=points, start=start, stop=stop, output=OUTPUT)


def sweep_plan(reference):
    """Points and range of a linear sweep around the table's f_s."""
    bandwidth = reference.f_s / reference.q_s
    start = reference.f_s * (1 - SPAN)
    stop = reference.f_s * (1 + SPAN)
    points = math.ceil((stop - start) / bandwidth * POINTS_PER_BANDWIDTH) + 1
    return points, start, stop


def read_sweep(path, points=None):
    """Read frequency, conductance and susceptance from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: ngspice wrote no sweep")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SweepError(f"{path}: the sweep is empty")
    if lines[0].split() != ["frequency", "real(y)", "imag(y)"]:
        raise SweepError(f"{path}:1: unexpected column head {lines[0].strip()!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != 3 or not all(math.isfinite(value) for value in row):
            raise SweepError(f"{path}:{number}: cannot read {line.strip()!r}")
        rows.append(row)
    if points is not None and len(rows) != points:
        raise SweepError(f"{path}: {len(rows)} points, the sweep asked for {points}")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SweepError(f"{path}: frequencies do not rise")
    return data[:, 0], data[:, 1], data[:, 2]


def crossing(frequency, conductance, level, first, last):
    """Frequency where the conductance falls through level between indices first and last."""
    step = 1 if last > first else -1
    for index in range(first, last, step):
        a, b = conductance[index], conductance[index + step]
        if a >= level > b:
            fa, fb = frequency[index], frequency[index + step]
            return fa + (fb - fa) * (a - level) / (a - b)
    return None


def recover(frequency, conductance):
    """f_s at the conductance peak and Q from its half-power width."""
    if len(frequency) < 3:
        raise SweepError(f"{len(frequency)} points are too few to find a resonance")
    peak = int(np.argmax(conductance))
    if peak in (0, len(frequency) - 1):
        raise SweepError(f"the conductance peaks at the sweep's edge ({frequency[peak]:.6g} Hz), not at a resonance")
    if conductance[peak] <= 0:
        raise SweepError("the conductance is nowhere positive")

    # interpolate the half-power points on either side
    half = conductance[peak] / 2
    lower = crossing(frequency, conductance, half, peak, 0)
    upper = crossing(frequency, conductance, half, peak, len(frequency) - 1)
    if lower is None or upper is None:
        raise SweepError("the conductance does not fall to half its peak inside the sweep")
    f_s = frequency[peak]
    return float(f_s), float(f_s / (upper - lower))


def run_ngspice(deck, folder, ngspice="ngspice", timeout=120):
    """Run one deck in batch mode in its own folder with one thread."""
    return spice.run(deck, folder, ngspice, timeout, error=SweepError)


def check_model(model, include, folder, reference=None, ngspice="ngspice"):
    """Sweep one model's include and compare what it recovers with the table row."""
    reference = reference or model
    points, start, stop = sweep_plan(reference)
    deck = render_deck(model, Path(include).resolve(), points, start, stop)
    run_ngspice(deck, folder, ngspice)
    frequency, conductance, _ = read_sweep(Path(folder) / OUTPUT, points)
    f_s, q = recover(frequency, conductance)
    return Recovery(reference.name, f_s, q, reference.f_s, reference.q_s)


def worst(recoveries):
    """The recovery with the largest error, and which figure it is."""
    if not recoveries:
        raise SweepError("no recoveries to compare")
    chosen = max(recoveries, key=lambda recovery: recovery.worst)
    figure = "f_s" if abs(chosen.f_s_error) >= abs(chosen.q_error) else "Q"
    return chosen, figure


def check_table(resonators, folder, source, ngspice="ngspice"):
    """Write every include, sweep it, and return the recoveries."""
    folder = Path(folder)
    recoveries = []
    for resonator in resonators:
        include = bvd.write_include(resonator, folder, source)
        print(f"sweeping the {resonator.name} GHz model", flush=True)
        recoveries.append(check_model(resonator, include, folder / "ac" / resonator.tag, ngspice=ngspice))
    return recoveries
