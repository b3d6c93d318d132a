"""OUT clock of the buffered core"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from eggtimer import envelope, spice

OUT = "v(out)"
XO = "v(xo)"

# least whole OUT periods in the settled window
MIN_PERIODS = 8

# edge levels as fractions of VDD
MIDDLE = 0.5
LOWER = 0.1
UPPER = 0.9

# targets of the design
TARGETS = {"high_vdd": 0.9, "low_vdd": 0.1, "duty_least": 0.45, "duty_greatest": 0.55, "rise_s": 140e-12,
           "fall_s": 140e-12, "first_swing_v": 0.100, "quiet_vdd": 0.1, "period_tolerance": 0.01}


class OutpinError(spice.SpiceError):
    pass


@dataclass(frozen=True)
class Clock:
    """Figures of OUT over the settled window and from the EN edge."""
    vdd: float
    start: float
    stop: float
    out_periods: int
    high: float
    low: float
    duty_least: float
    duty_greatest: float
    rise: float
    fall: float
    runt_rises: int
    runt_falls: int
    resonator_periods: int
    rising_edges: int
    falling_edges: int
    odd_periods: tuple
    out_frequency: float
    xo_frequency: float
    resonator_period: float
    first_edge: float
    first_swing: float
    early_level: float
    before_level: float
    valid_edge: float | None
    delay: float | None


def read_waveform(path, vectors, stop):
    """Time and every vector of the buffer run's wrdata file, which must hold v(xo) and v(out) and reach stop."""
    path = Path(path)
    missing = [name for name in (XO, OUT) if name not in vectors]
    if missing:
        raise OutpinError(f"{path}: the vectors to read leave out {', '.join(missing)}")
    if not path.is_file():
        raise OutpinError(f"{path}: no waveform")
    try:
        return envelope.read_waveform(path, list(vectors), stop)
    except spice.SpiceError as error:
        raise OutpinError(str(error)) from None


# crossings and levels

def crossings(time, values, level):
    """Time of every crossing of level, linear between samples, and whether it rises."""
    above = values >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    before, after = values[change], values[change + 1]
    share = (level - before) / (after - before)
    moments = time[change] + share * (time[change + 1] - time[change])
    return moments, above[change + 1]


def highest(time, values, first, last):
    """Highest value from first up to last, with the value at first read between samples."""
    inside = values[(time >= first) & (time < last)]
    level = float(np.interp(first, time, values))
    return max(level, float(inside.max())) if inside.size else level


def window_mean(time, values, start, stop):
    """Mean over start to stop, weighted by time."""
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(levels, times) / (stop - start))


def segment_extremes(time, values, cuts):
    """Largest and least sample between each pair of neighbouring cuts."""
    first = np.searchsorted(time, cuts, side="left")
    if np.any(np.diff(first) == 0):
        raise OutpinError("a period of OUT holds no sample")
    lowest = int(first[0])
    piece = values[lowest:first[-1]]
    offsets = first[:-1] - lowest
    return np.maximum.reduceat(piece, offsets), np.minimum.reduceat(piece, offsets)


def edge_times(levels, sense):
    """Middle crossing and 10 % to 90 % time of every edge of the given sense, NaN where the edge is a runt.

    levels maps each fraction of VDD to its crossings over the whole run. An
    edge starts at the last crossing of its start level before the middle and
    ends at the first crossing of its end level after it, and both must lie
    between the middle crossings on either side, else the edge never swings
    the full way.
    """
    moments, rising = levels[MIDDLE]
    first_level, last_level = (LOWER, UPPER) if sense else (UPPER, LOWER)
    starts_at = levels[first_level][0][levels[first_level][1] == sense]
    ends_at = levels[last_level][0][levels[last_level][1] == sense]
    index = np.flatnonzero(rising == sense)
    middle = moments[index]

    # take the start after the crossing before the middle
    start = pick(starts_at, np.searchsorted(starts_at, middle, side="right") - 1, np.nan)
    start = np.where(start > pick(moments, index - 1, -np.inf), start, np.nan)

    # take the end before the crossing after the middle
    end = pick(ends_at, np.searchsorted(ends_at, middle, side="left"), np.nan)
    end = np.where(end < pick(moments, index + 1, np.inf), end, np.nan)
    return middle, end - start


def pick(values, index, missing):
    """values at index, missing where the index lies outside."""
    inside = (index >= 0) & (index < values.size)
    found = np.full(index.shape, missing, dtype=float)
    found[inside] = values[index[inside]]
    return found


# figures

def check_run(time, out, xo, vdd, edge, start, stop, period):
    time, out = envelope.checked(time, out)
    _, xo = envelope.checked(time, xo)
    for name, value in (("VDD", vdd), ("resonator period", period)):
        if not (math.isfinite(value) and value > 0):
            raise OutpinError(f"{name} {value!r} is not positive")
    for name, value in (("EN edge", edge), ("window start", start), ("window stop", stop)):
        if not math.isfinite(value):
            raise OutpinError(f"{name} {value!r} is not a time")
    if stop > time[-1]:
        raise OutpinError(f"the waveform ends at {time[-1]:.6g} s, before the window stop at {stop:.6g} s, "
                          f"so the run ended early")
    if not time[0] < edge < start < stop:
        raise OutpinError(f"the EN edge at {edge:.6g} s and the window from {start:.6g} s to {stop:.6g} s must "
                          f"follow each other in that order within the run from {time[0]:.6g} s")
    return time, out, xo


def clock_figures(time, out, xo, vdd, edge, start, stop, period):
    """Levels, duty cycle, edges and start of OUT, judged against XO.

    The window from start to stop must be settled, and period is the nominal
    resonator period over which the XO swing at the first OUT edge is read.
    """
    try:
        time, out, xo = check_run(time, out, xo, vdd, edge, start, stop, period)
        return figures(time, out, xo, vdd, edge, start, stop, period)
    except envelope.EnvelopeError as error:
        raise OutpinError(str(error)) from None


def figures(time, out, xo, vdd, edge, start, stop, period):
    levels = {fraction: crossings(time, out, fraction * vdd) for fraction in (LOWER, MIDDLE, UPPER)}
    moments, rising = levels[MIDDLE]
    ups, downs = moments[rising], moments[~rising]

    # cut the window at the rising OUT edges
    cuts = ups[(ups >= start) & (ups <= stop)]
    count = cuts.size - 1
    if count < MIN_PERIODS:
        raise OutpinError(f"the window from {start:.6g} s to {stop:.6g} s holds {max(count, 0)} whole OUT periods, "
                          f"at least {MIN_PERIODS} are needed")
    tops, bottoms = segment_extremes(time, out, cuts)
    high_ends = downs[np.searchsorted(downs, cuts[:-1], side="right")]
    duty = (high_ends - cuts[:-1]) / np.diff(cuts)

    # time the edges of the whole periods
    rise_at, rises = edge_times(levels, True)
    fall_at, falls = edge_times(levels, False)
    rises = rises[(rise_at >= cuts[0]) & (rise_at < cuts[-1])]
    falls = falls[(fall_at >= cuts[0]) & (fall_at < cuts[-1])]

    # count OUT edges in each resonator period
    centre = window_mean(time, xo, start, stop)
    xo_moments, xo_rising = crossings(time, xo, centre)
    marks = xo_moments[xo_rising & (xo_moments >= start) & (xo_moments <= stop)]
    resonator_periods = marks.size - 1
    if resonator_periods < 1:
        raise OutpinError(f"XO crosses its mean of {centre:.4g} V rising {marks.size} times in the window from "
                          f"{start:.6g} s to {stop:.6g} s, which holds no whole resonator period")
    counts = []
    for times in (ups, downs):
        slot = np.searchsorted(marks, times, side="right") - 1
        slot = slot[(slot >= 0) & (slot < resonator_periods)]
        counts.append(np.bincount(slot, minlength=resonator_periods))
    odd = (counts[0] != 1) | (counts[1] != 1)
    resonator_period = float((marks[-1] - marks[0]) / resonator_periods)

    # find the first edge after EN and the XO swing over the period before it
    later = np.flatnonzero(moments > edge)
    if later.size == 0:
        raise OutpinError(f"OUT never crosses {MIDDLE * vdd:.4g} V after the EN edge at {edge:.6g} s")
    first = float(moments[later[0]])
    if first - period < time[0]:
        raise OutpinError(f"the first OUT edge at {first:.6g} s comes less than a resonator period into the run")
    low_index = max(int(np.searchsorted(time, first - period, side="right")) - 1, 0)
    high_index = int(np.searchsorted(time, first + (envelope.MIN_CYCLES + 1) * period)) + 1
    _, swings = envelope.cycle_envelope(time[low_index:high_index], xo[low_index:high_index], period,
                                        start=first - period)

    # The first edge starts at its last rising 10 % crossing, so its own foot
    # counts before the edge. A first edge that falls leaves no foot.
    lower_moments, lower_rising = levels[LOWER]
    onsets = lower_moments[lower_rising & (lower_moments > edge) & (lower_moments <= first)]
    onset = float(onsets[-1]) if onsets.size and rising[later[0]] else first

    # find the edge after which every OUT period matches the resonator
    after = ups[ups > edge]
    spans = np.diff(after)
    within = np.abs(spans - resonator_period) <= TARGETS["period_tolerance"] * resonator_period
    valid_edge = delay = None
    if within.size and within[-1]:
        strays = np.flatnonzero(~within)
        valid_edge = float(after[strays[-1] + 1] if strays.size else after[0])
        delay = valid_edge - edge

    return Clock(
        vdd=float(vdd), start=float(start), stop=float(stop), out_periods=int(count),
        high=float(tops.min()), low=float(bottoms.max()),
        duty_least=float(duty.min()), duty_greatest=float(duty.max()),
        rise=largest(rises), fall=largest(falls),
        runt_rises=int(np.isnan(rises).sum()), runt_falls=int(np.isnan(falls).sum()),
        resonator_periods=int(resonator_periods), rising_edges=int(counts[0].sum()),
        falling_edges=int(counts[1].sum()), odd_periods=tuple(float(value) for value in marks[:-1][odd]),
        out_frequency=float(count / (cuts[-1] - cuts[0])), xo_frequency=1 / resonator_period,
        resonator_period=resonator_period, first_edge=first, first_swing=float(swings[0]),
        early_level=highest(time, out, edge, onset), before_level=highest(time, out, time[0], edge),
        valid_edge=valid_edge, delay=delay)


def largest(values):
    """Largest of the edges that swing the full way, NaN when none does."""
    whole = values[~np.isnan(values)]
    return float(whole.max()) if whole.size else math.nan


# judging

def misses(clock):
    """Texts of the targets that the clock misses, empty for a pass."""
    vdd = clock.vdd
    found = []
    figures = {"high level": clock.high, "low level": clock.low, "least duty cycle": clock.duty_least,
               "greatest duty cycle": clock.duty_greatest, "largest rise time": clock.rise,
               "largest fall time": clock.fall, "XO swing at the first OUT edge": clock.first_swing,
               "OUT level before EN": clock.before_level, "OUT level before its first edge": clock.early_level}
    for name, value in figures.items():
        if not math.isfinite(value):
            found.append(f"{name} is {value!r}, not a number that can be judged")

    # levels
    high_limit = TARGETS["high_vdd"] * vdd
    low_limit = TARGETS["low_vdd"] * vdd
    if clock.high < high_limit:
        found.append(f"high level {clock.high * 1e3:.1f} mV, target at least {high_limit * 1e3:.0f} mV "
                     f"({TARGETS['high_vdd']:g} VDD)")
    if clock.low > low_limit:
        found.append(f"low level {clock.low * 1e3:.1f} mV, target at most {low_limit * 1e3:.0f} mV "
                     f"({TARGETS['low_vdd']:g} VDD)")

    # duty cycle and edges
    if clock.duty_least < TARGETS["duty_least"] or clock.duty_greatest > TARGETS["duty_greatest"]:
        found.append(f"duty cycle {clock.duty_least:.2%} to {clock.duty_greatest:.2%} over {clock.out_periods} "
                     f"periods, target {TARGETS['duty_least']:.0%} to {TARGETS['duty_greatest']:.0%}")
    for name, kind, value, runts, key in (("rise", "rising", clock.rise, clock.runt_rises, "rise_s"),
                                          ("fall", "falling", clock.fall, clock.runt_falls, "fall_s")):
        if value > TARGETS[key]:
            found.append(f"largest {name} time {value * 1e12:.1f} ps, target {TARGETS[key] * 1e12:g} ps")
        if runts:
            found.append(f"{kind} edges in the window that never swing from {LOWER:g} VDD to {UPPER:g} VDD: "
                         f"{runts}")

    # one OUT edge each way in every resonator period
    if clock.odd_periods:
        found.append(f"{len(clock.odd_periods)} of {clock.resonator_periods} resonator periods do not hold exactly "
                     f"one rising and one falling OUT edge, the first from {clock.odd_periods[0] * 1e9:.3f} ns "
                     f"({clock.rising_edges} rising and {clock.falling_edges} falling edges in all)")

    # quiet start
    if clock.first_swing < TARGETS["first_swing_v"]:
        found.append(f"first OUT edge at {clock.first_edge * 1e9:.3f} ns while XO swings "
                     f"{clock.first_swing * 1e3:.1f} mVpp, target {TARGETS['first_swing_v'] * 1e3:g} mVpp")
    quiet = TARGETS["quiet_vdd"] * vdd
    for name, value in (("before EN", clock.before_level), ("after EN before its first edge", clock.early_level)):
        if value > quiet:
            found.append(f"OUT reaches {value * 1e3:.1f} mV {name}, target at most {quiet * 1e3:.0f} mV "
                         f"({TARGETS['quiet_vdd']:g} VDD)")

    # valid clock
    tolerance = TARGETS["period_tolerance"]
    if clock.valid_edge is None:
        found.append(f"no valid OUT edge, the last OUT periods of the run stray more than {tolerance:.0%} from the "
                     f"resonator period of {clock.resonator_period * 1e12:.2f} ps")
    elif clock.valid_edge > clock.start:
        found.append(f"OUT is valid from {clock.valid_edge * 1e9:.3f} ns, after the start of the settled window at "
                     f"{clock.start * 1e9:.3f} ns, so periods of the window stray more than {tolerance:.0%}")
    return found
