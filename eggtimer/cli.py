"""eggtimer command line"""

import argparse
import sys
import time

from eggtimer import amplitude
from eggtimer import analyse
from eggtimer import bvd_ac
from eggtimer import cellbench
from eggtimer import coupling
from eggtimer import enable
from eggtimer import gmid
from eggtimer import kit
from eggtimer import project
from eggtimer import resonator as bvd
from eggtimer import size_report
from eggtimer import spice
from eggtimer import views
from eggtimer.text import print_table

HEAD = ("f_s GHz", "Q_s", "k_t^2 %", "R_M ohm", "L_m uH", "C_m fF", "C0 fF", "C0 small fF",
        "1/(2wC0) ohm", "bound/R_M", "f_s sweep GHz", "f_s error %", "Q sweep", "Q error %")


def model_row(resonator, recovery):
    r = resonator
    return (r.name, f"{r.q_s:.0f}", f"{r.kt2 * 100:.2f}", f"{r.r_m:.0f}", f"{r.l_m * 1e6:.4g}",
            f"{r.c_m * 1e15:.5g}", f"{r.c0 * 1e15:.4g}", f"{r.c0_small_coupling * 1e15:.4g}",
            f"{r.bound_ohm:.4g}", f"{r.bound_ratio:.3g}", f"{recovery.f_s / 1e9:.6f}",
            f"{recovery.f_s_error * 100:+.4f}", f"{recovery.q:.1f}", f"{recovery.q_error * 100:+.4f}")


def models(arguments):
    try:
        resonators = bvd.read_table(project.file((arguments.table,)))
        recoveries = bvd_ac.check_table(resonators, project.path((arguments.out,)), arguments.table,
                                        arguments.ngspice)
    except (bvd.ResonatorError, bvd_ac.SweepError) as error:
        print(f"eggtimer models: {error}", file=sys.stderr)
        return 1

    # report every row and the worst error
    print_table([HEAD] + [model_row(r, recovery) for r, recovery in zip(resonators, recoveries)])
    chosen, figure = bvd_ac.worst(recoveries)
    print(f"worst error: {chosen.worst * 100:.4f} % ({figure} of the {chosen.name} GHz model), "
          f"limit {bvd_ac.TOLERANCE * 100:g} %")
    print(f"includes written to {arguments.out}")
    misses = [recovery.name for recovery in recoveries if not recovery.passes()]
    if misses:
        print(f"FAIL: {', '.join(misses)} GHz outside {bvd_ac.TOLERANCE * 100:g} %")
        return 1
    print(f"PASS: all {len(recoveries)} models within {bvd_ac.TOLERANCE * 100:g} %")
    return 0


def coupling_report(arguments):
    if arguments.net_b is None and (arguments.net_a is not None or not arguments.pairs):
        print("eggtimer coupling: name two nets, or give --pairs", file=sys.stderr)
        return 1
    found = None
    try:
        if arguments.net_b is not None:
            found = coupling.between(arguments.netlist, arguments.net_a, arguments.net_b)
        pairs = coupling.all_pairs(arguments.netlist) if arguments.pairs else []
    except coupling.CouplingError as error:
        print(f"eggtimer coupling: {error}", file=sys.stderr)
        return 1

    # one pair, then every pair when asked
    if found is not None:
        print(found.describe())
    if pairs:
        print_table([("net", "net", "fF", "capacitors")] +
                    [(pair.net_a, pair.net_b, f"{pair.farads * 1e15:.3f}", str(pair.count)) for pair in pairs])
    return 0


def tables(arguments):
    start = time.monotonic()
    try:
        corners = kit.select_corners(arguments.corners)
        found = gmid.sweep(corners, workers=arguments.workers, folder=project.path((arguments.folder,)),
                           ngspice=arguments.ngspice, log=lambda line: print(line, flush=True))
    except (kit.KitError, gmid.TableError) as error:
        print(f"eggtimer tables: {error}", file=sys.stderr)
        return 1

    # one row per corner, then the totals
    swept = [result for result in found.values() if not result.cached]
    print_table([("corner", "source", "runs", "file")] +
                [(name, "cache" if result.cached else "swept", str(result.runs), str(result.path))
                 for name, result in found.items()])
    runs = sum(result.runs for result in swept)
    points = sum(len(result.grid.geometries) * result.grid.size for result in swept)
    print(f"summary: {runs} ngspice runs, {points} points, {len(found) - len(swept)} cache hits, "
          f"{time.monotonic() - start:.1f} s wall time")
    return 0


def build_parser():
    parser = argparse.ArgumentParser(prog="eggtimer")
    commands = parser.add_subparsers(dest="command", required=True)
    parser_models = commands.add_parser("models", help="resonator models, their includes and their AC check")
    parser_models.add_argument("--table", default="data/resonators.csv")
    parser_models.add_argument("--out", default="build/resonators")
    parser_models.add_argument("--ngspice", default="ngspice")
    parser_models.set_defaults(run=models)
    parser_coupling = commands.add_parser("coupling", help="extracted capacitance between two nets")
    parser_coupling.add_argument("netlist")
    parser_coupling.add_argument("net_a", nargs="?")
    parser_coupling.add_argument("net_b", nargs="?")
    parser_coupling.add_argument("--pairs", action="store_true", help="print every pair of nets, largest first")
    parser_coupling.set_defaults(run=coupling_report)
    parser_tables = commands.add_parser("tables", help="MOS and MIM tables of the locked corners, swept in ngspice")
    parser_tables.add_argument("--corners", help="comma-separated corner names, all locked corners by default")
    parser_tables.add_argument("--workers", type=int, default=spice.cores(), help=spice.WORKERS_HELP)
    parser_tables.add_argument("--folder", default="build/gmid")
    parser_tables.add_argument("--ngspice", default="ngspice")
    parser_tables.set_defaults(run=tables)
    analyse.add_parser(commands)
    size_report.add_parsers(commands)
    views.add_parser(commands)
    enable.add_parser(commands)
    amplitude.add_parser(commands)
    bench_commands = cellbench.add_parser(commands)
    for command in (parser_models, parser_tables, commands.choices["analyse"], commands.choices["size"],
                    commands.choices["check-prediction"], commands.choices["schematic"],
                    commands.choices["enable"], *bench_commands):
        command.add_argument("--root", help="project folder that relative paths start from, "
                                            "default the working directory")
    return parser


def main(argv=None):
    arguments = build_parser().parse_args(argv)

    # project folder
    try:
        if getattr(arguments, "root", None):
            project.set_root(arguments.root)
        return arguments.run(arguments)
    except project.ProjectError as error:
        print(f"eggtimer {arguments.command}: {error}", file=sys.stderr)
        return 1
    finally:
        project.set_root(None)


if __name__ == "__main__":
    sys.exit(main())
