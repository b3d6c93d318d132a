"""Small-signal model tests without tables"""

import math

import numpy as np
import pytest
import sympy

from eggtimer import pierce

OMEGA = 2 * math.pi * 1.05e9
R_M = 82.0
C0 = 130.1e-15


def zero_values(topology):
    """Every symbol of a topology at zero, with ideal cascode gates."""
    _, names, _ = pierce.evaluator(topology)
    values = {name: 0.0 for name in names if name != "s"}
    if topology == "cascode":
        values["GB"] = math.inf
    return values


def core_values(topology, **changes):
    """A plausible core: the plain devices of the first core at typical."""
    values = zero_values(topology)
    values.update({
        "gm_XM1": 9e-3, "gds_XM1": 1.2e-3, "cgs_XM1": 60e-15, "cgd_XM1": 18e-15, "cdb_XM1": 20e-15,
        "gm_XM2": 6e-3, "gds_XM2": 0.9e-3, "cgs_XM2": 70e-15, "cgd_XM2": 28e-15, "cdb_XM2": 30e-15,
        "gmb_XM2": 1e-3, "gds_XMSW": 0.05, "cdb_XMSW": 40e-15, "csb_XM2": 25e-15,
        "gds_XM3": 2e-6, "cdb_XMHI": 1e-15, "cdb_XMHO": 1e-15,
        "C1": 400e-15, "C2": 800e-15, "C0": C0,
    })
    values.update(changes)
    return values


def ideal_cascodes(values):
    values = dict(values)
    for device in ("XM1C", "XM2C"):
        values[f"gm_{device}"] = 1e9
    return values


def test_plain_matrix_reduces_to_vittoz():
    print("reducing the plain matrix with g_ds = 0, C_gd = 0 and an ideal header")
    nodes, symbols, matrix = pierce.admittance("plain")
    named = {str(symbol): symbol for symbol in symbols}
    kept = ("s", "gm_XM1", "gm_XM2", "C1", "C2", "C0", "gds_XMSW")
    positive = {name: sympy.Symbol(name, positive=True) for name in kept if name != "s"}
    matrix = matrix.subs({symbol: positive.get(str(symbol), 0) for symbol in symbols if str(symbol) != "s"})
    s = named["s"]
    gm1, gm2, c1, c2, c0, header = (positive[name] for name in kept[1:])

    # eliminate VP, then let the header conductance grow without bound
    port, inner = [nodes.index("XI"), nodes.index("XO")], [nodes.index("VP")]
    reduced = (matrix.extract(port, port)
               - matrix.extract(port, inner) * matrix.extract(inner, inner).inv() * matrix.extract(inner, port))
    reduced = reduced.applyfunc(lambda entry: sympy.limit(entry, header, sympy.oo))
    difference = sympy.Matrix([1, -1])
    z = sympy.simplify((difference.T * reduced.inv() * difference)[0])

    # real part at s = j omega against the closed form
    omega = sympy.Symbol("omega", positive=True)
    gm = sympy.Symbol("gm", positive=True)
    real = sympy.re(sympy.expand_complex(z.subs({s: sympy.I * omega, gm2: gm - gm1})))
    series = c1 * c2 + c0 * c1 + c0 * c2
    closed = -gm * c1 * c2 / (gm**2 * c0**2 + omega**2 * series**2)
    print(f"Re(Z) = {sympy.factor(real)}")
    assert sympy.simplify(real - closed) == 0

    # the smaller root of -Re(Z) = R_M against Vittoz's form
    load = (400e-15, 800e-15)
    quadratic = [R_M * C0**2, -load[0] * load[1], R_M * OMEGA**2 * (load[0] * load[1] + C0 * sum(load)) ** 2]
    exact = min(np.roots(quadratic).real)
    vittoz = pierce.vittoz_gm_crit(OMEGA, R_M, C0, 400e-15, 800e-15)
    print(f"g_m,crit exact {exact * 1e3:.4f} mS, Vittoz {vittoz * 1e3:.4f} mS")
    assert vittoz == pytest.approx(exact, rel=0.03, abs=0)

    # the numeric path finds the same critical g_m
    values = core_values("plain", gds_XM1=0, gds_XM2=0, cgd_XM1=0, cgd_XM2=0, cgs_XM1=0, cgs_XM2=0,
                         cdb_XM1=0, cdb_XM2=0, cdb_XMSW=0, csb_XM2=0, gmb_XM2=0, gds_XM3=0,
                         cdb_XMHI=0, cdb_XMHO=0, gds_XMSW=1e9)
    scale = pierce.critical_scale("plain", values, OMEGA, R_M)
    found = scale * (values["gm_XM1"] + values["gm_XM2"])
    print(f"numeric g_m,crit {found * 1e3:.4f} mS")
    assert found == pytest.approx(exact, rel=1e-5, abs=0)



def linear_core(gm_total):
    """The plain core with only g_m, C1, C2 and C0, split evenly between M1 and M2."""
    return core_values("plain", gm_XM1=gm_total / 2, gm_XM2=gm_total / 2, gds_XM1=0, gds_XM2=0, cgd_XM1=0,
                       cgd_XM2=0, cgs_XM1=0, cgs_XM2=0, cdb_XM1=0, cdb_XM2=0, cdb_XMSW=0, csb_XM2=0, gmb_XM2=0,
                       gds_XM3=0, cdb_XMHI=0, cdb_XMHO=0, gds_XMSW=1e9)


def exact_gm_crit(c1=400e-15, c2=800e-15):
    quadratic = [R_M * C0**2, -c1 * c2, R_M * OMEGA**2 * (c1 * c2 + C0 * (c1 + c2)) ** 2]
    return min(np.roots(quadratic).real)


@pytest.mark.parametrize("times", [2, 1200, 5000, 1e5])
def test_critical_gm_of_a_core_far_above_critical(times):
    exact = exact_gm_crit()
    values = linear_core(exact * times)
    scale = pierce.critical_scale("plain", values, OMEGA, R_M)
    found = scale * (values["gm_XM1"] + values["gm_XM2"])
    print(f"core at {times:g} times critical: g_m,crit {found * 1e3:.5f} mS, closed form {exact * 1e3:.5f} mS")
    assert found == pytest.approx(exact, rel=1e-6, abs=0)


def test_network_that_starts_without_gain_fails():
    print("a negative R_M is met by the passive network")
    with pytest.raises(pierce.PierceError, match="starts without any transconductance"):
        pierce.critical_scale("plain", linear_core(5e-3), OMEGA, -1.0)

def test_ideal_cascodes_give_the_plain_core():
    print("cascoded core with ideal cascodes against the plain core")
    plain = core_values("plain", gds_XM1=0, gds_XM2=0, cgd_XM1=0, cgd_XM2=0, cdb_XM1=0, cdb_XM2=0)
    cascode = ideal_cascodes(core_values("cascode", gds_XM1=0, gds_XM2=0, cgd_XM1=0, cgd_XM2=0,
                                         cdb_XM1=0, cdb_XM2=0))
    z_plain, _ = pierce.impedance("plain", plain, OMEGA)
    z_cascode, _ = pierce.impedance("cascode", cascode, OMEGA)
    print(f"plain {z_plain:.3f} ohm, cascoded {z_cascode:.3f} ohm")
    assert abs(z_cascode - z_plain) < 1e-6 * abs(z_plain)


def test_ideal_cascodes_take_the_overlap_off_the_port():
    print("the overlap of M1 and M2 no longer couples XO back to XI once cascoded")
    full = core_values("cascode", gds_XMSW=1e9)
    _, port = pierce.impedance("cascode", ideal_cascodes(full), OMEGA)
    c0, c1, _ = pierce.port_capacitances(port, OMEGA)

    # The overlap current still reaches XO through the cascode, so only the
    # reverse path is gone and the overlap loads XI. An ideal header holds VP
    # at AC ground, so C_gs of M2 loads XI in full.
    loads = ("C1", "cgs_XM1", "cgs_XM2", "cgd_XM1", "cgd_XM2", "cdb_XMHI")
    expected = sum(full[name] for name in loads)
    print(f"C0' {c0 * 1e15:.3f} fF, C1' {c1 * 1e15:.3f} fF against {expected * 1e15:.3f} fF")
    assert c0 == pytest.approx(C0, rel=1e-6, abs=0)
    assert c1 == pytest.approx(expected, rel=1e-6, abs=0)


def test_port_capacitance_of_the_plain_core():
    values = core_values("plain", gds_XMSW=1e9)
    _, port = pierce.impedance("plain", values, OMEGA)
    c0, c1, _ = pierce.port_capacitances(port, OMEGA)
    expected = C0 + values["cgd_XM1"] + values["cgd_XM2"]
    print(f"C0' {c0 * 1e15:.3f} fF against {expected * 1e15:.3f} fF, C1' {c1 * 1e15:.1f} fF")
    assert c0 == pytest.approx(expected, rel=1e-6, abs=0)

    # a real header lets VP move, which adds to C0' through M2
    _, port = pierce.impedance("plain", core_values("plain"), OMEGA)
    moving, _, _ = pierce.port_capacitances(port, OMEGA)
    print(f"with the header at 50 mS: C0' {moving * 1e15:.3f} fF")
    assert moving > expected * 1.001


def two_node_core(**changes):
    """The plain core with g_ds = 0, no transcapacitance, M3 off and VP at AC ground."""
    return core_values("plain", gds_XM1=0, gds_XM2=0, gds_XM3=0, gds_XMSW=1e9, **changes)


def formula_of(values):
    _, port = pierce.impedance("plain", values, OMEGA)
    c0, c1, c2 = pierce.port_capacitances(port, OMEGA)
    return pierce.two_node_bound(OMEGA, c0, c1, c2), (c0, c1, c2)


@pytest.mark.parametrize("values", [linear_core(15e-3), two_node_core()], ids=["linear", "with device capacitances"])
def test_bound_limits_the_negative_resistance(values):
    print("the numeric bound of the two-node plain core against 1/(2 omega C0' (1 + C0'/C1' + C0'/C2'))")
    formula, (c0, c1, c2) = formula_of(values)
    peak = pierce.negative_resistance_peak("plain", values, OMEGA)

    # the peak lies where g_m = omega (C1' C2' + C0' C1' + C0' C2') / C0'
    gm = values["gm_XM1"] + values["gm_XM2"]
    scale = OMEGA * (c1 * c2 + c0 * (c1 + c2)) / c0 / gm
    print(f"peak {peak.resistance:.6f} ohm at {peak.scale:.6f}, formula {formula:.6f} ohm at {scale:.6f}")
    assert peak.resistance == pytest.approx(formula, rel=1e-6, abs=0)
    assert peak.scale == pytest.approx(scale, rel=1e-4, abs=0)


def test_bound_is_never_below_the_core_as_it_is():
    values = core_values("plain")
    found = -pierce.impedance("plain", values, OMEGA)[0].real
    peak = pierce.negative_resistance_peak("plain", values, OMEGA)
    print(f"-Re(Z_in) {found:.3f} ohm, bound {peak.resistance:.3f} ohm at {peak.scale:.4f}")
    assert peak.resistance >= found


def test_bound_keeps_the_transcapacitance_and_the_idle_devices():
    values = core_values("plain", cm_XM1=5e-15, gm_XM3=-1e-9, gmb_XM3=1e-9, gm_XMHI=1e-7)
    scaled = pierce.gain_scaled(values, 3.0)
    changed = sorted(name for name in values if scaled[name] != values[name])
    print(f"scaled by 3: {', '.join(changed)}")
    assert changed == ["gm_XM1", "gm_XM2", "gmb_XM2"]
    assert scaled["gm_XM1"] == 3 * values["gm_XM1"] and scaled["cm_XM1"] == values["cm_XM1"]


def last_scale():
    first, last, step = pierce.BOUND_SCAN
    return step ** math.ceil(math.log(last) / math.log(step) - 1e-9)


@pytest.mark.parametrize("steps, found", [(-2, True), (2, False)])
def test_peak_at_the_end_of_the_scan(steps, found):
    step = pierce.BOUND_SCAN[2]
    where = last_scale() * step**steps
    gm_peak = OMEGA * (400e-15 * 800e-15 + C0 * 1200e-15) / C0
    values = linear_core(gm_peak / where)
    print(f"peak at {where:.4g} times the core's g_m, the scan ends at {last_scale():.4g}")
    if found:
        peak = pierce.negative_resistance_peak("plain", values, OMEGA)
        assert peak.scale == pytest.approx(where, rel=1e-4, abs=0)
    else:
        with pytest.raises(pierce.PierceError, match="still rises"):
            pierce.negative_resistance_peak("plain", values, OMEGA)


def test_resistance_that_rises_to_the_end_of_the_scan_fails():
    print("C0 of 1e-24 F puts the peak a hundred thousand times beyond the scan")
    with pytest.raises(pierce.PierceError, match="still rises at 1.042e\\+06 times"):
        pierce.negative_resistance_peak("plain", dict(linear_core(15e-3), C0=1e-24), OMEGA)


@pytest.mark.parametrize("values", [linear_core(-15e-3), core_values("plain", gm_XM1=0.0, gm_XM2=0.0, gmb_XM2=0.0)],
                         ids=["inverted two-node", "no gain"])
def test_network_without_negative_resistance_has_no_bound(values):
    print(f"-Re(Z_in) of the core as it is: {-pierce.impedance('plain', values, OMEGA)[0].real:.3f} ohm")
    assert pierce.negative_resistance_peak("plain", values, OMEGA) is None


def test_inverted_gain_with_device_capacitances_still_has_a_peak():
    # With g_ds and the device capacitances in place, a non-inverting gain
    # also reaches negative resistance at some factor.
    values = core_values("plain", gm_XM1=-9e-3, gm_XM2=-6e-3, gmb_XM2=-1e-3)
    peak = pierce.negative_resistance_peak("plain", values, OMEGA)
    print(f"inverted core: peak {peak.resistance:.1f} ohm at {peak.scale:.3f} times its g_m")
    assert peak.resistance > 0 and 1 < peak.scale < 1e3


@pytest.mark.parametrize("name", ["gm_XM1", "C1", "cm_XM2"])
def test_bound_of_a_garbled_value_fails(name):
    values = core_values("plain", **{name: math.nan})
    with pytest.raises(pierce.PierceError, match=f"{name}: nan is not a number"):
        pierce.negative_resistance_peak("plain", values, OMEGA)


def bump(scale, where, height):
    return height * math.exp(-math.log(scale / where) ** 2) if scale > 0 else 0.0


@pytest.mark.parametrize("first, second, where", [(2.0, 3.0, 100.0), (3.0, 2.0, 0.01)])
def test_greatest_of_two_peaks_in_both_orders(first, second, where):
    peak = pierce.greatest(lambda scale: bump(scale, 0.01, first) + bump(scale, 100.0, second))
    print(f"peaks {first} at 0.01 and {second} at 100: found {peak.resistance:.6f} at {peak.scale:.6g}")
    assert peak.scale == pytest.approx(where, rel=1e-3, abs=0)
    assert peak.resistance == pytest.approx(max(first, second), rel=1e-9, abs=0)


@pytest.mark.parametrize("value", [math.nan, math.inf, None])
def test_greatest_of_a_garbled_curve_fails(value):
    def curve(scale):
        return value if scale == 1.0 else bump(scale, 2.0, 1.0)

    with pytest.raises(pierce.PierceError, match="at 1 times"):
        pierce.greatest(curve)


@pytest.mark.parametrize("scan", [(1.0, 1e6, 1.05), (1e-6, 1e6, 1.0), (1e-6, 0.5, 1.05)])
def test_greatest_of_a_garbled_scan_fails(scan):
    with pytest.raises(pierce.PierceError, match="bound scan"):
        pierce.greatest(lambda scale: bump(scale, 2.0, 1.0), scan)


def peaked(peak_at, height=3.0, width=0.3):
    return lambda vdd1: height - ((vdd1 - peak_at) / width) ** 2 * height


@pytest.mark.parametrize("peak_at", [0.9, 1.25])
def test_supply_search_bisects_the_rising_side(peak_at):
    curve = peaked(peak_at)
    target = 2.0
    rising = peak_at - 0.3 * math.sqrt(1 - target / 3.0)
    search = pierce.search_supply(curve, target)
    best_vdd1, best_margin = search.best
    print(f"peak at {peak_at} V: {search.describe()}, best {best_margin:.3f} at {best_vdd1:.2f} V")
    assert search.reached
    assert abs(best_vdd1 - peak_at) <= pierce.SUPPLY_STEP / 2 + 1e-9
    if rising > pierce.SUPPLY_RANGE[0]:
        assert search.vdd1 == pytest.approx(rising, abs=2 * pierce.SUPPLY_TOLERANCE)
    else:
        assert search.below_range and search.vdd1 == pierce.SUPPLY_RANGE[0]


def test_supply_search_reports_an_unreachable_margin():
    search = pierce.search_supply(peaked(1.047, height=2.5), 3.0)
    print(search.describe())
    assert not search.reached
    assert search.best == (1.04, pytest.approx(2.5 - (0.007 / 0.3) ** 2 * 2.5, rel=1e-6, abs=0))
    assert "no V_DD1" in search.describe() and "best 2.4" in search.describe()


def test_supply_search_finds_a_falling_curve_start():
    search = pierce.search_supply(lambda vdd1: 3.0 - vdd1, 2.0)
    print(search.describe())
    assert search.below_range and search.vdd1 == 0.8


@pytest.mark.parametrize("values, expected", [
    ({"XM1": 0.05, "XM2": 0.12}, ("XM1", 0.05)),
    ({"XM2": 0.12, "XM1": 0.05}, ("XM1", 0.05)),
    ({"XM1C": -0.012, "XM2": 0.001}, ("XM1C", -0.012)),
    ({"XM2": 0.001, "XM1C": -0.012}, ("XM1C", -0.012)),
])
def test_least_headroom_in_both_orders(values, expected):
    assert pierce.least(values) == expected


@pytest.mark.parametrize("values", [{}, {"XM1": math.nan}, {"XM1": 0.1, "XM2": "0.2"}])
def test_least_headroom_refuses_garbled_values(values):
    with pytest.raises(pierce.PierceError):
        pierce.least(values)


def test_unknown_topology_fails():
    with pytest.raises(pierce.PierceError, match="unknown topology"):
        pierce.admittance("folded")


def test_missing_value_fails():
    values = core_values("plain")
    del values["C1"]
    with pytest.raises(pierce.PierceError, match="no value for C1"):
        pierce.impedance("plain", values, OMEGA)
