"""Amplitude loop bench"""

import argparse
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from eggtimer import amplitude, cellbench, enable, kit, pending, project, spice

PERIOD = amplitude.PERIOD
ROOT = project.root()
BUFFERED = Path(__file__).parent / "cases" / "cores" / "pierce_cascode_out.spice"
BUFFERED_SUBCKT = ".subckt pierce_cascode XI XO OUT EN VDD1 VDD VSS\n"


def carrier(envelope_of, stop=amplitude.STOP, samples=80, offset=0.0, phase=0.0):
    """Time and a 1.05 GHz sine whose amplitude follows envelope_of(time), on uneven steps."""
    count = int(stop / PERIOD * samples)
    steps = np.full(count, stop / count) * (1 + 0.3 * np.sin(np.arange(count) * 0.7))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time *= stop / time[-1]
    return time, offset + envelope_of(time) * np.sin(2 * np.pi * time / PERIOD + phase)


def rising(final, tau=100e-9, start=amplitude.EDGE + 20e-9, overshoot=0.0):
    """Exponential rise to final after start, with an optional bump of the given height near 600 ns."""
    def envelope_of(time):
        grown = final * np.clip(1 - np.exp(-(time - start) / tau), 0, None)
        return grown * (1 + overshoot * np.exp(-((time - 600e-9) / 60e-9) ** 2))
    return envelope_of


def clock(time, start=700e-9, duty=0.5, rise=100e-12, fall=100e-12, vdd=1.2):
    """A trapezoid clock at the resonator period from start, low before; rise and fall are full ramps."""
    phase = np.mod(time - start, PERIOD)
    high = duty * PERIOD
    level = np.where(phase < rise, phase / rise,
                     np.where(phase < high, 1.0, np.where(phase < high + fall, 1 - (phase - high) / fall, 0.0)))
    return vdd * np.where(time < start, 0.0, level)


def waves(im=1.1e-3, xi=0.38, xo=0.21, tau=100e-9, overshoot=0.0, **out):
    time, current = carrier(rising(im, tau, overshoot=overshoot))
    _, pin_i = carrier(rising(xi, tau, overshoot=overshoot), offset=0.5)
    _, pin_o = carrier(rising(xo, tau, overshoot=overshoot), offset=0.45, phase=np.pi)
    flat = np.ones_like(time)
    return time, {"v(xi)": pin_i, "v(xo)": pin_o, "v(out)": clock(time, **out), "im": current,
                  "idd1": 3.5e-4 * flat, "idd": 1.2e-4 * flat,
                  "v(xdut.vp)": 0.79 * flat, "v(xdut.vg)": 0.7 * flat, "v(xdut.vbn)": 0.48 * flat,
                  "v(xdut.vbp)": 0.08 * flat}


def peaks(value=1.2):
    return [enable.GatePeak(value, "XM2", "g-b"), enable.GatePeak(0.5, "XM1", "g-s")]


def loop(**changes):
    found = amplitude.Loop("typical", None, 1.1e-3, 1.12e-3, 0.02, {"XI": 0.76, "XO": 0.42}, 1.1e-6, 3.5e-4,
                           9e-4, {"VP": 0.79, "VG": 0.7, "VBN": 0.48, "VBP": 0.08}, enable.GatePeak(1.25, "XM2", "g-b"),
                           True, 0.002, headroom={name: 0.05 for name in amplitude.HEADROOM_DEVICES})
    for name, value in changes.items():
        setattr(found, name, value)
    return found


# figures of a synthetic run against the hand calculation

def test_loop_figures_give_back_a_known_start():
    print("synthetic start: 1.1 mA settled, 760 and 420 mVpp, tau 100 ns from 30 ns")
    time, signals = waves()
    found = amplitude.loop_figures("typical", None, time, signals, peaks())
    assert found.im_settled == pytest.approx(1.1e-3, rel=2e-3, abs=0)
    assert found.im_peak == pytest.approx(1.1e-3, rel=2e-3, abs=0)
    assert found.swings["XI"] == pytest.approx(0.76, rel=3e-3, abs=0)
    assert found.swings["XO"] == pytest.approx(0.42, rel=3e-3, abs=0)
    assert found.smaller == ("XO", found.swings["XO"])

    # 90 % of an exponential lies tau ln 10 after its start, which is 20 ns after EN
    assert found.t90 == pytest.approx(20e-9 + 100e-9 * math.log(10), abs=1.5e-9)
    assert found.idd1 == pytest.approx(3.5e-4, rel=1e-9, abs=0)
    assert found.means["VP"] == pytest.approx(0.79, rel=1e-9, abs=0)
    assert found.gate == enable.GatePeak(1.2, "XM2", "g-b")
    assert found.settled


def test_time_to_90_percent_counts_from_the_en_edge_at_10_ns():
    print("synthetic start from the kick at 30 ns, 20 ns after EN")
    time, current = carrier(rising(1.1e-3, start=30e-9))
    _, pin_i = carrier(rising(0.38, start=30e-9), offset=0.5)
    _, pin_o = carrier(rising(0.21, start=30e-9), offset=0.45, phase=np.pi)
    _, signals = waves()
    signals.update({"im": current, "v(xi)": pin_i, "v(xo)": pin_o})
    found = amplitude.loop_figures("typical", None, time, signals, peaks())
    assert found.t90 == pytest.approx(20e-9 + 100e-9 * math.log(10), abs=1.5e-9)


def test_overshoot_is_read_from_the_envelope_peak():
    time, signals = waves(overshoot=0.04)
    found = amplitude.loop_figures("typical", None, time, signals, peaks())

    # the bump sits on a rise that is 570 ns old, so the crest is 1.04 (1 - exp(-5.7))
    crest = 1.04 * (1 - math.exp(-5.7))
    assert found.overshoot == pytest.approx(crest - 1, abs=1e-3)
    assert found.im_peak == pytest.approx(1.1e-3 * crest, rel=3e-3, abs=0)


@pytest.mark.parametrize("xi, xo, pin", [(0.30, 0.42, "XI"), (0.42, 0.30, "XO")])
def test_the_smaller_swing_is_picked_in_both_orders(xi, xo, pin):
    time, signals = waves(xi=xi / 2, xo=xo / 2)
    found = amplitude.loop_figures("typical", None, time, signals, peaks())
    assert found.smaller[0] == pin
    assert found.smaller[1] == pytest.approx(min(xi, xo), rel=3e-3, abs=0)


def test_an_envelope_still_growing_is_not_settled():
    time, signals = waves(tau=1.5e-6)
    found = amplitude.loop_figures("typical", None, time, signals, peaks())
    assert not found.settled
    assert any("not settled" in text for text in amplitude.misses(found))


def test_a_pin_that_wanders_is_not_settled_though_the_current_is():
    time, signals = waves()
    signals["v(xo)"] = signals["v(xo)"] * (1 + 0.03 * np.sin(2 * np.pi * time / 190e-9))
    found = amplitude.loop_figures("typical", None, time, signals, peaks())
    assert not found.settled and found.settled_by == "XO"
    assert found.deviation > 0.02
    assert amplitude.cross_check(found, measured(swing_xo=0.6), 1.2748e-15) == []


def test_a_truncated_waveform_fails(tmp_path):
    time, signals = waves()
    path = tmp_path / amplitude.WAVEFORM
    cut = time < amplitude.STOP / 2
    columns = [time[cut]] + [signals[name][cut] for name in amplitude.WAVES]
    path.write_text(" ".join(["time", *amplitude.WAVES]) + "\n" +
                    "\n".join(" ".join(f"{value:.10g}" for value in row) for row in zip(*columns)) + "\n")
    with pytest.raises(amplitude.AmplitudeError, match="ended early"):
        amplitude.read(path, list(amplitude.WAVES), amplitude.STOP)
    with pytest.raises(amplitude.AmplitudeError, match="no waveform"):
        amplitude.read(tmp_path / "none.txt", list(amplitude.WAVES), amplitude.STOP)


# targets, each just past its limit

@pytest.mark.parametrize("name, over, under, text", [
    ("im_peak", 1.3501e-3, 1.3499e-3, "peak motional current"),
    ("overshoot", 0.0501, 0.0499, "overshoot"),
    ("t90", 1.5001e-6, 1.4999e-6, "90 %"),
])
def test_each_target_fails_just_past_its_limit(name, over, under, text):
    assert any(text in miss for miss in amplitude.misses(loop(**{name: over})))
    assert not amplitude.misses(loop(**{name: under}))


def test_the_swing_target_fails_just_below_350_mvpp():
    assert any("swing 349.9 mVpp on XO" in miss for miss in amplitude.misses(loop(swings={"XI": 0.76, "XO": 0.3499})))
    assert any("on XI" in miss for miss in amplitude.misses(loop(swings={"XI": 0.3499, "XO": 0.76})))
    assert not amplitude.misses(loop(swings={"XI": 0.3501, "XO": 0.76}))


def test_device_voltage_and_headroom_targets():
    assert any("XM2 g-b" in miss for miss in amplitude.misses(loop(gate=enable.GatePeak(1.3201, "XM2", "g-b"))))
    assert not amplitude.misses(loop(gate=enable.GatePeak(1.3199, "XM2", "g-b")))
    headroom = {name: 0.05 for name in amplitude.HEADROOM_DEVICES}
    headroom["XMSRC"] = -0.0001
    assert any("XMSRC -0.1 mV" in miss for miss in amplitude.misses(loop(headroom=headroom)))
    headroom["XMSRC"] = 0.0
    assert not amplitude.misses(loop(headroom=headroom))


def test_attack_target_is_a_check_of_its_own():
    found = amplitude.checks([loop()], {"ss_wcs_hot": 30.01e-9, "typical": 29.99e-9})
    assert [(check.key, check.passes) for check in found] == [
        ("typical", True), ("cross-check:typical", True), ("attack:ss_wcs_hot", False), ("attack:typical", True)]


# extremes pick the right run in both orders

def test_extremes_name_both_ends_in_both_orders():
    low, high = loop(im_settled=1.0e-3), loop(im_settled=1.2e-3)
    low.corner, high.corner = "ss_wcs_cold", "ff_wcs_hot"
    for order in ([low, high], [high, low]):
        line = amplitude.extremes(order)[0]
        assert line == "settled motional current: 1 mA at ss_wcs_cold to 1.2 mA at ff_wcs_hot"


def test_every_extreme_names_its_own_ends_in_both_orders():
    first = loop(im_settled=1.0e-3, im_peak=1.3e-3, overshoot=0.01, swings={"XI": 0.6, "XO": 0.45}, t90=1.0e-6,
                 idd1=4e-4, idd1_peak=8e-4, means={"VP": 0.9, "VG": 0.7, "VBN": 0.48, "VBP": 0.08},
                 headroom={name: 0.01 if name == "XM2C" else 0.05 for name in amplitude.HEADROOM_DEVICES},
                 gate=enable.GatePeak(1.3, "XM2", "g-b"))
    second = loop(im_settled=1.2e-3, im_peak=1.05e-3, overshoot=0.03, swings={"XI": 0.4, "XO": 0.5}, t90=1.4e-6,
                  idd1=3e-4, idd1_peak=9e-4, means={"VP": 0.7, "VG": 0.7, "VBN": 0.48, "VBP": 0.08},
                  headroom={name: 0.03 for name in amplitude.HEADROOM_DEVICES},
                  gate=enable.GatePeak(1.2, "XM1", "g-s"))
    first.corner, second.corner = "first", "second"
    expected = ["settled motional current: 1 mA at first to 1.2 mA at second",
                "peak motional current: 1.05 mA at second to 1.3 mA at first",
                "overshoot: 1 % at first to 3 % at second",
                "smaller swing: 400 mVpp at second to 450 mVpp at first",
                "time to 90 %: 1 us at first to 1.4 us at second",
                "settled I(VDD1): 0.3 mA at second to 0.4 mA at first",
                "peak I(VDD1): 0.8 mA at first to 0.9 mA at second",
                "settled VP: 0.7 V at second to 0.9 V at first",
                "least headroom: 10 mV at first to 30 mV at second",
                "largest device voltage: 1.2 V at second to 1.3 V at first"]
    for order in ([first, second], [second, first]):
        lines = amplitude.extremes(order)
        print("\n".join(lines))
        assert lines == expected


# attack time against the hand calculation of an exponential fall

def fall(tau, stop=amplitude.BURST_STOP):
    time = np.linspace(0, stop, 20001)
    pk = np.where(time < amplitude.BURST, 1.0, 0.7 + 0.3 * np.exp(-(time - amplitude.BURST) / tau))
    return time, pk


@pytest.mark.parametrize("tau", [5e-9, 12e-9])
def test_attack_of_an_exponential_is_tau_ln_10(tau):
    time, pk = fall(tau)
    assert amplitude.attack_time(time, pk) == pytest.approx(tau * math.log(10), rel=2e-3, abs=0)


def test_attack_of_a_step_is_the_time_to_the_first_sample_past_the_burst():
    time = (np.arange(351) + 0.5) * 1e-9
    pk = np.where(time < amplitude.BURST, 1.0, 0.7)

    # the sample before lies ahead of the burst, so nothing is interpolated across it
    found = amplitude.attack_time(time, pk)
    print(f"step at the first sample after the burst: {found * 1e9:.4f} ns")
    assert found == pytest.approx(0.5e-9, rel=1e-9, abs=0)


def test_attack_refuses_a_rise_and_a_short_run():
    time, pk = fall(5e-9)
    with pytest.raises(amplitude.AmplitudeError, match="does not fall"):
        amplitude.attack_time(time, 2 - pk)
    with pytest.raises(amplitude.AmplitudeError, match="does not hold the burst"):
        amplitude.attack_time(time[time < 120e-9], pk[time < 120e-9])


# cross-check with ngspice's own measures

def measured(current=1.1e-3, swing_xi=0.77, swing_xo=0.425, idd1=3.5e-4, cm=1.2748e-15):
    omega = 2 * np.pi / PERIOD
    return {"check_im_max": 1.12e-3, "check_im_min": -1.119e-3, "check_cm_pp": 2 * current / (omega * cm),
            "check_xi_pp": swing_xi, "check_xo_pp": swing_xo, "check_idd1": idd1, "check_idd": 1.2e-4,
            "check_out_avg": 0.6, "check_out_rise": 80e-12, "check_out_fall": 80e-12, "check_out_first": 700.05e-9}


def test_cross_check_passes_a_consistent_run_and_catches_a_factor_of_two():
    assert amplitude.cross_check(loop(), measured(), 1.2748e-15) == []
    found = amplitude.cross_check(loop(im_settled=2.2e-3), measured(), 1.2748e-15)
    assert len(found) == 1 and "settled motional current" in found[0]
    found = amplitude.cross_check(loop(swings={"XI": 0.42, "XO": 0.76}), measured(), 1.2748e-15)
    assert [text.split(":")[0] for text in found] == ["XI swing", "XO swing"]
    found = amplitude.cross_check(loop(), dict(measured(), check_idd1=float("nan")), 1.2748e-15)
    assert found == ["settled I(VDD1): ngspice measured nan"]


def test_a_disagreement_is_a_miss_of_the_run():
    found = amplitude.cross_check(loop(im_settled=2.2e-3), measured(), 1.2748e-15)
    misses = amplitude.judged(loop(im_settled=2.2e-3), found)
    assert misses == [f"the waveform and ngspice disagree on the {found[0]}"]
    assert amplitude.judged(loop(), []) == []


def test_motional_capacitance_is_read_from_the_include(tmp_path):
    path = tmp_path / "resonator.inc"
    path.write_text(".param fs = 1050000000\n.param cm = 1.2748203219e-15\n")
    assert amplitude.motional_capacitance(path) == pytest.approx(1.2748203219e-15, rel=1e-12, abs=0)
    path.write_text(".param cm = twelve\n")
    with pytest.raises(amplitude.AmplitudeError, match="no .param cm"):
        amplitude.motional_capacitance(path)


# decks

def test_the_transient_deck_holds_every_probe_peak_and_measure():
    netlist = ROOT / cellbench.NETLIST
    bench_setup = enable.setup(netlist, cellbench.SUBCKT)
    corner = kit.corner_named("typical")
    deck = amplitude.transient_deck(ROOT / "benches" / amplitude.TRANSIENT_BENCH, netlist, bench_setup, corner,
                                    ROOT / cellbench.INCLUDE, 1.2)
    assert deck.count("vecmax(abs(") == len(bench_setup.probes)
    assert all(f'echo "{name} = $&{name}"' in deck for name in amplitude.CHECKS)
    assert "VKICK MK XO pwl(0 0 30n 0 30.1n 50m)" in deck
    assert "{" + "probes}" not in deck
    sample = amplitude.transient_deck(ROOT / "benches" / amplitude.TRANSIENT_BENCH, netlist, bench_setup, corner,
                                      ROOT / cellbench.INCLUDE, 1.2, seed=7)
    assert "mos_tt_mismatch" in sample and ".option seed=7" in sample


def test_peak_lines_take_ground_for_a_missing_terminal():
    probes = [enable.Probe("XM1", "g-s", "v(xi)", "v(xdut.vp)"), enable.Probe("XM1", "g-b", "v(xi)", None),
              enable.Probe("XM2", "g-d", None, "v(xo)")]
    assert amplitude.peak_lines(probes) == [
        "let peak0 = vecmax(abs(v(xi) - v(xdut.vp)))", 'echo "peak0 = $&peak0"',
        "let peak1 = vecmax(abs(v(xi) - 0))", 'echo "peak1 = $&peak1"',
        "let peak2 = vecmax(abs(0 - v(xo)))", 'echo "peak2 = $&peak2"']


def test_the_en_edge_lies_20_ns_before_the_kick():
    netlist = ROOT / cellbench.NETLIST
    bench_setup = enable.setup(netlist, cellbench.SUBCKT)
    deck = amplitude.transient_deck(ROOT / "benches" / amplitude.TRANSIENT_BENCH, netlist, bench_setup,
                                    kit.corner_named("typical"), ROOT / cellbench.INCLUDE, 1.2)
    assert "VEN EN 0 pwl(0 0 1e-08 0 1.01e-08 1.2)" in deck
    assert "VKICK MK XO pwl(0 0 30n 0 30.1n 50m)" in deck


def test_the_bias_deck_holds_vp_and_vg():
    netlist = ROOT / cellbench.NETLIST
    devices = amplitude.stack_devices(netlist, cellbench.SUBCKT)
    assert [name for name, _ in devices] == list(amplitude.HEADROOM_DEVICES)
    deck = amplitude.bias_deck(ROOT / "benches" / amplitude.BIAS_BENCH, netlist, cellbench.SUBCKT,
                               kit.corner_named("typical"), 1.2, 0.79, 0.7, devices)
    assert "VPF xdut.vp 0 0.79" in deck and "VGF xdut.vg 0 0.7" in deck
    assert 'echo "headroom_xmsrc = $&headroom_xmsrc"' in deck


def test_a_core_without_the_source_is_refused(tmp_path):
    netlist = tmp_path / "core.spice"
    text = (ROOT / cellbench.NETLIST).read_text().replace("XMSRC ", "XMSWAP ")
    netlist.write_text(text)
    with pytest.raises(amplitude.AmplitudeError, match="no MOS XMSRC"):
        amplitude.stack_devices(netlist, cellbench.SUBCKT)


def with_pins(folder, pins):
    """The buffered case core with its pin list replaced."""
    path = folder / "core.spice"
    path.write_text(BUFFERED.read_text().replace(BUFFERED_SUBCKT, f".subckt pierce_cascode {pins}\n", 1))
    return path


def dut_lines(netlist):
    """The core's line in the bias, detector and transient decks."""
    corner = kit.corner_named("typical")
    benches, include = ROOT / "benches", ROOT / cellbench.INCLUDE
    decks = [amplitude.bias_deck(benches / amplitude.BIAS_BENCH, netlist, cellbench.SUBCKT, corner, 1.2, 0.79, 0.7,
                                 amplitude.stack_devices(netlist, cellbench.SUBCKT)),
             amplitude.detector_deck(benches / amplitude.DETECTOR_BENCH, netlist, cellbench.SUBCKT, corner, include,
                                     1.2, amplitude.BURST_AMPLITUDE),
             amplitude.transient_deck(benches / amplitude.TRANSIENT_BENCH, netlist,
                                      enable.setup(netlist, cellbench.SUBCKT), corner, include, 1.2)]
    return [[line for line in deck.splitlines() if line.startswith("XDUT ")] for deck in decks]


@pytest.mark.parametrize("pins, line", [
    ("XI XO OUT EN VDD1 VDD VSS", "XDUT XI XO OUT EN VDD1 VDD 0 pierce_cascode"),
    ("XI XO EN VDD1 VDD VSS", "XDUT XI XO EN VDD1 VDD 0 pierce_cascode"),
    ("VDD1 VDD VSS EN XI XO OUT", "XDUT VDD1 VDD 0 EN XI XO OUT pierce_cascode"),
])
def test_every_deck_takes_the_pins_in_their_order(pins, line, tmp_path):
    found = dut_lines(with_pins(tmp_path, pins))
    print(f"{pins}: {found}")
    assert found == [[line]] * 3


@pytest.mark.parametrize("pins, words", [
    ("XI OUT EN VDD1 VDD VSS", "(no XO)"),
    ("XI XO OUT EN VDD1 VDD VSS TEST", "(an unknown pin TEST)"),
])
def test_bias_and_detector_decks_refuse_other_pins(pins, words, tmp_path):
    netlist = with_pins(tmp_path, pins)
    corner = kit.corner_named("typical")
    for build in (lambda: amplitude.bias_deck(ROOT / "benches" / amplitude.BIAS_BENCH, netlist, cellbench.SUBCKT,
                                              corner, 1.2, 0.79, 0.7, []),
                  lambda: amplitude.detector_deck(ROOT / "benches" / amplitude.DETECTOR_BENCH, netlist,
                                                  cellbench.SUBCKT, corner, ROOT / cellbench.INCLUDE, 1.2, 0.36)):
        with pytest.raises(amplitude.AmplitudeError) as error:
            build()
        print(error.value)
        assert f"has pins {pins} {words}, but a testbench takes" in str(error.value)


# one run and the command, with ngspice and the runs stood in for

HEADROOM = {"XM1": 0.011, "XM1C": 0.012, "XM2": 0.013, "XM2C": -0.014, "XMSRC": 0.015}


def fake_ngspice(decks):
    """A stand-in for spice.run that writes the synthetic start and the echoed figures of a consistent run."""
    cm = amplitude.motional_capacitance(ROOT / cellbench.INCLUDE)

    def run(deck, folder, ngspice="ngspice", init=None, error=spice.SpiceError):
        folder = Path(folder)
        folder.mkdir(parents=True)
        decks[folder.name] = deck
        if folder.name == "transient":
            time, signals = waves()
            columns = np.column_stack([time] + [signals[name] for name in amplitude.WAVES])
            np.savetxt(folder / amplitude.WAVEFORM, columns, fmt="%.10e", header=" ".join(["time", *amplitude.WAVES]),
                       comments="")
            figures = {f"peak{number}": 1.25 if number == 0 else 0.5 for number in range(deck.count("vecmax("))}
            figures.update(dict(measured(cm=cm), check_xi_pp=0.76, check_xo_pp=0.42))
        else:
            figures = {f"headroom_{name.lower()}": value for name, value in HEADROOM.items()}
        (folder / amplitude.OUTPUT).write_text("".join(f"{name} = {value!r}\n" for name, value in figures.items()))
        return folder

    return run


def test_one_run_passes_its_settled_means_to_the_bias_deck(tmp_path, monkeypatch):
    decks = {}
    corner = kit.corner_named("typical")
    monkeypatch.setattr(spice, "run", fake_ngspice(decks))

    # a run folder given relative to the project would land in tmp_path
    monkeypatch.chdir(tmp_path)
    found = amplitude.simulate(ROOT / cellbench.NETLIST, cellbench.SUBCKT, corner, ROOT / cellbench.INCLUDE,
                               tmp_path / "run", benches=ROOT / "benches")
    print(found.misses)
    assert sorted(decks) == ["bias", "transient"]
    assert "VDD1 VDD1 0 1.2" in decks["transient"] and "VDD1 VDD1 0 1.2" in decks["bias"]
    assert "VPF xdut.vp 0 0.79" in decks["bias"] and "VGF xdut.vg 0 0.7" in decks["bias"]
    assert found.headroom == HEADROOM
    assert found.settled and found.im_settled == pytest.approx(1.1e-3, rel=2e-3, abs=0)
    assert found.misses == ["XM2C -14.0 mV out of saturation at the settled bias"]


def test_the_command_runs_every_corner_sample_and_burst(tmp_path, monkeypatch, capsys):
    calls = []

    def simulate(netlist, subckt, corner, resonator, folder, seed=None):
        calls.append(("run", corner.name, seed, folder))
        misses = ["swing 300.0 mVpp on XO, target 350 mVpp"] if corner.name == "ss_wcs_hot" else []
        found = loop(seed=seed, misses=misses)
        found.corner = corner.name
        return found

    def detector(netlist, subckt, corner, resonator, folder):
        calls.append(("detector", corner.name, None, folder))
        return 20e-9

    def stopped(netlist, subckt, corner, resonator, folder, seed):
        calls.append(("stop", corner.name, seed, folder))
        return amplitude.Stop(f"{corner.name}:{seed}", 1800, 1.73e-6, 1.72e-6, 0.0, 1.72e-6)

    monkeypatch.setattr(amplitude, "simulate", simulate)
    monkeypatch.setattr(amplitude, "detector", detector)
    monkeypatch.setattr(amplitude, "stopped", stopped)
    (tmp_path / amplitude.RESONATOR).write_text(".param cm = 1.2748e-15\n")
    listed = tmp_path / "pending"
    listed.write_text(f"{amplitude.PENDING_KEY}ss_wcs_hot    target missed: swing\n")
    parser = argparse.ArgumentParser()
    amplitude.add_parser(parser.add_subparsers())
    arguments = parser.parse_args(["amplitude", "--corners", "typical,ss_wcs_hot", "--samples", "2",
                                   "--sample-corners", "typical", "--workers", "1", "--folder", str(tmp_path / "out"),
                                   "--resonators", str(tmp_path), "--pending", str(listed)])
    assert amplitude.run(arguments) == 0
    print(capsys.readouterr().out)
    out = tmp_path / "out"
    assert sorted(calls, key=str) == sorted([
        ("detector", "typical", None, out / "detector" / "typical"),
        ("detector", "ss_wcs_hot", None, out / "detector" / "ss_wcs_hot"),
        ("run", "typical", None, out / "typical"), ("run", "ss_wcs_hot", None, out / "ss_wcs_hot"),
        ("run", "typical", 1, out / "typical-seed1"), ("run", "typical", 2, out / "typical-seed2"),
        ("stop", "ss_wcs_cold", 3, out / "stop-ss_wcs_cold-seed3")], key=str)
    summary = json.loads((out / amplitude.SUMMARY).read_text())
    assert sorted(summary["runs"]) == ["ss_wcs_hot", "typical", "typical:1", "typical:2"]
    assert summary["attack_s"] == {"typical": 20e-9, "ss_wcs_hot": 20e-9} and not summary["failed"]
    assert summary["stops"]["ss_wcs_cold:3"]["last_edge"] == 1.72e-6


# one real burst, the attack time against the first sample past 90 %

def test_detector_attack_matches_the_first_sample_past_the_target(tmp_path):
    print("detector burst at typical, about 10 s")
    corner = kit.corner_named("typical")
    folder = tmp_path / "detector"
    value = amplitude.detector(ROOT / cellbench.NETLIST, cellbench.SUBCKT, corner, ROOT / cellbench.INCLUDE, folder)
    time, signals = amplitude.read(folder / amplitude.DETECTOR_WAVEFORM, ["v(xdut.pk)", "v(xi)"],
                                   amplitude.BURST_STOP)
    pk = signals["v(xdut.pk)"]
    initial = pk[time < amplitude.BURST][-1]
    final = enable.final_value(time, pk, amplitude.ATTACK_WINDOW)
    target = initial - 0.9 * (initial - final)
    crossing = time[np.flatnonzero((time >= amplitude.BURST) & (pk <= target))[0]]
    assert value == pytest.approx(crossing - amplitude.BURST, abs=40e-12)
    assert 2e-9 < value < 30e-9


# the settled bias at the quiescent VP and VG against the headroom bench

def test_settled_bias_at_the_quiescent_point_matches_the_headroom_bench(tmp_path):
    print("headroom bench and settled bias at typical, a few seconds")
    corner = kit.corner_named("typical")
    netlist = ROOT / cellbench.NETLIST
    quiet = cellbench.op_run(ROOT / "benches" / cellbench.HEADROOM_BENCH,
                             cellbench.HEADROOM_FIGURES, netlist, cellbench.SUBCKT, corner, tmp_path / "headroom")

    # VP and VG of the same quiescent point, then the bias deck held there
    deck = "\n".join(["quiescent VP and VG", *kit.model_lines(corner), f".include {netlist}", "VDD1 VDD1 0 1.2",
                      "VDD VDD 0 1.2", "VEN EN 0 1.2", f"XDUT XI XO OUT EN VDD1 VDD 0 {cellbench.SUBCKT}",
                      ".option num_threads=1", ".control", "op", "let vp = v(xdut.vp)", "let vg = v(xdut.vg)",
                      'echo "vp = $&vp"', 'echo "vg = $&vg"', ".endc", ".end"]) + "\n"
    spice.run(deck, tmp_path / "point", init=kit.spiceinit())
    point = spice.echoed(tmp_path / "point" / "run.out", ["vp", "vg"])
    devices = amplitude.stack_devices(netlist, cellbench.SUBCKT)
    deck = amplitude.bias_deck(ROOT / "benches" / amplitude.BIAS_BENCH, netlist, cellbench.SUBCKT, corner, 1.2,
                               point["vp"], point["vg"], devices)
    spice.run(deck, tmp_path / "bias", init=kit.spiceinit())
    held = spice.echoed(tmp_path / "bias" / "run.out", [f"headroom_{name.lower()}" for name, _ in devices])
    for name, _ in devices:
        key = f"headroom_{name.lower()}"
        assert held[key] == pytest.approx(quiet.figures[key], rel=0, abs=1e-4), name


# verdict of a listed corner

def test_a_disagreement_fails_the_command_at_a_listed_corner():
    found = loop(headroom={name: -0.002 if name == "XM1" else 0.05 for name in amplitude.HEADROOM_DEVICES})
    found.disagreements = amplitude.cross_check(loop(im_settled=2.2e-3), measured(), 1.2748e-15)
    found.misses = amplitude.judged(found, found.disagreements)
    print(found.misses)

    # The corner's row lists its headroom miss, and a broken measurement must still fail the command.
    lines, failed = pending.verdict(amplitude.checks([found], {}), {"typical"}, amplitude.PENDING_KEY, amplitude.MISS,
                                    uncovered_fails=False)
    print("\n".join(lines))
    assert failed


def test_a_figure_that_is_not_a_number_is_a_miss():
    for name in ("im_peak", "overshoot", "t90"):
        assert any("not a number" in miss for miss in amplitude.misses(loop(**{name: float("nan")}))), name
    assert any("XO swing is nan" in miss for miss in amplitude.misses(loop(swings={"XI": 0.76, "XO": float("nan")})))


def test_a_run_that_fails_the_change_rule_names_its_change():
    time, signals = waves(tau=1.5e-6)
    found = amplitude.loop_figures("typical", None, time, signals, peaks())
    text = [miss for miss in amplitude.misses(found) if "not settled" in miss][0]
    assert f"{found.change:.2%} of change over the last 20" in text


def test_the_samples_of_a_corner_stand_or_fall_together():
    good, bad, worse = loop(), loop(im_peak=1.36e-3), loop(t90=1.6e-6)
    for number, found in enumerate((good, bad, worse), start=1):
        found.corner, found.seed = "ff_wcs_hot", number
        found.misses = amplitude.misses(found)
    for order in ([good, bad, worse], [worse, good, bad]):
        checks = {check.key: check for check in amplitude.checks(order, {})}
        assert not checks["ff_wcs_hot:samples"].passes
        assert checks["ff_wcs_hot:samples"].text.startswith("ff_wcs_hot: 2 of 3 samples miss: ")
        assert "seed 2: peak motional current 1.360 mA" in checks["ff_wcs_hot:samples"].text
        assert "seed 3: 90 % of the envelope 1.600 us" in checks["ff_wcs_hot:samples"].text
    checks = {check.key: check for check in amplitude.checks([good], {})}
    assert checks["ff_wcs_hot:samples"].passes and "ff_wcs_hot:1" not in checks


def test_the_final_window_outlasts_the_loop_ringing():
    assert amplitude.WINDOW_CYCLES * PERIOD > amplitude.RINGING
    time, signals = waves()
    signals["v(xi)"] = 0.5 + (signals["v(xi)"] - 0.5) * (1 + 0.012 * np.sin(2 * np.pi * time / amplitude.RINGING))
    found = amplitude.loop_figures("typical", None, time, signals, peaks())
    assert not found.settled and found.settled_by == "XI"


# OUT clock and buffer current

def clocked(**changes):
    """A loop of the synthetic run with its OUT figures."""
    time, signals = waves(**changes)
    found = amplitude.loop_figures("typical", None, time, signals, peaks())
    found.clock, found.buffer, found.out_misses = amplitude.out_figures(time, signals, 1.2)
    return found


def test_out_figures_give_back_the_synthetic_clock():
    print("synthetic clock from 700 ns: 50 % duty, 100 ps ramps (80 ps from 10 % to 90 %), 0.12 mA from VDD")
    found = clocked()
    assert found.clock.duty_least == pytest.approx(0.5, abs=2e-3)
    assert found.clock.duty_greatest == pytest.approx(0.5, abs=2e-3)
    assert found.clock.rise == pytest.approx(80e-12, abs=2e-12)
    assert found.clock.fall == pytest.approx(80e-12, abs=2e-12)

    # the first edge crosses 50 % half way up its 100 ps ramp
    assert found.clock.first_edge == pytest.approx(700.05e-9, abs=5e-12)
    assert found.clock.delay == pytest.approx(690.05e-9, abs=5e-12)
    assert found.buffer == pytest.approx(1.2e-4, rel=1e-9, abs=0)
    assert found.out_misses == []
    assert amplitude.cross_check(found, measured(), 1.2748e-15) == []


def test_out_figures_catch_a_slow_rise_and_an_off_centre_duty():
    found = clocked(rise=200e-12, duty=0.4)
    print(found.out_misses)
    assert any("largest rise time 160.0 ps" in text for text in found.out_misses)

    # high from half way up the 200 ps rise to half way down the 100 ps fall
    assert any("duty cycle 34.75% to 34.75%" in text for text in found.out_misses)
    assert not any("fall time" in text for text in found.out_misses)


@pytest.mark.parametrize("current, fails", [(3.001e-4, True), (2.999e-4, False)])
def test_the_buffer_current_fails_just_past_0_3_ma(current, fails):
    time, signals = waves()
    signals["idd"] = np.full_like(time, current)
    _, buffer, misses = amplitude.out_figures(time, signals, 1.2)
    assert buffer == pytest.approx(current, rel=1e-9, abs=0)
    assert any("buffer current 0.3001 mA" in text for text in misses) is fails
    assert len(misses) == int(fails)


def test_an_out_that_never_toggles_is_a_miss_of_its_run():
    time, signals = waves()
    signals["v(out)"] = np.zeros_like(time)
    found, buffer, misses = amplitude.out_figures(time, signals, 1.2)
    print(misses)
    assert found is None and buffer == pytest.approx(1.2e-4, rel=1e-9, abs=0)
    assert len(misses) == 1 and misses[0].startswith("OUT cannot be measured: the window from")


@pytest.mark.parametrize("changes, name", [
    ({"check_out_avg": 0.3}, "OUT duty cycle"),
    ({"check_out_rise": 160e-12}, "largest OUT rise time"),
    ({"check_out_fall": 40e-12}, "largest OUT fall time"),
    ({"check_idd": 2.4e-4}, "buffer current"),
    ({"check_out_first": 700.2e-9}, "first OUT edge"),
    ({"check_out_rise": float("nan")}, "largest OUT rise time"),
])
def test_cross_check_catches_each_out_figure(changes, name):
    found = amplitude.cross_check(clocked(), dict(measured(), **changes), 1.2748e-15)
    print(found)
    assert len(found) == 1 and found[0].startswith(name)


def test_cross_check_takes_rise_and_fall_each_from_its_own_edge():
    found = clocked(rise=150e-12)

    # the slower ramp moves the 50 % crossing and the mean level alike, to 47.37 %
    level = 1.2 * (0.5 - 25e-12 / PERIOD)
    consistent = dict(measured(), check_out_rise=120e-12, check_out_avg=level)
    assert amplitude.cross_check(found, consistent, 1.2748e-15) == []
    swapped = amplitude.cross_check(found, dict(consistent, check_out_rise=80e-12, check_out_fall=120e-12),
                                    1.2748e-15)
    assert [text.split(":")[0] for text in swapped] == ["largest OUT rise time", "largest OUT fall time"]


def test_out_extremes_pick_the_ends_in_both_orders():
    early, late = clocked(), clocked(start=900e-9)
    late.corner = "ss_wcs_hot"
    for order in ((early, late), (late, early)):
        lines = amplitude.out_extremes(list(order))
        delay = [line for line in lines if line.startswith("enable-to-valid delay")]
        print(delay)
        assert len(delay) == 1
        assert re.fullmatch(r"enable-to-valid delay: 0\.690?1? us at typical to 0\.890?1? us at ss_wcs_hot", delay[0])


def test_out_extremes_name_a_run_without_a_valid_edge():
    lost = clocked()
    lost.clock, lost.out_misses = None, ["OUT cannot be measured: no edge"]
    lost.corner = "sf_hot"
    lines = amplitude.out_extremes([clocked(), lost])
    assert lines[-1] == "no valid OUT edge: sf_hot"


def test_out_samples_of_a_corner_stand_or_fall_together():
    runs = [clocked(), clocked(), clocked()]
    runs[1].seed, runs[2].seed = 1, 2
    runs[2].out_misses = ["buffer current 0.3100 mA from VDD, target 0.3 mA"]
    found = amplitude.out_checks(runs)
    assert [(check.key, check.passes) for check in found] == [("typical", True), ("typical:samples", False)]
    assert "1 of 2 samples miss: seed 2: buffer current" in found[1].text


def test_the_transient_needs_the_out_pin(tmp_path):
    netlist = tmp_path / "core.spice"
    text = (ROOT / cellbench.NETLIST).read_text()
    netlist.write_text(text.replace(".subckt pierce_cascode XI XO OUT EN VDD1 VDD VSS\n",
                                    ".subckt pierce_cascode XI XO EN VDD1 VDD VSS\n", 1)
                       .replace("XMOUN OUT NB VSS VSS", "XMOUN OUTX NB VSS VSS")
                       .replace("XMOUP OUT NB VDD VDD", "XMOUP OUTX NB VDD VDD"))
    with pytest.raises(amplitude.AmplitudeError, match="has no pin OUT"):
        amplitude.simulate(netlist, cellbench.SUBCKT, kit.corner_named("typical"), ROOT / cellbench.INCLUDE,
                           tmp_path / "run", benches=ROOT / "benches")


# the clock stops with the oscillation

def stopping(hold=None, decay=True, start=700e-9):
    """The synthetic run with the resonator damped at DAMP_AT: XO decays in 20 ns and OUT stops or holds."""
    time, signals = waves(start=start)
    damped = time > amplitude.DAMP_AT
    if decay:
        fade = np.exp(-np.clip(time - amplitude.DAMP_AT, 0, None) / 20e-9)
        signals["v(xo)"] = 0.45 + (signals["v(xo)"] - 0.45) * np.where(damped, fade, 1.0)
    out = signals["v(out)"]
    cut = amplitude.DAMP_AT + 30e-9
    signals["v(out)"] = np.where(time > cut, 0.0 if hold is None else hold, out)
    if hold is not None:
        signals["v(out)"] = np.where(time > cut + 100e-9, hold, signals["v(out)"])
    return time, signals


def test_a_clock_that_stops_with_the_oscillation_passes():
    time, signals = stopping()
    found = amplitude.stop_figures("ss_wcs_cold", time, signals["v(out)"], signals["v(xo)"], 1.2)
    found.check = found.last_edge
    print(vars(found))

    # 0.21 V of amplitude fades below 50 mV, a swing of 100 mVpp, after 20 ns ln(4.2) = 28.7 ns
    assert found.quiet - amplitude.DAMP_AT == pytest.approx(28.7e-9, abs=1.5 * PERIOD)
    assert found.before > 2 * 900 and found.after <= 1e-12
    assert amplitude.DAMP_AT < found.last_edge < amplitude.DAMP_AT + 30e-9
    assert amplitude.stop_misses(found, 1.2) == []


@pytest.mark.parametrize("hold, decay, start, text", [
    (1.2, True, 700e-9, "OUT reaches 1200.0 mV from 100 ns after XO falls below 100 mVpp"),
    (0.1201, True, 700e-9, "OUT reaches 120.1 mV"),
    (None, False, 700e-9, "XO still swings 100 mVpp or more"),
    (None, True, 1.693e-6, "OUT gives 15 edges before the resonator is damped"),
])
def test_a_clock_that_does_not_stop_misses(hold, decay, start, text):
    time, signals = stopping(hold, decay, start)
    found = amplitude.stop_figures("ss_wcs_cold", time, signals["v(out)"], signals["v(xo)"], 1.2)
    found.check = found.last_edge
    found_misses = amplitude.stop_misses(found, 1.2)
    print(found_misses)
    assert any(text in miss for miss in found_misses)


def test_a_held_level_just_inside_passes_and_a_disagreement_misses():
    time, signals = stopping(0.1199)
    found = amplitude.stop_figures("ss_wcs_cold", time, signals["v(out)"], signals["v(xo)"], 1.2)
    found.check = found.last_edge
    assert amplitude.stop_misses(found, 1.2) == [] and amplitude.stop_disagreement(found) == ""

    # a disagreement stands apart from the misses, so that a listed stop row cannot hold it
    for check in (found.last_edge + 2e-9, float("nan")):
        found.check = check
        assert amplitude.stop_misses(found, 1.2) == []
        assert amplitude.stop_disagreement(found).startswith("the waveform and ngspice disagree on the last OUT edge")


def test_sixteen_edges_before_the_damping_are_enough():
    time, signals = stopping(start=amplitude.DAMP_AT - 7.4e-9)
    found = amplitude.stop_figures("ss_wcs_cold", time, signals["v(out)"], signals["v(xo)"], 1.2)
    found.check = found.last_edge
    assert found.before == 16 and amplitude.stop_misses(found, 1.2) == []


def test_out_may_run_on_for_100_ns_after_xo_falls():
    time, signals = stopping()
    quiet = amplitude.DAMP_AT + 28.7e-9
    for lag, passes in ((95e-9, True), (105e-9, False)):
        late = signals["v(out)"].copy()
        late[(time > quiet + lag - 0.2e-9) & (time < quiet + lag)] = 1.2
        found = amplitude.stop_figures("ss_wcs_cold", time, late, signals["v(xo)"], 1.2)
        found.check = found.last_edge
        print(lag, found.after, amplitude.stop_misses(found, 1.2))
        assert (amplitude.stop_misses(found, 1.2) == []) is passes


def test_a_stop_too_late_in_the_run_fails():
    time, signals = stopping()
    end = time < amplitude.DAMP_AT + 120e-9
    with pytest.raises(amplitude.AmplitudeError, match="too late in a run"):
        amplitude.stop_figures("ss_wcs_cold", time[end], signals["v(out)"][end], signals["v(xo)"][end], 1.2)


def test_a_garbled_stop_waveform_fails():
    time, signals = stopping()
    signals["v(out)"][100] = np.nan
    with pytest.raises(amplitude.AmplitudeError, match="ss_wcs_cold: sample 100 of the waveform is not finite"):
        amplitude.stop_figures("ss_wcs_cold", time, signals["v(out)"], signals["v(xo)"], 1.2)


def test_the_stop_deck_damps_r_m_and_writes_out_and_xo():
    setup = enable.setup(ROOT / cellbench.NETLIST, cellbench.SUBCKT)
    deck = amplitude.stop_deck(ROOT / "benches" / amplitude.TRANSIENT_BENCH, ROOT / cellbench.NETLIST, setup,
                               kit.corner_named("ss_wcs_cold"), ROOT / cellbench.INCLUDE, 1.2).splitlines()
    assert "RM MB MK {rm}" not in deck
    assert "VDAMP DAMP 0 pwl(0 0 1.7e-06 0 1.72e-06 1)" in deck
    assert "BRM MB MK I = v(MB, MK) / ({rm} * (1 + 1000 * v(DAMP)))" in deck
    assert "wrdata stop.txt v(xo) v(out)" in deck
    assert "XDUT XI XO OUT EN VDD1 VDD 0 pierce_cascode" in deck and "COUT OUT 0 50f" in deck


def test_stop_cases_read_corners_and_seeds():
    found = amplitude.stop_cases("ss_wcs_cold:3, typical,")
    assert [(corner.name, seed) for corner, seed in found] == [("ss_wcs_cold", 3), ("typical", None)]
    assert amplitude.stop_cases("") == []
    with pytest.raises(amplitude.AmplitudeError, match="is not CORNER or CORNER:SEED"):
        amplitude.stop_cases("ss_wcs_cold:three")
    with pytest.raises(kit.KitError):
        amplitude.stop_cases("nokit_corner")


def test_the_stop_deck_of_a_sample_loads_the_mismatch_models():
    setup = enable.setup(ROOT / cellbench.NETLIST, cellbench.SUBCKT)
    deck = amplitude.stop_deck(ROOT / "benches" / amplitude.TRANSIENT_BENCH, ROOT / cellbench.NETLIST, setup,
                               kit.corner_named("ss_wcs_cold"), ROOT / cellbench.INCLUDE, 1.2, 3).splitlines()
    assert any(line.endswith(" mos_ss_mismatch") for line in deck) and ".option seed=3" in deck
