"""Small-signal model of the Pierce core"""

import math
from dataclasses import dataclass, field, replace
from functools import cache, cached_property

import numpy as np
import sympy
from scipy.optimize import brentq, minimize_scalar

from eggtimer import kit
from eggtimer.netlist import read_subcircuit

TOPOLOGIES = ("plain", "cascode")

# Matrix forms. The cell form is the cascoded core with its own bias cell in
# place of gate sources.
FORMS = TOPOLOGIES + ("cell",)

# Small-signal nodes. Rails are AC ground. VP is the inner supply below the
# header, CN and CP the cascode sources, VBN and VBP the cascode gates.
# VR is the replica's input and output, CNR and CPR its cascode sources, and
# CNB and CPB the sources of the diodes in the two bias branches. DG is the
# swing detector's gate, which XCC couples to XI. OI is the output buffer's
# input, which XCO couples to XO, OA its first inverter's output and OS that
# inverter's nMOS source over the enable footer.
NODES = {
    "plain": ("XI", "XO", "VP"),
    "cascode": ("XI", "XO", "VP", "CN", "CP", "VBN", "VBP"),
    "cell": ("XI", "XO", "VP", "CN", "CP", "VBN", "VBP", "VR", "CNR", "CPR", "CNB", "CPB", "DG", "OI", "OA", "OS"),
}

# The plain and reference cores have a header switch. The drawn cascoded core
# has a current source, whose gate VG comes from an ngspice operating point
# because a kit resistor sets its reference.
HEADERS = {"plain": "XMSW", "cascode": "XMSW", "cell": "XMSRC"}

# drain, gate, source of each device in the small-signal circuit; every bulk is on a rail
TERMINALS = {
    "plain": {
        "XM1": ("XO", "XI", None),
        "XM2": ("XO", "XI", "VP"),
        "XMSW": ("VP", None, None),
        "XM3": ("XI", None, "XO"),
        "XMHI": ("XI", None, None),
        "XMHO": ("XO", None, None),
    },
    "cascode": {
        "XM1": ("CN", "XI", None),
        "XM1C": ("XO", "VBN", "CN"),
        "XM2": ("CP", "XI", "VP"),
        "XM2C": ("XO", "VBP", "CP"),
        "XMSW": ("VP", None, None),
        "XM3": ("XI", None, "XO"),
        "XMHI": ("XI", None, None),
        "XMHO": ("XO", None, None),
    },
}

# nets each device must have in the netlist: d, g, s, b
NETLIST_NETS = {
    "XM1": {"plain": ("XO", "XI", "VSS", "VSS"), "cascode": ("CN", "XI", "VSS", "VSS")},
    "XM2": {"plain": ("XO", "XI", "VP", "VDD1"), "cascode": ("CP", "XI", "VP", "VDD1")},
    "XM1C": {"cascode": ("XO", "VBN", "CN", "VSS")},
    "XM2C": {"cascode": ("XO", "VBP", "CP", "VDD1")},
    "XMSW": {"plain": ("VP", "ENB", "VDD1", "VDD1"), "cascode": ("VP", "ENB", "VDD1", "VDD1")},
    "XMSRC": {"cell": ("VP", "VG", "VDD1", "VDD1")},
    "XM3": {"plain": ("XI", "VDD1", "XO", "VSS"), "cascode": ("XI", "VDD1", "XO", "VSS")},
    "XMHI": {"plain": ("XI", "ENB", "VSS", "VSS"), "cascode": ("XI", "ENB", "VSS", "VSS")},
    "XMHO": {"plain": ("XO", "ENB", "VSS", "VSS"), "cascode": ("XO", "ENB", "VSS", "VSS")},
}
CAPACITORS = {"XC1": ("XI", "VSS"), "XC2": ("XO", "VSS")}
KINDS = {kit.NMOS: "nmos", kit.PMOS: "pmos"}

# replica bias cell of a cascoded core without VBN and VBP pins, kind and d, g, s, b
CELL_DEVICES = {
    "XMR1": ("nmos", ("CNR", "VR", "VSS", "VSS")),
    "XMR1C": ("nmos", ("VR", "VBN", "CNR", "VSS")),
    "XMR2C": ("pmos", ("VR", "VBP", "CPR", "VDD1")),
    "XMR2": ("pmos", ("CPR", "VR", "VP", "VDD1")),
    "XMBNS": ("pmos", ("VBN", "VR", "VP", "VDD1")),
    "XMBNC": ("nmos", ("VBN", "VBN", "CNB", "VSS")),
    "XMBN1": ("nmos", ("CNB", "VR", "VSS", "VSS")),
    "XMBPS": ("nmos", ("VBP", "VR", "VSS", "VSS")),
    "XMBPC": ("pmos", ("VBP", "VBP", "CPB", "VDD1")),
    "XMBP2": ("pmos", ("CPB", "VR", "VP", "VDD1")),
    "XMSUN": ("nmos", ("VP", "EN", "VBN", "VSS")),
    "XMSUP": ("nmos", ("VBP", "EN", "VSS", "VSS")),
}
CELL_CAPACITORS = {"XCBN": ("VBN", "VSS"), "XCBP": ("VBP", "VP")}

# VP decap and the swing detector's input, which loads XI through XCC. The
# detector's source PK sits on a large cap and its bias resistor returns to the
# divider, so both count as AC ground.
HEADER_CAPACITORS = {"XCVP": ("VP", "VSS"), "XCC": ("XI", "DG")}
DETECTOR = {"XMD": ("pmos", ("VSS", "DG", "PK", "PK"))}
DETECTOR_RESISTOR = {"XRG": (kit.RHIGH, ("VB", "DG", "VSS"))}

# Input of the output buffer on VDD, which loads XO through XCO. The
# transmission gate XMOFN, XMOFP holds the first inverter at its trip point.
# The second inverter's output OB counts as AC ground, so only the gate load
# of XMO2P and XMO2N sits on OA. This leaves out their Miller effect, which is
# second order for the load on XO.
BUFFER_CAPACITORS = {"XCO": ("XO", "OI")}
BUFFER = {
    "XMO1P": ("pmos", ("OA", "OI", "VDD", "VDD")),
    "XMO1N": ("nmos", ("OA", "OI", "OS", "VSS")),
    "XMO1E": ("nmos", ("OS", "EN", "VSS", "VSS")),
    "XMOFN": ("nmos", ("OI", "VDD", "OA", "VSS")),
    "XMOFP": ("pmos", ("OI", "VSS", "OA", "VDD")),
    "XMO2P": ("pmos", ("OB", "OA", "VDD", "VDD")),
    "XMO2N": ("nmos", ("OB", "OA", "VSS", "VSS")),
}

# The holds and followers are off once EN is high and the start pulse is over,
# and the pulse logic runs on VDD away from every modelled node, so all of them
# stay out of the model. Each must sit on these nets, which keep it so.
OFF_IN_OPERATION = {
    "XMHN": ("nmos", ("VBN", "ENB", "VSS", "VSS")),
    "XMHR": ("nmos", ("VR", "ENB", "VSS", "VSS")),
    "XMHPN": ("nmos", ("VBP", "ENB", "VP", "VSS")),
    "XMHPP": ("pmos", ("VBP", "EN", "VP", "VDD1")),
    "XMFN": ("nmos", ("VP", "STP", "VBN", "VSS")),
    "XMFP": ("pmos", ("VSS", "STPB", "VBP", "VDD1")),
    "XMDP": ("pmos", ("END", "ENB", "VDD", "VDD")),
    "XMDN": ("nmos", ("END", "ENB", "VSS", "VSS")),
    "XCD": ("cmim", ("END", "VSS")),
    "XMNP1": ("pmos", ("NM", "ENB", "VDD", "VDD")),
    "XMNP2": ("pmos", ("STP", "END", "NM", "VDD")),
    "XMNN1": ("nmos", ("STP", "ENB", "VSS", "VSS")),
    "XMNN2": ("nmos", ("STP", "END", "VSS", "VSS")),
    "XMSIP": ("pmos", ("STPB", "STP", "VDD", "VDD")),
    "XMSIN": ("nmos", ("STPB", "STP", "VSS", "VSS")),
    "XMO1H": ("pmos", ("OA", "EN", "VDD", "VDD")),
}
BUFFER_HOLDS = ("XMO1H",)

# drain, gate, source of every device of the cell form in the small-signal circuit, OB at AC ground
RAILS = ("VSS", "VDD1", "VDD", "EN", "ENB", "VG", "PK", "OB")
TERMINALS["cell"] = {name: terminals for name, terminals in TERMINALS["cascode"].items() if name != "XMSW"}
TERMINALS["cell"].update({
    name: tuple(None if net in RAILS else net for net in nets[:3])
    for name, (_, nets) in dict(CELL_DEVICES, XMSRC=("pmos", NETLIST_NETS["XMSRC"]["cell"]), **DETECTOR,
                                **BUFFER).items()})

# small-signal parameters of a device, in the order of gmid.Point
DEVICE_SYMBOLS = ("gm", "gmb", "gds", "cm", "cgs", "cgd", "cgb", "cdb", "csb")

# The buffer's transmission gate sits in triode at V_DS = 0, where its channel
# charge moves straight between drain and source. Its two devices are stamped
# with their full charge matrix, which adds cds, csd and csg of PSP. Every other
# device keeps the shorter stamp, so the plain and reference cores are unchanged.
FULL_CHARGE = ("XMOFN", "XMOFP")
CHARGE_SYMBOLS = ("cds", "csd", "csg")

# Devices that must stay in saturation. The header switch, M3 and the hold
# devices are in triode or off, and the header source is in triode at the slow
# corners by design.
SATURATED = ("XM1", "XM2", "XM1C", "XM2C")

# The square-law mobility factor is read where velocity saturation is still mild.
SQUARE_LAW_OVERDRIVE = 0.2

# critical g_m scan: first and last factor on the core's g_m, and the step
CRITICAL_SCAN = (1e-6, 1e3, 1.1)

# bound scan: first and last factor on every g_m and g_mb of the core, and the step
BOUND_SCAN = (1e-6, 1e6, 1.05)

# devices without DC current in operation
IDLE = ("XM3", "XMHI", "XMHO", "XMOFN", "XMOFP")

# V_DD1 searches
SUPPLY_RANGE = (0.8, 1.32)
CRITICAL_START = 0.4
SUPPLY_STEP = 0.02
SUPPLY_TOLERANCE = 1e-4


class PierceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Size:
    kind: str
    w_um: float
    l_um: float
    fingers: int = 1

    @property
    def finger_um(self):
        return self.w_um / self.fingers


def core_nets(form):
    """Nets d, g, s, b of every core device of a form, with the header of that form alone."""
    topology = "cascode" if form == "cell" else form
    found = {}
    for name, nets in NETLIST_NETS.items():
        if form in nets:
            found[name] = nets[form]
        elif topology in nets and name not in HEADERS.values():
            found[name] = nets[topology]
    return found


@dataclass(frozen=True)
class Core:
    topology: str
    devices: dict
    capacitors: dict
    name: str = ""
    # width and length in um of each kit resistor in the model
    resistors: dict = field(default_factory=dict)

    @property
    def cell(self):
        """True for a cascoded core that makes its own cascode gate voltages."""
        return self.topology == "cascode" and "XMR1" in self.devices

    @property
    def form(self):
        return "cell" if self.cell else self.topology

    @property
    def header(self):
        return HEADERS[self.form]

    @classmethod
    def from_netlist(cls, path, subckt):
        """Sizes of a plain or cascoded core from its netlist, with the bias cell where it has one."""
        circuit = read_subcircuit(path, subckt)
        names = set(circuit.devices)
        topology = "cascode" if {"XM1C", "XM2C"} <= names else "plain"

        # a cascoded core without gate pins must carry its bias cell
        gate_pins = {"VBN", "VBP"} <= {pin.upper() for pin in circuit.pins}
        cell = topology == "cascode" and not gate_pins
        form = "cell" if cell else topology
        wanted = core_nets(form)
        expected = set(wanted)
        missing = sorted(expected - names)
        if missing:
            which = f"{topology} core with its bias cell" if cell else f"{topology} core"
            raise PierceError(f"{path}: {subckt} has no {', '.join(missing)}, which the {which} needs")
        if cell:
            missing = [name for name in (*CELL_DEVICES, *CELL_CAPACITORS) if name not in names]
            if missing:
                raise PierceError(f"{path}: {subckt} has no VBN and VBP pins and no {', '.join(missing)}, "
                                  f"which its bias cell needs")
            missing = [name for name in (*HEADER_CAPACITORS, *DETECTOR, *DETECTOR_RESISTOR) if name not in names]
            if missing:
                raise PierceError(f"{path}: {subckt} has no {', '.join(missing)}, which the model of its "
                                  f"header source and swing detector needs")
            missing = [name for name in (*BUFFER_CAPACITORS, *BUFFER) if name not in names]
            if missing:
                raise PierceError(f"{path}: {subckt} has no {', '.join(missing)}, which the model of its "
                                  f"output buffer's input needs")

        # core devices and load capacitors
        devices, capacitors = {}, {}
        for name in sorted(expected):
            device = circuit.devices[name]
            if device.model not in KINDS:
                raise PierceError(f"{path}:{device.line}: {name} is a {device.model}, the {topology} core "
                                  f"has a MOS here")
            nets = tuple(device.nets[pin] for pin in ("d", "g", "s", "b"))
            if nets != wanted[name]:
                raise PierceError(f"{path}:{device.line}: {name} on {' '.join(nets)}, the {topology} "
                                  f"core has it on {' '.join(wanted[name])}")
            devices[name] = Size(KINDS[device.model], device.w_um, device.l_um, device.fingers)
        for name, nets in CAPACITORS.items():
            if name not in circuit.devices:
                raise PierceError(f"{path}: {subckt} has no {name}")
            device = circuit.devices[name]
            if device.model != kit.CMIM or (device.nets["plus"], device.nets["minus"]) != nets:
                raise PierceError(f"{path}:{device.line}: {name} must be a {kit.CMIM} from {nets[0]} to {nets[1]}")
            capacitors[name] = (device.w_um, device.l_um)

        # bias cell, decaps, detector and buffer inputs and the devices that are off in operation
        resistors = {}
        if cell:
            for name, (kind, nets) in dict(CELL_DEVICES, **DETECTOR).items():
                devices[name] = Size(*cell_device(path, circuit.devices[name], kind, nets))
            for name, (kind, nets) in BUFFER.items():
                devices[name] = Size(*cell_device(path, circuit.devices[name], kind, nets, "output buffer"))
            for name, nets in dict(CELL_CAPACITORS, **HEADER_CAPACITORS).items():
                capacitors[name] = cell_device(path, circuit.devices[name], "cmim", nets)
            for name, nets in BUFFER_CAPACITORS.items():
                capacitors[name] = cell_device(path, circuit.devices[name], "cmim", nets, "output buffer")
            for name, (kind, nets) in DETECTOR_RESISTOR.items():
                resistors[name] = cell_device(path, circuit.devices[name], kind, nets)
            for name, (kind, nets) in OFF_IN_OPERATION.items():
                if name in circuit.devices:
                    cell_device(path, circuit.devices[name], kind, nets,
                                "output buffer" if name in BUFFER_HOLDS else "bias cell")
        excused = set(OFF_IN_OPERATION) if cell else set()

        # the enable inverter may stay out of the model, nothing on its nodes may
        for name, device in circuit.devices.items():
            if name in devices or name in capacitors or name in resistors or name in excused:
                continue
            touched = sorted(set(device.nets.values()) & set(NODES[form]))
            if touched:
                raise PierceError(f"{path}:{device.line}: {name} on {', '.join(touched)} is not in the "
                                  f"model of the {topology} core")
        return cls(topology, devices, capacitors, subckt, resistors)


def cell_device(path, device, kind, nets, part="bias cell"):
    """Kind and size of a device around the core, which must sit on its own nets."""
    found = KINDS.get(device.model, "cmim" if device.model == kit.CMIM else device.model)
    wired = tuple(device.nets.values())
    if found != kind or wired != nets:
        raise PierceError(f"{path}:{device.line}: {device.name} is a {found} on {' '.join(wired)}, "
                          f"the {part} has a {kind} on {' '.join(nets)}")
    if kind in ("cmim", kit.RHIGH):
        return device.w_um, device.l_um
    return kind, device.w_um, device.l_um, device.fingers


@dataclass(frozen=True)
class Conditions:
    """Supply, cascode gate drive and wiring around the core."""
    vdd1: float = 1.2
    vbn: float = 0.75
    # VBP sits this far below VDD1
    vbp_below: float = 0.85
    # bias cell output conductance at each cascode gate; inf is an ideal source
    bias_conductance: float = math.inf
    decap: float = 0.0
    wiring_xi_xo: float = 0.0
    wiring_xi: float = 0.0
    wiring_xo: float = 0.0
    # VDD, which is also the EN level on the start-up gates of a bias cell
    vdd: float = 1.2
    # gate drive of a header source and bias of the swing detector and the output buffer over V_DD1 (HeaderBias)
    header: object = None

    @property
    def vbp(self):
        return self.vdd1 - self.vbp_below


@dataclass(frozen=True)
class Operating:
    vgs: float
    vds: float
    vsb: float


@dataclass(frozen=True)
class HeaderBias:
    """V_DD1 - V_G of the header source, V(DG), V(PK) of the swing detector and
    V(OI), V(OA), V(OS), V(OB) of the output buffer on a rising V_DD1 grid.

    eggtimer.header takes them from an ngspice sweep of the drawn core at a
    fixed VDD, because a kit resistor sets the source's reference and the
    buffer self-biases. Between grid points they are interpolated linearly.
    """
    vdd1: tuple
    drive: tuple
    detector_gate: tuple
    detector_source: tuple
    buffer_input: tuple = ()
    buffer_output: tuple = ()
    buffer_source: tuple = ()
    second_output: tuple = ()
    # VDD and EN of the sweep
    vdd: float = math.nan

    def figures(self, vdd1):
        """Every column at one V_DD1, by name."""
        grid = self.vdd1
        for name, label in BUFFER_COLUMNS.items():
            if not len(getattr(self, name)):
                raise PierceError(f"header bias has no {label} of the output buffer")
        columns = {name: getattr(self, name) for name in HEADER_COLUMNS}
        if not (len(grid) >= 2 and all(len(column) == len(grid) for column in columns.values())
                and all(later > earlier for earlier, later in zip(grid, grid[1:]))):
            raise PierceError("header bias needs one value of each figure at two or more rising V_DD1 points")
        if not all(number(value) and math.isfinite(value) for column in (grid, *columns.values())
                   for value in column):
            raise PierceError("header bias holds a value that is not a number")
        if not (number(self.vdd) and 0 < self.vdd < math.inf):
            raise PierceError(f"header bias has VDD = {self.vdd!r}, which is not a supply")
        if not grid[0] - 1e-9 <= vdd1 <= grid[-1] + 1e-9:
            raise PierceError(f"V_DD1 = {vdd1:g} V lies outside the header sweep, {grid[0]:g} V to {grid[-1]:g} V")
        return {name: float(np.interp(vdd1, grid, column)) for name, column in columns.items()}

    def at(self, vdd1):
        """Gate drive of the header source and the Operating of XMD at one V_DD1."""
        found = self.figures(vdd1)
        drive, gate, source = found["drive"], found["detector_gate"], found["detector_source"]
        if not 0 < drive <= vdd1 + 1e-3:
            raise PierceError(f"header source gate drive {drive:g} V at V_DD1 = {vdd1:g} V is not between 0 and V_DD1")
        return min(drive, vdd1), Operating(source - gate, source, 0.0)

    def buffer(self, vdd1):
        """Operating of every modelled buffer device at one V_DD1, as magnitudes.

        The transmission gate carries no DC current, so its two ends differ by
        almost nothing. Its nMOS source is taken at the lower end and its pMOS
        source at the higher.
        """
        found = self.figures(vdd1)
        vdd = self.vdd
        for name, label in BUFFER_COLUMNS.items():
            if not -1e-3 <= found[name] <= vdd + 1e-3:
                raise PierceError(f"{label} = {found[name]:g} V at V_DD1 = {vdd1:g} V lies outside VSS to VDD "
                                  f"({vdd:g} V)")
        v_in, v_out, v_source, v_next = (min(max(found[name], 0.0), vdd) for name in BUFFER_COLUMNS)
        low, high = min(v_in, v_out), max(v_in, v_out)
        return {
            "XMO1P": Operating(vdd - v_in, vdd - v_out, 0.0),
            "XMO1N": Operating(v_in - v_source, v_out - v_source, v_source),
            "XMO1E": Operating(vdd, v_source, 0.0),
            "XMOFN": Operating(vdd - low, high - low, low),
            "XMOFP": Operating(high, high - low, vdd - high),
            "XMO2P": Operating(vdd - v_out, vdd - v_next, 0.0),
            "XMO2N": Operating(v_out, v_next, 0.0),
        }


# columns of the header bias, and the node of each buffer column
BUFFER_COLUMNS = {"buffer_input": "V(OI)", "buffer_output": "V(OA)", "buffer_source": "V(OS)",
                  "second_output": "V(OB)"}
HEADER_COLUMNS = ("drive", "detector_gate", "detector_source", *BUFFER_COLUMNS)


@dataclass
class Bias:
    current: float
    v_x: float
    v_p: float
    v_cn: float = math.nan
    v_cp: float = math.nan
    operating: dict = field(default_factory=dict)
    # node voltages and the current of a bias cell, where the core has one
    nodes: dict = field(default_factory=dict)
    cell_current: float = 0.0
    header: str = "XMSW"

    @property
    def v_bn(self):
        return self.nodes.get("VBN", math.nan)

    @property
    def v_bp(self):
        return self.nodes.get("VBP", math.nan)

    @property
    def drop(self):
        return self.operating[self.header].vds


@dataclass
class Analysis:
    corner: str
    topology: str
    conditions: Conditions
    resonator: object
    bias: Bias
    points: dict
    zin: complex
    gm1: float
    gm2: float
    gm_square_law: float
    c0_prime: float
    c1_prime: float
    c2_prime: float
    gm_crit: float
    gm_crit_vittoz: float
    headroom: dict
    # matrix form and values at this corner, which the bound search scales
    form: str = ""
    values: dict = field(default_factory=dict, repr=False)

    @property
    def gm_sum(self):
        return self.gm1 + self.gm2

    @property
    def gain_margin(self):
        return -self.zin.real / self.resonator.r_m

    @property
    def tau(self):
        """Envelope time constant, or None where the core does not start."""
        excess = -self.zin.real - self.resonator.r_m
        return 2 * self.resonator.l_m / excess if excess > 0 else None

    @cached_property
    def bound_peak(self):
        """Largest -Re(Z_in) over a common factor on the core's transconductance, or None."""
        return negative_resistance_peak(self.form, self.values, self.resonator.omega)

    @property
    def bound_ohm(self):
        return math.nan if self.bound_peak is None else self.bound_peak.resistance

    @property
    def bound_margin(self):
        return self.bound_ohm / self.resonator.r_m

    @property
    def least_headroom(self):
        return least(self.headroom)


def two_node_bound(omega, c0, c1, c2):
    """Largest -Re(Z_in) of the two-node network of g_m, C0, C1 and C2.

    It holds for the plain core only with g_ds = 0 and VP at AC ground, and the
    cascoded core's inner nodes can exceed it. It is kept as a hand check of
    the numeric bound.
    """
    return 1 / (2 * omega * c0 * (1 + c0 / c1 + c0 / c2))


def vittoz_gm_crit(omega, r_m, c0, c1, c2):
    return omega**2 * r_m * c1 * c2 * (1 + c0 / c1 + c0 / c2) ** 2


def least(values):
    """Name and value of the smallest entry."""
    if not values:
        raise PierceError("no values to pick the least from")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise PierceError(f"{name}: {value!r} is not a number")
    name = min(values, key=values.get)
    return name, values[name]


# nodal admittance matrix

@cache
def admittance(topology):
    """Symbols and nodal admittance matrix of a topology or the cell form, with s the Laplace variable."""
    if topology not in FORMS:
        raise PierceError(f"unknown topology {topology!r}: {', '.join(FORMS)}")
    nodes = NODES[topology]
    index = {node: number for number, node in enumerate(nodes)}
    matrix = sympy.zeros(len(nodes), len(nodes))
    s = sympy.Symbol("s")
    symbols = [s]

    def branch(a, b, value):
        for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if x is not None and y is not None:
                matrix[index[x], index[y]] += sign * value

    def current(into, out_of, control_plus, control_minus, value):
        # current value * (v(control_plus) - v(control_minus)) leaves node into and enters out_of
        for node, sign in ((into, 1), (out_of, -1)):
            if node is None:
                continue
            for control, polarity in ((control_plus, 1), (control_minus, -1)):
                if control is not None:
                    matrix[index[node], index[control]] += sign * polarity * value

    def charge(rows):
        # s dQ_row/dV_column for every pair of drain, gate and source
        for row, entries in rows.items():
            for column, value in entries.items():
                if row is not None and column is not None:
                    matrix[index[row], index[column]] += s * value

    # transistors: gm, gmb (bulk on a rail), gds and five capacitors
    for device, (drain, gate, source) in TERMINALS[topology].items():
        names = DEVICE_SYMBOLS + (CHARGE_SYMBOLS if device in FULL_CHARGE else ())
        p = {name: sympy.Symbol(f"{name}_{device}") for name in names}
        symbols += [p[name] for name in names]
        current(drain, source, gate, source, p["gm"])
        current(drain, source, None, source, p["gmb"])
        branch(drain, source, p["gds"])
        if device in FULL_CHARGE:
            # cm + cgd is the drain's whole charge against the gate, overlap included
            drain_gate = p["cm"] + p["cgd"]
            charge({
                drain: {drain: drain_gate + p["cds"] + p["cdb"], gate: -drain_gate, source: -p["cds"]},
                gate: {drain: -p["cgd"], gate: p["cgs"] + p["cgd"] + p["cgb"], source: -p["cgs"]},
                source: {drain: -p["csd"], gate: -p["csg"], source: p["csg"] + p["csd"] + p["csb"]},
            })
            continue
        current(drain, source, gate, source, -s * p["cm"])
        branch(gate, source, s * p["cgs"])
        branch(gate, drain, s * p["cgd"])
        branch(gate, None, s * p["cgb"])
        branch(drain, None, s * p["cdb"])
        branch(source, None, s * p["csb"])

    # load capacitors, resonator C0 with the wiring across the port, wiring to ground
    passives = {name: sympy.Symbol(name) for name in ("C1", "C2", "C0", "CWI", "CWO")}
    symbols += list(passives.values())
    branch("XI", None, s * (passives["C1"] + passives["CWI"]))
    branch("XO", None, s * (passives["C2"] + passives["CWO"]))
    branch("XI", "XO", s * passives["C0"])

    # cascode gates: decap and bias cell output conductance to their rails
    if topology == "cascode":
        gates = {name: sympy.Symbol(name) for name in ("CD", "GB")}
        symbols += list(gates.values())
        for node in ("VBN", "VBP"):
            branch(node, None, s * gates["CD"] + gates["GB"])

    # decaps of the bias cell, VBN to VSS and VBP to VP, the VP decap, the detector's and the buffer's inputs
    if topology == "cell":
        decaps = {name: sympy.Symbol(name) for name in ("CBN", "CBP", "CVP", "CC", "GRG", "CO")}
        symbols += list(decaps.values())
        branch("VBN", None, s * decaps["CBN"])
        branch("VBP", "VP", s * decaps["CBP"])
        branch("VP", None, s * decaps["CVP"])
        branch("XI", "DG", s * decaps["CC"])
        branch("DG", None, decaps["GRG"])
        branch("XO", "OI", s * decaps["CO"])
    return nodes, symbols, matrix


@cache
def evaluator(topology):
    nodes, symbols, matrix = admittance(topology)
    return nodes, [str(symbol) for symbol in symbols], sympy.lambdify(symbols, matrix, "numpy")


def numeric_matrix(topology, values, omega):
    """Admittance matrix at omega, with ideal cascode gates tied to their rails."""
    nodes, names, function = evaluator(topology)
    arguments = []
    for name in names:
        if name == "s":
            arguments.append(1j * omega)
        elif name not in values:
            raise PierceError(f"no value for {name}")
        else:
            arguments.append(values[name])
    ideal = topology == "cascode" and math.isinf(values["GB"])
    if ideal:
        arguments[names.index("GB")] = 0.0
    matrix = np.array(function(*arguments), dtype=complex)
    keep = [number for number, node in enumerate(nodes) if not (ideal and node in ("VBN", "VBP"))]
    return [nodes[number] for number in keep], matrix[np.ix_(keep, keep)]


def reduce_to_port(nodes, matrix):
    """Two-port admittance matrix of XI and XO with every inner node eliminated."""
    port = [nodes.index("XI"), nodes.index("XO")]
    inner = [number for number in range(len(nodes)) if number not in port]
    if not inner:
        return matrix[np.ix_(port, port)]
    a = matrix[np.ix_(port, port)]
    b = matrix[np.ix_(port, inner)]
    c = matrix[np.ix_(inner, port)]
    d = matrix[np.ix_(inner, inner)]
    return a - b @ np.linalg.solve(d, c)


def port_impedance(two_port):
    """Impedance between XI and XO that a floating branch across them sees."""
    difference = np.array([1.0, -1.0])
    return complex(difference @ np.linalg.solve(two_port, difference))


def port_capacitances(two_port, omega):
    """C0' across the port and C1', C2' to ground, from the reverse admittance."""
    reverse = two_port[0, 1]
    c0 = -reverse.imag / omega
    c1 = (two_port[0, 0] + reverse).imag / omega
    c2 = (two_port[1, 1] + reverse).imag / omega
    return c0, c1, c2


# bias point from the tables

def table_for(tables, size):
    return tables.device(size.kind, size.l_um, size.finger_um)


def device_current(tables, size, vgs, vds, vsb):
    return table_for(tables, size).current(vgs, vds, vsb) * size.w_um


def solve(function, low, high, what):
    """Root of a monotonic function between low and high."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise PierceError(f"no {what} between {low:.4g} V and {high:.4g} V")
    return brentq(function, low, high, xtol=1e-7, rtol=1e-10)


def bias_point(core, tables, conditions):
    """DC operating point with I_D,n = I_D,p through the header switch."""
    if core.cell:
        return cell_bias_point(core, tables, conditions)
    vdd1 = conditions.vdd1
    size = core.devices
    switch = size["XMSW"]

    # Keep every bracket inside the tables' body bias and gate voltage. A root
    # beyond the edge is then reported as missing, never extrapolated.
    body = tables.grid.vsb[1]
    gate = tables.grid.vgs[0]

    def switch_current(v_p):
        return device_current(tables, switch, vdd1, vdd1 - v_p, 0.0)

    if core.topology == "plain":
        def n_side(v_x):
            return device_current(tables, size["XM1"], v_x, v_x, 0.0), {}

        def p_stack(v_p, v_x):
            return device_current(tables, size["XM2"], v_p - v_x, v_p - v_x, vdd1 - v_p), {}
    else:
        vbn, vbp = conditions.vbn, conditions.vbp

        def n_side(v_x):
            def balance(v_cn):
                lower = device_current(tables, size["XM1"], v_x, v_cn, 0.0)
                upper = device_current(tables, size["XM1C"], vbn - v_cn, v_x - v_cn, v_cn)
                return lower - upper
            v_cn = solve(balance, 0.0, min(v_x, vbn - gate, body), "cascode source voltage of M1C")
            return device_current(tables, size["XM1"], v_x, v_cn, 0.0), {"v_cn": v_cn}

        def p_stack(v_p, v_x):
            def balance(v_cp):
                upper = device_current(tables, size["XM2"], v_p - v_x, v_p - v_cp, vdd1 - v_p)
                lower = device_current(tables, size["XM2C"], v_cp - vbp, v_cp - v_x, vdd1 - v_cp)
                return upper - lower
            lowest = max(v_x, vdd1 - body, vbp + gate)
            v_cp = v_p if v_p <= lowest else solve(balance, lowest, v_p, "cascode source voltage of M2C")
            return device_current(tables, size["XM2"], v_p - v_x, v_p - v_cp, vdd1 - v_p), {"v_cp": v_cp}

    def p_side(v_x):
        v_p = solve(lambda v: switch_current(v) - p_stack(v, v_x)[0], max(v_x, vdd1 - body), vdd1,
                    "header switch drop")
        current, inner = p_stack(v_p, v_x)
        return current, dict(inner, v_p=v_p)

    v_x = solve(lambda v: n_side(v)[0] - p_side(v)[0], 1e-3, vdd1 - 1e-3, "trip point")
    current, inner = n_side(v_x)
    _, upper = p_side(v_x)
    bias = Bias(current, v_x, upper["v_p"], inner.get("v_cn", math.nan), upper.get("v_cp", math.nan))
    bias.operating = operating_points(core, conditions, bias)
    return bias


# bias point of the cascoded core with its bias cell

# node voltages solved together, XI and XO sharing V_X
CELL_UNKNOWNS = ("VP", "VX", "CN", "CP", "VR", "CNR", "CPR", "VBN", "CNB", "VBP", "CPB")
CELL_RAILS = ("VSS", "VDD1", "EN", "ENB", "VG")

# Starting points of the solver as fractions of V_DD1, in the order of
# CELL_UNKNOWNS. Each is near the biased state, and the later ones spread the
# trip point and the cascode gates further apart.
CELL_STARTS = (
    (0.98, 0.47, 0.19, 0.58, 0.47, 0.19, 0.58, 0.62, 0.05, 0.32, 0.68),
    (0.98, 0.4, 0.16, 0.52, 0.4, 0.16, 0.52, 0.7, 0.04, 0.1, 0.64),
    (0.98, 0.55, 0.22, 0.64, 0.55, 0.22, 0.64, 0.6, 0.06, 0.5, 0.73),
)

# Newton iteration. No node moves more than CELL_STEP volts in one step, and
# a solution must settle below CELL_SETTLED volts with every node balanced to
# CELL_BALANCE of the current through it. CELL_GMIN keeps the Jacobian regular
# where a node carries almost no current, and it changes only the step.
CELL_STEP = 0.1
CELL_DIFFERENCE = 1e-6
CELL_ITERATIONS = 100
CELL_SETTLED = 1e-9
CELL_BALANCE = 1e-6
CELL_GMIN = 1e-12
CELL_FLOOR = 1e-15


def dc_devices(core):
    """Nets of every device that carries DC current in the cell form."""
    wanted = core_nets("cell")
    nets = {name: wanted[name] for name in ("XM1", "XM1C", "XM2", "XM2C", HEADERS["cell"])}
    nets.update({name: net for name, (_, net) in CELL_DEVICES.items() if name in core.devices})
    return nets


class CellCircuit:
    """Node balance of the core and its bias cell from the tables."""

    def __init__(self, core, tables, conditions):
        self.vdd1 = conditions.vdd1
        self.rails = (0.0, conditions.vdd1, conditions.vdd, 0.0, conditions.vdd1 - header_bias(conditions)[0])
        index = {name: number for number, name in enumerate(CELL_UNKNOWNS + CELL_RAILS)}
        index.update(XI=index["VX"], XO=index["VX"])
        grid = tables.grid
        self.limits = (grid.vgs[0], grid.vgs[1], grid.vds[1], grid.vsb[1])
        self.devices = []
        for name, nets in dc_devices(core).items():
            size = core.devices[name]
            polarity = 1.0 if size.kind == "nmos" else -1.0
            self.devices.append((name, table_for(tables, size), size.w_um, polarity,
                                 *(index[net] for net in nets)))

    def voltages(self, unknowns):
        return list(unknowns) + list(self.rails)

    def terminals(self, device, voltages):
        """V_GS, V_DS, V_SB as magnitudes, and -1 where drain and source trade places."""
        _, _, _, polarity, drain, gate, source, bulk = device
        vd, vg, vs, vb = (polarity * voltages[node] for node in (drain, gate, source, bulk))
        if vd >= vs:
            return vg - vs, vd - vs, vs - vb, 1.0
        return vg - vd, vs - vd, vd - vb, -1.0

    def currents(self, unknowns):
        """Current of every device from drain to source, with each bias held inside the tables."""
        low, high, drain_high, body_high = self.limits
        voltages = self.voltages(unknowns)
        found = {}
        for device in self.devices:
            vgs, vds, vsb, sign = self.terminals(device, voltages)
            vgs = min(max(vgs, low), high)
            vds = min(vds, drain_high)
            vsb = min(max(vsb, 0.0), body_high)
            found[device[0]] = device[3] * sign * device[1].current(vgs, vds, vsb) * device[2]
        return found

    def balance(self, unknowns):
        """Net current out of every unknown node, and the current through it."""
        count = len(CELL_UNKNOWNS)
        net = np.zeros(count)
        through = np.full(count, CELL_FLOOR)
        for device, current in zip(self.devices, self.currents(unknowns).values()):
            drain, source = device[4], device[6]
            if drain < count:
                net[drain] += current
                through[drain] += abs(current)
            if source < count:
                net[source] -= current
                through[source] += abs(current)
        return net, through

    def operating(self, unknowns):
        voltages = self.voltages(unknowns)
        return {device[0]: Operating(*self.terminals(device, voltages)[:3]) for device in self.devices}

    def outside(self, unknowns):
        """Name of the first device biased outside the tables, or None."""
        low, high, drain_high, body_high = self.limits
        edge = 1e-6
        for name, point in self.operating(unknowns).items():
            if not (low - edge <= point.vgs <= high + edge and point.vds <= drain_high + edge
                    and -edge <= point.vsb <= body_high + edge):
                return name
        return None

    def solve(self, start):
        """Damped Newton from a start, with every node held between the rails; None where it fails."""
        unknowns = np.array(start, dtype=float)
        count = len(unknowns)
        for _ in range(CELL_ITERATIONS):
            net, through = self.balance(unknowns)
            jacobian = np.empty((count, count))
            for column in range(count):
                moved = unknowns.copy()
                moved[column] += CELL_DIFFERENCE
                jacobian[:, column] = (self.balance(moved)[0] - net) / CELL_DIFFERENCE
            try:
                step = -np.linalg.solve(jacobian + CELL_GMIN * np.eye(count), net)
            except np.linalg.LinAlgError:
                return None
            largest = np.max(np.abs(step))
            if largest > CELL_STEP:
                step *= CELL_STEP / largest
            unknowns = np.clip(unknowns + step, 0.0, self.vdd1)
            if largest < CELL_SETTLED and np.max(np.abs(net) / through) < CELL_BALANCE:
                return unknowns
        return None


def cut_off(nodes):
    """True where a replica cascode has its gate at or beyond its source, the cell's state of no current."""
    return nodes["VBN"] <= nodes["CNR"] or nodes["VBP"] >= nodes["CPR"]


def cell_bias_point(core, tables, conditions):
    """DC operating point of the core and its bias cell, in the biased state of the cell.

    The self-biased cell also balances with no current, its replica cascodes
    cut off. Such a state is never taken. The starts are tried in turn, and
    the first biased state that one reaches is kept, because every start
    reaches the same biased state at the locked corners.
    """
    circuit = CellCircuit(core, tables, conditions)
    biased, cut = None, 0
    for start in CELL_STARTS:
        unknowns = circuit.solve(np.array(start) * conditions.vdd1)
        if unknowns is None:
            continue
        nodes = dict(zip(CELL_UNKNOWNS, (float(value) for value in unknowns)))
        if cut_off(nodes):
            cut += 1
            continue
        biased = (-circuit.currents(unknowns)[HEADERS["cell"]], unknowns, nodes)
        break
    where = f"{tables.corner.name}, V_DD1 = {conditions.vdd1:.4g} V"
    if biased is None:
        found = "only the state with its replica cascodes cut off" if cut else "no balanced state"
        raise PierceError(f"{core.name or 'core'} at {where}: no biased state of the bias cell ({found})")
    current, unknowns, nodes = biased
    name = circuit.outside(unknowns)
    if name is not None:
        raise PierceError(f"{core.name or 'core'} at {where}: the bias of {name} lies outside the tables")

    # the header carries the core and the cell
    core_current = circuit.currents(unknowns)["XM1"]
    bias = Bias(current, nodes["VX"], nodes["VP"], nodes["CN"], nodes["CP"], nodes=nodes,
                cell_current=current - core_current, header=HEADERS["cell"])
    bias.operating = dict(circuit.operating(unknowns), **idle_points(conditions.vdd1, bias.v_x))
    bias.operating.update({name: header_bias(conditions)[1] for name in DETECTOR})
    bias.operating.update(conditions.header.buffer(conditions.vdd1))
    return bias


def header_bias(conditions):
    """Gate drive of the header source and bias of the swing detector at the conditions' V_DD1."""
    if not isinstance(conditions.header, HeaderBias):
        raise PierceError(f"no gate voltage of the header source {HEADERS['cell']} "
                          f"(got {conditions.header!r}; eggtimer.header sweeps it in ngspice)")

    # the buffer's bias holds only at the VDD of the sweep
    swept = conditions.header.vdd
    if not (number(swept) and abs(swept - conditions.vdd) <= 1e-9):
        raise PierceError(f"the header sweep ran at VDD = {swept!r} V, the conditions have VDD = {conditions.vdd:g} V")
    return conditions.header.at(conditions.vdd1)


def idle_points(vdd1, v_x):
    """M3 and the holds, which carry no DC current."""
    return {
        "XM3": Operating(vdd1 - v_x, 0.0, v_x),
        "XMHI": Operating(0.0, v_x, 0.0),
        "XMHO": Operating(0.0, v_x, 0.0),
    }


def operating_points(core, conditions, bias):
    """V_GS, V_DS and V_SB of every device, as magnitudes."""
    vdd1, v_x, v_p = conditions.vdd1, bias.v_x, bias.v_p
    points = dict(idle_points(vdd1, v_x), XMSW=Operating(vdd1, vdd1 - v_p, 0.0))
    if core.topology == "plain":
        points["XM1"] = Operating(v_x, v_x, 0.0)
        points["XM2"] = Operating(v_p - v_x, v_p - v_x, vdd1 - v_p)
    else:
        v_cn, v_cp = bias.v_cn, bias.v_cp
        points["XM1"] = Operating(v_x, v_cn, 0.0)
        points["XM1C"] = Operating(conditions.vbn - v_cn, v_x - v_cn, v_cn)
        points["XM2"] = Operating(v_p - v_x, v_p - v_cp, vdd1 - v_p)
        points["XM2C"] = Operating(v_cp - conditions.vbp, v_cp - v_x, vdd1 - v_cp)
    return points


# small-signal values

def device_points(core, tables, bias):
    """Table point of every device at its bias, for its width and finger count.

    The tables are swept on a reference device of the same finger width. Its
    overlap is rescaled to the device's finger count, and its junctions to the
    source and drain areas that the kit gives the device.
    """
    points = {}
    for name, size in core.devices.items():
        table = table_for(tables, size)
        point = table.at(**vars(bias.operating[name])).scaled(size.w_um)
        overlap = table.overlap_scale(size.fingers)
        model = kit.NMOS if size.kind == "nmos" else kit.PMOS
        reference = table.geometry
        source, drain = kit.diffusion_areas(model, size.w_um, size.fingers)
        source_ref, drain_ref = kit.diffusion_areas(model, reference.w_um, reference.fingers)
        junction_s = source / size.w_um / (source_ref / reference.w_um)
        junction_d = drain / size.w_um / (drain_ref / reference.w_um)
        cgsol, cgdol = point.cgsol * overlap, point.cgdol * overlap
        cjs, cjd = point.cjs * junction_s, point.cjd * junction_d
        points[name] = replace(
            point,
            cgs=point.cgs - point.cgsol + cgsol, cgd=point.cgd - point.cgdol + cgdol,
            csg=point.csg - point.cgsol + cgsol,
            cgg=point.cgg - point.cgsol - point.cgdol + cgsol + cgdol,
            csb=point.csb - point.cjs + cjs, cdb=point.cdb - point.cjd + cjd,
            cgsol=cgsol, cgdol=cgdol, cjs=cjs, cjd=cjd)
    return points


def matrix_values(core, tables, conditions, resonator, points):
    values = {}
    for name, point in points.items():
        values.update({
            f"gm_{name}": point.gm,
            f"gmb_{name}": point.gmb,
            f"gds_{name}": point.gds,
            # drain charge that follows the gate beyond C_gd, intrinsic only
            f"cm_{name}": point.cdg - (point.cgd - point.cgdol),
            f"cgs_{name}": point.cgs,
            f"cgd_{name}": point.cgd,
            f"cgb_{name}": point.cgg - point.cgs - point.cgd,
            f"cdb_{name}": point.cdb,
            f"csb_{name}": point.csb,
        })
        if name in FULL_CHARGE:
            values.update({f"{symbol}_{name}": getattr(point, symbol) for symbol in CHARGE_SYMBOLS})
    values["C1"] = tables.cmim(*core.capacitors["XC1"])
    values["C2"] = tables.cmim(*core.capacitors["XC2"])
    values["C0"] = resonator.c0 + conditions.wiring_xi_xo
    values["CWI"] = conditions.wiring_xi
    values["CWO"] = conditions.wiring_xo
    if core.cell:
        values["CBN"] = tables.cmim(*core.capacitors["XCBN"])
        values["CBP"] = tables.cmim(*core.capacitors["XCBP"])
        values["CVP"] = tables.cmim(*core.capacitors["XCVP"])
        values["CC"] = tables.cmim(*core.capacitors["XCC"])
        values["CO"] = tables.cmim(*core.capacitors["XCO"])
        width, length = core.resistors["XRG"]
        values["GRG"] = 1 / kit.resistance(kit.RHIGH, width * 1e-6, length * 1e-6)
    else:
        values["CD"] = conditions.decap
        values["GB"] = conditions.bias_conductance
    return values


def impedance(topology, values, omega):
    nodes, matrix = numeric_matrix(topology, values, omega)
    two_port = reduce_to_port(nodes, matrix)
    return port_impedance(two_port), two_port


@dataclass(frozen=True)
class Peak:
    scale: float
    resistance: float


def gain_scaled(values, scale):
    """Values with g_m and g_mb of every device that carries current multiplied by scale.

    The transcapacitance cm stays with the other capacitances, because it is
    drain charge of the device and does not follow its current as g_m does.
    M3 and the holds carry no current and keep their own values. Their table
    g_m is zero but for numerical noise (M3 reads -0.7 nS at V_DS = 0 at
    ff_bcs_hot), and scaled a millionfold that noise makes a feedback path of
    its own.
    """
    def scaled(name):
        kind, _, device = name.partition("_")
        return kind in ("gm", "gmb") and device not in IDLE

    return {name: value * scale if scaled(name) else value for name, value in values.items()}


def greatest(function, scan=BOUND_SCAN):
    """Scale and value of the largest function(scale) from 0 upward, or None where it never exceeds 0.

    The scan starts at 0, steps geometrically over the scan range with 1
    exactly on the grid, and refines the best step between its neighbours. A
    maximum at the end of the scan is refused, because the peak lies beyond it.
    """
    first, last, step = scan
    if not (0 < first < 1 < last and step > 1):
        raise PierceError(f"bound scan {scan} must run from below 1 to above 1 in steps above 1")
    below = math.ceil(math.log(1 / first) / math.log(step) - 1e-9)
    above = math.ceil(math.log(last) / math.log(step) - 1e-9)
    scales = [0.0] + [step**number for number in range(-below, above + 1)]

    # scan every step, refusing anything that is not a number
    found = []
    for scale in scales:
        value = function(scale)
        if not number(value) or not math.isfinite(value):
            raise PierceError(f"-Re(Z_in) is {value!r} at {scale:.4g} times the core's transconductance")
        found.append(float(value))
    best = int(np.argmax(found))
    if best == len(scales) - 1:
        raise PierceError(f"-Re(Z_in) still rises at {scales[-1]:.4g} times the core's transconductance, "
                          f"the end of the bound scan")
    if found[best] <= 0:
        return None

    # refine between the neighbours of the best step
    low, high = scales[max(best - 1, 0)], scales[best + 1]
    refined = minimize_scalar(lambda scale: -function(scale), bounds=(low, high), method="bounded",
                              options={"xatol": scales[best] * 1e-10})
    if refined.success and math.isfinite(refined.fun) and -refined.fun > found[best]:
        return Peak(float(refined.x), float(-refined.fun))
    return Peak(scales[best], found[best])


def number(value):
    return isinstance(value, (int, float, np.floating)) and not isinstance(value, bool)


def negative_resistance_peak(topology, values, omega, scan=BOUND_SCAN):
    """Largest -Re(Z_in) with every transconductance of the core scaled together, or None."""
    for name, value in values.items():
        if not number(value) or math.isnan(value):
            raise PierceError(f"{name}: {value!r} is not a number")

    def resistance(scale):
        try:
            return -impedance(topology, gain_scaled(values, scale), omega)[0].real
        except np.linalg.LinAlgError as error:
            raise PierceError(f"singular matrix at {scale:.4g} times the core's transconductance") from error

    return greatest(resistance, scan)


def critical_scale(topology, values, omega, r_m):
    """Factor on g_m1 and g_m2 where -Re(Z_in) first reaches R_M, or None."""
    def excess(scale):
        scaled = dict(values, gm_XM1=values["gm_XM1"] * scale, gm_XM2=values["gm_XM2"] * scale)
        return -impedance(topology, scaled, omega)[0].real - r_m

    # The scan starts from the passive network, which cannot start, and then
    # steps up from a millionth of the core's g_m to bisect the first crossing.
    if excess(0.0) >= 0:
        raise PierceError("the network starts without any transconductance")
    previous, scale = 0.0, CRITICAL_SCAN[0]
    while scale < CRITICAL_SCAN[1]:
        if excess(scale) >= 0:
            return brentq(excess, previous, scale, xtol=1e-12, rtol=1e-9)
        previous, scale = scale, scale * CRITICAL_SCAN[2]
    return None


def square_law(core, tables, conditions, only=("XM1", "XM2")):
    """Square-law form of the summed transconductance, V_GS = V_DD1/2 on both devices.

    mu Cox is read from the table as g_m^2 / (2 I_D W/L) at V_T plus a small
    overdrive, and V_T at V_GS = V_DS = V_DD1/2.
    """
    half = conditions.vdd1 / 2
    total = 0.0
    for name in only:
        size = core.devices[name]
        table = table_for(tables, size)
        threshold = table.at(half, half, 0.0).vth
        reference = table.at(threshold + SQUARE_LAW_OVERDRIVE, half, 0.0)
        mobility_cox = reference.gm**2 / (2 * reference.id) / (1 / size.l_um)
        total += mobility_cox * size.w_um / size.l_um * max(half - threshold, 0.0)
    return total


def headroom(bias, points):
    return {name: bias.operating[name].vds - point.vdsat for name, point in points.items()}


def analyse(core, tables, resonator, conditions=Conditions()):
    """Bias, Z_in, margin and critical g_m of a core at one corner, and its values for the bound."""
    bias = bias_point(core, tables, conditions)
    points = device_points(core, tables, bias)
    values = matrix_values(core, tables, conditions, resonator, points)
    omega = resonator.omega
    zin, two_port = impedance(core.form, values, omega)
    c0, c1, c2 = port_capacitances(two_port, omega)
    gm1, gm2 = points["XM1"].gm, points["XM2"].gm
    scale = critical_scale(core.form, values, omega, resonator.r_m)
    return Analysis(
        corner=tables.corner.name, topology=core.topology, conditions=conditions, resonator=resonator,
        bias=bias, points=points, zin=zin, gm1=gm1, gm2=gm2,
        gm_square_law=square_law(core, tables, conditions),
        c0_prime=c0, c1_prime=c1, c2_prime=c2,
        gm_crit=math.nan if scale is None else scale * (gm1 + gm2),
        gm_crit_vittoz=vittoz_gm_crit(omega, resonator.r_m, c0, c1, c2),
        headroom={name: value for name, value in headroom(bias, points).items() if name in SATURATED},
        form=core.form, values=values,
    )


@dataclass
class Quick:
    """Margin, bias and headroom of a core at one corner, without the critical g_m search."""
    margin: float
    bias: Bias
    headroom: dict


def quick(core, tables, resonator, conditions):
    bias = bias_point(core, tables, conditions)
    points = device_points(core, tables, bias)
    values = matrix_values(core, tables, conditions, resonator, points)
    zin, _ = impedance(core.form, values, resonator.omega)
    room = {name: value for name, value in headroom(bias, points).items() if name in SATURATED}
    return Quick(-zin.real / resonator.r_m, bias, room)


def margin_at(core, tables, resonator, conditions, vdd1):
    found = quick(core, tables, resonator, replace(conditions, vdd1=vdd1))
    return found.margin, found.bias.current


# V_DD1 searches

@dataclass
class SupplySearch:
    target: float
    scan: list
    vdd1: float | None
    below_range: bool = False

    @property
    def best(self):
        return max(self.scan, key=lambda point: point[1])

    @property
    def reached(self):
        return self.vdd1 is not None

    def describe(self):
        best_vdd1, best_margin = self.best
        if self.below_range:
            return f"margin {self.target:g} is met already at {self.vdd1:.3f} V, the lower end of the search"
        if self.reached:
            return f"margin {self.target:g} from {self.vdd1:.4f} V"
        return (f"no V_DD1 from {self.scan[0][0]:.2f} V to {self.scan[-1][0]:.2f} V reaches margin "
                f"{self.target:g}: best {best_margin:.3f} at {best_vdd1:.2f} V")


def search_supply(margin_of, target, start=SUPPLY_RANGE[0], stop=SUPPLY_RANGE[1], step=SUPPLY_STEP):
    """Scan V_DD1 in steps, then bisect the first rising crossing of target.

    The margin peaks inside the range, so a bisection over the whole range can
    miss a target that the peak reaches.
    """
    count = int(round((stop - start) / step))
    supplies = [round(start + number * step, 6) for number in range(count + 1)]
    scan = [(vdd1, margin_of(vdd1)) for vdd1 in supplies]
    for number, (vdd1, margin) in enumerate(scan):
        if margin < target:
            continue
        if number == 0:
            return SupplySearch(target, scan, vdd1, below_range=True)
        low, high = scan[number - 1][0], vdd1
        crossing = brentq(lambda v: margin_of(v) - target, low, high, xtol=SUPPLY_TOLERANCE)
        return SupplySearch(target, scan, crossing)
    return SupplySearch(target, scan, None)


def supply_for_margin(core, tables, resonator, target, conditions=Conditions()):
    return search_supply(lambda v: margin_at(core, tables, resonator, conditions, v)[0], target)


def critical_current(core, tables, resonator, conditions=Conditions()):
    """V_DD1 and supply current where the margin first reaches 1, searched from 0.4 V."""
    search = search_supply(lambda v: margin_at(core, tables, resonator, conditions, v)[0], 1.0,
                           start=CRITICAL_START)
    if not search.reached:
        return search, None
    return search, margin_at(core, tables, resonator, conditions, search.vdd1)[1]
