"""Testbenches rendered from benches/"""

import math
from pathlib import Path

import jinja2

from eggtimer import kit, project, spice, zin
from eggtimer.netlist import NetlistError, read_subcircuit

VDD = 1.2


class BenchError(spice.SpiceError):
    pass


def bench_folder(folder=None):
    """benches/ of the project unless a folder is given."""
    found = project.path(project.BENCHES) if folder is None else Path(folder)
    if not found.is_dir():
        raise BenchError(f"{found}: no bench folder, so run eggtimer from the project's root or give --root")
    return found


def environment(folder=None):
    return jinja2.Environment(loader=jinja2.FileSystemLoader(bench_folder(folder)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True, trim_blocks=True,
                              lstrip_blocks=True)


def render(bench, netlist, subckt, corner, resonator_include, conditions, folder=None, **settings):
    """Deck text of one bench for one core, with the testbench around it."""
    netlist = Path(netlist).resolve()
    include = Path(resonator_include).resolve()
    if not include.is_file():
        raise BenchError(f"{include}: no resonator include (run make models)")
    try:
        cascode = "VBN" in [pin.upper() for pin in read_subcircuit(netlist, subckt).pins]
        nets = zin.core_nets(netlist, subckt, conditions if cascode else None)
        models = kit.model_lines(corner)
    except (NetlistError, zin.ZinError, kit.KitError) as error:
        raise BenchError(str(error)) from None
    try:
        template = environment(folder).get_template(bench)
    except jinja2.TemplateNotFound:
        raise BenchError(f"{bench_folder(folder) / bench}: no such bench") from None
    return template.render(subckt=subckt, corner=corner, models=models, resonator=include, netlist=netlist,
                           nets=nets, conditions=conditions, cascode=cascode, vdd=VDD, inf=math.inf, **settings)


def run(deck, folder, ngspice="ngspice", timeout=spice.HANG_GUARD_S):
    try:
        init = kit.spiceinit()
    except kit.KitError as error:
        raise BenchError(str(error)) from None
    return spice.run(deck, folder, ngspice, timeout, init=init, error=BenchError)
