"""Envelope growth of a kicked start"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from eggtimer import benches

BENCH = "growth.sp"
WAVEFORM = "growth.txt"
HEAD = ["time", "i(lm)"]

# kick and run length
KICK = 10e-6
SAMPLES_PER_CYCLE = 50
RELEASE_CYCLES = 0.05
RUN_TAUS = 12

# fit over cycle counts
SKIP_CYCLES = 20
FIT_FRACTION = 0.1
MIN_FIT_CYCLES = 30
FINAL_SHARE = 0.1
SETTLED_SPREAD = 0.05


class GrowthError(benches.BenchError):
    pass


@dataclass(frozen=True)
class Growth:
    tau: float
    final: float
    first: int
    last: int
    cycles: int
    folder: Path | None = None

    @property
    def count(self):
        return self.last - self.first + 1


def read_waveform(path):
    """Time and motional current from the bench's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise GrowthError(f"{path}: no waveform (the growth bench writes {WAVEFORM})")
    with path.open(errors="replace") as handle:
        head = handle.readline().split()
    if head != HEAD:
        raise GrowthError(f"{path}:1: column head {' '.join(head) or 'empty'}, expected {' '.join(HEAD)}")
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise GrowthError(f"{path}: unreadable waveform ({error})") from None
    if rows.shape[1] != 2 or rows.shape[0] < 2:
        raise GrowthError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns, expected two columns")
    if not np.all(np.isfinite(rows)):
        raise GrowthError(f"{path}: the waveform holds values that are not finite")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise GrowthError(f"{path}: time does not rise from row to row")
    return rows[:, 0], rows[:, 1]


def cycle_envelope(time, signal):
    """Middle time and half the peak-to-peak value of every cycle between rising zero crossings."""
    rising = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    if len(rising) < 2:
        raise GrowthError("the waveform holds fewer than two whole cycles")
    edges = time[rising] - signal[rising] * (time[rising + 1] - time[rising]) / (signal[rising + 1] - signal[rising])
    middles, amplitudes = [], []
    for start, stop, begin, end in zip(rising, rising[1:], edges, edges[1:]):
        cycle = signal[start + 1:stop + 1]
        middles.append((begin + end) / 2)
        amplitudes.append((cycle.max() - cycle.min()) / 2)
    return np.array(middles), np.array(amplitudes)


def fit(middles, amplitudes, skip=SKIP_CYCLES, fraction=FIT_FRACTION, least=MIN_FIT_CYCLES,
        share=FINAL_SHARE, spread=SETTLED_SPREAD):
    """tau of the envelope while it is below a fraction of its settled value.

    The final value is the mean over the last share of the cycles, and it counts
    only if those cycles lie within spread of each other.
    """
    count = len(amplitudes)
    window = max(1, round(count * share))
    if count < skip + least + window:
        raise GrowthError(f"{count} cycles, too few for {skip} skipped, {least} fitted and {window} final")
    tail = amplitudes[-window:]
    if tail.min() <= 0 or tail.max() / tail.min() > 1 + spread:
        raise GrowthError(f"the envelope has not settled: its last {window} cycles run from "
                          f"{tail.min():.4g} to {tail.max():.4g}")
    final = float(tail.mean())

    # cycles after the skip, up to the first one at the fraction of the final value
    above = np.nonzero(amplitudes[skip:] >= fraction * final)[0]
    last = skip + (above[0] if len(above) else count - skip) - 1
    if last - skip + 1 < least:
        raise GrowthError(f"only {max(0, last - skip + 1)} cycles lie below {fraction:g} of the final value "
                          f"after the first {skip}, {least} are needed")
    chosen = slice(skip, last + 1)
    if np.any(amplitudes[chosen] <= 0):
        raise GrowthError("the envelope is zero inside the fit")
    slope, _ = np.polyfit(middles[chosen], np.log(amplitudes[chosen]), 1)
    if not slope > 0:
        raise GrowthError(f"the envelope does not grow over cycles {skip} to {last}")
    return Growth(float(1 / slope), final, skip, int(last), count)


def run_cycles(resonator, margin):
    """Cycles to run for a core of this ngspice margin: RUN_TAUS estimated time constants past the skip."""
    if not margin > 1:
        raise GrowthError(f"margin {margin:.3f} does not start the {resonator.name} GHz resonator")
    tau = 2 * resonator.l_m / (resonator.r_m * (margin - 1))
    return math.ceil(RUN_TAUS * tau * resonator.f_s) + SKIP_CYCLES


def simulate(netlist, subckt, corner, resonator, resonator_include, conditions, folder, cycles,
             ngspice="ngspice"):
    period = 1 / resonator.f_s
    deck = benches.render(BENCH, netlist, subckt, corner, resonator_include, conditions, kick=KICK,
                          release=RELEASE_CYCLES * period, step=period / SAMPLES_PER_CYCLE, stop=cycles * period,
                          waveform=WAVEFORM)
    folder = Path(benches.run(deck, folder, ngspice))
    middles, amplitudes = cycle_envelope(*read_waveform(folder / WAVEFORM))
    found = fit(middles, amplitudes)
    return Growth(found.tau, found.final, found.first, found.last, found.cycles, folder)
