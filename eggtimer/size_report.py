"""Sized cores of every resonator and their check against ngspice"""

import sys
import time

from eggtimer import analyse, benches, gmid, kit, pierce, prediction, project, sizing, spice, views, xschem
from eggtimer import resonator as bvd
from eggtimer.text import print_table

DEVICE_ORDER = ("XM1", "XM1C", "XM2", "XM2C", "XMSW")
ERRORS = (bvd.ResonatorError, kit.KitError, gmid.TableError, pierce.PierceError, sizing.SizingError,
          benches.BenchError, prediction.PredictionError, project.ProjectError,
          xschem.XschemError)


def sizes_text(design):
    parts = []
    for name in DEVICE_ORDER:
        if name in dict(design.devices):
            size = design.size(name)
            parts.append(f"{name[1:]} {size.w_um:g}/{size.l_um:g} ({size.fingers}x{size.finger_um:g})")
    parts += [f"{name[1:]} {design.side(name):g}um" for name in sizing.CAPACITORS]
    if design.topology == "cascode":
        parts.append(f"VBN {design.vbn:g} V, VBP VDD1-{design.vbp_below:g} V")
    return ", ".join(parts)


def supply_text(sized):
    if sized.laid_out:
        return f"{sized.vdd1:g} V (laid out)"
    if sized.started:
        return f"{sized.vdd1:.4f} V for {sized.target:.3g}"
    return f"none: best {sized.best[1]:.3f} at {sized.best[0]:.2f} V"


HEAD = ("f_s GHz", "core", "chosen", "sizing corners", "worst margin", "at", "bound", "I max mA", "V_DD1",
        "margin", "I_crit mA", "tau ns")


def row(sized, figures, chosen):
    evaluation = sized.evaluation
    worst = evaluation.worst
    current = max(result.current for result in evaluation.corners.values())
    return (sized.resonator.name, sized.topology, "yes" if chosen else "",
            str(len(evaluation.corners)), f"{worst.margin:.3f}", worst.corner, analyse.bound_text(sized.bound),
            f"{current * 1e3:.3f}", supply_text(sized),
            "-" if figures is None else f"{figures.margin:.3f}",
            "-" if figures is None else prediction.milli(figures.current),
            "-" if figures is None else prediction.nano(figures.tau))


CORNER_HEAD = ("corner", "margin", "I mA", "least headroom")


def corner_row(result):
    name, value = result.least_headroom
    return (result.corner, f"{result.margin:.3f}", f"{result.current * 1e3:.3f}", f"{name} {value * 1e3:+.0f} mV")


def load(arguments):
    """The resonators asked for, every resonator of the table, and the tables."""
    table = bvd.read_table(project.file((arguments.table,)))
    resonators = table
    if arguments.resonator:
        resonators = [bvd.find(table, name.strip()) for name in arguments.resonator.split(",")]
    corners = kit.select_corners()
    tables = gmid.sweep(corners, workers=arguments.workers, folder=project.path((arguments.folder,)),
                        log=lambda line: print(line, flush=True))
    return resonators, table, tables


def size_and_report(arguments):
    start = time.monotonic()
    resonators, table, tables = load(arguments)
    limits = sizing.Limits.from_spec()
    print(f"limits: core current {limits.current * 1e3:g} mA at every corner, headroom "
          f"{limits.headroom * 1e3:g} mV, header off current {limits.sleep * 1e9:g} nA at typical", flush=True)
    out = project.path((arguments.out,))
    chosen = sizing.size_all(resonators, tables, limits, out, workers=arguments.workers,
                             log=lambda line: print(line, flush=True))
    typical = sizing.typical_of(tables)

    # the tool's figures of every started core at typical, kept for the prediction check
    figures = {sized.subckt: prediction.tool_figures(sized, typical)
               for _, candidates in chosen.values() for sized in candidates if sized.started}

    # every core, then the sizes of the chosen ones
    rows = [HEAD]
    for name, (best, candidates) in chosen.items():
        rows += [row(sized, figures.get(sized.subckt), sized is best) for sized in candidates]
    print_table(rows)
    for name, (best, _) in chosen.items():
        print(f"{name} GHz {best.topology}: {sizes_text(best.design)}")

    # every corner of the laid-out resonator's cores
    for name, (_, candidates) in chosen.items():
        for sized in candidates:
            if sized.laid_out:
                print(f"\n{name} GHz {sized.topology} core at {sized.base.vdd1:g} V")
                print_table([CORNER_HEAD] + [corner_row(result) for result in sized.evaluation.corners.values()])

    # schematic, symbol and xschem netlist of every core
    for _, candidates in chosen.values():
        for sized in candidates:
            views.draw_sized(out, sized.subckt)
    print(f"netlists written to {arguments.out}, schematics and symbols beside them, and the netlists that "
          f"xschem writes from them in {arguments.out}/xschem, each with the same devices, "
          f"{time.monotonic() - start:.0f} s")
    return {name: best for name, (best, _) in chosen.items()}, tables, figures, [r.name for r in table]


def size_command(arguments):
    try:
        size_and_report(arguments)
    except ERRORS as error:
        print(f"eggtimer size: {error}", file=sys.stderr)
        return 1
    return 0


def check_command(arguments):
    start = time.monotonic()
    try:
        chosen, tables, figures, known = size_and_report(arguments)
        _, failed = prediction.check(chosen, tables, project.path((arguments.resonators,)),
                                     project.path((arguments.out,)), project.path((arguments.runs,)),
                                     project.path((arguments.pending,)), workers=arguments.workers,
                                     log=lambda line: print(line, flush=True), tool=figures, known=known)
    except ERRORS as error:
        print(f"eggtimer check-prediction: {error}", file=sys.stderr)
        print("check-prediction: FAIL")
        return 1
    print(f"sizing and benches took {time.monotonic() - start:.0f} s")
    print("check-prediction: FAIL" if failed else "check-prediction: PASS")
    return 1 if failed else 0


def add_parsers(commands):
    for name, help_text, function in (
            ("size", "size both cores for every resonator and write their netlists", size_command),
            ("check-prediction", "size, then hold the tool's critical current, tau and Re(Z_in) to ngspice",
             check_command)):
        parser = commands.add_parser(name, help=help_text)
        parser.add_argument("--resonator", help="comma-separated f_s in GHz as in the table, default all")
        parser.add_argument("--table", default="/".join(project.RESONATORS))
        parser.add_argument("--out", default="build/cores", help="folder of the netlists")
        parser.add_argument("--workers", type=int, default=spice.cores(), help=spice.WORKERS_HELP)
        parser.add_argument("--folder", default="build/gmid", help="table cache")
        if name == "check-prediction":
            parser.add_argument("--resonators", default="build/resonators", help="folder of the resonator includes")
            parser.add_argument("--runs", default="build/prediction", help="folder of the ngspice runs")
            parser.add_argument("--pending", default="/".join(project.PENDING))
        parser.set_defaults(run=function)
