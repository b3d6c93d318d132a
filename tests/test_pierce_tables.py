"""Small-signal model against ngspice"""

import math
from dataclasses import replace
from pathlib import Path

import pytest

from eggtimer import cli, gmid, kit, pierce, spice, zin
from eggtimer import resonator as bvd

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
RESONATOR_INCLUDE = ROOT / "build" / "resonators" / "resonator_1p05.inc"
CACHE = ROOT / "build" / "gmid"
CORES = {
    "plain": (ROOT / "design" / "pierce_core.spice", "pierce_core"),
    "cascode": (ROOT / "design" / "cascode_reference.spice", "pierce_cascode"),
}
CORNERS = ("typical", "ss_wcs_cold", "fs_hot", "ff_bcs_hot")
VBN, VBP_BELOW = 0.75, 0.85
BIAS_RESISTANCE = 20e3


@pytest.fixture(scope="module")
def tables():
    print(f"tables of {', '.join(CORNERS)} from {CACHE}")
    return gmid.sweep([kit.corner_named(name) for name in CORNERS], folder=CACHE, workers=2)


@pytest.fixture(scope="module")
def resonator():
    return bvd.find(bvd.read_table(ROOT / "data" / "resonators.csv"), "1.05")


def core(topology):
    return pierce.Core.from_netlist(*CORES[topology])


def gate_bias(topology, conditions):
    if topology == "plain":
        return None
    if math.isinf(conditions.bias_conductance):
        return zin.GateBias(conditions.vbn, conditions.vbp)
    return zin.GateBias(conditions.vbn, conditions.vbp, 1 / conditions.bias_conductance, conditions.decap)


def ngspice_zin(topology, corner, conditions, folder):
    netlist, subckt = CORES[topology]
    return zin.simulate(netlist, subckt, corner, RESONATOR_INCLUDE, folder, vdd1=conditions.vdd1,
                        bias=gate_bias(topology, conditions))


def operating_point(topology, corner, conditions, names, folder):
    """Device figures of the enabled core from an ngspice operating point."""
    netlist, subckt = CORES[topology]
    pins = "XI XO EN VDD1 VDD 0" + (" VBN VBP" if topology == "cascode" else "")
    lines = [f"op: {subckt} at {corner}", *kit.model_lines(kit.corner_named(corner)),
             f".include {netlist}", f"VDD1 VDD1 0 {conditions.vdd1}", "VDD VDD 0 1.2", "VEN EN 0 1.2",
             f"XDUT {pins} {subckt}"]
    if topology == "cascode":
        lines += [f"VBN VBN 0 {conditions.vbn}", f"VBP VBP 0 {conditions.vbp}"]
    lines += [".option num_threads=1", ".control", "op", "option numdgt=10"]
    for name, expression in names.items():
        lines += [f"let value = {expression}", f'echo "{name} = $&value"']
    lines += [".endc", ".end", ""]
    spice.run("\n".join(lines), folder, init=kit.spiceinit())
    return spice.echoed(folder / "run.out", list(names))


def vector(device, kind, field):
    return f"@n.xdut.{device.lower()}.{kit.INNER[kind]}[{field}]"


CHECKED = [
    ("plain", "typical", pierce.Conditions()),
    ("plain", "ss_wcs_cold", pierce.Conditions()),
    ("cascode", "typical", pierce.Conditions()),
    ("cascode", "ss_wcs_cold", pierce.Conditions()),
]


@pytest.mark.parametrize("topology, corner, conditions", CHECKED)
def test_rezin_within_ten_percent_of_ngspice(topology, corner, conditions, tables, resonator, tmp_path):
    result = pierce.analyse(core(topology), tables[corner], resonator, conditions)
    run = ngspice_zin(topology, corner, conditions, tmp_path)
    error = zin.relative_error(result.zin.real, run.rezin_ohm)
    print(f"{topology} at {corner}: Re(Z_in) tool {result.zin.real:.2f} ohm, ngspice {run.rezin_ohm:.2f} ohm "
          f"({error * 100:+.2f} %), margin {result.gain_margin:.3f} against {run.gain_margin:.3f}")
    assert zin.within(result.zin.real, run.rezin_ohm)


@pytest.mark.parametrize("topology, corner, conditions", CHECKED)
def test_bias_point_matches_ngspice(topology, corner, conditions, tables, resonator, tmp_path):
    result = pierce.analyse(core(topology), tables[corner], resonator, conditions)
    names = {"v_x": "v(xi)", "current": "-i(vdd1)", "v_p": "v(xdut.vp)",
             "gm1": vector("XM1", kit.NMOS, "gm"), "gm2": vector("XM2", kit.PMOS, "gm")}
    found = operating_point(topology, corner, conditions, names, tmp_path)
    tool = {"v_x": result.bias.v_x, "current": result.bias.current, "v_p": result.bias.v_p,
            "gm1": result.gm1, "gm2": result.gm2}
    for name in names:
        print(f"{topology} at {corner}: {name} tool {tool[name]:.5g}, ngspice {found[name]:.5g}")
    assert tool["v_x"] == pytest.approx(found["v_x"], abs=0.005)
    assert tool["v_p"] == pytest.approx(found["v_p"], abs=0.005)
    for name in ("current", "gm1", "gm2"):
        assert tool[name] == pytest.approx(found[name], rel=0.03, abs=0)


def test_headroom_matches_ngspice_at_fs_hot(tables, resonator, tmp_path):
    conditions = pierce.Conditions()
    result = pierce.analyse(core("cascode"), tables["fs_hot"], resonator, conditions)
    names = {"vds": "v(xo) - v(xdut.cn)", "vdsat": vector("XM1C", kit.NMOS, "vdss"),
             "vds_m2": "v(xdut.vp) - v(xdut.cp)", "vdsat_m2": vector("XM2", kit.PMOS, "vdss")}
    found = operating_point("cascode", "fs_hot", conditions, names, tmp_path)
    for device, vds, vdsat in (("XM1C", "vds", "vdsat"), ("XM2", "vds_m2", "vdsat_m2")):
        simulated = found[vds] - abs(found[vdsat])
        print(f"{device} headroom at fs_hot: tool {result.headroom[device] * 1e3:+.1f} mV, "
              f"ngspice {simulated * 1e3:+.1f} mV")
        assert result.headroom[device] == pytest.approx(simulated, abs=0.005)
    print(f"least headroom: {result.least_headroom[0]} {result.least_headroom[1] * 1e3:+.1f} mV")


def test_port_capacitance_matches_ngspice(tables, resonator, tmp_path):
    conditions = pierce.Conditions()
    result = pierce.analyse(core("plain"), tables["typical"], resonator, conditions)
    bias = result.bias
    netlist, subckt = CORES["plain"]

    # drive XO, hold XI at its bias, and read the current into XI
    lines = ["y12: pierce_core at typical", *kit.model_lines(kit.corner_named("typical")),
             f".include {netlist}", "VDD1 VDD1 0 1.2", "VDD VDD 0 1.2", "VEN EN 0 1.2",
             f"VXI XI 0 dc {bias.v_x:.6f}", f"VXO XO 0 dc {bias.v_x:.6f} ac 1",
             f"XDUT XI XO EN VDD1 VDD 0 {subckt}", ".option num_threads=1", ".control",
             f"ac lin 1 {resonator.f_s:.6g} {resonator.f_s:.6g}",
             f"let c12 = imag(i(vxi)) / (2 * pi * {resonator.f_s:.6g})",
             "option numdgt=10", 'echo "c12 = $&c12"', ".endc", ".end", ""]
    spice.run("\n".join(lines), tmp_path, init=kit.spiceinit())
    core_only = spice.echoed(tmp_path / "run.out", ["c12"])["c12"]
    simulated = core_only + resonator.c0
    print(f"C0' tool {result.c0_prime * 1e15:.2f} fF, ngspice {simulated * 1e15:.2f} fF "
          f"(core {core_only * 1e15:.2f} fF, resonator {resonator.c0 * 1e15:.2f} fF)")
    assert result.c0_prime == pytest.approx(simulated, rel=0.02, abs=0)


def test_critical_supply_searched_from_below_the_range(tables, resonator, tmp_path):
    conditions = pierce.Conditions()
    plain = core("plain")
    bottom, _ = pierce.margin_at(plain, tables["ff_bcs_hot"], resonator, conditions, pierce.SUPPLY_RANGE[0])
    search, current = pierce.critical_current(plain, tables["ff_bcs_hot"], resonator, conditions)
    print(f"ff_bcs_hot: margin {bottom:.3f} at {pierce.SUPPLY_RANGE[0]} V, {search.describe()}, "
          f"critical current {current * 1e3:.4f} mA")
    assert bottom > 1
    assert pierce.CRITICAL_START < search.vdd1 < pierce.SUPPLY_RANGE[0]

    # ngspice at the tool's critical supply
    run = ngspice_zin("plain", "ff_bcs_hot", replace(conditions, vdd1=search.vdd1), tmp_path)
    print(f"ngspice at {search.vdd1:.4f} V: margin {run.gain_margin:.3f}, IDD1 {run.idd1_ma:.4f} mA")
    assert run.gain_margin == pytest.approx(1.0, abs=0.1)
    assert current * 1e3 == pytest.approx(run.idd1_ma, rel=0.1, abs=0)


def test_margin_rises_with_decap_at_ss_wcs_cold(tables, resonator, tmp_path):
    cascode = core("cascode")
    margins = []
    for decap in (0.2e-12, 0.5e-12, 1e-12, 2e-12, 5e-12):
        conditions = pierce.Conditions(bias_conductance=1 / BIAS_RESISTANCE, decap=decap)
        result = pierce.analyse(cascode, tables["ss_wcs_cold"], resonator, conditions)
        margins.append(result.gain_margin)
        print(f"decap {decap * 1e12:.1f} pF: margin {result.gain_margin:.3f}")
    assert all(later > earlier for earlier, later in zip(margins, margins[1:]))

    # one point against ngspice with the same decap and source resistance
    conditions = pierce.Conditions(bias_conductance=1 / BIAS_RESISTANCE, decap=0.5e-12)
    result = pierce.analyse(cascode, tables["ss_wcs_cold"], resonator, conditions)
    run = ngspice_zin("cascode", "ss_wcs_cold", conditions, tmp_path)
    print(f"0.5 pF: tool margin {result.gain_margin:.3f}, ngspice {run.gain_margin:.3f}")
    assert zin.within(result.gain_margin, run.gain_margin)


def test_best_margin_matches_ngspice(tables, resonator, tmp_path):
    plain = core("plain")
    search = pierce.supply_for_margin(plain, tables["typical"], resonator, math.inf)
    best_vdd1, best_margin = search.best
    run = ngspice_zin("plain", "typical", pierce.Conditions(vdd1=best_vdd1), tmp_path)
    print(f"typical: best margin {best_margin:.3f} at {best_vdd1:.2f} V, ngspice {run.gain_margin:.3f}")
    assert zin.within(best_margin, run.gain_margin)


def test_tau_and_square_law_by_hand(tables, resonator, tmp_path):
    result = pierce.analyse(core("plain"), tables["typical"], resonator)
    excess = -result.zin.real - resonator.r_m
    hand = 2 * resonator.l_m / excess
    print(f"tau {result.tau * 1e9:.2f} ns, by hand {hand * 1e9:.2f} ns from L_m {resonator.l_m * 1e6:.3f} uH "
          f"and {excess:.2f} ohm")
    assert result.tau == pytest.approx(hand, rel=1e-9, abs=0)

    # each half against mu Cox from an ngspice operating point of one finger pair
    for name in ("XM1", "XM2"):
        hand, mobility_cox, threshold = square_law_by_hand(tables["typical"], core("plain").devices[name],
                                                            tmp_path / name)
        tool = pierce.square_law(core("plain"), tables["typical"], pierce.Conditions(), only=(name,))
        print(f"square law of {name}: tool {tool * 1e3:.3f} mS, by hand {hand * 1e3:.3f} mS "
              f"(mu Cox {mobility_cox * 1e6:.1f} uA/V2, V_T {threshold:.3f} V)")
        assert tool == pytest.approx(hand, rel=0.02, abs=0)


def square_law_by_hand(tables, size, folder):
    """Square-law g_m of a device at V_GS = V_DS = 0.6 V, with mu Cox from its own ngspice run."""
    model = kit.NMOS if size.kind == "nmos" else kit.PMOS
    sign = 1 if size.kind == "nmos" else -1
    threshold = tables.device(size.kind, size.l_um, size.finger_um).at(0.6, 0.6).vth
    inner = f"@n.xm.{kit.INNER[model]}"
    lines = [f"op: square law of {model}", *kit.model_lines(kit.corner_named("typical")),
             f"VG g 0 {sign * (threshold + pierce.SQUARE_LAW_OVERDRIVE):.6f}", f"VD d 0 {sign * 0.6}",
             f"XM d g 0 0 {model} w={size.finger_um * 2:g}u l={size.l_um:g}u ng=2",
             ".option num_threads=1", ".control", "op", f"let gm = {inner}[gm]", f"let id = abs({inner}[ids])",
             "option numdgt=10", 'echo "gm = $&gm"', 'echo "id = $&id"', ".endc", ".end", ""]
    spice.run("\n".join(lines), folder, init=kit.spiceinit())
    found = spice.echoed(folder / "run.out", ["gm", "id"])
    mobility_cox = found["gm"] ** 2 / (2 * found["id"]) / (size.finger_um * 2 / size.l_um)
    return mobility_cox * size.w_um / size.l_um * (0.6 - threshold), mobility_cox, threshold


@pytest.mark.parametrize("netlist, subckt, words", [
    ("swapped_m1.spice", "pierce_core", "XM1 on VSS XI XO VSS, the plain core has it on XO XI VSS VSS"),
    ("no_m3.spice", "pierce_core", "has no XM3, which the plain core needs"),
    ("c2_on_vdd1.spice", "pierce_core", "XC2 must be a cap_cmim from XO to VSS"),
    ("half_cascode.spice", "pierce_cascode", "XM1 on CN XI VSS VSS, the plain core has it on XO XI VSS VSS"),
    ("extra_load.spice", "pierce_core", "XMLOAD on XO is not in the model of the plain core"),
])
def test_core_the_model_cannot_describe_fails(netlist, subckt, words):
    print(f"reading {netlist}")
    with pytest.raises(pierce.PierceError, match=words):
        pierce.Core.from_netlist(CASES / "cores" / netlist, subckt)


def test_device_without_a_table_fails(tables, resonator):
    print("analysing a core with 3 um pmos fingers, which no table holds")
    odd = pierce.Core.from_netlist(CASES / "cores" / "odd_fingers.spice", "pierce_core")
    with pytest.raises(gmid.TableError, match="no pmos table at L=0.13 um with 3 um fingers"):
        pierce.analyse(odd, tables["typical"], resonator)


def test_analyse_prints_both_cores(tables, capsys):
    assert cli.main(["analyse", "--corners", "typical,ss_wcs_cold", "--folder", str(CACHE), "--margin", "3.5"]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "plain core pierce_core" in printed and "cascode core pierce_cascode from design/pierce_cascode.spice" in printed
    assert printed.count("bias cell:") == 1
    assert printed.count("ss_wcs_cold  ") == 3
    assert printed.count("V_DD1 for 3.5") == 2

    # the plain core never reaches 3.5, the cascoded core does at both corners
    plain, cascode = printed.split("cascode core")
    assert plain.count("not reached") == 2 and "not reached" not in cascode


def test_analyse_refuses_an_unknown_corner(capsys):
    print("eggtimer analyse --corners nocorner")
    assert cli.main(["analyse", "--corners", "nocorner"]) == 1
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert "no locked corner named nocorner" in error
