"""Device stamps, junction scaling and critical g_m"""

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from eggtimer import gmid, kit, pierce
from eggtimer import resonator as bvd

ROOT = Path(__file__).parents[1]
CACHE = ROOT / "build" / "gmid"
OMEGA = 2 * math.pi * 1.05e9

# Nodal entries of one symbol, as multiples of its conductance or of j omega C.
# XM2 has its gate on XI and its source on VP, XM3 its gate on the rail and its
# source on XO, so a gate exchanged with a source flips the sign of cm on both.
STAMPS = [
    ("XM2", "gm", {("XO", "XI"): 1, ("XO", "VP"): -1, ("VP", "XI"): -1, ("VP", "VP"): 1}),
    ("XM2", "gmb", {("XO", "VP"): -1, ("VP", "VP"): 1}),
    ("XM2", "gds", {("XO", "XO"): 1, ("XO", "VP"): -1, ("VP", "XO"): -1, ("VP", "VP"): 1}),
    ("XM2", "cm", {("XO", "XI"): -1, ("XO", "VP"): 1, ("VP", "XI"): 1, ("VP", "VP"): -1}),
    ("XM2", "cgs", {("XI", "XI"): 1, ("XI", "VP"): -1, ("VP", "XI"): -1, ("VP", "VP"): 1}),
    ("XM2", "cgd", {("XI", "XI"): 1, ("XI", "XO"): -1, ("XO", "XI"): -1, ("XO", "XO"): 1}),
    ("XM2", "cgb", {("XI", "XI"): 1}),
    ("XM2", "cdb", {("XO", "XO"): 1}),
    ("XM2", "csb", {("VP", "VP"): 1}),
    ("XM3", "gm", {("XI", "XO"): -1, ("XO", "XO"): 1}),
    ("XM3", "gmb", {("XI", "XO"): -1, ("XO", "XO"): 1}),
    ("XM3", "gds", {("XI", "XI"): 1, ("XI", "XO"): -1, ("XO", "XI"): -1, ("XO", "XO"): 1}),
    ("XM3", "cm", {("XI", "XO"): 1, ("XO", "XO"): -1}),
    ("XM3", "cgs", {("XO", "XO"): 1}),
    ("XM3", "cgd", {("XI", "XI"): 1}),
    ("XM3", "cgb", {}),
    ("XM3", "cdb", {("XI", "XI"): 1}),
    ("XM3", "csb", {("XO", "XO"): 1}),
]

# devices with their drain on XO
ON_XO = ("XM1", "XM2", "XMHO")


@pytest.fixture(scope="module")
def tables():
    print(f"typical tables from {CACHE}")
    return gmid.sweep([kit.corner_named("typical")], folder=CACHE, workers=2)["typical"]


@pytest.fixture(scope="module")
def resonator():
    return bvd.find(bvd.read_table(ROOT / "data" / "resonators.csv"), "1.05")


@pytest.fixture(scope="module")
def plain():
    return pierce.Core.from_netlist(ROOT / "design" / "pierce_core.spice", "pierce_core")


@pytest.fixture(scope="module")
def analysis(plain, tables, resonator):
    return pierce.analyse(plain, tables, resonator)


@pytest.mark.parametrize("device, symbol, entries", STAMPS)
def test_device_stamp_by_hand(device, symbol, entries):
    _, names, _ = pierce.evaluator("plain")
    values = {name: 0.0 for name in names if name != "s"}
    value = 50e-15 if symbol.startswith("c") else 2e-3
    values[f"{symbol}_{device}"] = value
    nodes, matrix = pierce.numeric_matrix("plain", values, OMEGA)

    # place the hand stamp
    unit = 1j * OMEGA * value if symbol.startswith("c") else value
    hand = np.zeros_like(matrix)
    for (row, column), factor in entries.items():
        hand[nodes.index(row), nodes.index(column)] = factor * unit
    for row, column in zip(*np.nonzero((matrix != 0) | (hand != 0))):
        print(f"{symbol}_{device} = {value:g}: Y[{nodes[row]}, {nodes[column]}] tool {matrix[row, column]:.4g}, "
              f"by hand {hand[row, column]:.4g}")
    np.testing.assert_allclose(matrix, hand, rtol=1e-12, atol=1e-12 * abs(unit))


def test_junctions_scale_with_the_kit_diffusion_areas(plain, tables):
    bias = pierce.bias_point(plain, tables, pierce.Conditions())
    points = pierce.device_points(plain, tables, bias)
    for name in ("XM1", "XM2", "XMSW"):
        size = plain.devices[name]
        table = tables.device(size.kind, size.l_um, size.finger_um)
        reference = table.geometry
        model = kit.NMOS if size.kind == "nmos" else kit.PMOS
        per_um = table.at(**vars(bias.operating[name]))
        source, drain = kit.diffusion_areas(model, size.w_um, size.fingers)
        source_ref, drain_ref = kit.diffusion_areas(model, reference.w_um, reference.fingers)

        # scale the reference device's junctions by area, the rest by width
        cjs = per_um.cjs * reference.w_um * source / source_ref
        cjd = per_um.cjd * reference.w_um * drain / drain_ref
        csb = (per_um.csb - per_um.cjs) * size.w_um + cjs
        cdb = (per_um.cdb - per_um.cjd) * size.w_um + cjd
        print(f"{name} {size.fingers}x{size.finger_um:g} um on {reference.fingers}x{reference.finger_um:g} um: "
              f"A_S {source:.3f} against {source_ref:.3f} um2, A_D {drain:.3f} against {drain_ref:.3f} um2, "
              f"C_sb tool {points[name].csb * 1e15:.4f} fF, by hand {csb * 1e15:.4f} fF, "
              f"C_db tool {points[name].cdb * 1e15:.4f} fF, by hand {cdb * 1e15:.4f} fF")
        assert size.fingers != reference.fingers
        assert abs(source / size.w_um / (source_ref / reference.w_um) - 1) > 0.1

        # drop the default 1e-12 absolute tolerance, which would pass any femtofarad value
        assert points[name].csb == pytest.approx(csb, rel=1e-9, abs=0)
        assert points[name].cdb == pytest.approx(cdb, rel=1e-9, abs=0)


def two_node_zin(gm, go, c0, c1, c2, omega):
    """Z_in of a transconductor from XI to XO with C1 and C2 to ground, C0 across and go at XO."""
    s = 1j * omega
    return (gm + go + s * (c1 + c2)) / (s * (gm * c0 + go * (c0 + c1)) + s**2 * (c1 * c2 + c0 * c1 + c0 * c2))


def test_gm_crit_against_the_two_node_pierce(analysis, resonator):
    points = analysis.points
    gm = points["XM1"].gm + points["XM2"].gm
    go = sum(points[name].gds for name in ON_XO)
    capacitances = analysis.c0_prime, analysis.c1_prime, analysis.c2_prime

    def excess(g):
        return -two_node_zin(g, go, *capacitances, resonator.omega).real - resonator.r_m

    # bisect the first rising crossing of R_M
    grid = np.geomspace(1e-6, 1.0, 2000)
    first = next(number for number, g in enumerate(grid) if excess(g) >= 0)
    hand = brentq(excess, grid[first - 1], grid[first], xtol=1e-12)
    print(f"g_m1 + g_m2 {gm * 1e3:.4f} mS, g_o {go * 1e3:.4f} mS, C0' {capacitances[0] * 1e15:.2f} fF, "
          f"C1' {capacitances[1] * 1e15:.2f} fF, C2' {capacitances[2] * 1e15:.2f} fF")
    print(f"g_m,crit tool {analysis.gm_crit * 1e3:.4f} mS, two-node {hand * 1e3:.4f} mS "
          f"({(analysis.gm_crit / hand - 1) * 100:+.2f} %)")

    # The two-node circuit leaves out C_gd, the drain charge and the header
    # switch under M2, which put the tool 5 % above it at typical. g_m2 alone
    # would sit near half.
    assert analysis.gm_crit == pytest.approx(hand, rel=0.1, abs=0)


def test_gm_crit_vittoz_closed_form(analysis, resonator):
    c0, c1, c2 = analysis.c0_prime, analysis.c1_prime, analysis.c2_prime
    omega, r_m = resonator.omega, resonator.r_m
    hand = omega**2 * r_m * c1 * c2 * (1 + c0 / c1 + c0 / c2) ** 2
    print(f"Vittoz g_m,crit tool {analysis.gm_crit_vittoz * 1e3:.5f} mS, by hand {hand * 1e3:.5f} mS "
          f"(omega {omega:.5g} rad/s, R_M {r_m:g} ohm)")
    assert analysis.gm_crit_vittoz == pytest.approx(hand, rel=1e-9, abs=0)


# made-up small-signal values of XMOFN at V_DS = 0, drain OI and source OA, gate on VDD
GATE_VALUES = {"gm": 2e-9, "gmb": 1e-9, "gds": 7.6e-6, "cm": -0.03e-15, "cgs": 1.85e-15, "cgd": 1.85e-15,
               "cgb": 0.04e-15, "cdb": 0.23e-15, "csb": 0.23e-15, "cds": -0.63e-15, "csd": -0.63e-15,
               "csg": 1.82e-15}


def gate_matrix(values):
    """Rows and columns OI and OA of the cell form with only XMOFN in it."""
    _, names, _ = pierce.evaluator("cell")
    arguments = {name: 0.0 for name in names if name != "s"}
    arguments.update({f"{name}_XMOFN": value for name, value in values.items()})
    nodes, matrix = pierce.numeric_matrix("cell", arguments, OMEGA)
    pair = [nodes.index("OI"), nodes.index("OA")]
    rest = [number for number in range(len(nodes)) if number not in pair]
    return matrix[np.ix_(pair, pair)], matrix[np.ix_(rest, rest)]


@pytest.mark.parametrize("edit", [{}, {"cds": -0.71e-15, "csd": -0.55e-15, "csg": 1.64e-15}],
                         ids=["symmetric", "unequal"])
def test_transmission_gate_stamp_by_hand(edit):
    values = dict(GATE_VALUES, **edit)
    found, rest = gate_matrix(values)

    # write the drain and source rows of the charge matrix with the gate at AC ground
    s = 1j * OMEGA
    v = values
    drain_gate = v["cm"] + v["cgd"]
    through = v["gds"] + v["gm"] + v["gmb"]
    hand = np.array([
        [v["gds"] + s * (drain_gate + v["cds"] + v["cdb"]), -through - s * v["cds"]],
        [-v["gds"] - s * v["csd"], through + s * (v["csg"] + v["csd"] + v["csb"])],
    ])
    for row, name in enumerate(("OI", "OA")):
        print(f"{name} row: tool {found[row, 0]:.5g}, {found[row, 1]:.5g}; "
              f"by hand {hand[row, 0]:.5g}, {hand[row, 1]:.5g}")
    np.testing.assert_allclose(found, hand, rtol=1e-12, atol=1e-18)
    assert not np.any(rest)


def test_transmission_gate_stamp_holds_the_shorter_one():
    # cds = -cm, csd = 0 and csg = cgs - cm is the charge that the shorter stamp implies
    values = dict(GATE_VALUES, cds=-GATE_VALUES["cm"], csd=0.0, csg=GATE_VALUES["cgs"] - GATE_VALUES["cm"])
    found, _ = gate_matrix(values)
    s = 1j * OMEGA
    v = values
    through = v["gds"] + v["gm"] + v["gmb"]
    shorter = np.array([
        [v["gds"] + s * (v["cgd"] + v["cdb"]), -through + s * v["cm"]],
        [-v["gds"], through + s * (v["cgs"] + v["csb"] - v["cm"])],
    ])
    print(f"shorter stamp: tool {found.ravel()}, by hand {shorter.ravel()}")
    np.testing.assert_allclose(found, shorter, rtol=1e-12, atol=1e-18)


def test_full_charge_only_on_the_transmission_gate():
    for form in pierce.FORMS:
        _, names, _ = pierce.evaluator(form)
        carried = sorted(name for name in names if name.split("_")[0] in pierce.CHARGE_SYMBOLS)
        print(f"{form}: {', '.join(carried) or 'none'}")
        expected = [f"{symbol}_{device}" for symbol in pierce.CHARGE_SYMBOLS for device in pierce.FULL_CHARGE]
        assert carried == (sorted(expected) if form == "cell" else [])


def test_transmission_gate_without_its_charge_fails():
    _, names, _ = pierce.evaluator("cell")
    values = {name: 0.0 for name in names if name not in ("s", "csd_XMOFP")}
    with pytest.raises(pierce.PierceError, match="no value for csd_XMOFP"):
        pierce.numeric_matrix("cell", values, OMEGA)
