"""Tool predictions against ngspice for every resonator"""

import math
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from eggtimer import critical, growth, pending, pierce, resonator as bvd, sizing, zin
from eggtimer.text import print_table

CURRENT_TOLERANCE = 0.25
TAU_TOLERANCE = 0.25
ZIN_TOLERANCE = zin.TOLERANCE
TOLERANCES = {"current": CURRENT_TOLERANCE, "tau": TAU_TOLERANCE, "rezin": ZIN_TOLERANCE}
PENDING_KEY = "project:check:prediction:"
MISS = "prediction miss"


class PredictionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Figures:
    """Margin, Re(Z_in), tau and critical current of one core at typical, from the tool or from ngspice."""
    margin: float
    rezin: float
    tau: float | None
    current: float | None
    best: tuple

    @property
    def starts(self):
        return self.margin > 1


@dataclass
class Comparison:
    name: str
    topology: str
    vdd1: float | None
    tool: Figures
    ngspice: Figures
    errors: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)

    @property
    def passes(self):
        return not self.misses


def tool_figures(sized, typical):
    """What the tool predicts for a sized core at its supply."""
    core, conditions = sized.core(), sized.conditions
    result = pierce.analyse(core, typical, sized.resonator, conditions)
    search, current = pierce.critical_current(core, typical, sized.resonator, conditions)
    if search.below_range:
        raise PredictionError(f"{sized.resonator.name} GHz: the tool's margin is above 1 already at "
                              f"{search.vdd1:g} V, below the critical-current search")
    return Figures(result.gain_margin, result.zin.real, result.tau, current, sized.best)


def ngspice_figures(sized, corner, include, netlist, folder, ngspice="ngspice"):
    """The same figures from the critical_current and growth benches."""
    resonator, conditions = sized.resonator, sized.conditions
    folder, netlist = Path(folder), Path(netlist)
    if not netlist.is_file():
        raise PredictionError(f"{netlist}: no netlist of the sized core (eggtimer size writes it)")
    sweep = critical.simulate(netlist, sized.subckt, corner, resonator, include, conditions, folder / "critical",
                              extra=[conditions.vdd1], ngspice=ngspice)
    point = sweep.at(conditions.vdd1)
    crossing = sweep.crossing()
    best = sweep.best
    tau = None
    if sized.started and point.margin > 1:
        cycles = growth.run_cycles(resonator, point.margin)
        tau = growth.simulate(netlist, sized.subckt, corner, resonator, include, conditions, folder / "growth",
                              cycles, ngspice=ngspice).tau
    return Figures(point.margin, point.rezin, tau, None if crossing is None else crossing[1],
                   (best.vdd1, best.margin))


def compare(name, topology, vdd1, tool, measured):
    """Relative errors of the three figures, and the misses."""
    comparison = Comparison(name, topology, vdd1, tool, measured)
    if vdd1 is None and not measured.starts:
        comparison.misses.append(
            f"neither the tool (best margin {tool.best[1]:.3f} at {tool.best[0]:.2f} V) nor ngspice "
            f"(best margin {measured.best[1]:.3f} at {measured.best[0]:.2f} V) starts it")
        return comparison
    if vdd1 is None:
        comparison.misses.append(f"the tool finds no V_DD1 that starts it, ngspice gives margin "
                                 f"{measured.best[1]:.3f} at {measured.best[0]:.2f} V")
        return comparison
    pairs = {"current": (tool.current, measured.current), "tau": (tool.tau, measured.tau),
             "rezin": (tool.rezin, measured.rezin)}
    for figure, (predicted, simulated) in pairs.items():
        if predicted is None or simulated is None:
            side = "the tool" if predicted is None else "ngspice"
            comparison.misses.append(f"{figure}: {side} gives none")
            continue
        error = zin.relative_error(predicted, simulated)
        comparison.errors[figure] = error
        if abs(error) > TOLERANCES[figure]:
            comparison.misses.append(f"{figure} off by {error * 100:+.1f} % (limit {TOLERANCES[figure] * 100:g} %)")
    return comparison


def worst(comparisons, figure):
    """The comparison with the largest error in a figure, or None where no comparison has one."""
    found = [comparison for comparison in comparisons if figure in comparison.errors]
    for comparison in found:
        if math.isnan(comparison.errors[figure]):
            raise PredictionError(f"{comparison.name} GHz: {figure} error is not a number")
    if not found:
        return None
    return max(found, key=lambda comparison: abs(comparison.errors[figure]))


def listed_misses(path):
    """Resonators whose prediction miss stands in the pending list."""
    return pending.rows(path, PENDING_KEY, PredictionError)


def verdict(comparisons, listed, known=None):
    """Lines to print and whether the check fails.

    known names every resonator of the table where only some were checked, so
    that a listed row of another real resonator stands.
    """
    checks = [pending.Check(comparison.name, comparison.passes,
                            f"{comparison.name} GHz: {'; '.join(comparison.misses)}", f"{comparison.name} GHz")
              for comparison in comparisons]
    if known is not None:
        known = set(known) | {comparison.name for comparison in comparisons}
    return pending.verdict(checks, listed, PENDING_KEY, MISS, "listed miss for no checked resonator", known)


HEAD = ("f_s GHz", "core", "V_DD1", "margin tool", "margin ngspice", "Re(Zin) error", "I_crit tool mA",
        "I_crit ngspice mA", "error", "tau tool ns", "tau ngspice ns", "error", "verdict")


def milli(value):
    return "none" if value is None else f"{value * 1e3:.4f}"


def nano(value):
    return "none" if value is None else f"{value * 1e9:.1f}"


def percent(comparison, figure):
    error = comparison.errors.get(figure)
    return "-" if error is None else f"{error * 100:+.1f} %"


def row(comparison):
    tool, measured = comparison.tool, comparison.ngspice
    return (comparison.name, comparison.topology,
            "none" if comparison.vdd1 is None else f"{comparison.vdd1:.4f} V",
            f"{tool.margin:.3f}", f"{measured.margin:.3f}", percent(comparison, "rezin"),
            milli(tool.current), milli(measured.current), percent(comparison, "current"),
            nano(tool.tau), nano(measured.tau), percent(comparison, "tau"),
            "pass" if comparison.passes else "miss")


def check(chosen, tables_by_corner, include_folder, cores, folder, pending, workers=2, ngspice="ngspice",
          log=print, tool=None, known=None):
    """Run both benches for every chosen core at typical, compare and print.

    tool holds the tool's figures of the cores by subcircuit where the sizing
    report has them already, and known every resonator of the table.
    """
    typical = sizing.typical_of(tables_by_corner)
    tool = {} if tool is None else tool
    comparisons = {}

    def job(name):
        sized = chosen[name]
        include = bvd.include_path(include_folder, sized.resonator)
        measured = ngspice_figures(sized, typical.corner, include, sizing.netlist_path(cores, sized),
                                   Path(folder) / sized.subckt, ngspice)
        predicted = tool.get(sized.subckt) or tool_figures(sized, typical)
        return compare(name, sized.topology, sized.vdd1, predicted, measured)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(job, name): name for name in chosen}
        try:
            for future in as_completed(futures):
                comparison = future.result()
                comparisons[comparison.name] = comparison
                log(f"[{len(comparisons)}/{len(chosen)}] " + "  ".join(row(comparison)))
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    ordered = [comparisons[name] for name in chosen]
    print_table([HEAD] + [row(comparison) for comparison in ordered])
    for figure in ("rezin", "current", "tau"):
        found = worst(ordered, figure)
        if found is not None:
            log(f"largest {figure} error: {found.errors[figure] * 100:+.1f} % at {found.name} GHz "
                f"(limit {TOLERANCES[figure] * 100:g} %)")
    lines, failed = verdict(ordered, listed_misses(pending), known)
    for line in lines:
        log(line)
    return ordered, failed
