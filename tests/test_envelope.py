"""Envelope of the EN transient"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from eggtimer import envelope

CASES = Path(__file__).parent / "cases" / "envelope"
VECTORS = ["v(xi)", "v(xo)", "i(lm)"]
FREQUENCY = 1.05e9
PERIOD = 1 / FREQUENCY
EDGE = 10e-9
STOP = EDGE + 2e-6

# loop response of the synthetic start: 9.48 % overshoot, crest 200 ns after EN
DAMPING = 0.6
CREST = 200e-9
RINGING = math.pi / CREST
NATURAL = RINGING / math.sqrt(1 - DAMPING**2)
OVERSHOOT = math.exp(-math.pi * DAMPING / math.sqrt(1 - DAMPING**2))
AMPLITUDE = 0.2

# final window longer than the loop's ringing period of 400 ns
LOOP_PERIOD = 2 * math.pi / RINGING
WINDOW = 500


def sampled(stop, samples=20, uneven=0.4, seed=20261225):
    """Time steps of a period / samples, each stretched by up to +-uneven at random."""
    rng = np.random.default_rng(seed)
    count = math.ceil(stop / PERIOD * samples * (1 + uneven)) + 2
    steps = PERIOD / samples * (1 + uneven * rng.uniform(-1, 1, count))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def response(after):
    """Step response of the amplitude loop, 0 before the edge and 1 when settled."""
    after = np.clip(after, 0, None)
    decay = np.exp(-DAMPING * NATURAL * after)
    lead = DAMPING / math.sqrt(1 - DAMPING**2)
    return 1 - decay * (np.cos(RINGING * after) + lead * np.sin(RINGING * after))


def hand_rise(fraction):
    """Time after the edge where the loop response first reaches fraction, by bisection before the crest."""
    low, high = 0.0, CREST
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if response(middle) < fraction else (low, middle)
    return (low + high) / 2


def carrier(time, amplitude, phase=0.3):
    return amplitude * np.sin(2 * math.pi * FREQUENCY * time + phase)


def cycles(count):
    return (np.arange(count) + 0.5) * PERIOD


# amplitude of a sine

@pytest.mark.parametrize("uneven", [0.0, 0.4])
@pytest.mark.parametrize("phase", [0.0, 0.3, math.pi / 2, 2.0, math.pi, 4.5])
def test_sine_reads_its_amplitude(uneven, phase):
    time = sampled(200 * PERIOD, uneven=uneven)
    values = carrier(time, 1e-3, phase)
    middles, swings = envelope.cycle_envelope(time, values, PERIOD)
    _, amplitudes = envelope.cycle_amplitude(time, values, PERIOD)
    worst = max(np.max(np.abs(swings / 2e-3 - 1)), np.max(np.abs(amplitudes / 1e-3 - 1)))
    print(f"sine of 1 mA, phase {phase:.3f}, steps +-{uneven * 100:.0f} %: {swings.size} cycles, "
          f"worst error {worst * 100:.4f} %")
    assert swings.size == 200
    assert middles[0] == pytest.approx(PERIOD / 2, rel=1e-12, abs=0) and np.allclose(np.diff(middles), PERIOD)
    assert worst < 1e-3


CLIPPED_PHASES = np.linspace(0, 2 * math.pi, 24, endpoint=False)


def clipped(module, phase):
    """Peak-to-peak values of a sine clipped at +-1, from a quarter period in and ending mid-period."""
    time = sampled(100.5 * PERIOD)
    values = np.clip(1.6 * carrier(time, 1.0, phase), -1, 1)
    _, swings = module.cycle_envelope(time, values, PERIOD, start=0.25 * PERIOD)
    return swings


def test_clipped_sine_does_not_read_high():
    for phase in CLIPPED_PHASES:
        swings = clipped(envelope, phase)
        print(f"sine clipped at +-1, phase {phase:.3f}: {swings.size} cycles from {swings.min():.6f} to "
              f"{swings.max():.6f}")
        assert swings.max() <= 2 * (1 + 1e-9)
        assert swings.min() >= 2 * (1 - 1e-3)


GUARD = "        crest &= ~present | (np.abs(guess - level) <= FIT * (y1 - level))\n"
BOUND = "        rim = sign * np.minimum(sign * rims, sign * bound)\n"


@pytest.mark.parametrize("line, planted", [(GUARD, "        crest &= present | ~present\n"),
                                           (BOUND, "        rim = rims\n")])
def test_clipped_sine_reads_high_without_its_guards(tmp_path, line, planted):
    source = Path(envelope.__file__).read_text()
    assert source.count(line) == 1
    copy = tmp_path / "envelope_planted.py"
    copy.write_text(source.replace(line, planted))
    spec = importlib.util.spec_from_file_location("envelope_planted", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    highest = max(clipped(module, phase).max() for phase in CLIPPED_PHASES)
    print(f"{line.strip()} replaced by {planted.strip()}: clipped sine reads {(highest / 2 - 1) * 100:.2f} % high")
    assert highest > 2 * (1 + 1e-2)


def test_window_starts_at_the_start_time():
    time = sampled(60 * PERIOD)
    values = np.where(time < 20 * PERIOD, 0.0, carrier(time, 0.3))
    middles, swings = envelope.cycle_envelope(time, values, PERIOD, start=20 * PERIOD)
    print(f"windows from cycle 20: {swings.size}, first middle {middles[0] / PERIOD:.3f} periods")
    assert swings.size == 40 and middles[0] == pytest.approx(20.5 * PERIOD, rel=1e-12, abs=0)
    assert swings == pytest.approx(0.6, rel=1e-3, abs=0)


def test_crest_between_the_last_two_samples_is_read_whatever_the_level_before_the_start():
    step = PERIOD / 20
    time = np.arange(241) * step
    crest = time[-1] - 0.4 * step

    # the pin stands at 1.2 V before the start, above every later sample
    values = np.where(time < 2 * PERIOD, 1.2, 0.5 + 0.2 * np.cos(2 * math.pi * (time - crest) / PERIOD))
    _, swings = envelope.cycle_envelope(time, values, PERIOD, start=2 * PERIOD)
    print(f"crest 0.4 of a step before the end: last cycle {swings[-1]:.6f} V, a straight line reads "
          f"{0.2 + 0.2 * math.cos(2 * math.pi * 0.4 / 20):.6f} V")
    assert swings.size == 10
    assert swings == pytest.approx(0.4, rel=1e-3, abs=0)


# a synthetic start: loop response on a 1.05 GHz carrier

@pytest.fixture(scope="module")
def start():
    time = sampled(STOP)
    values = carrier(time, AMPLITUDE * response(time - EDGE) + 1e-6)
    middles, swings = envelope.cycle_envelope(time, values, PERIOD, start=EDGE)
    return time, values, middles, swings


def test_start_settles_at_its_amplitude(start):
    _, _, middles, swings = start
    found = envelope.settled_value(middles, swings, WINDOW, 0.01, ringing=LOOP_PERIOD)
    print(f"settled {found.value:.6f} V peak-to-peak, by hand {2 * AMPLITUDE:.6f} V, deviation "
          f"{found.deviation * 100:.4f} %, change {found.change * 100:.4f} %")
    assert found.settled
    assert envelope.require_settled(found) == found.value

    # within the sampling error of 0.1 %, far from a factor of 2
    assert found.value == pytest.approx(2 * AMPLITUDE, rel=1e-3, abs=0)
    assert found.least == pytest.approx(2 * AMPLITUDE, rel=1e-3, abs=0)


def test_start_peak_and_overshoot(start):
    _, _, middles, swings = start
    final = envelope.settled_value(middles, swings, WINDOW, 0.01, ringing=LOOP_PERIOD).value
    peak = envelope.envelope_peak(middles, swings, final)
    print(f"peak {peak.value:.6f} V at {peak.time * 1e9:.2f} ns, by hand {2 * AMPLITUDE * (1 + OVERSHOOT):.6f} V "
          f"at {(EDGE + CREST) * 1e9:.2f} ns; overshoot {peak.overshoot * 100:.3f} %, by hand {OVERSHOOT * 100:.3f} %")

    # Both the peak and the settled value are within 0.1 %, so the overshoot
    # is within 0.2 % of the settled value. The sense swapped gives -8.7 %.
    assert peak.value == pytest.approx(2 * AMPLITUDE * (1 + OVERSHOOT), rel=1e-3, abs=0)
    assert peak.overshoot == pytest.approx(OVERSHOOT, abs=2e-3)

    # the crest is flat, so its time is only known to some cycles
    assert peak.time == pytest.approx(EDGE + CREST, abs=10e-9)


def test_start_reaches_90_percent(start):
    _, _, middles, swings = start
    final = envelope.settled_value(middles, swings, WINDOW, 0.01, ringing=LOOP_PERIOD).value
    found = envelope.time_to_fraction(middles, swings, final, EDGE, 0.9)
    expected = hand_rise(0.9)
    print(f"90 % reached {found * 1e9:.4f} ns after EN, by hand {expected * 1e9:.4f} ns")

    # An envelope point stands for its whole period, and the max and min of a
    # rising period are up to half a period apart, which moves the point by up
    # to a quarter period (0.24 ns). The edge swapped for zero would add 10 ns.
    assert found == pytest.approx(expected, abs=0.5e-9)


def test_start_motional_peak_is_the_largest_sample(start):
    time, values, _, _ = start
    found = envelope.largest_magnitude(values)
    crest = AMPLITUDE * (1 + OVERSHOOT)
    print(f"largest |sample| {found:.6f}, envelope crest {crest:.6f}")

    # the sample nearest a crest is at most 0.7 of a 20th of a period away
    assert crest * math.cos(math.pi * 0.7 / 10) <= found <= crest * (1 + 1e-9)


# settling

def test_growing_envelope_never_settles():
    middles = cycles(2000)
    swings = 0.4 * np.exp((middles - middles[-1]) / 200e-9)
    found = envelope.settled_value(middles, swings, 100, 0.01)
    print(found)
    assert not found.settled
    with pytest.raises(envelope.EnvelopeError) as error:
        envelope.require_settled(found, "XI swing")
    print(error.value)
    assert "XI swing has not settled" in str(error.value)
    assert f"strays {found.deviation * 100:.3g} %" in str(error.value) and "band 1 %" in str(error.value)


def test_ringing_envelope_never_settles():
    middles = cycles(2000)

    # a ripple of 50 cycles, so the window holds two whole ones and its mean is 0.4
    swings = 0.4 * (1 + 0.03 * np.sin(2 * math.pi * middles / (50 * PERIOD)))
    found = envelope.settled_value(middles, swings, 100, 0.01)
    print(found)
    assert not found.settled
    assert found.value == pytest.approx(0.4, rel=1e-9, abs=0) and found.deviation == pytest.approx(0.03, rel=1e-6, abs=0)
    assert found.least == pytest.approx(0.4 * 0.97, rel=1e-9, abs=0)
    with pytest.raises(envelope.EnvelopeError) as error:
        envelope.require_settled(found)
    print(error.value)
    assert f"strays {found.deviation * 100:.3g} % from its mean of {found.value:.4g}, band 1 %" in str(error.value)


@pytest.mark.parametrize("deviation, settled", [(0.0101, False), (0.0099, True)])
def test_band_edge(deviation, settled):
    swings = np.full(400, 0.4)
    swings[-100:] *= 1 + deviation * np.where(np.arange(100) % 2 == 0, 1, -1)
    found = envelope.settled_value(cycles(400), swings, 100, 0.01)
    print(f"{deviation * 100:.2f} % against a 1 % band: deviation {found.deviation * 100:.4f} %, "
          f"settled {found.settled}")
    assert found.value == pytest.approx(0.4, rel=1e-12, abs=0)
    assert found.deviation == pytest.approx(deviation, rel=1e-9, abs=0)
    assert found.settled is settled


@pytest.mark.parametrize("change, settled", [(0.0101, False), (0.0099, True)])
def test_change_edge(change, settled):
    swings = np.full(400, 0.4)
    swings[-21:] = 0.4 * (1 + change * (np.arange(21) / 20 - 0.5))
    found = envelope.settled_value(cycles(400), swings, 21, 0.05)
    print(f"{change * 100:.2f} % over the last 20 cycles: change {found.change * 100:.4f} %, settled {found.settled}")
    assert found.change == pytest.approx(change, rel=1e-9, abs=0)
    assert found.settled is settled
    if not settled:
        with pytest.raises(envelope.EnvelopeError, match="changes 1.01 % over the last 20 cycles, limit 1 %"):
            envelope.require_settled(found)


def test_slow_ringing_needs_a_longer_window():
    middles = cycles(20000)
    swings = 0.4 * (1 + 0.05 * np.cos(2 * math.pi * (middles - middles[-1]) / 3e-6))

    # ending on a crest of a 3 us ringing passes both tests on 100 cycles
    found = envelope.settled_value(middles, swings, 100, 0.01)
    print(f"3 us ringing ending on a crest, 100 cycles: settled {found.settled}, {found.deviation * 100:.4f} %")
    assert found.settled
    with pytest.raises(envelope.EnvelopeError, match="not longer than the slowest ringing period of 3000 ns"):
        envelope.settled_value(middles, swings, 100, 0.01, ringing=3e-6)
    longer = envelope.settled_value(middles, swings, 3200, 0.01, ringing=3e-6)
    print(f"3200 cycles: settled {longer.settled}, {longer.deviation * 100:.3f} %")
    assert not longer.settled


@pytest.mark.parametrize("count, band, words", [
    (20, 0.01, "above 20"), (100.0, 0.01, "whole count"), (100, 0.0, "band 0.0 is not positive"),
    (500, 0.01, "fewer than the final window of 500"),
])
def test_bad_window_fails(count, band, words):
    with pytest.raises(envelope.EnvelopeError, match=words) as error:
        envelope.settled_value(cycles(400), np.full(400, 0.4), count, band)
    print(error.value)


def test_dead_envelope_fails():
    with pytest.raises(envelope.EnvelopeError, match="the envelope is 0 over the final 100 cycles"):
        envelope.settled_value(cycles(400), np.zeros(400), 100, 0.01)


# peaks

@pytest.mark.parametrize("first, second, time", [(0.46, 0.44, 100.5), (0.44, 0.46, 300.5)])
def test_envelope_peak_in_both_orders(first, second, time):
    swings = np.full(1000, 0.4)
    swings[100], swings[300] = first, second
    peak = envelope.envelope_peak(cycles(1000), swings, 0.4)
    print(f"{first} then {second}: {peak}")
    assert peak.value == 0.46 and peak.time == pytest.approx(time * PERIOD, rel=1e-12, abs=0)
    assert peak.overshoot == pytest.approx(0.15, rel=1e-12, abs=0)


@pytest.mark.parametrize("high, low, expected", [(1.3e-3, -1.4e-3, 1.4e-3), (1.4e-3, -1.3e-3, 1.4e-3)])
def test_largest_magnitude_in_both_senses(high, low, expected):
    values = np.zeros(100)
    values[10], values[60] = high, low
    found = envelope.largest_magnitude(values)
    print(f"+{high} and {low}: {found}")
    assert found == expected


def test_peaks_refuse_bad_input():
    with pytest.raises(envelope.EnvelopeError, match="not finite"):
        envelope.largest_magnitude([1.0, math.nan])
    with pytest.raises(envelope.EnvelopeError, match="no samples"):
        envelope.largest_magnitude([])
    with pytest.raises(envelope.EnvelopeError, match="not positive"):
        envelope.envelope_peak(cycles(10), np.ones(10), 0.0)


# time to a fraction

def test_fraction_is_interpolated_between_points():
    middles = cycles(100)
    swings = np.clip((middles - 20 * PERIOD) / (50 * PERIOD), 0, 1) * 0.4
    found = envelope.time_to_fraction(middles, swings, 0.4, 10 * PERIOD, 0.9)
    print(f"ramp from cycle 20 to 70: 90 % at {found / PERIOD:.4f} periods after the edge")
    assert found == pytest.approx(55 * PERIOD, rel=1e-9, abs=0)


def test_fraction_counts_the_first_crossing_after_the_edge():
    middles = cycles(100)
    swings = np.full(100, 0.1)
    swings[:5] = 0.4
    swings[30:], swings[60:] = 0.37, 0.4
    found = envelope.time_to_fraction(middles, swings, 0.4, 10 * PERIOD)
    print(f"crossing before the edge and after: {found / PERIOD:.3f} periods")
    assert found == pytest.approx(19.5 * PERIOD + (0.36 - 0.1) / (0.37 - 0.1) * PERIOD, rel=1e-9, abs=0)


def test_fraction_never_reached_fails():
    middles = cycles(100)
    with pytest.raises(envelope.EnvelopeError, match="never reaches 0.9 of 0.4 after the edge") as error:
        envelope.time_to_fraction(middles, np.full(100, 0.359), 0.4, 0.0)
    print(error.value)


def test_fraction_already_reached_at_the_edge_fails():
    with pytest.raises(envelope.EnvelopeError, match="in its first cycle after the edge") as error:
        envelope.time_to_fraction(cycles(100), np.full(100, 0.4), 0.4, 10 * PERIOD)
    print(error.value)
    with pytest.raises(envelope.EnvelopeError, match="before the edge"):
        envelope.time_to_fraction(cycles(100), np.full(100, 0.4), 0.4, 200 * PERIOD)
    with pytest.raises(envelope.EnvelopeError, match="outside 0 to 1"):
        envelope.time_to_fraction(cycles(100), np.full(100, 0.4), 0.4, 0.0, 1.1)


# pin swings

@pytest.mark.parametrize("swings, expected", [
    ({"XI": 0.42, "XO": 0.35}, ("XO", 0.35)),
    ({"XI": 0.35, "XO": 0.42}, ("XI", 0.35)),
    ({"XO": 0.42, "XI": 0.35}, ("XI", 0.35)),
    ({"XI": 0.35, "XO": 0.35}, ("XI", 0.35)),
    ({"XO": 0.35, "XI": 0.35}, ("XO", 0.35)),
])
def test_smaller_swing(swings, expected):
    found = envelope.smaller_swing(swings)
    print(f"{swings}: {found}")
    assert found == expected


def test_smaller_swing_refuses_bad_input():
    with pytest.raises(envelope.EnvelopeError, match="no pin swing"):
        envelope.smaller_swing({})
    with pytest.raises(envelope.EnvelopeError, match="XO: swing nan is not finite"):
        envelope.smaller_swing({"XI": 0.4, "XO": math.nan})


# plain signals

def test_settled_mean_and_step_peak():
    time = np.arange(0, 4001) * 0.5e-9
    current = np.where(time < 1e-6, 0.0, 1e-3)
    ringing = current + 0.04e-3 * np.where(np.arange(time.size) % 2 == 0, 1, -1) * (time >= 1e-6)
    found = envelope.settled_mean(time, ringing, 100 * PERIOD)
    peak = envelope.step_peak(time, -ringing)
    print(f"1 mA with 4 % ringing from step to step: mean {found * 1e3:.5f} mA, step peak {peak * 1e3:.5f} mA, "
          f"largest sample {envelope.largest_magnitude(ringing) * 1e3:.5f} mA")
    assert found == pytest.approx(1e-3, rel=1e-3, abs=0)
    assert peak == pytest.approx(1e-3, rel=1e-9, abs=0)
    with pytest.raises(envelope.EnvelopeError, match="shorter than the final window"):
        envelope.settled_mean(time, ringing, 3e-6)
    with pytest.raises(envelope.EnvelopeError, match="not finite"):
        envelope.step_peak(time, np.where(time > 1e-6, math.nan, 0.0))


# refused waveforms

@pytest.mark.parametrize("case, words", [
    ("truncated", "holds 3 whole periods"),
    ("undersampled", "holds 10 samples, at least 16"),
    ("unsorted", "time does not rise at sample 50"),
    ("nan", "sample 70 of the waveform is not finite"),
    ("zero period", "period 0.0 s is not positive"),
    ("negative period", "is not positive"),
    ("nan period", "period nan s is not positive"),
    ("early start", "lies before the waveform"),
    ("lengths", "expected two equal rows"),
])
def test_bad_waveform_fails(case, words):
    time = sampled(50 * PERIOD, uneven=0.0)
    values = carrier(time, 0.2)
    period, start = PERIOD, None
    if case == "truncated":
        time, values = time[time < 3.5 * PERIOD], values[time < 3.5 * PERIOD]
    elif case == "undersampled":
        time = np.linspace(0, 50 * PERIOD, 501)
        values = carrier(time, 0.2)
    elif case == "unsorted":
        time[50] = time[49]
    elif case == "nan":
        values[70] = math.nan
    elif case == "zero period":
        period = 0.0
    elif case == "negative period":
        period = -PERIOD
    elif case == "nan period":
        period = math.nan
    elif case == "early start":
        start = -1e-9
    elif case == "lengths":
        values = values[:-1]
    with pytest.raises(envelope.EnvelopeError) as error:
        envelope.cycle_envelope(time, values, period, start)
    print(f"{case}: {error.value}")
    assert words in str(error.value)


# waveform files

def test_good_waveform_reads():
    time, waveforms = envelope.read_waveform(CASES / "good.txt", VECTORS, 20e-9)
    print(time, waveforms)
    assert list(waveforms) == VECTORS and time[-1] == 20e-9
    assert waveforms["i(lm)"][-1] == -6.3e-4


@pytest.mark.parametrize("case, words", [
    ("truncated.txt", "ended early"),
    ("missing_column.txt", "no v(xo)"),
    ("garbled.txt", "unreadable waveform"),
    ("cut_row.txt", "unreadable waveform"),
    ("absent.txt", "no waveform"),
])
def test_bad_waveform_file_fails(case, words):
    with pytest.raises(envelope.EnvelopeError) as error:
        envelope.read_waveform(CASES / case, VECTORS, 20e-9)
    print(f"{case}: {error.value}")
    assert words in str(error.value) and case in str(error.value)
