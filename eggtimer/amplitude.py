"""Amplitude loop of the cascoded core"""

import json
import math
import sys
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from eggtimer import cellbench, enable, envelope, kit, outpin, pending, project, spice
from eggtimer.netlist import NetlistError, bench_nets, read_subcircuit
from eggtimer.text import print_table

TRANSIENT_BENCH = "amplitude.sp"
BIAS_BENCH = "settled_bias.sp"
DETECTOR_BENCH = "detector.sp"
WAVEFORM = "amplitude.txt"
DETECTOR_WAVEFORM = "detector.txt"
OUTPUT = "run.out"
SUMMARY = "summary.json"
RESONATOR = "resonator_1p05.inc"

# EN edge, kick and run length
EDGE = 10e-9
STOP = 2210e-9
PERIOD = 1 / 1.05e9

# Settled window, a count of cycles that must outlast the slowest ringing of the
# loop. The limit cycle of the review's AR-1 had a period of about 200 ns.
WINDOW_CYCLES = 300
RINGING = 200e-9
BAND = 0.01
CURRENT_WINDOW = 100e-9

# resonator damped once OUT runs, so the clock must stop
DAMP_AT = 1700e-9
DAMP_RISE = 20e-9
DAMP_FACTOR = 1000
STOP_WITHIN = 100e-9
# Mismatch sample 3 at ss_wcs_cold leaves OB resting at 0.72 V once the swing
# has gone, which held OUT high when the latch was not cleared by VAL (review BR-1).
STOP_CASES = "ss_wcs_cold:3"
STOP_WAVES = ("v(xo)", "v(out)")
STOP_WAVEFORM = "stop.txt"

# detector burst
BURST = 50e-9
BURST_STOP = 350e-9
BURST_AMPLITUDE = 0.36
ATTACK_WINDOW = 50e-9
ATTACK_FRACTION = 0.9

# targets of the design
TARGETS = {"im_peak_a": 1.35e-3, "swing_v": 0.350, "overshoot": 0.05, "t90_s": 1.5e-6, "gate_v": 1.32,
           "attack_s": 30e-9, "buffer_a": 0.3e-3}

PINS = ("XI", "XO")
CHECKS = ("check_im_max", "check_im_min", "check_cm_pp", "check_xi_pp", "check_xo_pp", "check_idd1", "check_idd",
          "check_out_avg", "check_out_rise", "check_out_fall", "check_out_first")
CHECK_TOLERANCE = 0.02

# Edge times from ngspice's interpolation on its own steps scatter by a few
# picoseconds from edge to edge, so the last edge is held to the largest more loosely.
EDGE_TOLERANCE = 0.1
FIRST_TOLERANCE = 1e-4
EDGE_PERIODS = 20
DUTY_TOLERANCE = 0.02
HEADROOM_DEVICES = ("XM1", "XM1C", "XM2", "XM2C", "XMSRC")
MEANS = {"VP": "v(xdut.vp)", "VG": "v(xdut.vg)", "VBN": "v(xdut.vbn)", "VBP": "v(xdut.vbp)"}
WAVES = ("v(xi)", "v(xo)", "v(out)", "im", "idd1", "idd", *MEANS.values())
PENDING_KEY = "project:cascode:amplitude:"
OUT_KEY = "project:cascode:out:"
OUT_MISS = "OUT miss"
MISS = "amplitude miss"

# lines of the benches that a run of the tool replaces
RESONATOR_LINE = ".include $ROOT/build/resonators/resonator_1p05.inc"
VDD1_LINE = "VDD1 VDD1 0 {vdd}"
VDD_LINE = "VDD VDD 0 {vdd}"
EN_EDGE_LINE = "VEN EN 0 pwl(0 0 10n 0 10.1n {vdd})"
EN_HIGH_LINE = "VEN EN 0 {vdd}"
DUT_LINE = "XDUT XI XO EN VDD1 VDD 0 pierce_cascode"
TRANSIENT_DUT_LINE = "XDUT XI XO OUT EN VDD1 VDD 0 pierce_cascode"
PROBE_LINE = "wrdata amplitude.txt {probes}"
PEAKS_LINE = "{peaks}"
RM_LINE = "RM MB MK {rm}"
MEASURES_LINE = "{measures}"
VP_LINE = "VPF xdut.vp 0 {vp}"
VG_LINE = "VGF xdut.vg 0 {vg}"
HEADROOM_LINE = "{headroom}"
BURST_LINE = "VBURST DRIVE 0 sin(0 {amplitude} {fs} 50n)"
PLACEHOLDERS = ("{vdd}", "{probes}", "{peaks}", "{measures}", "{vp}", "{vg}", "{headroom}", "{amplitude}", "$ROOT")


class AmplitudeError(spice.SpiceError):
    pass


@dataclass
class Loop:
    """Figures of one kicked transient and its settled bias."""
    corner: str
    seed: int | None
    im_settled: float
    im_peak: float
    overshoot: float
    swings: dict
    t90: float
    idd1: float
    idd1_peak: float
    means: dict
    gate: enable.GatePeak
    settled: bool
    deviation: float
    settled_by: str = "Im"
    change: float = 0.0
    headroom: dict = field(default_factory=dict)
    disagreements: list = field(default_factory=list)
    seconds: float = 0.0
    misses: list = field(default_factory=list)
    clock: outpin.Clock | None = None
    buffer: float = math.nan
    out_misses: list = field(default_factory=list)

    @property
    def label(self):
        return self.corner if self.seed is None else f"{self.corner}:{self.seed}"

    @property
    def smaller(self):
        return envelope.smaller_swing(self.swings)


# decks

def models(corner, seed):
    lines = kit.model_lines(corner, mismatch=seed is not None)
    return lines + ([f".option seed={seed}"] if seed is not None else [])


def peak_lines(probes):
    """ngspice lines that echo the largest |V(g) - V(x)| of every probe over the run."""
    lines = []
    for number, probe in enumerate(probes):
        gate = "0" if probe.gate is None else probe.gate
        other = "0" if probe.other is None else probe.other
        lines += [f"let peak{number} = vecmax(abs({gate} - {other}))", f'echo "peak{number} = $&peak{number}"']
    return lines


def measure_lines(vdd):
    """ngspice's own measures of the figures that the waveform gives, for the cross-check."""
    window = f"from={STOP - WINDOW_CYCLES * PERIOD:.10g} to={STOP:.10g}"
    cycle = f"from={STOP - PERIOD:.10g} to={STOP:.10g}"
    current = f"from={STOP - CURRENT_WINDOW:.10g} to={STOP:.10g}"
    low, high = outpin.LOWER * vdd, outpin.UPPER * vdd

    # The OUT edges are timed on the first rising and falling edge some periods
    # before the end, each from its own start, so a run that ends inside an edge
    # cannot pair the start of one edge with the end of another.
    edges = STOP - EDGE_PERIODS * PERIOD
    lines = ["let vcm = v(ma) - v(mb)", "meas tran check_im_max max im", "meas tran check_im_min min im",
             f"meas tran check_cm_pp pp vcm {window}", f"meas tran check_xi_pp pp v(xi) {cycle}",
             f"meas tran check_xo_pp pp v(xo) {cycle}", f"meas tran check_idd1 avg idd1 {current}",
             f"meas tran check_idd avg idd {current}", f"meas tran check_out_avg avg v(out) {window}",
             f"meas tran rise_start when v(out)={low:.10g} rise=1 td={edges:.10g}",
             f"meas tran rise_end when v(out)={high:.10g} rise=1 td=$&rise_start",
             f"meas tran fall_start when v(out)={high:.10g} fall=1 td={edges:.10g}",
             f"meas tran fall_end when v(out)={low:.10g} fall=1 td=$&fall_start",
             "let check_out_rise = rise_end - rise_start", "let check_out_fall = fall_end - fall_start",
             f"meas tran out_first when v(out)={outpin.MIDDLE * vdd:.10g} cross=1", "let check_out_first = out_first"]
    return lines + [f'echo "{name} = $&{name}"' for name in CHECKS]


def core_swaps(netlist, bench_setup, corner, resonator, vdd, seed):
    """Lines of the transient that set the models, the supplies, the EN edge and the core."""
    return {
        RESONATOR_LINE: [*models(corner, seed), f".include {resonator}", f".include {netlist}"],
        VDD1_LINE: [f"VDD1 VDD1 0 {vdd:.10g}"],
        VDD_LINE: [f"VDD VDD 0 {vdd:.10g}"],
        EN_EDGE_LINE: [f"VEN EN 0 pwl(0 0 {EDGE:.10g} 0 {EDGE + enable.RISE:.10g} {vdd:.10g})"],
        TRANSIENT_DUT_LINE: [f"XDUT {' '.join(bench_setup.nets)} {bench_setup.subckt}"],
    }


def transient_deck(bench, netlist, bench_setup, corner, resonator, vdd, seed=None):
    swaps = core_swaps(netlist, bench_setup, corner, resonator, vdd, seed)
    swaps.update({
        PROBE_LINE: [f"wrdata {WAVEFORM} {' '.join(WAVES)}"],
        PEAKS_LINE: peak_lines(bench_setup.probes),
        MEASURES_LINE: measure_lines(vdd),
    })
    return spice.render(bench, swaps, AmplitudeError, PLACEHOLDERS)


def stop_cases(text):
    """(corner, seed) pairs from CORNER or CORNER:SEED entries separated by commas."""
    found = []
    for entry in (word.strip() for word in text.split(",")):
        if not entry:
            continue
        name, _, seed = entry.partition(":")
        try:
            number = int(seed) if seed else None
        except ValueError:
            raise AmplitudeError(f"--stop-cases {text}: {entry!r} is not CORNER or CORNER:SEED") from None
        found.append((kit.select_corners(name)[0], number))
    return found


def stop_deck(bench, netlist, bench_setup, corner, resonator, vdd, seed=None):
    """The transient with R_M raised a thousandfold from DAMP_AT, which stops the oscillation."""
    swaps = core_swaps(netlist, bench_setup, corner, resonator, vdd, seed)
    swaps.update({
        RM_LINE: [f"VDAMP DAMP 0 pwl(0 0 {DAMP_AT:.10g} 0 {DAMP_AT + DAMP_RISE:.10g} 1)",
                  f"BRM MB MK I = v(MB, MK) / ({{rm}} * (1 + {DAMP_FACTOR} * v(DAMP)))"],
        PROBE_LINE: [f"wrdata {STOP_WAVEFORM} {' '.join(STOP_WAVES)}"],
        PEAKS_LINE: [],
        MEASURES_LINE: [f"meas tran out_last when v(out)={outpin.MIDDLE * vdd:.10g} cross=last",
                        "let check_out_last = out_last", 'echo "check_out_last = $&check_out_last"'],
    })
    return spice.render(bench, swaps, AmplitudeError, PLACEHOLDERS)


def dut_line(netlist, subckt):
    try:
        nets = bench_nets(netlist, subckt)
    except NetlistError as error:
        raise AmplitudeError(str(error)) from None
    return f"XDUT {' '.join(nets)} {subckt}"


def headroom_lines(devices):
    lines = []
    for name, model in devices:
        inner = f"@n.xdut.{name.lower()}.{kit.INNER[model]}"
        key = f"headroom_{name.lower()}"
        lines += [f"let {key} = abs({inner}[vds]) - abs({inner}[vdss])", f'echo "{key} = $&{key}"']
    return lines


def bias_deck(bench, netlist, subckt, corner, vdd, vp, vg, devices, seed=None):
    swaps = {
        VDD1_LINE: [*models(corner, seed), f".include {netlist}", f"VDD1 VDD1 0 {vdd:.10g}"],
        VDD_LINE: [f"VDD VDD 0 {vdd:.10g}"],
        EN_HIGH_LINE: [f"VEN EN 0 {vdd:.10g}"],
        DUT_LINE: [dut_line(netlist, subckt)],
        VP_LINE: [f"VPF xdut.vp 0 {vp:.10g}"],
        VG_LINE: [f"VGF xdut.vg 0 {vg:.10g}"],
        HEADROOM_LINE: headroom_lines(devices),
    }
    return spice.render(bench, swaps, AmplitudeError, PLACEHOLDERS)


def detector_deck(bench, netlist, subckt, corner, resonator, vdd, amplitude, seed=None):
    swaps = {
        RESONATOR_LINE: [*models(corner, seed), f".include {resonator}", f".include {netlist}"],
        VDD1_LINE: [f"VDD1 VDD1 0 {vdd:.10g}"],
        VDD_LINE: [f"VDD VDD 0 {vdd:.10g}"],
        EN_HIGH_LINE: [f"VEN EN 0 {vdd:.10g}"],
        DUT_LINE: [dut_line(netlist, subckt)],
        BURST_LINE: [f"VBURST DRIVE 0 sin(0 {amplitude:.10g} {{fs}} {BURST:.10g})"],
    }
    return spice.render(bench, swaps, AmplitudeError, PLACEHOLDERS)


# figures

def motional_capacitance(resonator):
    """C_m of the resonator include, from its .param line."""
    for line in Path(resonator).read_text().splitlines():
        words = line.split()
        if words[:2] == [".param", "cm"] and len(words) == 4 and words[2] == "=":
            try:
                return float(words[3])
            except ValueError:
                break
    raise AmplitudeError(f"{resonator}: no .param cm = VALUE line")


def echoed(folder, names):
    try:
        return spice.echoed(Path(folder) / OUTPUT, names)
    except spice.SpiceError as error:
        raise AmplitudeError(f"{folder}: {error}") from None


def read(path, vectors, stop):
    try:
        return envelope.read_waveform(path, vectors, stop)
    except spice.SpiceError as error:
        raise AmplitudeError(str(error)) from None


def loop_figures(corner, seed, time, waves, peaks):
    """Settled and peak motional current, swings, time to 90 %, supply and bias of one run."""
    start = EDGE
    middles, current = envelope.cycle_amplitude(time, waves["im"], PERIOD, start)
    found = envelope.settled_value(middles, current, WINDOW_CYCLES, BAND, RINGING)
    peak = envelope.envelope_peak(middles, current, found.value)

    # swing of each pin and the later of their 90 % times
    swings, times, unsettled = {}, [], {}
    deviations, changes = {"Im": found.deviation}, {"Im": found.change}
    if not found.settled:
        unsettled["Im"] = max(found.deviation, found.change)
    for pin in PINS:
        pin_middles, swing = envelope.cycle_envelope(time, waves[f"v({pin.lower()})"], PERIOD, start)
        pin_found = envelope.settled_value(pin_middles, swing, WINDOW_CYCLES, BAND, RINGING)
        swings[pin] = pin_found.least
        times.append(envelope.time_to_fraction(pin_middles, swing, pin_found.value, EDGE))
        deviations[pin], changes[pin] = pin_found.deviation, pin_found.change
        if not pin_found.settled:
            unsettled[pin] = max(pin_found.deviation, pin_found.change)
    window = WINDOW_CYCLES * PERIOD
    means = {name: envelope.settled_mean(time, waves[vector], window) for name, vector in MEANS.items()}
    worst = max(unsettled, key=unsettled.get) if unsettled else "Im"
    return Loop(corner, seed, found.value, envelope.largest_magnitude(waves["im"]), peak.overshoot, swings,
                max(times), envelope.settled_mean(time, waves["idd1"], CURRENT_WINDOW),
                envelope.step_peak(time, waves["idd1"]), means, enable.largest(peaks), not unsettled,
                deviations[worst], settled_by=worst, change=changes[worst])


def out_figures(time, waves, vdd):
    """The OUT clock over the settled window, the buffer's current and their misses.

    A clock that cannot be measured, for example one that never toggles, is a
    miss of its run rather than an error, so that its row can be listed.
    """
    buffer = envelope.settled_mean(time, waves["idd"], CURRENT_WINDOW)
    try:
        found = outpin.clock_figures(time, waves["v(out)"], waves["v(xo)"], vdd, EDGE,
                                     STOP - WINDOW_CYCLES * PERIOD, STOP, PERIOD)
    except outpin.OutpinError as error:
        return None, buffer, [f"OUT cannot be measured: {error}"]
    found_misses = outpin.misses(found)
    if not buffer <= TARGETS["buffer_a"]:
        found_misses.append(f"buffer current {buffer * 1e3:.4f} mA from VDD, target {TARGETS['buffer_a'] * 1e3:g} mA")
    return found, buffer, found_misses


@dataclass
class Stop:
    """OUT after the resonator is damped."""
    corner: str
    before: int
    quiet: float
    last_edge: float
    after: float
    check: float = math.nan
    misses: list = field(default_factory=list)


def stop_figures(corner, time, out, xo, vdd, damp_at=DAMP_AT):
    """OUT edges before the damping, the time XO falls below 100 mVpp, OUT's last edge, and its highest level
    from STOP_WITHIN after that time to the end of the run."""
    try:
        time, out = envelope.checked(time, out)
        _, xo = envelope.checked(time, xo)
        middles, swing = envelope.cycle_envelope(time, xo, PERIOD, damp_at)
    except envelope.EnvelopeError as error:
        raise AmplitudeError(f"{corner}: {error}") from None
    moments, _ = outpin.crossings(time, out, outpin.MIDDLE * vdd)
    before = int(np.count_nonzero((moments > EDGE) & (moments < damp_at)))
    low = np.flatnonzero(swing < outpin.TARGETS["first_swing_v"])
    quiet = float(middles[low[0]] + PERIOD / 2) if low.size else math.nan
    last = float(moments[-1]) if moments.size else math.nan
    if low.size and quiet + STOP_WITHIN >= time[-1]:
        raise AmplitudeError(f"{corner}: XO falls below 100 mVpp at {quiet:.6g} s, too late in a run that ends at "
                             f"{time[-1]:.6g} s to judge OUT {STOP_WITHIN * 1e9:g} ns later")
    after = outpin.highest(time, out, quiet + STOP_WITHIN, time[-1]) if low.size else math.nan
    return Stop(corner, before, quiet, last, after)


def stop_misses(stop, vdd):
    """Texts of what the stopped run misses, empty for a pass."""
    found = []
    if stop.before < 2 * outpin.MIN_PERIODS:
        found.append(f"OUT gives {stop.before} edges before the resonator is damped, so the stop proves nothing")
    if not math.isfinite(stop.quiet):
        found.append("XO still swings 100 mVpp or more at the end of the run")
        return found
    quiet = outpin.TARGETS["quiet_vdd"] * vdd
    if stop.after > quiet:
        found.append(f"OUT reaches {stop.after * 1e3:.1f} mV from {STOP_WITHIN * 1e9:g} ns after XO falls below "
                     f"100 mVpp ({(stop.quiet - DAMP_AT) * 1e9:.1f} ns after the damping), target at most "
                     f"{quiet * 1e3:.0f} mV")
    return found


def stop_disagreement(stop):
    """Text of a disagreement between the waveform and ngspice on the last OUT edge, empty where they agree."""
    if math.isfinite(stop.check) and abs(stop.last_edge / stop.check - 1) <= FIRST_TOLERANCE:
        return ""
    return f"the waveform and ngspice disagree on the last OUT edge: {stop.last_edge:.6g} s and {stop.check!r} s"


def cross_check(loop, measured, cm):
    """Differences between the figures of the waveform and ngspice's own measures; a list of the ones too large.

    The motional current is checked against the charge of C_m, i = omega C_m V, and
    the swings against the peak-to-peak of the last period of the run, which lies
    within the settling band of the least cycle. A run that has not settled is a
    miss of its own, and only its peak is checked.
    """
    omega = 2 * np.pi / PERIOD
    pairs = (("peak motional current", loop.im_peak, max(abs(measured["check_im_max"]), abs(measured["check_im_min"]))),
             ("settled motional current", loop.im_settled, omega * cm * measured["check_cm_pp"] / 2),
             ("XI swing", loop.swings["XI"], measured["check_xi_pp"]),
             ("XO swing", loop.swings["XO"], measured["check_xo_pp"]),
             ("settled I(VDD1)", loop.idd1, measured["check_idd1"]))
    if not loop.settled:
        pairs = pairs[:1]
    pairs = [(name, value, check, CHECK_TOLERANCE) for name, value, check in pairs]

    # OUT: the buffer current, the duty cycle against the mean level, the last edges against the largest
    if loop.clock is not None and loop.settled:
        pairs += [("buffer current", loop.buffer, measured["check_idd"], CHECK_TOLERANCE),
                  ("first OUT edge", loop.clock.first_edge, measured["check_out_first"], FIRST_TOLERANCE),
                  ("largest OUT rise time", loop.clock.rise, measured["check_out_rise"], EDGE_TOLERANCE),
                  ("largest OUT fall time", loop.clock.fall, measured["check_out_fall"], EDGE_TOLERANCE)]
    found = []
    for name, value, check, tolerance in pairs:
        if not (np.isfinite(check) and check != 0):
            found.append(f"{name}: ngspice measured {check!r}")
        elif abs(value / check - 1) > tolerance:
            found.append(f"{name}: {value:.5g} from the waveform, {check:.5g} from ngspice "
                         f"({value / check - 1:+.2%}, at most {tolerance:.0%})")
    if loop.clock is not None and loop.settled:
        duty = (loop.clock.duty_least + loop.clock.duty_greatest) / 2
        level = measured["check_out_avg"] / loop.clock.vdd
        if not (np.isfinite(level) and abs(duty - level) <= DUTY_TOLERANCE):
            found.append(f"OUT duty cycle: {duty:.2%} from the edges, a mean level of {level:.2%} of VDD from "
                         f"ngspice (at most {DUTY_TOLERANCE:.0%} apart)")
    return found


def attack_time(time, pk, burst=BURST, window=ATTACK_WINDOW, fraction=ATTACK_FRACTION):
    """Time from the burst to the moment PK has covered the fraction of its fall."""
    before = time < burst
    if before.sum() < 2 or time[-1] - burst < 2 * window:
        raise AmplitudeError(f"the detector run of {time[-1] * 1e9:.4g} ns does not hold the burst at "
                             f"{burst * 1e9:g} ns and a final window of {window * 1e9:g} ns")
    initial = float(pk[before][-1])
    final = enable.final_value(time, pk, window)
    fall = initial - final
    if not fall > 0:
        raise AmplitudeError(f"PK does not fall after the burst ({initial:.4f} V before, {final:.4f} V after)")
    target = initial - fraction * fall
    after = np.flatnonzero((time >= burst) & (pk <= target))
    if after.size == 0:
        raise AmplitudeError(f"PK never covers {fraction:.0%} of its fall")
    index = int(after[0])
    if index == 0 or time[index - 1] < burst:
        return float(time[index] - burst)
    ratio = (pk[index - 1] - target) / (pk[index - 1] - pk[index])
    return float(time[index - 1] + ratio * (time[index] - time[index - 1]) - burst)


def misses(loop):
    found = []
    figures = {"settled motional current": loop.im_settled, "peak motional current": loop.im_peak,
               "overshoot": loop.overshoot, "time to 90 %": loop.t90, "device voltage": loop.gate.value,
               **{f"{pin} swing": value for pin, value in loop.swings.items()},
               **{f"{device} headroom": value for device, value in loop.headroom.items()}}
    for name, value in figures.items():
        if not np.isfinite(value):
            found.append(f"{name} is {value!r}, not a number that can be judged")
    if found:
        return found
    if not loop.settled:
        found.append(f"the {loop.settled_by} envelope has not settled, {loop.deviation:.2%} off its mean over the "
                     f"last {WINDOW_CYCLES} cycles (band {BAND:.0%}) and {loop.change:.2%} of change over the last "
                     f"{envelope.CHANGE_CYCLES} (limit {envelope.CHANGE_LIMIT:.0%})")
    if loop.im_peak > TARGETS["im_peak_a"]:
        found.append(f"peak motional current {loop.im_peak * 1e3:.3f} mA, target {TARGETS['im_peak_a'] * 1e3:g} mA")
    pin, swing = loop.smaller
    if swing < TARGETS["swing_v"]:
        found.append(f"swing {swing * 1e3:.1f} mVpp on {pin}, target {TARGETS['swing_v'] * 1e3:g} mVpp")
    if loop.overshoot > TARGETS["overshoot"]:
        found.append(f"overshoot {loop.overshoot:.2%}, target {TARGETS['overshoot']:.0%}")
    if loop.t90 > TARGETS["t90_s"]:
        found.append(f"90 % of the envelope {loop.t90 * 1e6:.3f} us after EN, target {TARGETS['t90_s'] * 1e6:g} us")
    if loop.gate.value > TARGETS["gate_v"]:
        found.append(f"{loop.gate.value:.3f} V across {loop.gate.device} {loop.gate.pair}, "
                     f"target {TARGETS['gate_v']:g} V")
    for device, value in loop.headroom.items():
        if value < 0:
            found.append(f"{device} {value * 1e3:+.1f} mV out of saturation at the settled bias")
    return found


def judged(loop, disagreements):
    """The misses of a run, with every disagreement of the cross-check among them."""
    return misses(loop) + [f"the waveform and ngspice disagree on the {text}" for text in disagreements]


CHECK_KEY = "cross-check:"


# runs

def stack_devices(netlist, subckt):
    try:
        core = read_subcircuit(netlist, subckt)
    except NetlistError as error:
        raise AmplitudeError(str(error)) from None
    devices = []
    for name in HEADROOM_DEVICES:
        device = core.devices.get(name.upper()) or core.devices.get(name)
        if device is None or device.model not in kit.INNER:
            raise AmplitudeError(f"{netlist}: {subckt} has no MOS {name}")
        devices.append((name, device.model))
    return devices


def simulate(netlist, subckt, corner, resonator, folder, seed=None, vdd=1.2, ngspice="ngspice", benches=None):
    """Kicked transient, then the settled bias, of one corner or mismatch sample."""
    benches = cellbench.bench_folder(benches)
    netlist, resonator = Path(netlist).resolve(), Path(resonator).resolve()
    if not resonator.is_file():
        raise AmplitudeError(f"{resonator}: no resonator include (run make models)")
    try:
        bench_setup = enable.setup(netlist, subckt)
        init = kit.spiceinit()
    except (enable.EnableError, kit.KitError) as error:
        raise AmplitudeError(str(error)) from None
    devices = stack_devices(netlist, subckt)
    folder = Path(folder)
    start = clock.monotonic()

    # transient with the resonator
    if "OUT" not in bench_setup.nets:
        raise AmplitudeError(f"{netlist}: {subckt} has no pin OUT, which the transient loads with the buffer's load")
    deck = transient_deck(benches / TRANSIENT_BENCH, netlist, bench_setup, corner, resonator, vdd, seed)
    spice.run(deck, folder / "transient", ngspice, init=init, error=AmplitudeError)
    time, waves = read(folder / "transient" / WAVEFORM, list(WAVES), STOP)
    values = echoed(folder / "transient", [f"peak{number}" for number in range(len(bench_setup.probes))] +
                    list(CHECKS))
    peaks = [enable.GatePeak(values[f"peak{number}"], probe.device, probe.pair)
             for number, probe in enumerate(bench_setup.probes)]
    try:
        loop = loop_figures(corner.name, seed, time, waves, peaks)
    except envelope.EnvelopeError as error:
        raise AmplitudeError(f"{folder / 'transient'}: {error}") from None
    loop.clock, loop.buffer, loop.out_misses = out_figures(time, waves, vdd)
    disagreements = cross_check(loop, values, motional_capacitance(resonator))

    # operating point at the settled VP and VG
    deck = bias_deck(benches / BIAS_BENCH, netlist, subckt, corner, vdd, loop.means["VP"], loop.means["VG"], devices,
                     seed)
    spice.run(deck, folder / "bias", ngspice, init=init, error=AmplitudeError)
    figures = echoed(folder / "bias", [f"headroom_{name.lower()}" for name, _ in devices])
    loop.headroom = {name: figures[f"headroom_{name.lower()}"] for name, _ in devices}
    loop.seconds = clock.monotonic() - start
    loop.disagreements = disagreements
    loop.misses = judged(loop, disagreements)
    return loop


def stopped(netlist, subckt, corner, resonator, folder, seed=None, vdd=1.2, ngspice="ngspice", benches=None):
    """The transient whose resonator is damped once OUT runs, and what OUT does then."""
    benches = cellbench.bench_folder(benches)
    netlist, resonator = Path(netlist).resolve(), Path(resonator).resolve()
    try:
        bench_setup = enable.setup(netlist, subckt)
        init = kit.spiceinit()
    except (enable.EnableError, kit.KitError) as error:
        raise AmplitudeError(str(error)) from None
    if "OUT" not in bench_setup.nets:
        raise AmplitudeError(f"{netlist}: {subckt} has no pin OUT, which the transient loads with the buffer's load")
    deck = stop_deck(benches / TRANSIENT_BENCH, netlist, bench_setup, corner, resonator, vdd, seed)
    spice.run(deck, folder, ngspice, init=init, error=AmplitudeError)
    time, waves = read(Path(folder) / STOP_WAVEFORM, list(STOP_WAVES), STOP)
    label = corner.name if seed is None else f"{corner.name}:{seed}"
    found = stop_figures(label, time, waves["v(out)"], waves["v(xo)"], vdd)
    found.check = echoed(folder, ["check_out_last"])["check_out_last"]
    found.misses = stop_misses(found, vdd)
    return found


def detector(netlist, subckt, corner, resonator, folder, amplitude=BURST_AMPLITUDE, vdd=1.2, ngspice="ngspice",
             benches=None):
    """Attack time of the detector at one corner, in s."""
    benches = cellbench.bench_folder(benches)
    netlist, resonator = Path(netlist).resolve(), Path(resonator).resolve()
    deck = detector_deck(benches / DETECTOR_BENCH, netlist, subckt, corner, resonator, vdd, amplitude)
    try:
        init = kit.spiceinit()
    except kit.KitError as error:
        raise AmplitudeError(str(error)) from None
    spice.run(deck, folder, ngspice, init=init, error=AmplitudeError)
    time, waves = read(Path(folder) / DETECTOR_WAVEFORM, ["v(xdut.pk)", "v(xi)"], BURST_STOP)
    return attack_time(time, waves["v(xdut.pk)"])


# verdict and report

def grouped(loops, misses_of):
    """One check per nominal run, and one for the samples of each corner, which stand or fall together."""
    found = [pending.Check(loop.label, not misses_of(loop), f"{loop.label}: {'; '.join(misses_of(loop))}", loop.label)
             for loop in loops if loop.seed is None]
    for corner in dict.fromkeys(loop.corner for loop in loops if loop.seed is not None):
        sampled = [loop for loop in loops if loop.seed is not None and loop.corner == corner]
        failing = [loop for loop in sampled if misses_of(loop)]
        text = "; ".join(f"seed {loop.seed}: {', '.join(misses_of(loop))}" for loop in failing)
        found.append(pending.Check(f"{corner}:samples", not failing,
                                   f"{corner}: {len(failing)} of {len(sampled)} samples miss: {text}",
                                   f"{corner} samples"))
    return found


def checks(loops, attacks):
    """Checks of the nominal runs, the samples of each corner as one, the bursts, and the cross-check.

    The cross-check has a check for every run whose key no pending row can hold.
    """
    found = grouped(loops, lambda loop: loop.misses)
    found += [pending.Check(f"{CHECK_KEY}{loop.label}", not loop.disagreements,
                            f"{loop.label}: the waveform and ngspice disagree: {'; '.join(loop.disagreements)}",
                            loop.label) for loop in loops]
    for corner, value in attacks.items():
        found.append(pending.Check(f"attack:{corner}", value <= TARGETS["attack_s"],
                                   f"{corner}: detector attack {value * 1e9:.2f} ns, "
                                   f"target {TARGETS['attack_s'] * 1e9:g} ns", corner))
    return found


def out_checks(loops):
    """OUT checks of the nominal runs, and of the samples of each corner as one."""
    return grouped(loops, lambda loop: loop.out_misses)


OUT_HEAD = ("run", "high V", "low mV", "duty %", "rise ps", "fall ps", "periods", "odd", "f MHz", "first us",
            "XO at first mVpp", "valid us", "buffer mA", "verdict")


def out_row(loop):
    found = loop.clock
    if found is None:
        return (loop.label, *("-" * 1 for _ in OUT_HEAD[1:-2]), f"{loop.buffer * 1e3:.4f}", "miss")
    valid = "none" if found.delay is None else f"{found.delay * 1e6:.3f}"
    return (loop.label, f"{found.high:.4f}", f"{found.low * 1e3:.1f}",
            f"{found.duty_least * 100:.2f}-{found.duty_greatest * 100:.2f}", f"{found.rise * 1e12:.1f}",
            f"{found.fall * 1e12:.1f}", str(found.resonator_periods), str(len(found.odd_periods)),
            f"{found.out_frequency / 1e6:.3f}", f"{(found.first_edge - EDGE) * 1e6:.3f}",
            f"{found.first_swing * 1e3:.1f}", valid, f"{loop.buffer * 1e3:.4f}",
            "pass" if not loop.out_misses else "miss")


def out_extremes(loops):
    """Lines naming the run at each end of every OUT figure."""
    measured = [loop for loop in loops if loop.clock is not None]
    valid = [loop for loop in measured if loop.clock.delay is not None]
    figures = (("OUT high level", measured, lambda loop: loop.clock.high, 1, "V"),
               ("OUT low level", measured, lambda loop: loop.clock.low, 1e3, "mV"),
               ("least duty cycle", measured, lambda loop: loop.clock.duty_least, 100, "%"),
               ("greatest duty cycle", measured, lambda loop: loop.clock.duty_greatest, 100, "%"),
               ("largest rise time", measured, lambda loop: loop.clock.rise, 1e12, "ps"),
               ("largest fall time", measured, lambda loop: loop.clock.fall, 1e12, "ps"),
               ("XO swing at the first OUT edge", measured, lambda loop: loop.clock.first_swing, 1e3, "mVpp"),
               ("enable-to-valid delay", valid, lambda loop: loop.clock.delay, 1e6, "us"),
               ("buffer current", loops, lambda loop: loop.buffer, 1e3, "mA"))
    lines = []
    for title, group, value, scale, unit in figures:
        if not group:
            lines.append(f"{title}: no run gives it")
            continue
        low = min(group, key=value)
        high = max(group, key=value)
        lines.append(f"{title}: {value(low) * scale:.4g} {unit} at {low.label} to {value(high) * scale:.4g} {unit} "
                     f"at {high.label}")
    lost = [loop.label for loop in loops if loop not in valid]
    if lost:
        lines.append(f"no valid OUT edge: {', '.join(lost)}")
    return lines


HEAD = ("run", "Im mA", "peak mA", "over %", "XI mVpp", "XO mVpp", "t90 us", "I(VDD1) mA", "peak I(VDD1) mA",
        "VP V", "VBN V", "VBP V", "M1 mV", "M1C mV", "M2 mV", "M2C mV", "source mV", "most V", "device", "verdict")


def row(loop):
    return (loop.label, f"{loop.im_settled * 1e3:.4f}", f"{loop.im_peak * 1e3:.4f}", f"{loop.overshoot * 100:.2f}",
            f"{loop.swings['XI'] * 1e3:.1f}", f"{loop.swings['XO'] * 1e3:.1f}", f"{loop.t90 * 1e6:.3f}",
            f"{loop.idd1 * 1e3:.4f}", f"{loop.idd1_peak * 1e3:.3f}", f"{loop.means['VP']:.4f}",
            f"{loop.means['VBN']:.4f}", f"{loop.means['VBP']:.4f}",
            *(f"{loop.headroom[name] * 1e3:+.1f}" for name in HEADROOM_DEVICES), f"{loop.gate.value:.3f}",
            f"{loop.gate.device} {loop.gate.pair}", "pass" if not loop.misses else "miss")


def extremes(loops):
    """Lines naming the run at each end of every figure."""
    figures = (("settled motional current", lambda loop: loop.im_settled, 1e3, "mA"),
               ("peak motional current", lambda loop: loop.im_peak, 1e3, "mA"),
               ("overshoot", lambda loop: loop.overshoot, 100, "%"),
               ("smaller swing", lambda loop: loop.smaller[1], 1e3, "mVpp"),
               ("time to 90 %", lambda loop: loop.t90, 1e6, "us"),
               ("settled I(VDD1)", lambda loop: loop.idd1, 1e3, "mA"),
               ("peak I(VDD1)", lambda loop: loop.idd1_peak, 1e3, "mA"),
               ("settled VP", lambda loop: loop.means["VP"], 1, "V"),
               ("least headroom", lambda loop: min(loop.headroom.values()), 1e3, "mV"),
               ("largest device voltage", lambda loop: loop.gate.value, 1, "V"))
    lines = []
    for title, value, scale, unit in figures:
        low = min(loops, key=value)
        high = max(loops, key=value)
        lines.append(f"{title}: {value(low) * scale:.4g} {unit} at {low.label} to {value(high) * scale:.4g} {unit} "
                     f"at {high.label}")
    return lines


def summary(loops, attacks, lines, failed, netlist, stops=()):
    runs = {}
    for loop in loops:
        runs[loop.label] = {
            "corner": loop.corner, "seed": loop.seed, "im_settled_a": loop.im_settled, "im_peak_a": loop.im_peak,
            "overshoot": loop.overshoot, "swing_v": loop.swings, "t90_s": loop.t90, "idd1_a": loop.idd1,
            "idd1_peak_a": loop.idd1_peak, "means_v": loop.means, "headroom_v": loop.headroom,
            "gate_v": loop.gate.value, "gate_device": loop.gate.device, "gate_pair": loop.gate.pair,
            "settled": loop.settled, "deviation": loop.deviation, "settled_by": loop.settled_by,
            "change": loop.change, "disagreements": loop.disagreements, "run_s": loop.seconds, "misses": loop.misses,
            "out": None if loop.clock is None else {
                key: value for key, value in vars(loop.clock).items()}, "buffer_a": loop.buffer,
            "out_misses": loop.out_misses}
    return {"netlist": str(netlist), "targets": TARGETS, "window_cycles": WINDOW_CYCLES, "band": BAND,
            "runs": runs, "attack_s": attacks, "stops": {stop.corner: vars(stop) for stop in stops},
            "verdict": lines, "failed": failed}


def run(arguments):
    start = clock.monotonic()
    try:
        corners = kit.select_corners(arguments.corners)
        sampled = kit.select_corners(arguments.sample_corners) if arguments.samples else []
        listed = pending.rows(project.path((arguments.pending,)), PENDING_KEY, AmplitudeError)
        listed_out = pending.rows(project.path((arguments.pending,)), OUT_KEY, AmplitudeError)
        netlist = project.file((arguments.netlist,))
        include = project.file((arguments.resonators, RESONATOR))
        folder = project.path((arguments.folder,))
        seeds = cellbench.seeds(arguments.samples, arguments.seed_base)
        plan = [(corner, None) for corner in corners] + [(corner, seed) for corner in sampled for seed in seeds]
        print(f"{arguments.subckt} from {arguments.netlist}: {len(corners)} corners and {len(seeds)} samples at "
              f"{len(sampled)} corners, {arguments.workers} workers, {STOP * 1e6:g} us runs", flush=True)

        # detector bursts first, they are short
        jobs = [(f"detector {corner.name}", lambda corner=corner: detector(
            netlist, arguments.subckt, corner, include, folder / "detector" / corner.name))
            for corner in (corners if arguments.detector else [])]
        jobs += [(corner.name if seed is None else f"{corner.name} seed {seed}",
                  lambda corner=corner, seed=seed: simulate(
                      netlist, arguments.subckt, corner, include,
                      folder / (corner.name if seed is None else f"{corner.name}-seed{seed}"), seed))
                 for corner, seed in plan]
        stops = stop_cases(arguments.stop_cases)
        jobs += [(f"stop {corner.name}" + ("" if seed is None else f" seed {seed}"),
                  lambda corner=corner, seed=seed: stopped(
                      netlist, arguments.subckt, corner, include,
                      folder / (f"stop-{corner.name}" + ("" if seed is None else f"-seed{seed}")), seed))
                 for corner, seed in stops]
        done = cellbench.run_all(jobs, arguments.workers, describe, log=lambda line: print(line, flush=True))
    except (kit.KitError, AmplitudeError, cellbench.CellBenchError, project.ProjectError,
            pending.PendingError) as error:
        print(f"eggtimer amplitude: {error}", file=sys.stderr)
        print("amplitude: FAIL")
        return 1
    attacks = {corner.name: value for corner, value in zip(corners if arguments.detector else [], done)}
    loops = done[len(attacks):len(done) - len(stops)]
    stopped_runs = done[len(done) - len(stops):]

    # one row per run, the ends of every figure, the verdict
    print_table([HEAD] + [row(loop) for loop in loops])
    for line in extremes(loops):
        print(line)
    if attacks:
        print_table([("corner", "attack ns")] + [(name, f"{value * 1e9:.2f}") for name, value in attacks.items()])
        slowest = max(attacks, key=attacks.get)
        print(f"slowest detector attack: {attacks[slowest] * 1e9:.2f} ns at {slowest}, "
              f"target {TARGETS['attack_s'] * 1e9:g} ns")
    print_table([OUT_HEAD] + [out_row(loop) for loop in loops])
    for line in out_extremes(loops):
        print(line)
    lines, failed = pending.verdict(checks(loops, attacks), listed, PENDING_KEY, MISS, uncovered_fails=False)
    for stop in stopped_runs:
        print(f"stop at {stop.corner}: resonator damped at {DAMP_AT * 1e9:g} ns after {stop.before} OUT edges, XO below "
              f"100 mVpp {(stop.quiet - DAMP_AT) * 1e9:.1f} ns later, last OUT edge "
              f"{(stop.last_edge - DAMP_AT) * 1e9:.1f} ns after the damping, OUT at most {stop.after * 1e3:.1f} mV "
              f"from {STOP_WITHIN * 1e9:g} ns after XO's fall")
    stop_checks = [pending.Check(f"stop:{stop.corner}", not stop.misses, f"stop at {stop.corner}: {'; '.join(stop.misses)}",
                                 f"stop at {stop.corner}") for stop in stopped_runs]
    stop_checks += [pending.Check(f"{CHECK_KEY}stop:{stop.corner}", not stop_disagreement(stop),
                                  f"stop at {stop.corner}: {stop_disagreement(stop)}", f"stop at {stop.corner}")
                    for stop in stopped_runs]
    out_lines, out_failed = pending.verdict(out_checks(loops) + stop_checks, listed_out, OUT_KEY, OUT_MISS,
                                            uncovered_fails=False)
    lines, failed = lines + out_lines, failed or out_failed
    for line in lines:
        print(line)
    path = folder / SUMMARY
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary(loops, attacks, lines, failed, netlist, stopped_runs), indent=2) + "\n")
    print(f"summary written to {path}, {clock.monotonic() - start:.0f} s")
    print("amplitude: FAIL" if failed else "amplitude: PASS")
    return 1 if failed else 0


def describe(result):
    if isinstance(result, Stop):
        return f"last OUT edge {(result.last_edge - DAMP_AT) * 1e9:.1f} ns after the damping"
    if isinstance(result, Loop):
        return (f"Im {result.im_settled * 1e3:.3f} mA, peak {result.im_peak * 1e3:.3f} mA, "
                f"t90 {result.t90 * 1e6:.3f} us, {result.seconds:.0f} s")
    return f"attack {result * 1e9:.2f} ns"


def add_parser(commands):
    parser = commands.add_parser("amplitude", help="kicked EN transient of the cascoded core with its amplitude loop")
    parser.add_argument("--netlist", default=cellbench.NETLIST)
    parser.add_argument("--subckt", default=cellbench.SUBCKT)
    parser.add_argument("--corners", help="comma-separated corner names, all locked corners by default")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples at each sample corner")
    parser.add_argument("--sample-corners", default="typical,ff_wcs_hot")
    parser.add_argument("--seed-base", type=int, default=cellbench.SEED_BASE)
    parser.add_argument("--stop-cases", default=STOP_CASES,
                        help="CORNER or CORNER:SEED of the runs whose resonator is damped once OUT runs, none if empty")
    parser.add_argument("--no-detector", dest="detector", action="store_false",
                        help="leave out the detector bursts")
    parser.add_argument("--workers", type=int, default=spice.cores(), help=spice.WORKERS_HELP)
    parser.add_argument("--folder", default="build/benches/amplitude", help="run folders and the summary")
    parser.add_argument("--resonators", default="build/resonators", help="folder of the resonator includes")
    parser.add_argument("--pending", default="/".join(project.PENDING))
    parser.set_defaults(run=run)
    return parser
