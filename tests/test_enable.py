"""EN transient bench tests"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from eggtimer import cli, enable, kit
from eggtimer.netlist import read_subcircuit

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "enable"
RESONATOR = ROOT / "build" / "resonators" / "resonator_1p05.inc"
NETLIST = ROOT / "design" / "pierce_cascode.spice"
BUFFERED = Path(__file__).parent / "cases" / "cores" / "pierce_cascode_out.spice"
BUFFERED_PINS = "XI XO OUT EN VDD1 VDD VSS"
BENCH = ROOT / "benches" / "enable.sp"
VECTORS = ["v(xdut.vbn)", "v(xdut.vbp)", "i(vdd1)", "i(vdd)"]

EDGE = enable.EDGE
STEP = 0.1e-9
TIME = np.arange(0, round(enable.STOP / STEP) + 1) * STEP


def flat(value):
    return np.full_like(TIME, value)


def signals(vbn=None, vbp=None, current=None, finals=(0.7, 0.2, 1e-3)):
    """Settling inputs with hand-set finals; a signal left out sits at its final value."""
    vbn = flat(finals[0]) if vbn is None else vbn
    vbp = flat(finals[1]) if vbp is None else vbp
    current = flat(finals[2]) if current is None else current
    return {"VBN": (TIME, vbn, finals[0], enable.BIAS_BAND), "VBP": (TIME, vbp, finals[1], enable.BIAS_BAND),
            "I(VDD1)": (TIME, current, finals[2], enable.CURRENT_BAND * finals[2])}


def excursion(base, height, start, stop):
    values = flat(base)
    values[(TIME >= start) & (TIME <= stop)] += height
    return values


# settling on synthetic waveforms

def test_step_settles_at_the_step():
    step = EDGE + 50e-9
    vbn = np.where(TIME >= step, 0.7, 0.0)
    found = enable.settling(signals(vbn=vbn))
    print(f"step at 50 ns after the edge: settles in {found.time * 1e9:.3f} ns ({found.signal})")
    assert found.settled and found.signal == "VBN"
    assert found.time == pytest.approx(50e-9, abs=STEP)


def test_step_at_the_edge_settles_at_once():
    vbn = np.where(TIME > EDGE, 0.7, 0.0)
    found = enable.settling(signals(vbn=vbn))
    print(f"step at the edge: settles in {found.time * 1e12:.1f} ps")
    assert found.time == pytest.approx(0, abs=STEP)


@pytest.mark.parametrize("name, band, rise", [("VBN", 10e-3, True), ("VBP", 10e-3, False),
                                              ("I(VDD1)", 0.02, True)])
def test_exponential_settles_where_it_enters_the_band(name, band, rise):
    tau, finals = 40e-9, (0.7, 0.2, 1e-3)
    final = dict(zip(("VBN", "VBP", "I(VDD1)"), finals))[name]
    start = 0.0 if rise else 1.2
    after = np.clip(TIME - EDGE, 0, None)
    values = final + (start - final) * np.exp(-after / tau)
    absolute = band * final if name == "I(VDD1)" else band
    expected = tau * math.log(abs(start - final) / absolute)
    found = enable.settling(signals(**{{"VBN": "vbn", "VBP": "vbp", "I(VDD1)": "current"}[name]: values}))
    print(f"{name} exponential, tau 40 ns: settles in {found.time * 1e9:.4f} ns, by hand {expected * 1e9:.4f} ns")
    assert found.signal == name
    assert found.time == pytest.approx(expected, abs=0.01e-9)


def test_slowest_signal_sets_the_time():
    after = np.clip(TIME - EDGE, 0, None)
    vbn = 0.7 * (1 - np.exp(-after / 20e-9))
    current = 1e-3 * (1 - np.exp(-after / 60e-9))
    found = enable.settling(signals(vbn=vbn, current=current))
    expected = 60e-9 * math.log(1 / 0.02)
    print(f"VBN tau 20 ns and I(VDD1) tau 60 ns: {found.time * 1e9:.3f} ns by {found.signal}")
    assert found.signal == "I(VDD1)"
    assert found.time == pytest.approx(expected, abs=0.01e-9)


def test_late_excursion_counts():
    vbn = excursion(0.7, 15e-3, EDGE + 400e-9, EDGE + 410e-9)
    found = enable.settling(signals(vbn=vbn))

    # the sample past the bump lies on the band edge a third of a step later
    expected = 410e-9 + STEP / 3
    print(f"15 mV bump from 400 ns to 410 ns: settles in {found.time * 1e9:.4f} ns")
    assert found.time == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("name, height, counts", [
    ("VBN", 9.9e-3, False), ("VBN", 10.1e-3, True), ("VBN", -9.9e-3, False), ("VBN", -10.1e-3, True),
    ("VBP", 9.9e-3, False), ("VBP", 10.1e-3, True), ("VBP", -9.9e-3, False), ("VBP", -10.1e-3, True),
    ("I(VDD1)", 0.0198e-3, False), ("I(VDD1)", 0.0202e-3, True),
    ("I(VDD1)", -0.0198e-3, False), ("I(VDD1)", -0.0202e-3, True),
])
def test_band_edges(name, height, counts):
    finals = (0.7, 0.2, 1e-3)
    base = dict(zip(("VBN", "VBP", "I(VDD1)"), finals))[name]
    values = excursion(base, height, EDGE + 300e-9, EDGE + 310e-9)
    found = enable.settling(signals(**{{"VBN": "vbn", "VBP": "vbp", "I(VDD1)": "current"}[name]: values}))
    print(f"{name} excursion {height:+.4g}: settles in {found.time * 1e9:.3f} ns")
    if counts:
        assert found.signal == name and found.time > 310e-9
    else:
        assert found.time == 0


def test_signal_outside_at_the_end_never_settles():
    vbn = flat(0.7) + 20e-3 * np.sin(2 * math.pi * TIME / 50e-9)
    found = enable.settling(signals(vbn=vbn))
    print(found)
    assert not found.settled and found.signal == "VBN"
    assert found.time == pytest.approx(enable.RUN, abs=1e-15)
    transient = transient_of("typical", settling=found)
    assert "still outside its band" in enable.misses(transient)[0]


def test_final_value_is_the_mean_of_the_last_100_ns():
    values = np.where(np.arange(TIME.size) % 2 == 0, 1.1e-3, 0.9e-3)
    values[TIME < enable.STOP - 200e-9] = 5e-3
    found = enable.final_value(TIME, values)
    print(f"alternating 1.1 mA and 0.9 mA over the last 200 ns: final {found * 1e3:.6f} mA")
    assert found == pytest.approx(1e-3, rel=1e-9)
    ramp = enable.final_value(TIME, TIME * 1e3)
    assert ramp == pytest.approx((enable.STOP - 50e-9) * 1e3, rel=1e-9)


def test_ringing_current_settles_on_its_step_means():
    after = np.clip(TIME - EDGE, 0, None)
    current = 1e-3 * (1 - np.exp(-after / 50e-9))
    ringing = current + 0.04e-3 * np.where(np.arange(TIME.size) % 2 == 0, 1, -1) * (TIME > EDGE)
    waveforms = {"v(xdut.vbn)": flat(0.7), "v(xdut.vbp)": flat(0.2), "i(vdd1)": -ringing, "i(vdd)": flat(0.0)}
    setup = enable.Setup("core", [], ["XM1"], [enable.Probe("XM1", "g-s", "v(xdut.vbn)", None)],
                         VECTORS)
    found = enable.figures("typical", TIME, waveforms, setup)
    expected = 50e-9 * math.log(1 / 0.02)
    print(f"I(VDD1) tau 50 ns with 4 % ringing: settles in {found.settling.time * 1e9:.3f} ns, "
          f"by hand {expected * 1e9:.3f} ns, final {found.idd1 * 1e3:.5f} mA")
    assert found.settling.signal == "I(VDD1)"
    assert found.settling.time == pytest.approx(expected, abs=0.2e-9)
    assert found.idd1 == pytest.approx(1e-3, rel=1e-4)
    assert found.peak_idd1 < 1.001e-3


# gate voltage peaks

def probes(*devices):
    return [enable.Probe(device, pair, f"v({device.lower()}.g)", f"v({device.lower()}.{terminal})")
            for device in devices for terminal, pair in enable.PAIRS]


def pulse(height, at):
    return np.where(np.isclose(TIME, at), height, 0.0)


@pytest.mark.parametrize("first, second, device", [(1.30, 1.25, "XMA"), (1.25, 1.30, "XMB")])
def test_peak_in_both_orders(first, second, device):
    waveforms = {name: flat(0.0) for probe in probes("XMA", "XMB") for name in (probe.gate, probe.other)}
    waveforms["v(xma.g)"] = pulse(first, 100e-9)
    waveforms["v(xmb.g)"] = pulse(second, 900e-9)
    found = enable.largest(enable.gate_peaks(waveforms, probes("XMA", "XMB")))
    print(f"XMA {first} V, XMB {second} V: {found}")
    assert (found.device, found.value) == (device, max(first, second))


def test_peak_over_several_devices_and_pairs():
    waveforms = {name: flat(0.0) for probe in probes("XMA", "XMB", "XMC") for name in (probe.gate, probe.other)}

    # XMA g-s 1.0 V, XMB g-d 1.2 V below its drain, XMC g-b 1.1 V
    waveforms["v(xma.g)"] = pulse(1.0, 50e-9)
    waveforms["v(xmb.d)"] = pulse(1.2, 700e-9)
    waveforms["v(xmc.g)"] = pulse(0.6, 300e-9)
    waveforms["v(xmc.b)"] = pulse(-0.5, 300e-9)
    peaks = enable.gate_peaks(waveforms, probes("XMA", "XMB", "XMC"))
    for peak in peaks:
        print(f"  {peak.device} {peak.pair}: {peak.value:.3f} V")
    found = enable.largest(peaks)
    assert (found.device, found.pair, found.value) == ("XMB", "g-d", pytest.approx(1.2))
    devices = enable.per_device(peaks)
    assert list(devices) == ["XMA", "XMB", "XMC"]
    assert (devices["XMA"].pair, devices["XMC"].pair) == ("g-s", "g-b")
    assert devices["XMC"].value == pytest.approx(1.1)


def test_peak_on_ground_terminals():
    probe = [enable.Probe("XMN", "g-s", "v(en)", None), enable.Probe("XMN", "g-b", None, None)]
    peaks = enable.gate_peaks({"v(en)": pulse(1.2, 20e-9)}, probe)
    print(peaks)
    assert [peak.value for peak in peaks] == [pytest.approx(1.2), 0.0]


def test_peak_picker_refuses_nothing_and_nan():
    with pytest.raises(enable.EnableError, match="no gate voltage"):
        enable.largest([])
    with pytest.raises(enable.EnableError, match="not finite"):
        enable.largest([enable.GatePeak(1.0, "XMA", "g-s"), enable.GatePeak(math.nan, "XMB", "g-s")])
    with pytest.raises(enable.EnableError, match="no vector v\\(xmb.g\\)"):
        enable.gate_peaks({"v(xma.g)": flat(0.0)}, probes("XMB"))


# waveform files

def test_good_waveform_reads():
    time, waveforms = enable.read_waveform(CASES / "good.txt", VECTORS)
    print(time, waveforms)
    assert list(waveforms) == VECTORS
    assert time[-1] == enable.STOP
    assert waveforms["i(vdd1)"][-1] == -9.8e-4


@pytest.mark.parametrize("case, words", [
    ("garbled.txt", "unreadable waveform"),
    ("cut_row.txt", "unreadable waveform"),
    ("nan.txt", ":4: the waveform holds values that are not finite"),
    ("truncated.txt", "ended early"),
    ("missing_vector.txt", "no v(xdut.vbp)"),
    ("empty.txt", "no column head"),
    ("absent.txt", "no waveform"),
])
def test_bad_waveform_fails(case, words):
    print(f"reading {case}")
    with pytest.raises(enable.EnableError) as error:
        enable.read_waveform(CASES / case, VECTORS)
    print(f"  {error.value}")
    assert words in str(error.value)
    assert case in str(error.value)


def test_waveform_in_another_order_fails():
    with pytest.raises(enable.EnableError) as error:
        enable.read_waveform(CASES / "good.txt", ["v(xdut.vbp)", "v(xdut.vbn)", "i(vdd1)", "i(vdd)"])
    print(error.value)
    assert "columns time v(xdut.vbn)" in str(error.value)


# pending rows

def transient_of(corner, settle=100e-9, gate=1.2, settling=None):
    settling = settling or enable.Settling(settle, "VBN", True)
    transient = enable.Transient(corner, settling, 0.72, 0.16, 1e-3, enable.GatePeak(gate, "XM2C", "g-d"), {},
                                 1.3e-3, 0.1e-3)
    transient.misses = enable.misses(transient)
    return transient


LOCKED = ["typical", "ss_wcs_cold", "ff_bcs_hot"]


@pytest.mark.parametrize("settle, gate, words", [
    (0.51e-6, 1.2, "settles in 510 ns (VBN), limit 500 ns"),
    (0.1e-6, 1.33, "1.330 V across XM2C g-d, limit 1.32 V"),
])
def test_misses(settle, gate, words):
    transient = transient_of("typical", settle, gate)
    print(transient.misses)
    assert transient.misses == [words]
    assert transient_of("typical", 0.5e-6, 1.32).passes


def test_unlisted_miss_fails():
    lines, failed = enable.verdict([transient_of("typical"), transient_of("ss_wcs_cold", gate=1.4)], set(), LOCKED)
    print(lines)
    assert failed and lines == ["enable miss: ss_wcs_cold: 1.400 V across XM2C g-d, limit 1.32 V"]


def test_listed_miss_does_not_fail():
    lines, failed = enable.verdict([transient_of("typical"), transient_of("ss_wcs_cold", settle=0.6e-6)],
                                   {"ss_wcs_cold"}, LOCKED)
    print(lines)
    assert not failed and lines[0].startswith("listed enable miss: ss_wcs_cold: settles in 600 ns")


def test_listed_corner_that_passes_fails():
    lines, failed = enable.verdict([transient_of("typical")], {"typical"}, LOCKED)
    print(lines)
    assert failed
    assert lines == ["listed miss passes: typical, remove project:cascode:enable:typical from signoff/pending"]


def test_listed_row_of_no_locked_corner_fails_and_an_unrun_one_does_not():
    lines, failed = enable.verdict([transient_of("typical")], {"ff_bcs_hot"}, LOCKED)
    print(lines)
    assert not failed and lines == []
    lines, failed = enable.verdict([transient_of("typical")], {"nokit_corner"}, LOCKED)
    print(lines)
    assert failed and lines == ["listed miss for no locked corner: project:cascode:enable:nokit_corner"]


def test_pending_rows_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("project:cascode:enable:ss_wcs_cold  settles in 600 ns\n"
                       "project:check:prediction:1.64  not this bench\n"
                       "# project:cascode:enable:typical  a comment\n")
    found = enable.listed_misses(pending)
    print(found)
    assert found == {"ss_wcs_cold"}
    with pytest.raises(enable.EnableError, match="no pending list"):
        enable.listed_misses(tmp_path / "absent")


# deck and probes

def test_every_mos_is_probed():
    core = read_subcircuit(NETLIST, "pierce_cascode")
    setup = enable.setup(NETLIST, "pierce_cascode")
    mos = [name for name, device in core.devices.items() if device.model in (kit.NMOS, kit.PMOS)]
    probed = {(probe.device, probe.pair) for probe in setup.probes}
    print(f"{len(mos)} MOS in the netlist, {len(setup.probes)} probes, {len(setup.vectors)} vectors")
    assert setup.devices == mos
    assert probed == {(name, pair) for name in mos for _, pair in enable.PAIRS}

    # every probe reads written vectors, which name each terminal's net
    for probe in setup.probes:
        device = core.devices[probe.device]
        terminal = {"g-s": "s", "g-d": "d", "g-b": "b"}[probe.pair]
        for name, net in ((probe.gate, device.nets["g"]), (probe.other, device.nets[terminal])):
            if net == "VSS":
                assert name is None
            else:
                assert name in setup.vectors and net.lower() in name


def test_new_device_is_probed(tmp_path):
    netlist = tmp_path / "core.spice"
    lines = NETLIST.read_text().splitlines()
    end = max(number for number, line in enumerate(lines) if line.lower().startswith(".ends"))
    lines.insert(end, "XMNEW NEWNET VBP XO VDD1 sg13_lv_pmos w=1u l=0.13u ng=1")
    netlist.write_text("\n".join(lines) + "\n")
    setup = enable.setup(netlist, "pierce_cascode")
    print([probe for probe in setup.probes if probe.device == "XMNEW"])
    assert [probe.pair for probe in setup.probes if probe.device == "XMNEW"] == ["g-s", "g-d", "g-b"]
    assert "v(xdut.newnet)" in setup.vectors


def test_core_with_other_pins_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(NETLIST.read_text().replace("XI XO OUT EN VDD1 VDD VSS\n", "XI XO OUT EN VDD1 VDD VSS VBN\n", 1))
    with pytest.raises(enable.EnableError) as error:
        enable.setup(netlist, "pierce_cascode")
    print(error.value)
    assert "(an unknown pin VBN), but a testbench takes XI XO EN VDD1 VDD VSS with or without OUT" in str(error.value)


def with_pins(folder, pins):
    """The buffered case core with its pin list replaced."""
    path = folder / "core.spice"
    path.write_text(BUFFERED.read_text().replace(f".subckt pierce_cascode {BUFFERED_PINS}\n",
                                                 f".subckt pierce_cascode {pins}\n", 1))
    return path


def dut_line(netlist):
    setup = enable.setup(netlist, "pierce_cascode")
    deck = enable.render_deck(BENCH, netlist, setup, kit.corner_named("typical"), Path("/r/res.inc"), 1.2)
    [line] = [line for line in deck.splitlines() if line.startswith("XDUT ")]
    return line


@pytest.mark.parametrize("pins, line", [
    (BUFFERED_PINS, "XDUT XI XO OUT EN VDD1 VDD 0 pierce_cascode"),
    ("XI XO EN VDD1 VDD VSS", "XDUT XI XO EN VDD1 VDD 0 pierce_cascode"),
    ("VSS OUT EN XO XI VDD1 VDD", "XDUT 0 OUT EN XO XI VDD1 VDD pierce_cascode"),
    ("XI XO EN VDD1 VDD VSS OUT", "XDUT XI XO EN VDD1 VDD 0 OUT pierce_cascode"),
])
def test_dut_line_follows_the_pins(pins, line, tmp_path):
    found = dut_line(with_pins(tmp_path, pins))
    print(f"{pins}: {found}")
    assert found == line


def test_out_pin_changes_only_the_vector_of_out(tmp_path):
    buffered = enable.setup(BUFFERED, "pierce_cascode")
    plain = enable.setup(with_pins(tmp_path, "XI XO EN VDD1 VDD VSS"), "pierce_cascode")
    print(f"{len(buffered.probes)} probes, {len(buffered.vectors)} vectors, OUT {'v(out)' in buffered.vectors}")
    assert buffered.devices == plain.devices
    assert buffered.vectors == [name.replace("v(xdut.out)", "v(out)") for name in plain.vectors]
    assert buffered.probes == [enable.Probe(probe.device, probe.pair, probe.gate,
                                            "v(out)" if probe.other == "v(xdut.out)" else probe.other)
                               for probe in plain.probes]
    assert [probe.other for probe in buffered.probes if probe.device == "XMOBP"] == ["v(vdd)", "v(out)", "v(vdd)"]


@pytest.mark.parametrize("pins, words", [
    ("XI OUT EN VDD1 VDD VSS", "(no XO)"),
    ("XI XO OUT EN VDD1 VDD VSS TEST", "(an unknown pin TEST)"),
])
def test_core_with_out_but_other_pins_fails(pins, words, tmp_path):
    with pytest.raises(enable.EnableError) as error:
        enable.setup(with_pins(tmp_path, pins), "pierce_cascode")
    print(error.value)
    assert f"has pins {pins} {words}, but a testbench takes XI XO EN VDD1 VDD VSS with or without OUT" in \
        str(error.value)


def rendered(operating_point=False, bench=BENCH):
    setup = enable.setup(NETLIST, "pierce_cascode")
    deck = enable.render_deck(bench, NETLIST, setup, kit.corner_named("typical"), Path("/r/res.inc"), 1.2,
                              operating_point)
    return setup, deck.splitlines()


def test_deck_is_the_bench():
    setup, deck = rendered()
    bench = BENCH.read_text().splitlines()
    replaced = (enable.RESONATOR_LINE, enable.VDD1_LINE, enable.VDD_LINE, enable.EN_LINE, enable.DUT_LINE,
                enable.TRAN_LINE, enable.PROBE_LINE)
    kept = [line for line in bench if line.strip() not in replaced]
    print(f"{len(bench)} bench lines, {len(kept)} kept, {len(deck)} deck lines")
    position = 0
    for line in kept:
        position = deck.index(line, position) + 1
    assert deck[0] == bench[0]
    assert ".option method=trap" in deck and ".option num_threads=1" in deck
    assert "VEN EN 0 pwl(0 0 1e-08 0 1.01e-08 1.2)" in deck
    assert "XDUT XI XO OUT EN VDD1 VDD 0 pierce_cascode" in deck
    assert f"wrdata enable.txt {' '.join(setup.vectors)}" in deck

    # fixed run length, maximum step at most 1 ns
    tran = [line.split() for line in deck if line.startswith("tran ")]
    assert len(tran) == 1
    step, stop, start, largest = (float(word) for word in tran[0][1:])
    assert (stop, start) == (pytest.approx(2.01e-6), 0) and largest <= 1e-9


def test_operating_point_deck():
    _, deck = rendered(operating_point=True)
    print("\n".join(deck[-12:]))
    assert "VEN EN 0 1.2" in deck and "op" in deck
    assert not any(line.startswith(("tran", "wrdata")) or "pwl" in line for line in deck)


def test_bench_with_a_stray_placeholder_fails(tmp_path):
    bench = tmp_path / "enable.sp"
    bench.write_text(BENCH.read_text().replace("CRES XI XO {c0}", "CRES XI XO {c0}\nRLOAD XO 0 {vdd}"))
    with pytest.raises(enable.EnableError, match="cannot render"):
        rendered(bench=bench)
    bench.write_text(BENCH.read_text().replace("tran 1n 2010n 0 1n", "tran 1n 5000n 0 1n"))
    with pytest.raises(enable.EnableError, match="'tran 1n 2010n 0 1n' is there 0 times"):
        rendered(bench=bench)


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(enable.EnableError) as error:
        enable.simulate(NETLIST, "pierce_cascode", "typical", RESONATOR, tmp_path, ngspice="no-such-ngspice")
    print(error.value)
    assert "ngspice not found" in str(error.value)


# real runs

def test_final_bias_matches_the_enabled_operating_point(tmp_path):
    transient = enable.simulate(NETLIST, "pierce_cascode", "typical", RESONATOR, tmp_path / "tran")
    print(f"transient at typical in {transient.seconds:.1f} s: settles in {transient.settling.time * 1e9:.1f} ns "
          f"({transient.settling.signal}), VBN {transient.vbn:.5f} V, VBP {transient.vbp:.5f} V, "
          f"I(VDD1) {transient.idd1 * 1e3:.5f} mA, gate {transient.gate}")
    point = enable.operating_point(NETLIST, "pierce_cascode", "typical", RESONATOR, tmp_path / "op")
    print(f"operating point: VBN {point['vbn']:.5f} V, VBP {point['vbp']:.5f} V, I(VDD1) {point['idd1'] * 1e3:.5f} mA")
    assert transient.settling.settled
    assert transient.vbn == pytest.approx(point["vbn"], abs=1e-3)
    assert transient.vbp == pytest.approx(point["vbp"], abs=1e-3)
    assert transient.idd1 == pytest.approx(point["idd1"], rel=0.01)

    # every MOS of the netlist has a gate peak
    mos = [name for name, device in read_subcircuit(NETLIST, "pierce_cascode").devices.items()
           if device.model in (kit.NMOS, kit.PMOS)]
    assert list(transient.devices) == mos
    assert all(0 <= peak.value < 5 for peak in transient.devices.values())


def test_command_fails_on_a_listed_corner_that_passes(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("project:cascode:enable:typical  listed for this test\n")
    code = cli.main(["enable", "--corners", "typical", "--workers", "1", "--folder", str(tmp_path / "runs"),
                     "--pending", str(pending), "--root", str(ROOT)])
    printed = capsys.readouterr().out
    with capsys.disabled():
        print(printed)
    summary = json.loads((tmp_path / "runs" / enable.SUMMARY).read_text())
    row = summary["corners"]["typical"]
    assert code == 1 and "enable: FAIL" in printed
    assert "listed miss passes: typical" in printed
    assert row["misses"] == [] and summary["failed"] is True
    assert (tmp_path / "runs" / "typical" / enable.WAVEFORM).is_file()


# The self-biased cell has a state with no current. After a slow VDD1 ramp with
# EN already high, only the weak start-up devices XMSUN and XMSUP lead it out.
SOURCE_CURRENT = "@n.xdut.xmsrc.nsg13_lv_pmos[ids]"


@pytest.mark.parametrize("corner", ["typical", "ss_wcs_cold"])
def test_start_up_devices_leave_the_state_without_current(corner, tmp_path):
    # The header source carries the core and the cell, while the reference, the
    # divider and the detector draw VDD1 current of their own in either state,
    # so the state without current is read from the header alone.
    text = NETLIST.read_text()
    without = tmp_path / "without_start_up.spice"
    without.write_text("\n".join(line for line in text.splitlines()
                                 if line.split()[:1] not in (["XMSUN"], ["XMSUP"])) + "\n")
    assert without.read_text().count("\n") == text.count("\n") - 2

    finals, headers = {}, {}
    for label, netlist in (("with", NETLIST), ("without", without)):
        bench_setup, deck, init = enable.prepare(netlist, "pierce_cascode", kit.corner_named(corner), RESONATOR,
                                                 1.2, False, BENCH)

        # ramp VDD1 over 1 us with EN high from the start, and write the header current
        deck = deck.replace("VDD1 VDD1 0 1.2\n", "VDD1 VDD1 0 pwl(0 0 10n 0 1.01u 1.2)\n", 1)
        deck = deck.replace("VEN EN 0 pwl(0 0 1e-08 0 1.01e-08 1.2)\n", "VEN EN 0 1.2\n", 1)
        vectors = bench_setup.vectors + [SOURCE_CURRENT]
        deck = deck.replace(f"wrdata {enable.WAVEFORM} {' '.join(bench_setup.vectors)}",
                            f"wrdata {enable.WAVEFORM} {' '.join(vectors)}", 1)
        deck = deck.replace("\ntran ", f"\nsave all {SOURCE_CURRENT}\ntran ", 1)
        assert "pwl(0 0 10n" in deck and "VEN EN 0 1.2\n" in deck and f"save all {SOURCE_CURRENT}" in deck
        folder = enable.spice.run(deck, tmp_path / label, init=init, error=enable.EnableError)
        time, waveforms = enable.read_waveform(folder / enable.WAVEFORM, vectors)
        finals[label] = enable.final_value(time, -waveforms["i(vdd1)"])
        headers[label] = enable.final_value(time, abs(waveforms[SOURCE_CURRENT]))
        print(f"{corner}, {label} start-up devices: I(VDD1) {finals[label] * 1e3:.4f} mA, "
              f"header {headers[label] * 1e3:.4f} mA at 2 us")

    assert finals["with"] > 0.4e-3
    assert abs(headers["without"]) < 1e-6


def test_supply_peaks_are_the_largest_step_means():
    idd1 = flat(1e-3)
    idd1[TIME.size // 2] = 3e-3
    idd = flat(0.1e-3)
    idd[TIME.size // 4] = 0.5e-3
    waveforms = {"v(xdut.vbn)": flat(0.7), "v(xdut.vbp)": flat(0.2), "i(vdd1)": -idd1, "i(vdd)": -idd}
    setup = enable.Setup("core", [], ["XM1"], [enable.Probe("XM1", "g-s", "v(xdut.vbn)", None)], VECTORS)
    found = enable.figures("typical", TIME, waveforms, setup)

    # one sample at 3 mA beside 1 mA gives a step mean of 2 mA, and 0.5 mA beside 0.1 mA gives 0.3 mA
    print(f"peak I(VDD1) {found.peak_idd1 * 1e3:.6f} mA, by hand 2 mA; "
          f"peak I(VDD) {found.peak_idd * 1e3:.6f} mA, by hand 0.3 mA")
    assert found.peak_idd1 == pytest.approx(2e-3, rel=1e-12)
    assert found.peak_idd == pytest.approx(0.3e-3, rel=1e-12)
