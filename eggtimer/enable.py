"""EN transient of the core"""

import json
import math
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from eggtimer import kit, pending, project, spice
from eggtimer.netlist import NetlistError, bench_nets, read_subcircuit
from eggtimer.text import print_table

BENCH = "enable.sp"
WAVEFORM = "enable.txt"
OUTPUT = "run.out"
SUMMARY = "summary.json"
RESONATOR = "resonator_1p05.inc"

# EN edge and run length
EDGE = 10e-9
RISE = 100e-12
RUN = 2e-6
MAX_STEP = 1e-9
STOP = EDGE + RUN
FINAL_WINDOW = 100e-9

# settling bands and limits
BIAS_BAND = 10e-3
CURRENT_BAND = 0.02
SETTLE_LIMIT = 0.5e-6
GATE_LIMIT = 1.32

BIAS_NETS = ("VBN", "VBP")
PAIRS = (("s", "g-s"), ("d", "g-d"), ("b", "g-b"))
SUPPLY_VECTORS = {"VDD1": "i(vdd1)", "VDD": "i(vdd)"}
OP_FIGURES = ("vbn", "vbp", "idd1")
PENDING_KEY = "project:cascode:enable:"
MISS = "enable miss"

# lines of the bench that a run of the tool replaces
RESONATOR_LINE = ".include $ROOT/build/resonators/resonator_1p05.inc"
VDD1_LINE = "VDD1 VDD1 0 {vdd}"
VDD_LINE = "VDD VDD 0 {vdd}"
EN_LINE = "VEN EN 0 pwl(0 0 10n 0 10.1n {vdd})"
DUT_LINE = "XDUT XI XO EN VDD1 VDD 0 pierce_cascode"
TRAN_LINE = "tran 1n 2010n 0 1n"
PROBE_LINE = "wrdata enable.txt {probes}"
PLACEHOLDERS = ("{vdd}", "{probes}", "$ROOT")


class EnableError(spice.SpiceError):
    pass


@dataclass(frozen=True)
class Probe:
    device: str
    pair: str
    gate: str | None
    other: str | None


@dataclass(frozen=True)
class Setup:
    subckt: str
    nets: list
    devices: list
    probes: list
    vectors: list


@dataclass(frozen=True)
class Settling:
    time: float
    signal: str
    settled: bool


@dataclass(frozen=True)
class GatePeak:
    value: float
    device: str
    pair: str


@dataclass
class Transient:
    corner: str
    settling: Settling
    vbn: float
    vbp: float
    idd1: float
    gate: GatePeak
    devices: dict
    peak_idd1: float
    peak_idd: float
    seconds: float = 0.0
    folder: Path | None = None
    misses: list = field(default_factory=list)

    @property
    def passes(self):
        return not self.misses


def vector(net, pins):
    """Voltage vector of a core net in the bench, None for ground."""
    top = pins.get(net.upper())
    if top == "0":
        return None
    if top is not None:
        return f"v({top.lower()})"
    return f"v(xdut.{net.lower()})"


def setup(netlist, subckt):
    """Bench nets, gate probes of every MOS and the vectors to write."""
    try:
        core = read_subcircuit(netlist, subckt)
        nets = bench_nets(netlist, subckt)
    except NetlistError as error:
        raise EnableError(str(error)) from None
    pins = [pin.upper() for pin in core.pins]
    top = dict(zip(pins, nets))

    # three probes on every MOS
    devices = [device for device in core.devices.values() if device.model in kit.INNER]
    if not devices:
        raise EnableError(f"{netlist}: {subckt} has no MOS device")
    probes = []
    for device in devices:
        gate = vector(device.nets["g"], top)
        for terminal, pair in PAIRS:
            probes.append(Probe(device.name, pair, gate, vector(device.nets[terminal], top)))

    # bias nets, node voltages, supply currents
    inner = {net.upper() for device in core.devices.values() for net in device.nets.values()} - set(pins)
    missing = [net for net in BIAS_NETS if net not in inner]
    if missing:
        raise EnableError(f"{netlist}: {subckt} has no inner net {' or '.join(missing)}")
    vectors = []
    for name in [vector(net, top) for net in BIAS_NETS] + [name for probe in probes
                                                           for name in (probe.gate, probe.other)]:
        if name is not None and name not in vectors:
            vectors.append(name)
    return Setup(subckt, nets, [device.name for device in devices], probes,
                 vectors + list(SUPPLY_VECTORS.values()))


def render_deck(bench, netlist_path, bench_setup, corner, resonator, vdd, operating_point=False):
    """The enable deck with this run's models, resonator, supply and core, or its enabled .op."""
    if operating_point:
        enable = [f"VEN EN 0 {vdd:.10g}"]
        analysis = ["op"]
        written = [f"let vbn = {vector('VBN', {})}", f"let vbp = {vector('VBP', {})}",
                   f"let idd1 = -{SUPPLY_VECTORS['VDD1']}", *[f'echo "{name} = $&{name}"' for name in OP_FIGURES]]
    else:
        enable = [f"VEN EN 0 pwl(0 0 {EDGE:.10g} 0 {EDGE + RISE:.10g} {vdd:.10g})"]
        analysis = [f"tran {MAX_STEP:.10g} {STOP:.10g} 0 {MAX_STEP:.10g}"]
        written = [f"wrdata {WAVEFORM} {' '.join(bench_setup.vectors)}"]
    swaps = {
        RESONATOR_LINE: [*kit.model_lines(corner), f".include {resonator}", f".include {netlist_path}"],
        VDD1_LINE: [f"VDD1 VDD1 0 {vdd:.10g}"],
        VDD_LINE: [f"VDD VDD 0 {vdd:.10g}"],
        EN_LINE: enable,
        DUT_LINE: [f"XDUT {' '.join(bench_setup.nets)} {bench_setup.subckt}"],
        TRAN_LINE: analysis,
        PROBE_LINE: written,
    }
    return spice.render(bench, swaps, EnableError, PLACEHOLDERS)


def read_waveform(path, vectors, stop=STOP):
    """Time and every vector from the bench's wrdata file, which must reach the stop time."""
    path = Path(path)
    if not path.is_file():
        raise EnableError(f"{path}: no waveform (the enable bench writes {WAVEFORM})")
    head = ["time", *vectors]
    with path.open(errors="replace") as handle:
        found = handle.readline().split()
    if found != head:
        missing = [name for name in head if name not in found]
        if not found:
            detail = "no column head"
        elif missing:
            detail = f"no {', '.join(missing)}"
        else:
            detail = f"columns {' '.join(found)}"
        raise EnableError(f"{path}:1: {detail}, expected {' '.join(head)}")
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise EnableError(f"{path}: unreadable waveform ({error})") from None
    if rows.shape[1] != len(head) or rows.shape[0] < 2:
        raise EnableError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns, expected {len(head)} columns")
    if not np.all(np.isfinite(rows)):
        row = int(np.flatnonzero(~np.all(np.isfinite(rows), axis=1))[0])
        raise EnableError(f"{path}:{row + 2}: the waveform holds values that are not finite")
    time = rows[:, 0]
    if np.any(np.diff(time) <= 0):
        raise EnableError(f"{path}: time does not rise from row to row")
    if time[0] != 0 or time[-1] < stop * (1 - 1e-9):
        raise EnableError(f"{path}: the run spans {time[0]:.4g} s to {time[-1]:.4g} s, not 0 to {stop:.4g} s, "
                          f"so it ended early")
    return time, {name: rows[:, column] for column, name in enumerate(vectors, start=1)}


def final_value(time, values, window=FINAL_WINDOW):
    """Mean over the last window of the run, weighted by time."""
    start = time[-1] - window
    if start < time[0]:
        raise EnableError(f"the run of {time[-1] - time[0]:.4g} s is shorter than the final window of {window:g} s")
    inside = time > start
    times = np.concatenate(([start], time[inside]))
    values = np.concatenate(([np.interp(start, time, values)], values[inside]))
    return float(np.trapezoid(values, times) / window)


def entered(time, values, final, band):
    """Moment a waveform last comes into final +- band, None when it ends outside."""
    outside = np.abs(values - final) > band
    if not outside.any():
        return float(time[0])
    last = int(np.flatnonzero(outside)[-1])
    if last == len(time) - 1:
        return None

    # interpolate the crossing of the band edge
    before, after = values[last], values[last + 1]
    edge = final + band if before > final else final - band
    fraction = (before - edge) / (before - after)
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def settling(signals, edge=EDGE):
    """Time from the edge until every signal stays in its band; signals map name to (time, values, final, band)."""
    found = []
    for name, (time, values, final, band) in signals.items():
        moment = entered(time, values, final, band)
        if moment is None:
            found.append(Settling(float(time[-1] - edge), name, False))
        else:
            found.append(Settling(max(0.0, moment - edge), name, True))
    if not found:
        raise EnableError("no signal to settle")
    return max(found, key=lambda settled: (not settled.settled, settled.time))


def step_means(time, values):
    """Middle time and mean value of every time step."""
    return (time[1:] + time[:-1]) / 2, (values[1:] + values[:-1]) / 2


def gate_peaks(waveforms, probes):
    """Largest |V(g) - V(x)| of every probe over the run."""
    peaks = []
    for probe in probes:
        try:
            gate = 0.0 if probe.gate is None else waveforms[probe.gate]
            other = 0.0 if probe.other is None else waveforms[probe.other]
        except KeyError as error:
            raise EnableError(f"no vector {error.args[0]} for {probe.device} {probe.pair}") from None
        peaks.append(GatePeak(float(np.max(np.abs(np.asarray(gate) - other))), probe.device, probe.pair))
    return peaks


def largest(peaks):
    """The highest peak, the first one on a tie."""
    if not peaks:
        raise EnableError("no gate voltage to compare")
    for peak in peaks:
        if not math.isfinite(peak.value):
            raise EnableError(f"{peak.device} {peak.pair}: gate voltage {peak.value} is not finite")
    return max(peaks, key=lambda peak: peak.value)


def per_device(peaks):
    """The highest of each device's three peaks, in netlist order."""
    devices = {}
    for peak in peaks:
        if peak.device not in devices or peak.value > devices[peak.device].value:
            devices[peak.device] = peak
    return devices


def misses(transient):
    found = []
    if not transient.settling.settled:
        found.append(f"{transient.settling.signal} still outside its band at the end of the run, "
                     f"{RUN * 1e6:g} us after EN")
    elif transient.settling.time > SETTLE_LIMIT:
        found.append(f"settles in {transient.settling.time * 1e9:.0f} ns ({transient.settling.signal}), "
                     f"limit {SETTLE_LIMIT * 1e9:.0f} ns")
    if transient.gate.value > GATE_LIMIT:
        found.append(f"{transient.gate.value:.3f} V across {transient.gate.device} {transient.gate.pair}, "
                     f"limit {GATE_LIMIT:g} V")
    return found


def figures(corner, time, waveforms, bench_setup):
    """Settling, final bias, gate voltages and supply peaks of one run."""
    vbn, vbp = (waveforms[vector(net, {})] for net in BIAS_NETS)
    idd1 = -waveforms[SUPPLY_VECTORS["VDD1"]]
    idd = -waveforms[SUPPLY_VECTORS["VDD"]]
    finals = {name: final_value(time, values) for name, values in (("VBN", vbn), ("VBP", vbp), ("I(VDD1)", idd1))}

    # Trapezoidal integration leaves a ringing from step to step on the supply
    # currents after the edge (about 4 % at ss_wcs_cold) that never decays, so
    # currents are taken as step means, the charge each step delivers.
    middles, idd1_steps = step_means(time, idd1)
    _, idd_steps = step_means(time, idd)

    signals = {"VBN": (time, vbn, finals["VBN"], BIAS_BAND), "VBP": (time, vbp, finals["VBP"], BIAS_BAND),
               "I(VDD1)": (middles, idd1_steps, finals["I(VDD1)"], CURRENT_BAND * abs(finals["I(VDD1)"]))}
    peaks = gate_peaks(waveforms, bench_setup.probes)
    transient = Transient(corner, settling(signals), finals["VBN"], finals["VBP"], finals["I(VDD1)"],
                          largest(peaks), per_device(peaks), float(np.max(np.abs(idd1_steps))),
                          float(np.max(np.abs(idd_steps))))
    transient.misses = misses(transient)
    return transient


def corner_of(corner):
    if isinstance(corner, str):
        try:
            return kit.corner_named(corner)
        except kit.KitError as error:
            raise EnableError(str(error)) from None
    return corner


def prepare(netlist, subckt, corner, resonator_include, vdd, operating_point, bench):
    netlist_path = Path(netlist).resolve()
    resonator = Path(resonator_include).resolve()
    if not resonator.is_file():
        raise EnableError(f"{resonator}: no resonator include (run make models)")
    bench_setup = setup(netlist_path, subckt)
    try:
        bench = project.path(project.BENCHES) / BENCH if bench is None else bench
        deck = render_deck(bench, netlist_path, bench_setup, corner, resonator, vdd, operating_point)
        init = kit.spiceinit()
    except kit.KitError as error:
        raise EnableError(str(error)) from None
    return bench_setup, deck, init


def simulate(netlist, subckt, corner, resonator_include, folder, vdd=1.2, ngspice="ngspice", bench=None):
    """Run the enable bench on one core at one corner, given as a Corner or by name."""
    corner = corner_of(corner)
    bench_setup, deck, init = prepare(netlist, subckt, corner, resonator_include, vdd, False, bench)
    start = clock.monotonic()
    folder = Path(spice.run(deck, folder, ngspice, init=init, error=EnableError))
    seconds = clock.monotonic() - start
    time, waveforms = read_waveform(folder / WAVEFORM, bench_setup.vectors)
    transient = figures(corner.name, time, waveforms, bench_setup)
    transient.seconds, transient.folder = seconds, folder
    return transient


def operating_point(netlist, subckt, corner, resonator_include, folder, vdd=1.2, ngspice="ngspice", bench=None):
    """VBN, VBP and I(VDD1) from an .op of the enabled core on the same deck."""
    corner = corner_of(corner)
    _, deck, init = prepare(netlist, subckt, corner, resonator_include, vdd, True, bench)
    folder = Path(spice.run(deck, folder, ngspice, init=init, error=EnableError))
    try:
        return spice.echoed(folder / OUTPUT, OP_FIGURES)
    except spice.SpiceError as error:
        raise EnableError(f"operating point in {folder} failed: {error}") from None


def run_corners(netlist, subckt, corners, resonator_include, folder, workers=2, ngspice="ngspice", log=print):
    """One run per corner, each in its own folder, in corner order."""
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(simulate, netlist, subckt, corner, resonator_include, Path(folder) / corner.name,
                               ngspice=ngspice): corner.name for corner in corners}
        try:
            for future in as_completed(futures):
                transient = future.result()
                results[transient.corner] = transient
                log(f"[{len(results)}/{len(corners)}] {transient.corner}: settles in "
                    f"{transient.settling.time * 1e9:.1f} ns, gate {transient.gate.value:.3f} V, "
                    f"{transient.seconds:.1f} s")
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    return [results[corner.name] for corner in corners]


def listed_misses(path):
    """Corners whose enable miss stands in the pending list."""
    return pending.rows(path, PENDING_KEY, EnableError)


def verdict(results, listed, locked):
    """Lines to print and whether the command fails; locked names every corner of the specification."""
    checks = [pending.Check(transient.corner, transient.passes, f"{transient.corner}: {'; '.join(transient.misses)}",
                            transient.corner) for transient in results]
    return pending.verdict(checks, listed, PENDING_KEY, MISS, "listed miss for no locked corner", known=locked)


HEAD = ("corner", "settle ns", "set by", "VBN V", "VBP V", "I(VDD1) mA", "gate V", "device", "pair",
        "peak I(VDD1) mA", "peak I(VDD) mA", "run s", "verdict")


def settle_text(settling):
    return f"{settling.time * 1e9:.1f}" if settling.settled else f">{settling.time * 1e9:.0f}"


def row(transient):
    return (transient.corner, settle_text(transient.settling), transient.settling.signal, f"{transient.vbn:.4f}",
            f"{transient.vbp:.4f}", f"{transient.idd1 * 1e3:.4f}", f"{transient.gate.value:.3f}",
            transient.gate.device, transient.gate.pair, f"{transient.peak_idd1 * 1e3:.3f}",
            f"{transient.peak_idd * 1e3:.4f}", f"{transient.seconds:.1f}", "pass" if transient.passes else "miss")


def worst_lines(results):
    slowest = max(results, key=lambda transient: (not transient.settling.settled, transient.settling.time))
    highest = max(results, key=lambda transient: transient.gate.value)
    lines = [f"longest settling: {settle_text(slowest.settling)} ns at {slowest.corner} "
             f"({slowest.settling.signal}), limit {SETTLE_LIMIT * 1e9:.0f} ns",
             f"highest gate voltage: {highest.gate.value:.3f} V across {highest.gate.device} {highest.gate.pair} "
             f"at {highest.corner}, limit {GATE_LIMIT:g} V"]
    for label, name, scale, unit in (("peak I(VDD1)", "peak_idd1", 1e3, "mA"), ("peak I(VDD)", "peak_idd", 1e3, "mA")):
        found = max(results, key=lambda transient: getattr(transient, name))
        lines.append(f"largest {label}: {getattr(found, name) * scale:.4f} {unit} at {found.corner}")
    for label, name, scale, unit in (("VBN", "vbn", 1, "V"), ("VBP", "vbp", 1, "V"), ("I(VDD1)", "idd1", 1e3, "mA")):
        low = min(results, key=lambda transient: getattr(transient, name))
        high = max(results, key=lambda transient: getattr(transient, name))
        lines.append(f"final {label}: {getattr(low, name) * scale:.4f} {unit} at {low.corner} to "
                     f"{getattr(high, name) * scale:.4f} {unit} at {high.corner}")
    return lines


def summary(results, lines, failed, netlist, subckt):
    corners = {}
    for transient in results:
        corners[transient.corner] = {
            "settle_s": transient.settling.time, "settled": transient.settling.settled,
            "settled_by": transient.settling.signal, "vbn_v": transient.vbn, "vbp_v": transient.vbp,
            "idd1_a": transient.idd1, "gate_v": transient.gate.value, "gate_device": transient.gate.device,
            "gate_pair": transient.gate.pair, "peak_idd1_a": transient.peak_idd1, "peak_idd_a": transient.peak_idd,
            "run_s": transient.seconds, "misses": transient.misses,
            "devices": {name: {"gate_v": peak.value, "pair": peak.pair} for name, peak in transient.devices.items()},
        }
    return {"netlist": str(netlist), "subckt": subckt,
            "limits": {"settle_s": SETTLE_LIMIT, "gate_v": GATE_LIMIT},
            "corners": corners, "verdict": lines, "failed": failed}


def run(arguments):
    start = clock.monotonic()
    try:
        corners = kit.select_corners(arguments.corners)
        locked = [corner.name for corner in kit.read_corners()]
        listed = listed_misses(project.path((arguments.pending,)))
        netlist = project.file((arguments.netlist,))
        include = project.file((arguments.resonators, RESONATOR))
        folder = project.path((arguments.folder,))
        plural = "s" if len(corners) > 1 else ""
        print(f"{arguments.subckt} from {arguments.netlist} at {len(corners)} corner{plural}, {arguments.workers} "
              f"workers, EN edge at {EDGE * 1e9:g} ns and {RUN * 1e6:g} us after it", flush=True)
        results = run_corners(netlist, arguments.subckt, corners, include, folder, arguments.workers,
                              log=lambda line: print(line, flush=True))
    except (kit.KitError, EnableError, project.ProjectError) as error:
        print(f"eggtimer enable: {error}", file=sys.stderr)
        print("enable: FAIL")
        return 1

    # one row per corner, the worst of each figure, the verdict
    print_table([HEAD] + [row(transient) for transient in results])
    for line in worst_lines(results):
        print(line)
    lines, failed = verdict(results, listed, locked)
    for line in lines:
        print(line)
    path = folder / SUMMARY
    path.write_text(json.dumps(summary(results, lines, failed, netlist, arguments.subckt), indent=2) + "\n")
    print(f"summary written to {path}, {clock.monotonic() - start:.0f} s")
    print("enable: FAIL" if failed else "enable: PASS")
    return 1 if failed else 0


def add_parser(commands):
    parser = commands.add_parser("enable", help="EN transient of the core: bias settling and gate voltages")
    parser.add_argument("--netlist", default="design/pierce_cascode.spice")
    parser.add_argument("--subckt", default="pierce_cascode")
    parser.add_argument("--corners", help="comma-separated corner names, all locked corners by default")
    parser.add_argument("--workers", type=int, default=spice.cores(), help=spice.WORKERS_HELP)
    parser.add_argument("--folder", default="build/benches/enable", help="run folders and the summary")
    parser.add_argument("--resonators", default="build/resonators", help="folder of the resonator includes")
    parser.add_argument("--pending", default="/".join(project.PENDING))
    parser.set_defaults(run=run)
    return parser
