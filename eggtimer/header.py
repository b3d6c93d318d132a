"""Operating point of the header source"""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from eggtimer import kit, pierce, spice
from eggtimer.netlist import NetlistError, bench_nets

OUTPUT = "run.out"
RAW = "header.raw"
TIMEOUT_S = 120

# V_DD1 sweep of every run, the range of the tool's V_DD1 searches
SWEEP = (pierce.CRITICAL_START, pierce.SUPPLY_RANGE[1], pierce.SUPPLY_STEP)

INNER = f"@n.xdut.xmsrc.{kit.INNER[kit.PMOS]}"
VECTORS = {"gate": "v(xdut.vg)", "inner": "v(xdut.vp)", "detector_gate": "v(xdut.dg)",
           "detector_source": "v(xdut.pk)", "buffer_input": "v(xdut.oi)", "buffer_output": "v(xdut.oa)",
           "buffer_source": "v(xdut.os)", "second_output": "v(xdut.ob)", "source_current": f"{INNER}[ids]",
           "supply_current": "i(vdd1)"}

# nodes on VDD1 and on VDD
NODES = ("gate", "inner", "detector_gate", "detector_source")
BUFFER_NODES = tuple(pierce.BUFFER_COLUMNS)

# ngspice writes an @-vector of current type wrapped in i()
WRITTEN = dict(VECTORS, source_current=f"i({INNER}[ids])")


class HeaderError(spice.SpiceError):
    pass


@dataclass(frozen=True)
class HeaderSweep:
    """Node voltages around the header source, the swing detector and the buffer input of the enabled core over V_DD1."""
    corner: str
    vdd1: tuple
    gate: tuple
    inner: tuple
    detector_gate: tuple
    detector_source: tuple
    buffer_input: tuple
    buffer_output: tuple
    buffer_source: tuple
    second_output: tuple
    # drain current of XMSRC as a magnitude, and the whole VDD1 current
    source_current: tuple
    supply_current: tuple
    folder: Path | None = None
    vdd: float = 1.2

    def at(self, name, vdd1):
        """One figure at a V_DD1 of the sweep grid."""
        found = [number for number, value in enumerate(self.vdd1) if abs(value - vdd1) < 1e-9]
        if not found:
            raise HeaderError(f"{self.corner}: V_DD1 = {vdd1:g} V is not a point of the header sweep")
        return getattr(self, name)[found[0]]

    @property
    def bias(self):
        """Gate drive of the header source and bias of XMD and the buffer over V_DD1, for pierce.Conditions."""
        return pierce.HeaderBias(
            self.vdd1, tuple(vdd1 - gate for vdd1, gate in zip(self.vdd1, self.gate)),
            self.detector_gate, self.detector_source,
            *(getattr(self, name) for name in BUFFER_NODES), vdd=self.vdd)

    def conditions(self, base=pierce.Conditions()):
        return replace(base, header=self.bias)


def deck(netlist, subckt, corner, vdd=1.2, sweep=SWEEP):
    """DC sweep of V_DD1 with VDD and EN held and the resonator off the pins."""
    start, stop, step = sweep
    vectors = " ".join(VECTORS.values())
    try:
        nets = bench_nets(netlist, subckt)
    except NetlistError as error:
        raise HeaderError(str(error)) from None
    return "\n".join([
        f"header: header source, swing detector and buffer input of {subckt} at {corner.name} over V_DD1",
        *kit.model_lines(corner), f".include {Path(netlist).resolve()}",
        f"VDD1 VDD1 0 {vdd:.10g}", f"VDD VDD 0 {vdd:.10g}", f"VEN EN 0 {vdd:.10g}",
        f"XDUT {' '.join(nets)} {subckt}",
        ".option num_threads=1", ".control", f"save {vectors}", "set filetype=binary",
        # the sweep ends half a step past its last point, so rounding neither drops nor adds one
        f"dc VDD1 {start:.6g} {stop + step / 2:.6g} {step:.6g}",
        f"write {RAW} {vectors}", ".endc", ".end", ""])


def grid(sweep=SWEEP):
    start, stop, step = sweep
    return tuple(round(start + number * step, 6) for number in range(int(round((stop - start) / step)) + 1))


def read(folder, corner, sweep=SWEEP, vdd=1.2):
    """Header sweep from a run folder; a missing, garbled or impossible figure fails."""
    folder = Path(folder)
    names, rows = spice.read_raw(folder / RAW, error=HeaderError)
    expected = ["v-sweep"] + list(WRITTEN.values())
    if names != expected:
        raise HeaderError(f"{folder / RAW}: vectors {' '.join(names)}, expected {' '.join(expected)}")
    if not np.all(np.isfinite(rows)):
        raise HeaderError(f"{folder / RAW}: the sweep holds values that are not finite")
    supplies = grid(sweep)
    if rows.shape[0] != len(supplies) or np.max(np.abs(rows[:, 0] - supplies)) > 1e-6:
        raise HeaderError(f"{folder / RAW}: V_DD1 runs {rows[0, 0]:g} V to {rows[-1, 0]:g} V in {rows.shape[0]} "
                          f"points, not the {len(supplies)} points of {supplies[0]:g} V to {supplies[-1]:g} V")
    figures = {name: tuple(float(value) for value in rows[:, index + 1]) for index, name in enumerate(VECTORS)}

    # every node between the rails, the header source on
    for name in NODES:
        for vdd1, value in zip(supplies, figures[name]):
            if not -1e-3 <= value <= vdd1 + 1e-3:
                raise HeaderError(f"{folder / RAW}: {VECTORS[name]} = {value:g} V at V_DD1 = {vdd1:g} V lies "
                                  f"outside the rails")
    for name in BUFFER_NODES:
        for vdd1, value in zip(supplies, figures[name]):
            if not -1e-3 <= value <= vdd + 1e-3:
                raise HeaderError(f"{folder / RAW}: {VECTORS[name]} = {value:g} V at V_DD1 = {vdd1:g} V lies "
                                  f"outside the rails of VDD = {vdd:g} V")
    return HeaderSweep(corner, supplies, *(figures[name] for name in (*NODES, *BUFFER_NODES)),
                       tuple(abs(value) for value in figures["source_current"]),
                       tuple(-value for value in figures["supply_current"]), folder, vdd)


def simulate(netlist, subckt, corner, folder, vdd=1.2, ngspice="ngspice"):
    """One sweep in its own folder, with one thread."""
    if isinstance(corner, str):
        try:
            corner = kit.corner_named(corner)
        except kit.KitError as error:
            raise HeaderError(str(error)) from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise HeaderError(f"VDD = {vdd!r} is not a supply")
    try:
        text, init = deck(netlist, subckt, corner, vdd), kit.spiceinit()
    except kit.KitError as error:
        raise HeaderError(str(error)) from None
    spice.run(text, folder, ngspice, TIMEOUT_S, init=init, error=HeaderError)
    return read(folder, corner.name, vdd=vdd)


def simulate_corners(netlist, subckt, corners, folder, workers, vdd1=1.2, ngspice="ngspice", log=print):
    """Header sweep of each corner, one run folder a corner, by corner name."""
    if workers < 1:
        raise HeaderError(f"--workers {workers}: give at least one")
    folder = Path(folder)

    def run(corner):
        found = simulate(netlist, subckt, corner, folder / corner.name, ngspice=ngspice)
        log(f"{corner.name}: at V_DD1 = {vdd1:g} V V_G {found.at('gate', vdd1):.4f} V, "
            f"V_P {found.at('inner', vdd1):.4f} V, XMSRC {found.at('source_current', vdd1) * 1e3:.4f} mA, "
            f"V_OI {found.at('buffer_input', vdd1):.4f} V")
        return found

    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = list(pool.map(run, corners))
    return {sweep.corner: sweep for sweep in found}
