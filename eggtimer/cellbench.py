"""Schematic benches of the cascoded core"""

import json
import math
import statistics
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, replace
from pathlib import Path

from eggtimer import kit, pending, project, spice, zin
from eggtimer.netlist import NetlistError, bench_nets, read_subcircuit
from eggtimer.pending import Check
from eggtimer.text import print_table

NETLIST = "design/pierce_cascode.spice"
SUBCKT = "pierce_cascode"
INCLUDE = "build/resonators/resonator_1p05.inc"
LEAKAGE_BENCH = "leakage.sp"
HEADROOM_BENCH = "headroom.sp"
OUTPUT = "run.out"
SUMMARY = "summary.json"
TIMEOUT_S = zin.TIMEOUT_S
VDD = 1.2

DEVICES = ("XM1", "XM1C", "XM2", "XM2C")
HEADROOM_FIGURES = (("vbn", "vbp", "v_xi", "idd_op_ma", "start_ma", "headroom_xmsrc") +
                    tuple(f"headroom_{name.lower()}" for name in DEVICES))
LEAKAGE_FIGURES = ("ipd_na",)
ZIN_SAMPLE_CORNER = "typical"
HEADROOM_SAMPLE_CORNERS = "ff_wcs_hot,sf_hot"
SEED_BASE = 1
TEMPS = "27,125"
POWERDOWN_ROW = "powerdown_current"
LEAKAGE_KEY = "project:cascode:leakage:"
HEADROOM_KEY = "project:cascode:headroom:"
ZIN_KEY = "project:cascode:zin:"
BUFFER_KEY = "project:cascode:buffer_cost:"
# quiescent gain margin that the design holds at schematic level, above the row's 3 for extraction
MARGIN_TARGET = 4.0

# gain margin that the output buffer's load on XO may cost, and the nets where
# the buffer meets the core
BUFFER_COST = 0.1
BUFFER_OUTPUT = "OUT"
BUFFER_BORDER = ("ENB", "CD", "NBN")

# lines of the operating-point benches that a run of the tool replaces, the core last
VDD1_LINE = "VDD1 VDD1 0 {vdd}"
VDD_LINE = "VDD VDD 0 {vdd}"
EN_LINE = "VEN EN 0 {vdd}"
OP_LINES = {
    LEAKAGE_BENCH: (VDD1_LINE, VDD_LINE, "XDUT XI XO EN VDD1 VDD 0 pierce_core"),
    HEADROOM_BENCH: (VDD1_LINE, VDD_LINE, EN_LINE, "XDUT XI XO EN VDD1 VDD 0 pierce_cascode"),
}
PLACEHOLDERS = ("{vdd}", "$ROOT")


class CellBenchError(spice.SpiceError):
    pass


@dataclass(frozen=True)
class Run:
    corner: kit.Corner
    seed: int | None
    folder: Path
    figures: dict

    @property
    def label(self):
        return self.corner.name if self.seed is None else f"{self.corner.name} seed {self.seed}"

    def summary(self):
        corner = self.corner
        return {"corner": corner.name, "process": corner.process, "temp": corner.temp, "cap": corner.cap,
                "res": corner.res, "seed": self.seed, "folder": str(self.folder), "figures": self.figures}


def least(pairs):
    """The (label, value) pair with the smallest value, the first of equal ones."""
    pairs = list(pairs)
    if not pairs:
        raise CellBenchError("no figures to pick the least from")
    for label, value in pairs:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CellBenchError(f"{label}: {value!r} is not a finite number")
    return min(pairs, key=lambda pair: pair[1])


def largest(pairs):
    """The (label, value) pair with the largest value, the first of equal ones."""
    label, value = least((label, -value) for label, value in pairs)
    return label, -value


def spread(values):
    """Sample standard deviation, or None for fewer than two values."""
    values = list(values)
    if any(not math.isfinite(value) for value in values):
        raise CellBenchError(f"a spread of {values} has a value that is not finite")
    return statistics.stdev(values) if len(values) > 1 else None


def seeds(samples, base):
    if samples < 0 or base < 1:
        raise CellBenchError(f"--samples {samples} and --seed-base {base}: give at least 0 samples and a seed from 1")
    return list(range(base, base + samples))


def bench_folder(folder=None):
    found = project.path(project.BENCHES) if folder is None else Path(folder)
    if not found.is_dir():
        raise CellBenchError(f"{found}: no bench folder, so run eggtimer from the project's root or give --root")
    return found


# decks

def with_mismatch(deck, corner, seed):
    """The deck with the corner's MOS section swapped for its mismatch section, at a fixed seed."""
    nominal = kit.model_lines(corner)
    lines = deck.splitlines()
    starts = [index for index in range(len(lines)) if lines[index:index + len(nominal)] == nominal]
    if len(starts) != 1:
        raise CellBenchError(f"the deck holds the models of {corner.name} {len(starts)} times, not once")
    start = starts[0]
    lines[start:start + len(nominal)] = [*kit.model_lines(corner, mismatch=True), f".option seed={seed}"]
    return "\n".join(lines) + "\n"


def zin_deck(netlist, subckt, corner, include, vdd, seed=None, benches=None):
    """The signoff zin deck as zin.simulate renders it, with mismatch for a sample."""
    netlist, include = Path(netlist).resolve(), Path(include).resolve()
    if not include.is_file():
        raise CellBenchError(f"{include}: no resonator include (run make models)")
    nets = zin.core_nets(netlist, subckt, None)
    deck = zin.render_deck(bench_folder(benches) / zin.BENCH, netlist, subckt, corner, include, nets, vdd, vdd,
                           None)
    return deck if seed is None else with_mismatch(deck, corner, seed)


def op_deck(bench, netlist, subckt, corner, vdd, seed=None):
    """An operating-point deck with the run's models, supply and core, and mismatch for a sample."""
    bench, netlist = Path(bench), Path(netlist).resolve()
    if bench.name not in OP_LINES:
        raise CellBenchError(f"{bench}: no operating-point bench of eggtimer, which knows "
                             f"{' and '.join(OP_LINES)}")
    try:
        nets = bench_nets(netlist, subckt)
    except NetlistError as error:
        raise CellBenchError(str(error)) from None
    models = kit.model_lines(corner, mismatch=seed is not None)
    if seed is not None:
        models.append(f".option seed={seed}")

    # swap the supplies and the core, then put the models and the netlist under the title
    *supplies, core = OP_LINES[bench.name]
    swaps = {line: [line.replace("{vdd}", f"{vdd:.10g}")] for line in supplies}
    swaps[core] = [f"XDUT {' '.join(nets)} {subckt}"]
    deck = spice.render(bench, swaps, CellBenchError, PLACEHOLDERS).splitlines()
    deck[1:1] = [*models, f".include {netlist}"]
    return "\n".join(deck) + "\n"


# runs

def read_figures(path, names):
    """Figures that one run echoed, or an error that names its folder."""
    path = Path(path)
    try:
        return spice.echoed(path, names)
    except spice.SpiceError as error:
        raise CellBenchError(f"run in {path.parent} failed: {error}") from None


def simulate(deck, folder, names, ngspice="ngspice"):
    spice.run(deck, folder, ngspice, TIMEOUT_S, init=kit.spiceinit(), error=CellBenchError)
    return read_figures(Path(folder) / OUTPUT, names)


def zin_run(netlist, subckt, corner, include, folder, vdd=VDD, seed=None, ngspice="ngspice", benches=None):
    deck = zin_deck(netlist, subckt, corner, include, vdd, seed, benches)
    found = simulate(deck, folder, zin.FIGURES, ngspice)
    figures = {name: found[name] for name in ("gain_margin", "rezin_ohm", "imzin_ohm", "idd_op_ma", "v_xi", "v_xo")}
    return Run(corner, seed, Path(folder), figures)


def op_run(bench, names, netlist, subckt, corner, folder, vdd=VDD, seed=None, ngspice="ngspice"):
    figures = simulate(op_deck(bench, netlist, subckt, corner, vdd, seed), folder, names, ngspice)
    return Run(corner, seed, Path(folder), figures)


def run_all(jobs, workers, describe, log=print):
    """Run (label, function) jobs on a pool of threads, each an ngspice run, and keep their order."""
    if workers < 1:
        raise CellBenchError(f"--workers {workers}: give at least one")
    done = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(function): index for index, (_, function) in enumerate(jobs)}
        try:
            for future in as_completed(futures):
                index = futures[future]
                done[index] = future.result()
                log(f"[{len(done)}/{len(jobs)}] {jobs[index][0]}: {describe(done[index])}")
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    return [done[index] for index in range(len(jobs))]


# pending rows and verdict

def listed_rows(path, prefix):
    """What follows the prefix in each row of the pending list that starts with it."""
    return pending.rows(path, prefix, CellBenchError)


def verdict(checks, listed, prefix):
    """Lines to print and whether the command fails.

    A listed row that no check covers is only named, because a command may
    run a subset of the corners.
    """
    return pending.verdict(checks, listed, prefix, uncovered_fails=False)


# output buffer

def buffer_devices(netlist, subckt):
    """Devices reached from OUT over the buffer's own nets, which stop at the pins and at BUFFER_BORDER."""
    try:
        core = read_subcircuit(netlist, subckt)
    except NetlistError as error:
        raise CellBenchError(str(error)) from None
    pins = {pin.upper() for pin in core.pins}
    if BUFFER_OUTPUT not in pins:
        raise CellBenchError(f"{netlist}: {subckt} has no pin {BUFFER_OUTPUT}, so it has no output buffer")
    stops = (pins | set(BUFFER_BORDER)) - {BUFFER_OUTPUT}
    reached, nets, queue = [], set(), [BUFFER_OUTPUT]
    while queue:
        net = queue.pop()
        if net in nets:
            continue
        nets.add(net)
        for device in core.devices.values():
            touched = {value.upper() for value in device.nets.values()}
            if net in touched and device.name not in reached:
                reached.append(device.name)
                queue += sorted(touched - stops - nets)
    return core, reached


def without_buffer(netlist, subckt, path):
    """A copy of the netlist whose core has no output buffer and no pin OUT; the names of the devices left out."""
    core, removed = buffer_devices(netlist, subckt)
    lines = Path(netlist).read_text().splitlines()
    drop = set()
    for name in removed:
        number = core.devices[name].line - 1
        drop.add(number)
        while number + 1 < len(lines) and lines[number + 1].lstrip().startswith("+"):
            number += 1
            drop.add(number)
    kept = []
    for number, line in enumerate(lines):
        if number in drop:
            continue
        words = line.split()
        if number == core.line - 1:
            line = " ".join(word for word in words if word.upper() != BUFFER_OUTPUT)
        elif words[:1] == ["*.PININFO"]:
            line = " ".join(word for word in words if word.split(":")[0].upper() != BUFFER_OUTPUT)
        kept.append(line)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(kept) + "\n")
    return removed


def buffer_checks(pairs, limit=BUFFER_COST):
    """One check per corner of the margin that the buffer costs, from (corner, with, without) triples."""
    checks = []
    for corner, loaded, bare in pairs:
        cost = bare - loaded
        checks.append(Check(corner, cost <= limit,
                            f"{corner}: the buffer costs {cost:.3f} of gain margin ({bare:.3f} without it, "
                            f"{loaded:.3f} with it, target at most {limit:g})"))
    return checks


def dearest(pairs):
    """The (corner, with, without) triple where the buffer costs the most margin."""
    if not pairs:
        raise CellBenchError("no corner to judge the buffer's cost at")
    return max(pairs, key=lambda pair: pair[2] - pair[1])


def buffer_command(arguments):
    start = time.monotonic()
    netlist, folder, pending_list = common(arguments)
    include = project.path((arguments.include,))
    corners = kit.select_corners(arguments.corners)
    benches = bench_folder()

    # the same core without its buffer
    bare = folder / "without_buffer.spice"
    removed = without_buffer(netlist, arguments.subckt, bare)
    print(f"{arguments.subckt} without its buffer in {bare}: {len(removed)} devices left out, {', '.join(removed)}")

    # zin of both at every corner
    jobs = []
    for corner in corners:
        for title, path in (("with", netlist), ("without", bare)):
            run_folder = folder / f"{corner.name}-{title}"
            jobs.append((f"{corner.name} {title} the buffer",
                         lambda corner=corner, path=path, run_folder=run_folder:
                         zin_run(path, arguments.subckt, corner, include, run_folder, arguments.vdd, None,
                                 arguments.ngspice, benches)))
    runs = run_all(jobs, arguments.workers, lambda run: f"margin {run.figures['gain_margin']:.3f}",
                   log=lambda line: print(line, flush=True))
    pairs = [(corner.name, runs[2 * number].figures["gain_margin"], runs[2 * number + 1].figures["gain_margin"])
             for number, corner in enumerate(corners)]

    # table, the dearest corner, the verdict
    print_table([("corner", "with buffer", "without", "cost")] +
                [(name, f"{loaded:.3f}", f"{bare_margin:.3f}", f"{bare_margin - loaded:+.3f}")
                 for name, loaded, bare_margin in pairs])
    name, loaded, bare_margin = dearest(pairs)
    print(f"largest cost of the buffer: {bare_margin - loaded:.3f} at {name}, target at most {BUFFER_COST:g}")
    results = {"target": BUFFER_COST, "removed": removed,
               "margins": {corner: {"with": margin, "without": unloaded} for corner, margin, unloaded in pairs}}
    lines, failed = verdict(buffer_checks(pairs), listed_rows(pending_list, BUFFER_KEY), BUFFER_KEY)
    return finish(arguments, netlist, folder, "buffer", runs, start, lines, failed, results)


# leakage

def powerdown_limit(path=None):
    """Limit in nA and temperature of the power-down row of the specification."""
    path = kit.limits_path(path)
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellBenchError(f"{path}: {error}") from None
    found = [row for row in rows if row.get("name") == POWERDOWN_ROW]
    if len(found) != 1:
        raise CellBenchError(f"{path}: {len(found)} rows named {POWERDOWN_ROW}, not one")
    row = found[0]
    if row.get("figure") != "leakage.ipd_na" or row.get("unit") != "nA":
        raise CellBenchError(f"{path}: {POWERDOWN_ROW} is not leakage.ipd_na in nA")
    try:
        return float(row["max"]), float(row["at"]["temp"])
    except (KeyError, TypeError, ValueError):
        raise CellBenchError(f"{path}: {POWERDOWN_ROW} has no max or no at.temp") from None


def leakage_checks(runs, limit, temp):
    """One check per corner run at the limit's temperature."""
    checks = []
    for run in runs:
        if run.corner.temp == temp:
            value = run.figures["ipd_na"]
            checks.append(Check(run.corner.name, value <= limit,
                                f"{run.corner.name} at {temp:g} C: {value:.3f} nA (at most {limit:g} nA)"))
    return checks


# headroom

def least_headroom(run):
    """(device, V) of the run's device with the least headroom."""
    return least((name, run.figures[f"headroom_{name.lower()}"]) for name in DEVICES)


def headroom_key(run):
    return run.corner.name if run.seed is None else f"{run.corner.name}:{run.seed}"


def headroom_checks(runs):
    """One check per run, keyed CORNER for a nominal run and CORNER:SEED for a sample."""
    checks = []
    for run in runs:
        device, value = least_headroom(run)
        checks.append(Check(headroom_key(run), value >= 0,
                            f"{run.label}: {device} headroom {value * 1e3:+.1f} mV"))
    return checks


def spreads(runs):
    """Standard deviation of VBN, VBP and each device's headroom per corner over its samples."""
    found = {}
    for name in dict.fromkeys(run.corner.name for run in runs if run.seed is not None):
        sampled = [run for run in runs if run.seed is not None and run.corner.name == name]
        found[name] = {"samples": len(sampled),
                       "vbn": spread(run.figures["vbn"] for run in sampled),
                       "vbp": spread(run.figures["vbp"] for run in sampled)}
        for device in DEVICES:
            key = f"headroom_{device.lower()}"
            if all(key in run.figures for run in sampled):
                found[name][key] = spread(run.figures[key] for run in sampled)
    return found


def sigma_lines(runs, found):
    """Nominal headroom of each device against the spread of its samples, where both were run."""
    nominal = {run.corner.name: run for run in runs if run.seed is None}
    lines = []
    for name, spread_of in found.items():
        if name not in nominal:
            continue
        for device in DEVICES:
            key = f"headroom_{device.lower()}"
            sigma = spread_of.get(key)
            if not sigma:
                continue
            value = nominal[name].figures[key]
            lines.append(f"{name} {device}: nominal {value * 1e3:+.2f} mV, sigma {sigma * 1e3:.2f} mV, "
                         f"{value / sigma:.2f} sigma")
    return lines


# command line

def millivolts(value):
    return "-" if value is None else f"{value * 1e3:.2f}"


def write_summary(folder, bench, arguments, netlist, runs, seconds, **results):
    path = Path(folder) / SUMMARY
    path.parent.mkdir(parents=True, exist_ok=True)
    summary = {"bench": bench, "netlist": str(netlist), "subckt": arguments.subckt,
               "vdd": arguments.vdd, "workers": arguments.workers, "seconds": round(seconds, 1),
               **results, "runs": [run.summary() for run in runs]}
    path.write_text(json.dumps(summary, indent=2) + "\n")
    return path


def common(arguments):
    """Netlist, bench run folder and pending list of the command, from the project root."""
    netlist = project.file((arguments.netlist,))
    folder = project.path((arguments.folder,))
    pending_list = project.path((arguments.pending,)) if hasattr(arguments, "pending") else None
    return netlist, folder, pending_list


def zin_command(arguments):
    start = time.monotonic()
    netlist, folder, pending_list = common(arguments)
    include = project.path((arguments.include,))
    corners = kit.select_corners(arguments.corners)
    sampled = kit.select_corners(arguments.sample_corner)
    if len(sampled) != 1:
        raise CellBenchError("--sample-corner takes one corner")
    sample_corner = sampled[0]
    benches = bench_folder()

    # plan the nominal corners, then the mismatch samples
    plan = [(corner, None) for corner in corners]
    plan += [(sample_corner, seed) for seed in seeds(arguments.samples, arguments.seed_base)]
    jobs = []
    for corner, seed in plan:
        run_folder = folder / (corner.name if seed is None else f"{corner.name}-seed{seed}")
        jobs.append((corner.name if seed is None else f"{corner.name} seed {seed}",
                     lambda corner=corner, seed=seed, run_folder=run_folder:
                     zin_run(netlist, arguments.subckt, corner, include, run_folder, arguments.vdd, seed,
                             arguments.ngspice, benches)))
    runs = run_all(jobs, arguments.workers,
                   lambda run: f"margin {run.figures['gain_margin']:.3f}", log=lambda line: print(line, flush=True))

    # print every run, then the least margin
    print_table([("corner", "seed", "margin", "Re(Z_in) ohm", "I(VDD1) mA", "V_XI V")] +
                [(run.corner.name, "-" if run.seed is None else str(run.seed),
                  f"{run.figures['gain_margin']:.3f}", f"{run.figures['rezin_ohm']:.2f}",
                  f"{run.figures['idd_op_ma']:.4f}", f"{run.figures['v_xi']:.4f}") for run in runs])
    results = {"target": MARGIN_TARGET}
    for title, chosen in (("corners", [run for run in runs if run.seed is None]),
                          ("samples", [run for run in runs if run.seed is not None])):
        if chosen:
            label, value = least((run.label, run.figures["gain_margin"]) for run in chosen)
            results[f"least_margin_{title}"] = {"margin": value, "at": label}
            print(f"least margin over the {len(chosen)} {title}: {value:.3f} at {label}")
    listed = listed_rows(pending_list, ZIN_KEY)
    lines, failed = verdict(margin_checks(runs), listed, ZIN_KEY)
    return finish(arguments, netlist, folder, "zin", runs, start, lines, failed, results)


def margin_checks(runs, target=MARGIN_TARGET):
    """One check per run against the design's quiescent margin, keyed CORNER or CORNER:SEED."""
    checks = []
    for run in runs:
        value = run.figures["gain_margin"]
        checks.append(Check(headroom_key(run), value >= target,
                            f"{run.label}: gain margin {value:.3f} (target {target:g})"))
    return checks


def leakage_command(arguments):
    start = time.monotonic()
    netlist, folder, pending_list = common(arguments)
    try:
        temps = [float(text) for text in arguments.temps.split(",") if text.strip()]
    except ValueError:
        raise CellBenchError(f"--temps {arguments.temps}: give temperatures in C separated by commas") from None
    if not temps:
        raise CellBenchError("--temps: give at least one temperature")
    corners = kit.select_corners(arguments.corners)
    limit, limit_temp = powerdown_limit()
    listed = listed_rows(pending_list, LEAKAGE_KEY)
    bench = bench_folder() / LEAKAGE_BENCH

    # run every corner at each temperature in place of its own
    jobs = []
    for corner in corners:
        for temp in temps:
            moved = replace(corner, temp=temp)
            run_folder = folder / f"{corner.name}_{temp:g}C"
            jobs.append((f"{corner.name} at {temp:g} C",
                         lambda moved=moved, run_folder=run_folder:
                         op_run(bench, LEAKAGE_FIGURES, netlist, arguments.subckt, moved, run_folder, arguments.vdd,
                                None, arguments.ngspice)))
    runs = run_all(jobs, arguments.workers, lambda run: f"{run.figures['ipd_na']:.3f} nA",
                   log=lambda line: print(line, flush=True))

    # print one row per corner, then the largest per temperature
    table = {(run.corner.name, run.corner.temp): run.figures["ipd_na"] for run in runs}
    print_table([("corner", *(f"ipd nA at {temp:g} C" for temp in temps))] +
                [(corner.name, *(f"{table[corner.name, temp]:.3f}" for temp in temps)) for corner in corners])
    results = {"limit_na": limit, "limit_temp": limit_temp, "largest": {}}
    for temp in temps:
        name, value = largest((run.corner.name, run.figures["ipd_na"]) for run in runs if run.corner.temp == temp)
        results["largest"][f"{temp:g}"] = {"ipd_na": value, "at": name}
        print(f"largest at {temp:g} C: {value:.3f} nA at {name}")
    lines, failed = verdict(leakage_checks(runs, limit, limit_temp), listed, LEAKAGE_KEY)
    # A run without the row's temperature cannot judge the row, so it fails.
    if limit_temp not in temps:
        lines.append(f"no run at {limit_temp:g} C, so the {POWERDOWN_ROW} row is not checked")
        failed = True
    return finish(arguments, netlist, folder, "leakage", runs, start, lines, failed, results)


def headroom_command(arguments):
    start = time.monotonic()
    netlist, folder, pending_list = common(arguments)
    corners = kit.select_corners(arguments.corners)
    sample_corners = kit.select_corners(arguments.sample_corners)
    listed = listed_rows(pending_list, HEADROOM_KEY)
    bench = bench_folder() / HEADROOM_BENCH

    # plan the nominal corners, then the mismatch samples of each sampled corner
    # A seed draws the same mismatch at every corner, so one seed can be followed across corners.
    plan = [(corner, None) for corner in corners]
    plan += [(corner, seed) for corner in sample_corners for seed in seeds(arguments.samples, arguments.seed_base)]
    jobs = []
    for corner, seed in plan:
        run_folder = folder / (corner.name if seed is None else f"{corner.name}-seed{seed}")
        jobs.append((corner.name if seed is None else f"{corner.name} seed {seed}",
                     lambda corner=corner, seed=seed, run_folder=run_folder:
                     op_run(bench, HEADROOM_FIGURES, netlist, arguments.subckt, corner, run_folder, arguments.vdd,
                            seed, arguments.ngspice)))

    def describe(run):
        device, value = least_headroom(run)
        return f"least headroom {value * 1e3:+.1f} mV ({device})"

    runs = run_all(jobs, arguments.workers, describe, log=lambda line: print(line, flush=True))

    # print every run with its least device, the spread per corner, then the least
    rows = [("corner", "seed", "VBN V", "VBP V", "V_XI V", "I(VDD1) mA", "start mA", "source mV",
             *(f"{name} mV" for name in DEVICES), "least mV", "device")]
    for run in runs:
        device, value = least_headroom(run)
        rows.append((run.corner.name, "-" if run.seed is None else str(run.seed),
                     f"{run.figures['vbn']:.4f}", f"{run.figures['vbp']:.4f}", f"{run.figures['v_xi']:.4f}",
                     f"{run.figures['idd_op_ma']:.4f}", f"{run.figures['start_ma']:.4f}",
                     millivolts(run.figures["headroom_xmsrc"]),
                     *(millivolts(run.figures[f"headroom_{name.lower()}"]) for name in DEVICES),
                     millivolts(value), device))
    print_table(rows)
    found = spreads(runs)
    for name, spread_of in found.items():
        print(f"{name}: sigma VBN {millivolts(spread_of['vbn'])} mV, sigma VBP {millivolts(spread_of['vbp'])} mV "
              f"over {spread_of['samples']} samples")
    for line in sigma_lines(runs, found):
        print(line)
    results = {"spread": found}
    for title, chosen in (("corners", [run for run in runs if run.seed is None]),
                          ("samples", [run for run in runs if run.seed is not None])):
        if chosen:
            (label, device), value = least(((run.label, least_headroom(run)[0]), least_headroom(run)[1])
                                           for run in chosen)
            results[f"least_{title}"] = {"headroom_v": value, "device": device, "at": label}
            print(f"least headroom over the {len(chosen)} {title}: {value * 1e3:+.2f} mV, {device} at {label}")
    (label, device), value = least(((run.label, least_headroom(run)[0]), least_headroom(run)[1]) for run in runs)
    results["least"] = {"headroom_v": value, "device": device, "at": label}
    print(f"least headroom overall: {value * 1e3:+.2f} mV, {device} at {label}")
    lines, failed = verdict(headroom_checks(runs), listed, HEADROOM_KEY)
    return finish(arguments, netlist, folder, "headroom", runs, start, lines, failed, results)


def finish(arguments, netlist, folder, bench, runs, start, lines, failed, results):
    for line in lines:
        print(line)
    seconds = time.monotonic() - start
    path = write_summary(folder, bench, arguments, netlist, runs, seconds, verdict=lines, failed=failed, **results)
    print(f"{len(runs)} ngspice runs in {seconds:.1f} s with {arguments.workers} workers, summary in {path}")
    print(f"bench {bench}: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


def command(function, name):
    def run(arguments):
        try:
            return function(arguments)
        except (spice.SpiceError, kit.KitError, project.ProjectError) as error:
            print(f"eggtimer bench {name}: {error}", file=sys.stderr)
            print(f"bench {name}: FAIL")
            return 1
    return run


def add_parser(commands):
    """The bench command and its subcommands, which are returned for the common options."""
    parser = commands.add_parser("bench", help="schematic benches of the cascoded core over corners and mismatch")
    benches = parser.add_subparsers(dest="bench", required=True)
    found = []
    for name, help_text, function in (
            ("zin", "signoff zin deck at each corner and over mismatch samples", zin_command),
            ("leakage", "supply current with EN low at each corner and temperature", leakage_command),
            ("headroom", "cascode gate bias and V_DS - V_DSAT of the stack over corners and mismatch",
             headroom_command),
            ("buffer", "gain margin with and without the output buffer at each corner", buffer_command)):
        sub = benches.add_parser(name, help=help_text)
        sub.add_argument("--netlist", default=NETLIST)
        sub.add_argument("--subckt", default=SUBCKT)
        sub.add_argument("--corners", help="comma-separated corner names, all locked corners by default")
        sub.add_argument("--vdd", type=float, default=VDD, help="VDD1 and VDD in volts")
        sub.add_argument("--workers", type=int, default=spice.cores(), help=spice.WORKERS_HELP)
        sub.add_argument("--folder", default=f"build/benches/{name}", help="run folders and summary")
        sub.add_argument("--ngspice", default="ngspice")
        if name in ("zin", "buffer"):
            sub.add_argument("--include", default=INCLUDE, help="resonator include")
        if name == "zin":
            sub.add_argument("--sample-corner", default=ZIN_SAMPLE_CORNER, help="corner of the mismatch samples")
        if name == "leakage":
            sub.add_argument("--temps", default=TEMPS, help="comma-separated temperatures in C")
        elif name != "buffer":
            sub.add_argument("--samples", type=int, default=0, help="mismatch samples, seeds from --seed-base")
            sub.add_argument("--seed-base", type=int, default=SEED_BASE)
        if name == "headroom":
            sub.add_argument("--sample-corners", default=HEADROOM_SAMPLE_CORNERS,
                             help="comma-separated corners of the mismatch samples")
        sub.add_argument("--pending", default="/".join(project.PENDING))
        sub.set_defaults(run=command(function, name))
        found.append(sub)
    return found
