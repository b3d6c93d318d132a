"""OUT clock of the buffered core"""

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from eggtimer import outpin, spice

CASES = Path(__file__).parent / "cases" / "outpin"
VECTORS = ["v(xi)", "v(xo)", "v(out)", "i(vdd)"]
VDD = 1.2
PERIOD = 1 / 1.05e9
EDGE = 10e-9
FIRST = 100e-9

# The window starts 0.3 ns past a whole period so that no OUT edge meets it.
START = 200.3e-9
STOP = 400e-9

# edges of the synthetic clock, 10 % to 90 % of VDD
RISE = 120e-12
FALL = 80e-12

# XO grows to a plateau before the first OUT edge, then to its final swing
PLATEAU = 0.060
FINAL = 0.200
MIDDLE = 0.6
LEAD = 0.3

# The synthetic edges are straight and every edge level lies more than a
# step from a corner, so crossings are exact to rounding. The limits below
# are far inside the 40 ps between 120 ps and 80 ps edges, a factor of 2 or
# a swapped rise and fall.
TIME_TOLERANCE = 0.05e-12
DUTY_TOLERANCE = 1e-6
LEVEL_TOLERANCE = 1e-6
SWING_TOLERANCE = 2e-3


def sampled(stop=STOP, step=4e-12, uneven=0.3, seed=20260611):
    """Time steps of about step, each stretched by up to +-uneven at random."""
    rng = np.random.default_rng(seed)
    count = math.ceil(stop / step * (1 + uneven)) + 2
    time = np.concatenate(([0.0], np.cumsum(step * (1 + uneven * rng.uniform(-1, 1, count)))))
    return np.append(time[time < stop], stop)


def pulses(time, rises, highs, rise=RISE, fall=FALL, tops=VDD, bottoms=0.0):
    """Trapezoidal pulses whose 50 % points rise at rises and fall highs later.

    rise and fall are 10 % to 90 % times of a full swing, and bottoms is the
    low level after each pulse. Every value may be one per pulse.
    """
    count = len(rises)
    rises, highs, rise, fall, tops, bottoms = (np.broadcast_to(np.asarray(value, dtype=float), (count,))
                                               for value in (rises, highs, rise, fall, tops, bottoms))
    knots, levels = [time[0]], [0.0]
    for index in range(count):
        up, down = rise[index] / 0.8, fall[index] / 0.8
        before = bottoms[index - 1] if index else 0.0
        knots += [rises[index] - up / 2, rises[index] + up / 2, rises[index] + highs[index] - down / 2,
                  rises[index] + highs[index] + down / 2]
        levels += [before, tops[index], tops[index], bottoms[index]]
    knots.append(time[-1])
    levels.append(levels[-1])
    assert np.all(np.diff(knots) > 0), "pulses overlap"
    return np.interp(time, knots, levels)


def edges(first=FIRST, stop=STOP):
    return first + PERIOD * np.arange(int((stop - first) / PERIOD))


def xo_wave(time, plateau=PLATEAU):
    """Sine whose rising mean crossings lead the OUT edges by LEAD of a period."""
    amplitude = np.interp(time, [EDGE, EDGE + 40e-9, FIRST + 20e-9, FIRST + 60e-9], [0, plateau, plateau, FINAL])
    return MIDDLE + amplitude * np.sin(2 * math.pi * ((time - FIRST) / PERIOD + LEAD))


def bump(time, centre, height, width=1e-9, ramp=0.5e-9):
    return height * np.clip((width - np.abs(time - centre)) / ramp, 0, 1)


def run(rises=None, highs=None, plateau=PLATEAU, extra=None, start=START, stop=STOP, **shape):
    time = sampled()
    rises = edges() if rises is None else rises
    highs = PERIOD / 2 if highs is None else highs
    out = pulses(time, rises, highs, **shape)
    if extra is not None:
        out = out + extra(time)
    return outpin.clock_figures(time, out, xo_wave(time, plateau), VDD, EDGE, start, stop, PERIOD)


def show(clock):
    print(f"high {clock.high:.4f} V, low {clock.low:.4f} V, duty {clock.duty_least:.4%} to "
          f"{clock.duty_greatest:.4%}, rise {clock.rise * 1e12:.3f} ps, fall {clock.fall * 1e12:.3f} ps, "
          f"{clock.resonator_periods} resonator periods, {len(clock.odd_periods)} odd, first edge "
          f"{clock.first_edge * 1e9:.4f} ns at {clock.first_swing * 1e3:.2f} mVpp, valid from "
          f"{'none' if clock.valid_edge is None else f'{clock.valid_edge * 1e9:.4f} ns'}")
    for text in outpin.misses(clock):
        print(f"miss: {text}")


def missed(clock, words):
    found = outpin.misses(clock)
    return any(words in text for text in found)


# a clean clock gives back its own figures

def test_clean_clock_gives_back_its_figures():
    clock = run()
    show(clock)
    window = edges()[(edges() >= START) & (edges() <= STOP)]
    assert clock.out_periods == window.size - 1
    assert clock.high == pytest.approx(VDD, abs=LEVEL_TOLERANCE)
    assert clock.low == pytest.approx(0.0, abs=LEVEL_TOLERANCE)
    assert clock.duty_least == pytest.approx(0.5, abs=DUTY_TOLERANCE)
    assert clock.duty_greatest == pytest.approx(0.5, abs=DUTY_TOLERANCE)
    assert clock.rise == pytest.approx(RISE, abs=TIME_TOLERANCE)
    assert clock.fall == pytest.approx(FALL, abs=TIME_TOLERANCE)
    assert clock.runt_rises == clock.runt_falls == 0
    assert clock.out_frequency == pytest.approx(1 / PERIOD, rel=1e-9)
    assert clock.xo_frequency == pytest.approx(1 / PERIOD, rel=1e-9)
    assert clock.resonator_period == pytest.approx(PERIOD, rel=1e-9)
    assert clock.rising_edges == clock.falling_edges == clock.resonator_periods >= 200
    assert clock.odd_periods == ()
    assert clock.first_edge == pytest.approx(FIRST, abs=TIME_TOLERANCE)
    assert clock.first_swing == pytest.approx(2 * PLATEAU, rel=SWING_TOLERANCE)
    assert clock.before_level == 0.0

    # the foot of the first edge, up to 0.1 VDD, counts before the edge
    assert 0.08 * VDD < clock.early_level < 0.1 * VDD
    assert clock.valid_edge == pytest.approx(FIRST, abs=TIME_TOLERANCE)
    assert clock.delay == pytest.approx(FIRST - EDGE, abs=TIME_TOLERANCE)
    assert outpin.misses(clock) == []


@pytest.mark.parametrize("duty", [0.3, 0.5, 0.7])
def test_duty_and_edges_of_an_uneven_clock(duty):
    clock = run(highs=duty * PERIOD, rise=90e-12, fall=130e-12)
    show(clock)
    assert clock.duty_least == pytest.approx(duty, abs=DUTY_TOLERANCE)
    assert clock.duty_greatest == pytest.approx(duty, abs=DUTY_TOLERANCE)
    assert clock.rise == pytest.approx(90e-12, abs=TIME_TOLERANCE)
    assert clock.fall == pytest.approx(130e-12, abs=TIME_TOLERANCE)


# limits of the duty cycle

@pytest.mark.parametrize("where", [30, 150])
@pytest.mark.parametrize("duty, fails", [(0.449, True), (0.451, False), (0.549, False), (0.551, True)])
def test_one_period_just_past_the_duty_limits(duty, fails, where):
    highs = np.full(edges().size, PERIOD / 2)
    highs[where + 105] = duty * PERIOD
    clock = run(highs=highs)
    show(clock)
    picked = clock.duty_least if duty < 0.5 else clock.duty_greatest
    assert picked == pytest.approx(duty, abs=DUTY_TOLERANCE)
    assert missed(clock, "duty cycle") == fails
    assert (outpin.misses(clock) == []) == (not fails)


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_duty_are_picked_in_both_orders(order):
    highs = np.full(edges().size, PERIOD / 2)
    highs[[120, 220][::order]] = [0.46 * PERIOD, 0.54 * PERIOD]
    clock = run(highs=highs)
    show(clock)
    assert clock.duty_least == pytest.approx(0.46, abs=DUTY_TOLERANCE)
    assert clock.duty_greatest == pytest.approx(0.54, abs=DUTY_TOLERANCE)
    assert outpin.misses(clock) == []


# limits of the edges

@pytest.mark.parametrize("rise, fall, fails", [
    (141e-12, 100e-12, "rise"), (139e-12, 100e-12, None),
    (100e-12, 141e-12, "fall"), (100e-12, 139e-12, None),
])
def test_edges_just_past_the_limit(rise, fall, fails):
    clock = run(rise=rise, fall=fall)
    show(clock)
    assert clock.rise == pytest.approx(rise, abs=TIME_TOLERANCE)
    assert clock.fall == pytest.approx(fall, abs=TIME_TOLERANCE)
    for name in ("rise", "fall"):
        assert missed(clock, f"largest {name} time") == (name == fails)


@pytest.mark.parametrize("where", [110, 240])
@pytest.mark.parametrize("name, slow, fails", [("rise", 141e-12, True), ("rise", 139e-12, False),
                                               ("fall", 141e-12, True), ("fall", 139e-12, False)])
def test_one_slow_edge_is_picked_wherever_it_lies(name, slow, fails, where):
    times = {"rise": np.full(edges().size, 100e-12), "fall": np.full(edges().size, 120e-12)}
    times[name][where] = slow
    clock = run(**times)
    show(clock)
    assert getattr(clock, name) == pytest.approx(slow, abs=TIME_TOLERANCE)
    other = "fall" if name == "rise" else "rise"
    assert getattr(clock, other) == pytest.approx(times[other][0], abs=TIME_TOLERANCE)
    assert missed(clock, f"largest {name} time") == fails
    assert not missed(clock, f"largest {other} time")


# limits of the levels

@pytest.mark.parametrize("where", [115, 230])
@pytest.mark.parametrize("top, fails", [(0.899 * VDD, True), (0.901 * VDD, False)])
def test_high_level_is_the_least_top(top, fails, where):
    tops = np.full(edges().size, VDD)
    tops[where] = top
    clock = run(tops=tops)
    show(clock)
    assert clock.high == pytest.approx(top, abs=LEVEL_TOLERANCE)
    assert missed(clock, "high level") == fails


@pytest.mark.parametrize("where", [115, 230])
@pytest.mark.parametrize("bottom, fails", [(0.101 * VDD, True), (0.099 * VDD, False)])
def test_low_level_is_the_greatest_bottom(bottom, fails, where):
    bottoms = np.zeros(edges().size)
    bottoms[where] = bottom
    clock = run(bottoms=bottoms)
    show(clock)
    assert clock.low == pytest.approx(bottom, abs=LEVEL_TOLERANCE)
    assert missed(clock, "low level") == fails


def test_a_runt_pulse_is_a_miss_of_its_own():
    tops = np.full(edges().size, VDD)
    tops[150] = 0.7 * VDD
    clock = run(tops=tops)
    show(clock)
    assert clock.runt_rises == 1 and clock.runt_falls == 1
    assert missed(clock, "rising edges in the window that never swing from 0.1 VDD to 0.9 VDD: 1")
    assert missed(clock, "falling edges in the window that never swing from 0.1 VDD to 0.9 VDD: 1")


@pytest.mark.parametrize("name, shape", [("rising", {"tops": 0.85 * VDD}), ("falling", {"bottoms": 0.3 * VDD})])
def test_a_clock_that_never_swings_the_full_way_is_a_miss(name, shape):
    clock = run(**shape)
    show(clock)
    assert missed(clock, f"{name} edges in the window that never swing from 0.1 VDD to 0.9 VDD: {clock.out_periods}")
    assert missed(clock, f"largest {'rise' if name == 'rising' else 'fall'} time is nan")


# one OUT edge each way in every resonator period

def test_a_missing_pulse_fails():
    rises = edges()
    gone = 150
    clock = run(rises=np.delete(rises, gone))
    show(clock)
    assert len(clock.odd_periods) == 1
    assert clock.odd_periods[0] == pytest.approx(rises[gone] - LEAD * PERIOD, abs=1e-12)
    assert clock.rising_edges == clock.resonator_periods - 1
    assert missed(clock, "1 of ")


def test_an_extra_glitch_fails():
    rises = edges()
    where = rises[150] + 0.6 * PERIOD
    glitch = np.concatenate((rises, [where]))
    highs = np.concatenate((np.full(rises.size, PERIOD / 2), [60e-12]))
    order = np.argsort(glitch)
    clock = run(rises=glitch[order], highs=highs[order],
                rise=np.where(order == rises.size, 40e-12, RISE), fall=np.where(order == rises.size, 40e-12, FALL))
    show(clock)
    assert len(clock.odd_periods) == 1
    assert clock.odd_periods[0] == pytest.approx(rises[150] - LEAD * PERIOD, abs=1e-12)
    assert clock.rising_edges == clock.resonator_periods + 1
    assert clock.falling_edges == clock.resonator_periods + 1
    assert missed(clock, "1 of ")


# quiet start

@pytest.mark.parametrize("plateau, fails", [(0.045, True), (0.0495, True), (0.0505, False), (0.055, False)])
def test_first_edge_against_the_xo_swing(plateau, fails):
    clock = run(plateau=plateau)
    show(clock)
    assert clock.first_swing == pytest.approx(2 * plateau, rel=SWING_TOLERANCE)
    assert missed(clock, "first OUT edge") == fails


@pytest.mark.parametrize("centre, name", [(5e-9, "before EN"), (50e-9, "after EN before its first edge")])
@pytest.mark.parametrize("height, fails", [(0.101 * VDD, True), (0.099 * VDD, False)])
def test_out_must_stay_low_before_its_first_edge(centre, name, height, fails):
    clock = run(extra=lambda time: bump(time, centre, height))
    show(clock)
    level = clock.before_level if centre < EDGE else clock.early_level
    assert height <= level < 0.1 * VDD if not fails else level == pytest.approx(height, abs=LEVEL_TOLERANCE)
    assert missed(clock, f"OUT reaches {height * 1e3:.1f} mV {name}") == fails
    assert clock.first_edge == pytest.approx(FIRST, abs=TIME_TOLERANCE)


def test_a_first_edge_that_falls_is_caught():
    clock = run(extra=lambda time: np.where((time > 5e-9) & (time < 50e-9), VDD, 0.0))
    show(clock)
    assert clock.first_edge == pytest.approx(50e-9, abs=5e-12)
    assert missed(clock, "before EN") and missed(clock, "after EN before its first edge")


# enable to valid

def test_clock_that_starts_cleanly_gives_its_delay():
    first = 130e-9
    clock = run(rises=edges(first))
    show(clock)
    assert clock.valid_edge == pytest.approx(first, abs=TIME_TOLERANCE)
    assert clock.delay == pytest.approx(first - EDGE, abs=TIME_TOLERANCE)


@pytest.mark.parametrize("stretch, valid", [(1.011, 4), (1.009, 3)])
def test_valid_edge_follows_the_last_stray_period(stretch, valid):
    spans = np.full(edges().size - 1, PERIOD)
    spans[:4] = [1.05 * PERIOD, 1.03 * PERIOD, 1.02 * PERIOD, stretch * PERIOD]
    rises = FIRST + np.concatenate(([0.0], np.cumsum(spans)))
    rises = rises[rises < STOP - 0.7 * PERIOD]
    clock = run(rises=rises)
    show(clock)
    assert clock.valid_edge == pytest.approx(rises[valid], abs=TIME_TOLERANCE)
    assert clock.delay == pytest.approx(rises[valid] - EDGE, abs=TIME_TOLERANCE)
    assert outpin.misses(clock) == []


def test_drift_at_the_end_of_the_run_leaves_no_valid_edge():
    spans = np.full(edges().size - 1, PERIOD)
    spans[-10:] = 1.02 * PERIOD
    rises = FIRST + np.concatenate(([0.0], np.cumsum(spans)))
    clock = run(rises=rises[rises < STOP - 0.7 * PERIOD])
    show(clock)
    assert clock.valid_edge is None and clock.delay is None
    assert missed(clock, "no valid OUT edge")


def test_a_valid_edge_inside_the_window_is_a_miss():
    spans = np.full(edges().size - 1, PERIOD)
    spans[150] = 1.05 * PERIOD
    rises = FIRST + np.concatenate(([0.0], np.cumsum(spans)))
    clock = run(rises=rises[rises < STOP - 0.7 * PERIOD])
    show(clock)
    assert clock.valid_edge == pytest.approx(rises[151], abs=TIME_TOLERANCE)
    assert missed(clock, "after the start of the settled window")


# figures that cannot be judged

def test_a_figure_that_is_not_a_number_is_a_miss():
    clock = dataclasses.replace(run(), rise=math.nan)
    assert missed(clock, "largest rise time is nan")


# bad runs and windows

@pytest.mark.parametrize("case, words", [
    ("truncated", "ended early"),
    ("nan out", "not finite"),
    ("nan xo", "not finite"),
    ("lengths", "expected two equal rows"),
    ("start before the run", "must follow each other"),
    ("start before EN", "must follow each other"),
    ("stop before start", "must follow each other"),
    ("nan start", "not a time"),
    ("vdd", "VDD 0.0 is not positive"),
    ("period", "resonator period -1"),
    ("7 periods", "holds 7 whole OUT periods"),
    ("flat out", "holds 0 whole OUT periods"),
    ("flat xo", "no whole resonator period"),
])
def test_bad_run_fails(case, words):
    time = sampled()
    out = pulses(time, edges(), PERIOD / 2)
    xo = xo_wave(time)
    vdd, edge, start, stop, period = VDD, EDGE, START, STOP, PERIOD
    if case == "truncated":
        keep = time < STOP - 5e-9
        time, out, xo = time[keep], out[keep], xo[keep]
    elif case == "nan out":
        out[5000] = math.nan
    elif case == "nan xo":
        xo[5000] = math.inf
    elif case == "lengths":
        xo = xo[:-1]
    elif case == "start before the run":
        edge, start = -2e-9, -1e-9
    elif case == "start before EN":
        start = EDGE / 2
    elif case == "stop before start":
        stop = START - 1e-9
    elif case == "nan start":
        start = math.nan
    elif case == "vdd":
        vdd = 0.0
    elif case == "period":
        period = -1.0
    elif case == "7 periods":
        rises = edges()
        start, stop = rises[120] - 1e-12, rises[127] + 1e-12
    elif case == "flat out":
        out = np.zeros_like(time)
    elif case == "flat xo":
        xo = np.full_like(time, MIDDLE)
    with pytest.raises(outpin.OutpinError) as error:
        outpin.clock_figures(time, out, xo, vdd, edge, start, stop, period)
    print(f"{case}: {error.value}")
    assert words in str(error.value)
    assert isinstance(error.value, spice.SpiceError)


def test_eight_periods_are_enough():
    rises = edges()
    clock = run(start=rises[120] - 1e-12, stop=rises[128] + 1e-12)
    show(clock)
    assert clock.out_periods == 8
    assert outpin.misses(clock) == []


# waveform files

def write_run(path):
    """The synthetic run as a wrdata file with one time column."""
    time = sampled()
    out = pulses(time, edges(), PERIOD / 2)
    xo = xo_wave(time)
    rows = np.column_stack((time, 1.2 - xo, xo, out, -1e-3 * np.ones_like(time)))
    head = "".join(f" {name:<16s}" for name in ["time", *VECTORS])
    np.savetxt(path, rows, fmt=" %.15e", header=head, comments="")


def test_a_written_run_reads_back_to_the_same_figures(tmp_path):
    path = tmp_path / "outpin.txt"
    write_run(path)
    time, waves = outpin.read_waveform(path, VECTORS, STOP)
    clock = outpin.clock_figures(time, waves["v(out)"], waves["v(xo)"], VDD, EDGE, START, STOP, PERIOD)
    show(clock)

    # the file holds 16 digits, so figures agree to rounding
    direct = run()
    for field in dataclasses.fields(clock):
        read, made = getattr(clock, field.name), getattr(direct, field.name)
        if isinstance(made, float):
            assert read == pytest.approx(made, rel=1e-9, abs=1e-18), field.name
        else:
            assert read == made, field.name


def test_good_file_reads():
    time, waves = outpin.read_waveform(CASES / "good.txt", VECTORS, 3e-9)
    print(time, waves)
    assert list(waves) == VECTORS and time[-1] == 3e-9
    assert waves["v(out)"][-1] == 1.2


@pytest.mark.parametrize("case, vectors, words", [
    ("absent.txt", VECTORS, "no waveform"),
    ("missing_vector.txt", VECTORS, "no v(out)"),
    ("truncated.txt", VECTORS, "ended early"),
    ("nan.txt", VECTORS, "not finite"),
    ("garbled.txt", VECTORS, "unreadable waveform"),
    ("good.txt", ["v(xi)", "v(xo)", "i(vdd)"], "leave out v(out)"),
])
def test_bad_file_fails(case, vectors, words):
    with pytest.raises(outpin.OutpinError) as error:
        outpin.read_waveform(CASES / case, vectors, 3e-9)
    print(f"{case}: {error.value}")
    assert words in str(error.value) and case in str(error.value)
