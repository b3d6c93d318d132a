"""Negative resistance at the resonator port"""

import math
from dataclasses import dataclass
from pathlib import Path

from eggtimer import kit, project, spice
from eggtimer.netlist import CORE_PIN_SETS, PLAIN_PINS, NetlistError, bench_nets

BENCH = "zin.sp"
TOLERANCE = 0.10
TIMEOUT_S = 120
OUTPUT = "run.out"

CASCODE_PINS = PLAIN_PINS + ("VBN", "VBP")
PIN_SETS = (*CORE_PIN_SETS, CASCODE_PINS)
FIGURES = ("idd_op_ma", "v_xi", "v_xo", "rezin_ohm", "imzin_ohm", "gain_margin")

# lines of the signoff deck that a run of the tool replaces
RESONATOR_LINE = ".include $ROOT/build/resonators/resonator_1p05.inc"
VDD1_LINE = "VDD1 VDD1 0 {vdd}"
VDD_LINE = "VDD VDD 0 {vdd}"
EN_LINE = "VEN EN 0 {vdd}"
DUT_LINE = "XDUT XI XO EN VDD1 VDD 0 pierce_core"
PLACEHOLDERS = ("{vdd}", "$ROOT")


class ZinError(spice.SpiceError):
    pass


@dataclass(frozen=True)
class GateBias:
    vbn: float
    vbp: float
    resistance: float = 0.0
    decap: float = 0.0

    def check(self):
        for name in ("vbn", "vbp", "resistance", "decap"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ZinError(f"gate bias {name}={value!r} is not a finite number")
        if self.resistance < 0 or self.decap < 0:
            raise ZinError(f"gate bias resistance={self.resistance:g} and decap={self.decap:g} must not be negative")

        # A decap on an ideal source does nothing, so it is taken for a mistake.
        if self.decap > 0 and self.resistance == 0:
            raise ZinError(f"gate bias decap={self.decap:g} F needs a source resistance")


@dataclass(frozen=True)
class ZinRun:
    rezin_ohm: float
    imzin_ohm: float
    gain_margin: float
    idd1_ma: float
    v_xi: float
    v_xo: float
    folder: Path


def core_nets(path, subckt, bias):
    """Testbench nets in the order of the core's pins."""
    try:
        nets = bench_nets(path, subckt, PIN_SETS)
    except NetlistError as error:
        raise ZinError(str(error)) from None
    if "VBN" not in nets and bias is not None:
        raise ZinError(f"{path}: {subckt} has no VBN and VBP pins, so it takes no gate bias")
    if "VBN" in nets and bias is None:
        raise ZinError(f"{path}: {subckt} is cascoded and needs a gate bias for VBN and VBP")
    return nets


def bias_lines(bias):
    """Cascode gate drive, ideal or behind a resistance and decap."""
    if bias is None:
        return []
    if bias.resistance == 0:
        return ["", "* cascode gate drive", f"VBN VBN 0 {bias.vbn:.10g}", f"VBP VBP 0 {bias.vbp:.10g}"]
    lines = ["", "* cascode gate drive",
             f"VBN VBN_SOURCE 0 {bias.vbn:.10g}", f"RBN VBN_SOURCE VBN {bias.resistance:.10g}",
             f"VBP VBP_SOURCE 0 {bias.vbp:.10g}", f"RBP VBP_SOURCE VBP {bias.resistance:.10g}"]
    if bias.decap > 0:
        lines += [f"CBN VBN 0 {bias.decap:.10g}", f"CBP VBP VDD1 {bias.decap:.10g}"]
    return lines


def render_deck(bench, netlist_path, subckt, corner, resonator, nets, vdd1, vdd, bias):
    """The signoff zin deck with this run's models, resonator, supplies and core."""
    swaps = {
        RESONATOR_LINE: [*kit.model_lines(corner), f".include {resonator}", f".include {netlist_path}"],
        VDD1_LINE: [f"VDD1 VDD1 0 {vdd1:.10g}"],
        VDD_LINE: [f"VDD VDD 0 {vdd:.10g}"],
        EN_LINE: [f"VEN EN 0 {vdd:.10g}"],
        DUT_LINE: [f"XDUT {' '.join(nets)} {subckt}", *bias_lines(bias)],
    }
    return spice.render(bench, swaps, ZinError, PLACEHOLDERS)


def read_run(path):
    """Figures that a zin run printed to its output."""
    path = Path(path)
    try:
        figures = spice.echoed(path, FIGURES)
    except spice.SpiceError as error:
        raise ZinError(f"zin run in {path.parent} failed: {error}") from None
    return ZinRun(figures["rezin_ohm"], figures["imzin_ohm"], figures["gain_margin"],
                  figures["idd_op_ma"], figures["v_xi"], figures["v_xo"], path.parent)


def simulate(netlist, subckt, corner, resonator_include, folder, vdd1=1.2, vdd=1.2, bias=None, ngspice="ngspice",
             bench=None):
    """Run the zin testbench on one core at one corner, given as a Corner or by name."""
    if isinstance(corner, str):
        try:
            corner = kit.corner_named(corner)
        except kit.KitError as error:
            raise ZinError(str(error)) from None
    if bias is not None:
        bias.check()
    netlist_path = Path(netlist).resolve()
    resonator = Path(resonator_include).resolve()
    if not resonator.is_file():
        raise ZinError(f"{resonator}: no resonator include (run make models)")

    # deck and models
    nets = core_nets(netlist_path, subckt, bias)
    try:
        bench = project.path(project.BENCHES) / BENCH if bench is None else bench
        deck = render_deck(bench, netlist_path, subckt, corner, resonator, nets, vdd1, vdd, bias)
        init = kit.spiceinit()
    except kit.KitError as error:
        raise ZinError(str(error)) from None

    folder = spice.run(deck, folder, ngspice, TIMEOUT_S, init=init, error=ZinError)
    return read_run(Path(folder) / OUTPUT)


def relative_error(tool, reference):
    """(tool - reference) / |reference|"""
    if not math.isfinite(reference) or reference == 0:
        raise ZinError(f"reference {reference!r} is zero or not finite, so no relative error can be formed")
    if not math.isfinite(tool):
        raise ZinError(f"tool figure {tool!r} is not finite")
    return (tool - reference) / abs(reference)


def within(tool, reference, tolerance=TOLERANCE):
    return abs(relative_error(tool, reference)) <= tolerance
