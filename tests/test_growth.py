"""Growth bench and its envelope fit"""

import math
from pathlib import Path

import numpy as np
import pytest

from eggtimer import benches, growth, gmid, kit, pierce, sizing
from eggtimer import resonator as bvd

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "growth"
INCLUDE = ROOT / "build" / "resonators" / "resonator_1p05.inc"
FREQUENCY = 1.05e9


def synthetic(tau, final, kick, cycles, samples=growth.SAMPLES_PER_CYCLE, sign=1.0):
    """A sine whose envelope grows as exp(t/tau) from kick and is clipped at final."""
    time = np.arange(cycles * samples) / (samples * FREQUENCY)
    envelope = np.minimum(kick * np.exp(time / tau), final)
    return time, sign * envelope * np.sin(2 * math.pi * FREQUENCY * time + 0.3)


def write_waveform(path, time, signal):
    path.write_text("time i(lm)\n" + "".join(f"{t:.12e} {value:.12e}\n" for t, value in zip(time, signal)))
    return path


@pytest.mark.parametrize("tau", [50e-9, 135e-9, 300e-9])
def test_fit_recovers_a_known_tau(tau, tmp_path):
    cycles = math.ceil(10 * tau * FREQUENCY) + 200
    path = write_waveform(tmp_path / "growth.txt", *synthetic(tau, 3e-3, 10e-6, cycles))
    found = growth.fit(*growth.cycle_envelope(*growth.read_waveform(path)))
    print(f"tau {tau * 1e9:.0f} ns: fitted {found.tau * 1e9:.2f} ns over cycles {found.first} to {found.last}, "
          f"final {found.final * 1e3:.4f} mA")
    assert found.tau == pytest.approx(tau, rel=0.01, abs=0)
    assert found.final == pytest.approx(3e-3, rel=0.005, abs=0)
    assert found.first == growth.SKIP_CYCLES


def test_fit_stops_below_a_tenth_of_the_final_value():
    tau, final, kick = 100e-9, 2e-3, 10e-6
    middles, amplitudes = growth.cycle_envelope(*synthetic(tau, final, kick, 2000))
    found = growth.fit(middles, amplitudes)

    # the envelope reaches 0.2 mA after tau ln(20) = 299.6 ns, 314.5 cycles
    hand = tau * math.log(growth.FIT_FRACTION * final / kick) * FREQUENCY
    print(f"last fitted cycle {found.last}, envelope reaches a tenth of the final value at cycle {hand:.1f}")
    assert amplitudes[found.last] < growth.FIT_FRACTION * final <= amplitudes[found.last + 1]
    assert abs(found.last - hand) <= 2


def test_inverted_waveform_gives_the_same_tau():
    upright = growth.fit(*growth.cycle_envelope(*synthetic(120e-9, 3e-3, 10e-6, 1500)))
    inverted = growth.fit(*growth.cycle_envelope(*synthetic(120e-9, 3e-3, 10e-6, 1500, sign=-1.0)))
    print(f"tau {upright.tau * 1e9:.3f} ns upright, {inverted.tau * 1e9:.3f} ns inverted")
    assert inverted.tau == pytest.approx(upright.tau, rel=0.005, abs=0)


def test_envelope_is_half_the_peak_to_peak_value():
    # an offset of 0.9 % of the final value, below the 1 uA kick so that every cycle crosses zero
    time, signal = synthetic(120e-9, 100e-6, 1e-6, 1500)
    middles, amplitudes = growth.cycle_envelope(time, signal + 0.9e-6)
    found = growth.fit(middles, amplitudes)
    print(f"with an offset: final {found.final * 1e6:.3f} uA, tau {found.tau * 1e9:.2f} ns")
    assert found.final == pytest.approx(100e-6, rel=0.005, abs=0)
    assert found.tau == pytest.approx(120e-9, rel=0.01, abs=0)


def test_envelope_that_never_settles_fails():
    middles, amplitudes = growth.cycle_envelope(*synthetic(100e-9, 1.0, 10e-6, 800))
    with pytest.raises(growth.GrowthError, match="has not settled"):
        growth.fit(middles, amplitudes)


def test_decaying_envelope_fails():
    time = np.arange(1500 * 50) / (50 * FREQUENCY)
    envelope = 1e-3 * np.exp(-time / 200e-9) + 1e-3 * (time > time[-1] * 0.8)
    signal = envelope * np.sin(2 * math.pi * FREQUENCY * time)
    middles, amplitudes = growth.cycle_envelope(time, signal)
    with pytest.raises(growth.GrowthError) as error:
        growth.fit(middles, amplitudes)
    print(error.value)


def test_kick_above_a_tenth_of_the_final_value_fails():
    middles, amplitudes = growth.cycle_envelope(*synthetic(100e-9, 3e-3, 1e-3, 1500))
    with pytest.raises(growth.GrowthError, match="cycles lie below 0.1 of the final value"):
        growth.fit(middles, amplitudes)


def test_too_few_cycles_fail():
    middles, amplitudes = growth.cycle_envelope(*synthetic(100e-9, 3e-3, 10e-6, 40))
    with pytest.raises(growth.GrowthError, match="too few"):
        growth.fit(middles, amplitudes)


def test_flat_waveform_has_no_cycles():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(growth.GrowthError, match="fewer than two whole cycles"):
        growth.cycle_envelope(time, np.full_like(time, 1e-6))


@pytest.mark.parametrize("case, words", [
    ("garbled.txt", "unreadable waveform"),
    ("wrong_head.txt", "expected time i(lm)"),
    ("one_row.txt", "1 rows"),
    ("nan_value.txt", "not finite"),
    ("time_backwards.txt", "time does not rise"),
    ("empty.txt", "column head empty"),
    ("missing.txt", "no waveform"),
])
def test_bad_waveform_fails(case, words):
    with pytest.raises(growth.GrowthError) as error:
        growth.read_waveform(CASES / case)
    print(f"{case}: {error.value}")
    assert words in str(error.value)
    assert str(CASES / case) in str(error.value)


def test_run_length_from_the_margin():
    resonator = bvd.find(bvd.read_table(ROOT / "data" / "resonators.csv"), "1.05")

    # tau = 2 L_m / (R_M (m - 1)) = 2 * 18.0224 uH / (82 ohm * 3) = 146.5 ns, 12 of them at 1.05 GHz
    cycles = growth.run_cycles(resonator, 4.0)
    print(f"margin 4: {cycles} cycles")
    assert cycles == math.ceil(12 * 2 * resonator.l_m / (82 * 3) * 1.05e9) + growth.SKIP_CYCLES
    assert 1800 < cycles < 1900
    for margin in (1.0, 0.5, float("nan")):
        with pytest.raises(growth.GrowthError, match="does not start"):
            growth.run_cycles(resonator, margin)


@pytest.fixture(scope="module")
def kicked(tmp_path_factory):
    """One growth run of the plan's cascoded start point at typical."""
    folder = tmp_path_factory.mktemp("growth")
    resonator = bvd.find(bvd.read_table(ROOT / "data" / "resonators.csv"), "1.05")
    design = sizing.Design.starts("cascode")[0]
    netlist = sizing.write_netlist(design, folder / "core.spice", "pierce_start", "1.05", "tests/test_growth.py")
    conditions = design.conditions(sizing.conditions_for("cascode"))
    tables = gmid.sweep([kit.corner_named("typical")], folder=ROOT / "build" / "gmid")["typical"]
    result = pierce.analyse(design.core(), tables, resonator, conditions)
    cycles = growth.run_cycles(resonator, result.gain_margin)
    print(f"running {cycles} cycles, tool margin {result.gain_margin:.3f}, tool tau {result.tau * 1e9:.1f} ns")
    run = growth.simulate(netlist, "pierce_start", kit.corner_named("typical"), resonator, INCLUDE, conditions,
                          folder / "run", cycles)
    return run, result


def test_fitted_tau_against_the_envelope_by_hand(kicked):
    run, _ = kicked
    middles, amplitudes = growth.cycle_envelope(*growth.read_waveform(run.folder / growth.WAVEFORM))

    # two points of the fitted envelope, a quarter and three quarters into the window
    early = run.first + run.count // 4
    late = run.first + 3 * run.count // 4
    hand = (middles[late] - middles[early]) / math.log(amplitudes[late] / amplitudes[early])
    print(f"fit {run.tau * 1e9:.2f} ns over cycles {run.first} to {run.last}; cycles {early} and {late}: "
          f"{amplitudes[early] * 1e6:.3f} uA and {amplitudes[late] * 1e6:.3f} uA, {hand * 1e9:.2f} ns by hand")
    assert run.tau == pytest.approx(hand, rel=0.05, abs=0)


def test_kicked_tau_against_the_tool(kicked):
    run, result = kicked
    error = (result.tau - run.tau) / run.tau
    print(f"tau: tool {result.tau * 1e9:.2f} ns, growth bench {run.tau * 1e9:.2f} ns ({error * 100:+.2f} %)")
    assert abs(error) < 0.25


def test_missing_ngspice_fails(tmp_path):
    resonator = bvd.find(bvd.read_table(ROOT / "data" / "resonators.csv"), "1.05")
    design = sizing.Design.starts("cascode")[0]
    netlist = sizing.write_netlist(design, tmp_path / "core.spice", "pierce_start", "1.05", "tests/test_growth.py")
    with pytest.raises(benches.BenchError) as error:
        growth.simulate(netlist, "pierce_start", kit.corner_named("typical"), resonator, INCLUDE,
                        design.conditions(sizing.conditions_for("cascode")), tmp_path / "run", 100,
                        ngspice="no-such-ngspice")
    print(error.value)
    assert "ngspice not found" in str(error.value) and "no-such-ngspice" in str(error.value)


def unit_sine(offset=0.0, phase=0.3, cycles=20, samples=50):
    time = np.arange(cycles * samples) / samples
    return time, np.sin(2 * math.pi * time + phase) + offset


def test_sample_on_zero_starts_one_cycle():
    middles, amplitudes = growth.cycle_envelope(np.arange(9.0), np.array([-1, 0, 1, 0, -1, 0, 1, 0, -1.0]))
    print(f"middles {list(middles)}, amplitudes {list(amplitudes)}")
    assert list(middles) == [3.0] and list(amplitudes) == [1.0]


def test_one_crossing_is_not_a_cycle():
    with pytest.raises(growth.GrowthError, match="fewer than two"):
        growth.cycle_envelope(np.arange(4.0), np.array([-1.0, 1.0, 0.5, -0.5]))


def test_cycle_middles_of_a_sine():
    # sin(2 pi t + 0.3) rises through zero at 1 - 0.3/(2 pi), so its first cycle is centred half a period later
    middles, amplitudes = growth.cycle_envelope(*unit_sine())
    print(f"first middle {middles[0]:.5f}")
    assert middles[0] == pytest.approx(1.5 - 0.3 / (2 * math.pi), abs=1e-3)
    assert amplitudes == pytest.approx(1.0, rel=1e-3, abs=0)
    _, shifted = growth.cycle_envelope(*unit_sine(offset=0.5))
    assert shifted == pytest.approx(1.0, rel=1e-3, abs=0)


def test_fit_at_the_least_cycle_count():
    # 20 skipped, exactly 30 fitted and 6 final cycles, growing as exp(0.08 k)
    amplitudes = np.array([1e-3 * math.exp(0.08 * k) for k in range(50)] + [1.0] * 6)
    found = growth.fit(np.arange(56.0), amplitudes)
    print(found)
    assert (found.first, found.last, found.count) == (20, 49, 30)
    assert found.tau == pytest.approx(12.5, rel=1e-6, abs=0)


def test_decay_inside_the_window_fails():
    amplitudes = np.array([0.05 * math.exp(-k / 50) for k in range(90)] + [1.0] * 10)
    with pytest.raises(growth.GrowthError, match="does not grow"):
        growth.fit(np.arange(100.0), amplitudes)
