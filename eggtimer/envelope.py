"""Oscillation envelope of the EN transient"""

import math
from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np

from eggtimer import enable, spice

# least input of a cycle envelope
MIN_CYCLES = 4
MIN_SAMPLES = 16

# misfit of a crest parabola at the next samples out, over their drop
FIT = 0.1

# settling rule: change over the last cycles of the run
CHANGE_CYCLES = 20
CHANGE_LIMIT = 0.01


class EnvelopeError(spice.SpiceError):
    pass


@dataclass(frozen=True)
class Settled:
    value: float
    settled: bool
    deviation: float
    change: float
    least: float
    cycles: int
    band: float
    change_cycles: int
    change_limit: float


@dataclass(frozen=True)
class Peak:
    value: float
    time: float
    overshoot: float


def read_waveform(path, vectors, stop):
    """Time and every vector from a wrdata file, which must reach the stop time."""
    try:
        return enable.read_waveform(path, vectors, stop)
    except enable.EnableError as error:
        raise EnvelopeError(str(error)) from None


def checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise EnvelopeError(f"time has shape {time.shape} and the waveform {values.shape}, expected two equal rows")
    if time.size < 2:
        raise EnvelopeError(f"the waveform holds {time.size} samples")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        index = int(np.flatnonzero(~(np.isfinite(time) & np.isfinite(values)))[0])
        raise EnvelopeError(f"sample {index} of the waveform is not finite")
    if np.any(np.diff(time) <= 0):
        index = int(np.flatnonzero(np.diff(time) <= 0)[0])
        raise EnvelopeError(f"time does not rise at sample {index + 1} ({time[index + 1]:.6g} s)")
    return time, values


def quadratic(time, values, at):
    """Values at the given times from a parabola through the three samples nearest each, and its middle sample."""
    right = np.clip(np.searchsorted(time, at), 1, time.size - 1)
    nearest = np.where(at - time[right - 1] < time[right] - at, right - 1, right)
    middle = np.clip(nearest, 1, time.size - 2)
    t0, t1, t2 = time[middle - 1], time[middle], time[middle + 1]
    y0, y1, y2 = values[middle - 1], values[middle], values[middle + 1]
    first = (y1 - y0) / (t1 - t0)
    second = ((y2 - y1) / (t2 - t1) - first) / (t2 - t0)
    return y0 + first * (at - t0) + second * (at - t0) * (at - t1), middle


def crests(time, values, sign):
    """Time and value of every sample, moved to the parabola vertex where the sample is a crest.

    sign is +1 for crests and -1 for troughs.
    """
    t0, t1, t2 = time[:-2], time[1:-1], time[2:]
    y0, y1, y2 = sign * values[:-2], sign * values[1:-1], sign * values[2:]
    first = (y1 - y0) / (t1 - t0)
    second = ((y2 - y1) / (t2 - t1) - first) / (t2 - t0)
    vertex = (t0 + t1) / 2 - first / (2 * np.where(second < 0, second, -1.0))
    height = y0 + first * (vertex - t0) + second * (vertex - t0) * (vertex - t1)

    # Crests between the first or last two samples have no sample on their far
    # side, so the parabola of the end three samples is taken there.
    crest = (y1 >= y0) & (y1 >= y2)
    crest[0] |= y0[0] >= y1[0]
    crest[-1] |= y2[-1] >= y1[-1]
    crest &= second < 0

    # A parabola across a sharp corner (a clipped top) overshoots, so a vertex
    # is kept only where the parabola also meets the next sample out on each side.
    for outer in (np.arange(-1, time.size - 3), np.arange(3, time.size + 1)):
        present = (outer >= 0) & (outer < time.size)
        index = np.clip(outer, 0, time.size - 1)
        at, level = time[index], sign * values[index]
        guess = y0 + first * (at - t0) + second * (at - t0) * (at - t1)
        crest &= ~present | (np.abs(guess - level) <= FIT * (y1 - level))

    times, heights = time.copy(), values.copy()
    times[1:-1] = np.where(crest, vertex, t1)
    heights[1:-1] = np.where(crest, sign * height, values[1:-1])
    return times, heights


def cycle_envelope(time, values, period, start=None):
    """Middle time and peak-to-peak value of every whole period from start (the first sample by default).

    The waveform between samples is taken as a parabola through the three
    nearest samples, at the window edges and at each crest and trough. A
    straight line reads a crest up to 1.2 % low at 20 samples a period.
    """
    time, values = checked(time, values)
    if not (math.isfinite(period) and period > 0):
        raise EnvelopeError(f"period {period} s is not positive")
    start = float(time[0]) if start is None else float(start)
    if not math.isfinite(start) or start < time[0]:
        raise EnvelopeError(f"start {start:.6g} s lies before the waveform, which begins at {time[0]:.6g} s")
    count = int(math.floor((time[-1] - start) / period * (1 + 1e-12)))
    if count < MIN_CYCLES:
        raise EnvelopeError(f"the waveform from {start:.6g} s to {time[-1]:.6g} s holds {max(count, 0)} whole "
                            f"periods of {period:.6g} s, at least {MIN_CYCLES} are needed")
    edges = np.minimum(start + period * np.arange(count + 1), time[-1])

    # refuse periods with too few samples
    first = np.searchsorted(time, edges, side="left")
    first[-1] = np.searchsorted(time, edges[-1], side="right")
    inside = np.diff(first)
    if inside.min() < MIN_SAMPLES:
        cycle = int(np.argmin(inside))
        raise EnvelopeError(f"the period from {edges[cycle]:.6g} s holds {inside[cycle]} samples, at least "
                            f"{MIN_SAMPLES} are needed (lower the maximum time step)")

    # samples, crests and troughs in the window they fall in, then the window edges
    rims, middle = quadratic(time, values, edges)
    extremes = []
    for sign, reduce in ((1, np.maximum), (-1, np.minimum)):
        at, height = crests(time, values, sign)
        window = np.searchsorted(edges, at, side="right") - 1
        kept = (window >= 0) & (window < count)
        found = np.full(count, -sign * np.inf)
        reduce.at(found, window[kept], height[kept])

        # an edge value never goes past the crests of its own three samples
        bound = reduce(reduce(height[middle - 1], height[middle]), height[middle + 1])
        rim = sign * np.minimum(sign * rims, sign * bound)
        extremes.append(reduce(found, reduce(rim[:-1], rim[1:])))
    middles = (edges[:-1] + edges[1:]) / 2
    return middles, extremes[0] - extremes[1]


def cycle_amplitude(time, values, period, start=None):
    """Middle time and half the peak-to-peak value of every whole period, the amplitude of a sine."""
    middles, swings = cycle_envelope(time, values, period, start)
    return middles, swings / 2


def envelope_checked(middles, envelope):
    middles = np.asarray(middles, dtype=float)
    envelope = np.asarray(envelope, dtype=float)
    if middles.ndim != 1 or envelope.shape != middles.shape or middles.size == 0:
        raise EnvelopeError(f"{middles.size} envelope times and {envelope.size} values, expected equal counts")
    if not np.all(np.isfinite(middles)) or not np.all(np.isfinite(envelope)):
        raise EnvelopeError("the envelope holds values that are not finite")
    if np.any(np.diff(middles) <= 0):
        raise EnvelopeError("envelope times do not rise")
    return middles, envelope


def settled_value(middles, envelope, cycles, band, ringing=None, change_cycles=CHANGE_CYCLES,
                  change_limit=CHANGE_LIMIT):
    """Mean of the envelope over its last cycles and whether it has settled there.

    It has settled when every value of the window lies within band (relative)
    of the mean and the envelope changes by less than change_limit of the mean
    over the last change_cycles. ringing is the slowest ringing period of the
    amplitude loop in seconds, which the window must exceed.
    """
    middles, envelope = envelope_checked(middles, envelope)
    if not (isinstance(cycles, (int, np.integer)) and cycles > change_cycles):
        raise EnvelopeError(f"final window of {cycles} cycles, it must be a whole count above {change_cycles}")
    if not (math.isfinite(band) and band > 0):
        raise EnvelopeError(f"band {band} is not positive")
    if envelope.size < cycles:
        raise EnvelopeError(f"the envelope holds {envelope.size} cycles, fewer than the final window of {cycles}")
    window = envelope[-cycles:]
    if ringing is not None:
        span = middles[-1] - middles[-cycles] + (middles[-1] - middles[-2])
        if not span > ringing:
            raise EnvelopeError(f"the final window of {cycles} cycles spans {span * 1e9:.4g} ns, not longer than "
                                f"the slowest ringing period of {ringing * 1e9:.4g} ns")
    value = float(window.mean())
    if not value > 0:
        raise EnvelopeError(f"the envelope is {value:.4g} over the final {cycles} cycles")

    # spread over the window, change over the last cycles
    deviation = float(np.max(np.abs(window - value)) / value)
    change = float(abs(envelope[-1] - envelope[-1 - change_cycles]) / value)
    settled = deviation <= band and change < change_limit
    return Settled(value, settled, deviation, change, float(window.min()), int(cycles), float(band),
                   int(change_cycles), float(change_limit))


def require_settled(found, name="envelope"):
    """The settled value, or an error that names how far the envelope strays."""
    if found.settled:
        return found.value
    raise EnvelopeError(f"the {name} has not settled: over the final {found.cycles} cycles it strays "
                        f"{found.deviation * 100:.3g} % from its mean of {found.value:.4g}, band "
                        f"{found.band * 100:g} %, and changes {found.change * 100:.3g} % over the last "
                        f"{found.change_cycles} cycles, limit {found.change_limit * 100:g} %")


def envelope_peak(middles, envelope, final):
    """Largest envelope value over the run, its time and the overshoot (peak - final) / final."""
    middles, envelope = envelope_checked(middles, envelope)
    if not (math.isfinite(final) and final > 0):
        raise EnvelopeError(f"settled value {final} is not positive")
    index = int(np.argmax(envelope))
    value = float(envelope[index])
    return Peak(value, float(middles[index]), (value - final) / final)


def largest_magnitude(values):
    """Largest |sample| of a waveform over the run."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise EnvelopeError("no samples")
    if not np.all(np.isfinite(values)):
        raise EnvelopeError(f"sample {int(np.flatnonzero(~np.isfinite(values))[0])} is not finite")
    return float(np.max(np.abs(values)))


def time_to_fraction(middles, envelope, final, edge, fraction=0.9):
    """Time from the edge until the envelope first reaches fraction of final, between envelope points."""
    middles, envelope = envelope_checked(middles, envelope)
    if not (math.isfinite(final) and final > 0):
        raise EnvelopeError(f"settled value {final} is not positive")
    if not 0 < fraction <= 1:
        raise EnvelopeError(f"fraction {fraction} lies outside 0 to 1")
    target = fraction * final
    after = np.flatnonzero(middles >= edge)
    if after.size == 0:
        raise EnvelopeError(f"the envelope ends at {middles[-1]:.6g} s, before the edge at {edge:.6g} s")
    reached = after[envelope[after] >= target]
    if reached.size == 0:
        raise EnvelopeError(f"the envelope never reaches {fraction:g} of {final:.4g} after the edge, its largest "
                            f"value is {envelope[after].max():.4g}")
    index = int(reached[0])

    # An envelope at the target in its first cycle after the edge was there
    # before EN, so no time is read from it.
    if index == after[0]:
        raise EnvelopeError(f"the envelope stands at {envelope[index]:.4g} in its first cycle after the edge, "
                            f"already {fraction:g} of {final:.4g}")
    before = index - 1
    share = (target - envelope[before]) / (envelope[index] - envelope[before])
    moment = middles[before] + share * (middles[index] - middles[before])
    return float(max(moment, edge) - edge)


def smaller_swing(swings):
    """Pin and value of the smaller swing, the first pin on a tie."""
    if not isinstance(swings, Mapping) or not swings:
        raise EnvelopeError("no pin swing to compare")
    for pin, value in swings.items():
        if not math.isfinite(value):
            raise EnvelopeError(f"{pin}: swing {value} is not finite")
    pin = min(swings, key=lambda name: swings[name])
    return pin, float(swings[pin])


def settled_mean(time, values, window):
    """Mean of a plain signal over the last window of the run in seconds, weighted by time."""
    time, values = checked(time, values)
    if not (math.isfinite(window) and window > 0):
        raise EnvelopeError(f"final window {window} s is not positive")
    try:
        return enable.final_value(time, values, window)
    except enable.EnableError as error:
        raise EnvelopeError(str(error)) from None


def step_peak(time, values):
    """Largest |step mean| of a supply current over the run.

    Trapezoidal integration leaves a ringing from step to step on the supply
    currents that never decays, so the peak is taken on the step means, the
    charge each step delivers over its length.
    """
    time, values = checked(time, values)
    _, means = enable.step_means(time, values)
    return float(np.max(np.abs(means)))
