"""Corner report of the plain and cascoded cores"""

import math
import sys

from eggtimer import gmid, header, kit, pierce, project, spice
from eggtimer import resonator as bvd
from eggtimer.text import print_table

NETLISTS = {
    "plain": (project.PLAIN_CORE, "pierce_core"),
    "cascode": (project.CASCODE_CORE, "pierce_cascode"),
    "reference": (project.CASCODE_REFERENCE, "pierce_cascode"),
}
CHOICES = {"plain": ("plain",), "cascode": ("cascode",), "reference": ("reference",), "both": ("plain", "cascode")}

HEAD = ("corner", "V_X V", "drop mV", "I mA", "gm1 mS", "gm2 mS", "sum mS", "sq-law mS", "C0' fF",
        "Re(Zin) ohm", "margin", "gm,crit mS", "tau ns", "bound", "least headroom", "I_crit mA",
        "best margin")
CELL_HEAD = ("corner", "margin", "header mA", "cell mA", "V_X V", "VBN V", "VBP V", "VR V", "M1 mV", "M1C mV",
             "M2 mV", "M2C mV")


def conditions_from(arguments, form):
    cascoded = form == "cascode"
    return pierce.Conditions(
        vdd1=arguments.vdd1, vbn=arguments.vbn, vbp_below=arguments.vbp_below,
        bias_conductance=1e-3 / arguments.bias_kohm if cascoded and arguments.bias_kohm > 0 else math.inf,
        decap=arguments.decap_pf * 1e-12 if cascoded and arguments.bias_kohm > 0 else 0.0,
        wiring_xi_xo=arguments.wiring_ff * 1e-15)


def supply_text(search):
    if search.below_range:
        return f"{search.vdd1:.2f} V or less"
    return f"{search.vdd1:.3f} V" if search.reached else "not reached"


def critical_text(search, current):
    if search.below_range:
        return f"below {search.scan[0][0]:g} V"
    return "not reached" if current is None else f"{current * 1e3:.3f}"


def bound_text(value):
    """Bound as a multiple of R_M, none where no scale of the core's g_m gives negative resistance.

    It has the digits of the margin, so that rounding never prints it below the margin.
    """
    return "none" if math.isnan(value) else f"{value:.3f}"


def row(result, critical, search, chosen):
    bias = result.bias
    name, value = result.least_headroom
    tau = result.tau
    best_vdd1, best_margin = search.best
    current = critical_text(*critical)
    return (result.corner, f"{bias.v_x:.3f}", f"{bias.drop * 1e3:.1f}", f"{bias.current * 1e3:.3f}",
            f"{result.gm1 * 1e3:.2f}", f"{result.gm2 * 1e3:.2f}", f"{result.gm_sum * 1e3:.2f}",
            f"{result.gm_square_law * 1e3:.2f}", f"{result.c0_prime * 1e15:.1f}", f"{result.zin.real:.1f}",
            f"{result.gain_margin:.3f}", "none" if math.isnan(result.gm_crit) else f"{result.gm_crit * 1e3:.3f}",
            "no start" if tau is None else f"{tau * 1e9:.1f}", bound_text(result.bound_margin),
            f"{name} {value * 1e3:+.0f} mV", current, f"{best_margin:.3f} at {best_vdd1:.2f} V") + (
            (supply_text(search),) if chosen else ())


def cell_row(result):
    bias = result.bias
    room = [f"{result.headroom[name] * 1e3:+.0f}" for name in ("XM1", "XM1C", "XM2", "XM2C")]
    return (result.corner, f"{result.gain_margin:.3f}", f"{bias.current * 1e3:.3f}", f"{bias.cell_current * 1e3:.3f}",
            f"{bias.v_x:.3f}", f"{bias.v_bn:.3f}", f"{bias.v_bp:.3f}", f"{bias.nodes['VR']:.3f}", *room)


def worst(results):
    """The result of least gain margin."""
    corner, _ = pierce.least({result.corner: result.gain_margin for result in results})
    return next(result for result in results if result.corner == corner)


def report(core, tables_by_corner, resonator, conditions, margin=None):
    """Rows of every corner; conditions is one set for all corners or a set for each corner by name."""
    rows = [HEAD + ((f"V_DD1 for {margin:g}",) if margin else ())]
    results = []
    for name, tables in tables_by_corner.items():
        # margin at the given supply, then the supply searches
        found = conditions.get(name) if isinstance(conditions, dict) else conditions
        if found is None:
            raise pierce.PierceError(f"no conditions for the corner {name}")
        result = pierce.analyse(core, tables, resonator, found)
        search = pierce.supply_for_margin(core, tables, resonator, margin or math.inf, found)
        critical = pierce.critical_current(core, tables, resonator, found)
        rows.append(row(result, critical, search, margin))
        results.append(result)
    print_table(rows)

    # bias cell, headroom in mV
    if core.cell:
        print("\nbias cell: header current with the cell, cell current, gate voltages and V_DS - V_DSAT")
        print_table([CELL_HEAD] + [cell_row(result) for result in results])
    return results


def run(arguments):
    try:
        # resonator and tables
        table = project.file((arguments.table,))
        resonator = bvd.find(bvd.read_table(table), arguments.resonator)
        corners = kit.select_corners(arguments.corners)
        tables = gmid.sweep(corners, workers=arguments.workers, folder=project.path((arguments.folder,)),
                            log=lambda line: print(line, flush=True))

        # every corner of each core
        for choice in CHOICES[arguments.topology]:
            parts, subckt = NETLISTS[choice]
            netlist = project.file(parts)
            core = pierce.Core.from_netlist(netlist, subckt)
            conditions = conditions_from(arguments, core.form)
            print(f"\n{core.topology} core {subckt} from {'/'.join(parts)}, {resonator.name} GHz resonator, "
                  f"V_DD1 {conditions.vdd1:g} V, wiring {conditions.wiring_xi_xo * 1e15:g} fF across the port")
            if core.form == "cascode":
                gate = ("ideal sources" if math.isinf(conditions.bias_conductance) else
                        f"{arguments.bias_kohm:g} kohm and {arguments.decap_pf:g} pF")
                print(f"cascode gates VBN {conditions.vbn:g} V, VBP V_DD1 - {conditions.vbp_below:g} V, {gate}")
            elif core.cell:
                print("cascode gates from the core's own bias cell, decaps from its netlist")
                sweeps = header.simulate_corners(netlist, subckt, corners, project.path((arguments.op_folder,)),
                                                 arguments.workers, conditions.vdd1, ngspice=arguments.ngspice,
                                                 log=lambda line: print(f"header {line}", flush=True))
                print(f"header source {core.header} at the gate voltage of an ngspice V_DD1 sweep of each corner")
                conditions = {name: sweep.conditions(conditions) for name, sweep in sweeps.items()}
            results = report(core, tables, resonator, conditions, arguments.margin)
            least = worst(results)
            print(f"worst corner {least.corner}: margin {least.gain_margin:.3f}, bound {bound_text(least.bound_margin)}")
    except (bvd.ResonatorError, kit.KitError, gmid.TableError, pierce.PierceError, project.ProjectError,
            spice.SpiceError) as error:
        print(f"eggtimer analyse: {error}", file=sys.stderr)
        return 1
    return 0


def add_parser(commands):
    parser = commands.add_parser("analyse", help="bias, Z_in, margin and bound of both cores at every corner")
    parser.add_argument("--resonator", default="1.05", help="f_s in GHz as in the table")
    parser.add_argument("--topology", choices=tuple(CHOICES), default="both",
                        help="cascode is the core with its bias cell, reference the cascoded core with gate sources")
    parser.add_argument("--table", default="/".join(project.RESONATORS), help="resonator table, under the root")
    parser.add_argument("--corners", help="comma-separated corner names, default all")
    parser.add_argument("--vdd1", type=float, default=1.2)
    parser.add_argument("--vbn", type=float, default=0.75)
    parser.add_argument("--vbp-below", type=float, default=0.85, help="VDD1 - VBP in volts")
    parser.add_argument("--bias-kohm", type=float, default=20.0,
                        help="source resistance at each cascode gate of the reference core, 0 for ideal sources")
    parser.add_argument("--decap-pf", type=float, default=5.0)
    parser.add_argument("--wiring-ff", type=float, default=0.0, help="wiring capacitance across XI and XO")
    parser.add_argument("--margin", type=float, help="also find the lowest V_DD1 that gives this gain margin")
    parser.add_argument("--workers", type=int, default=spice.cores(), help=spice.WORKERS_HELP)
    parser.add_argument("--folder", default="build/gmid", help="table cache, under the root")
    parser.add_argument("--op-folder", default="build/header",
                        help="run folders of the header operating points, under the root")
    parser.add_argument("--ngspice", default="ngspice")
    parser.set_defaults(run=run)
    return parser
