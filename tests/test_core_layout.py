"""Core layout generator tests"""

import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from eggtimer.netlist import read_subcircuit
from layout import pierce_core, tech

ROOT = Path(__file__).parents[1]
NETLIST = ROOT / "design" / "pierce_core.spice"
CASES = Path(__file__).parent / "cases" / "core"

CONNECTED = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3",
             "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]


def limit(name):
    limits = tomllib.loads((ROOT / "signoff" / "pierce.limits.toml").read_text())
    [row] = [row for row in limits["spec"] if row["name"] == name]
    return row["max"]


def core_current_ma():
    return limit("core_current")


def trunks(layout):
    """Metal3 pin shape under each pin label."""
    top = layout.top_cell()
    pin_layer, text_layer = tech.PIN_LAYERS["Metal3"]
    shapes = list(db.Region(top.shapes(layout.layer(*pin_layer))).each())
    found = {}
    for text in top.shapes(layout.layer(*text_layer)).each():
        [found[text.text.string]] = [shape.bbox() for shape in shapes if shape.bbox().contains(text.text.trans.disp)]
    return found


def patched(case, tmp_path):
    """Apply a case patch to a copy of the design netlist."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    copy = tmp_path / f"{case}.spice"
    shutil.copy(NETLIST, copy)
    subprocess.run(["patch", "-s", str(copy), str(CASES / f"{case}.patch")], check=True)
    return copy


def build(netlist, tmp_path):
    gds = tmp_path / "core.gds"
    assert pierce_core.main([str(netlist), str(gds)]) == 0
    layout = db.Layout()
    layout.read(str(gds))
    return layout


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    print("drawing the core from design/pierce_core.spice")
    return build(NETLIST, tmp_path_factory.mktemp("core"))


def region(layout, cell, name, recursive=True):
    index = tech.layer_index(layout, name)
    if recursive:
        return db.Region(cell.begin_shapes_rec(index)).merged()
    return db.Region(cell.shapes(index)).merged()


def placed(layout, name):
    """Bounding box of the instance of cell name in the top cell."""
    [box] = [instance.bbox() for instance in layout.top_cell().each_inst() if instance.cell.name == name]
    return box


def gate_width_um(layout, name):
    cell = layout.cell(name)
    gates = (region(layout, cell, "Activ") & region(layout, cell, "GatPoly")).merged()
    length = min(min(box.bbox().width(), box.bbox().height()) for box in gates.each())
    return gates.area() / length * layout.dbu


def nets(layout):
    """Trace the drawn metal of a flat copy from the pin labels and return (extractor, circuit, layers)."""
    flat = layout.dup()
    top = flat.top_cell()
    top.flatten(-1, True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
    layers = {name: extractor.make_layer(tech.layer_index(flat, name), name) for name in CONNECTED}
    labels = extractor.make_text_layer(flat.layer(*tech.PIN_LAYERS["Metal3"][1]), "labels")
    for name in CONNECTED:
        extractor.connect(layers[name])
    for lower, upper in zip(CONNECTED, CONNECTED[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.connect(layers["Metal3"], labels)
    extractor.extract_netlist()
    return extractor, extractor.netlist().circuit_by_name(pierce_core.CELL), layers


def terminal_points(layout):
    """A point on the metal of every device terminal, {(device, pin): (layer, point)}."""
    points = {}
    for instance in layout.top_cell().each_inst():
        cell = instance.cell
        name = cell.name
        if name.endswith("_ring"):
            ring = region(layout, cell, "Metal1").bbox()
            inner = db.Point(ring.center().x, ring.bottom + 10)
            points[(name[:-len("_ring")], "b")] = ("Metal1", instance.trans * inner)
        elif name in pierce_core.CAPS:
            points[(name, "plus")] = ("TopMetal1", instance.trans * region(layout, cell, "TopMetal1").bbox().center())
            points[(name, "minus")] = ("Metal5", instance.trans * region(layout, cell, "Metal5").bbox().p1)
        elif name in pierce_core.ROWS:
            channels = region(layout, cell, "Activ") & region(layout, cell, "GatPoly")
            poly = region(layout, cell, "GatPoly").bbox()
            metal2 = region(layout, cell, "Metal2")
            drain = (metal2 & db.Region(db.Box(poly.left - 9999, poly.bottom - 9999, poly.right + 9999,
                                                poly.bottom))).bbox()
            source = (metal2 & db.Region(db.Box(poly.left - 9999, poly.top, poly.right + 9999,
                                                 poly.top + 9999))).bbox()
            points[(name, "g")] = ("GatPoly", instance.trans * next(channels.each()).bbox().center())
            points[(name, "d")] = ("Metal2", instance.trans * drain.center())
            points[(name, "s")] = ("Metal2", instance.trans * db.Point(source.center().x, source.top - 10))
    return points


def check_wiring(layout, netlist_path):
    """Compare the net under every drawn terminal with the netlist's net."""
    extractor, circuit, layers = nets(layout)
    netlist = read_subcircuit(netlist_path, pierce_core.CELL)

    # every pin label names a net of its own
    for pin in netlist.pins:
        assert circuit.net_by_name(pin) is not None, f"label {pin} shares its net with another label"

    # every terminal sits on its netlist net; unlabelled nets map one to one
    found = {}
    points = terminal_points(layout)
    for name, device in netlist.devices.items():
        for pin, net in device.nets.items():
            layer, point = points[(name, pin)]
            drawn = extractor.probe_net(layers[layer], point)
            assert drawn is not None, f"{name} pin {pin}: no {layer} at {point}"
            label = drawn.name or drawn.expanded_name()
            if net in netlist.pins:
                assert label == net, f"{name} pin {pin}: drawn on {label}, netlist says {net}"
            else:
                assert found.setdefault(net, label) == label, f"{name} pin {pin}: {net} drawn as two nets"
                assert not drawn.name, f"{name} pin {pin}: {net} drawn on the labelled net {drawn.name}"
    inner = list(found.values())
    assert len(inner) == len(set(inner)), f"internal nets share metal: {found}"
    print(f"  {len(points)} terminals on their nets")


def test_sizes_follow_the_netlist(core, tmp_path):
    assert gate_width_um(core, "XM1") == pytest.approx(40.0, rel=1e-6, abs=0)
    assert gate_width_um(core, "XM2") == pytest.approx(70.0, rel=1e-6, abs=0)
    print("drawing the core with M1 at half width")
    halved = build(patched("half_m1", tmp_path), tmp_path)
    assert gate_width_um(halved, "XM1") == pytest.approx(20.0, rel=1e-6, abs=0)
    assert gate_width_um(halved, "XM2") == pytest.approx(70.0, rel=1e-6, abs=0)


def test_devices_are_wired_to_their_netlist_nets(core):
    print("probing the net under every terminal of the core")
    check_wiring(core, NETLIST)


@pytest.mark.parametrize("case", ["cap_on_enb", "header_well_on_vdd"])
def test_edited_netlists_are_wired_as_written(case, tmp_path):
    print(f"drawing the core from case {case} and probing every terminal")
    netlist = patched(case, tmp_path)
    layout = build(netlist, tmp_path)
    check_wiring(layout, netlist)


def test_wells_on_different_nets_keep_apart(tmp_path):
    print("drawing the core with the header's well on VDD")
    layout = build(patched("header_well_on_vdd", tmp_path), tmp_path)
    wells = {name: region(layout, layout.cell(f"{name}_ring"), "NWell").transformed(
        [instance.trans for instance in layout.top_cell().each_inst() if instance.cell.name == f"{name}_ring"][0])
        for name in ("XM2", "XMSW")}
    space = wells["XMSW"].bbox().bottom - wells["XM2"].bbox().top
    print(f"  NWell of XM2 to NWell of XMSW: {space * layout.dbu:.2f} um")
    assert space >= tech.to_dbu(layout, pierce_core.NWELL_SPACE_UM)


def test_pin_labels_are_the_subcircuit_pins(core):
    print("comparing the pin labels with the pins of design/pierce_core.spice")
    pins = read_subcircuit(NETLIST, pierce_core.CELL).pins
    top = core.top_cell()
    pin_layer, text_layer = tech.PIN_LAYERS["Metal3"]
    shapes = db.Region(top.shapes(core.layer(*pin_layer)))
    labels = []
    for shape in top.shapes(core.layer(*text_layer)).each():
        labels.append(shape.text.string)
        assert shapes.interacting(db.Region(db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1)))
    assert sorted(labels) == sorted(pins)


@pytest.mark.parametrize("case, words", [
    ("no_m3", "subcircuit pierce_core has no device XM3"),
    ("extra_device", "XM4 has no place in the core layout"),
    ("unknown_model", "unknown device sg13_hv_nmos in XM3"),
    ("moved_cap_minus", "XC1 and XC2: bottom plates on VDD1 and VSS, but they share one bus"),
    ("moved_cap_plus", "XC2: plus on XI, on the same side as another cap"),
    ("nmos_body", "XMHI: body on XI, but its p+ ring ties the substrate, which is VSS"),
    ("broken_join", "XMSW: pin d is on VP, but the layout joins it to pin s of XM2 on VDD1"),
    ("extra_pin", "pin OUT of pierce_core has no trunk in the core layout"),
    ("cap_on_unused_net", "XC1 and XC2: net VDD has no trunk, because no transistor uses it"),
    ("hold_fingers_off_grid", "XMHI: finger width 1.0 um / 3 = 0.333333 um is not on the 5 nm grid"),
    ("small_cap", "XC1: cap_cmim w=1.1 um is below the minimum MIM width 1.14 um"),
    ("source_on_vdd", "XM1 pin s on the VDD trunk: 6 Via2 cuts fit in a box of 0.500 x 2.500 um, 25 needed"),
])
def test_netlist_it_cannot_draw_fails(case, words, tmp_path, capsys):
    print(f"drawing the core from case {case}, expecting a refusal")
    gds = tmp_path / "core.gds"
    assert pierce_core.main([str(patched(case, tmp_path)), str(gds)]) == 1
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert words in error
    assert not gds.exists()


def refusal(netlist, tmp_path, capsys, *options):
    """Error text of a drawing that must be refused, which writes no GDS."""
    gds = tmp_path / "core.gds"
    assert pierce_core.main([str(netlist), str(gds), *options]) == 1
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert not gds.exists()
    return error


@pytest.mark.parametrize("table, kind, name", [
    ("DEVICE_RATING", "device", "XMSW"),
    ("DEVICE_RATING", "device", "XMHI"),
    ("TRUNK_RATING", "net", "VDD1"),
    ("TRUNK_RATING", "net", "ENB"),
])
def test_device_or_net_without_a_rating_fails(table, kind, name, tmp_path, monkeypatch, capsys):
    print(f"drawing the core with {kind} {name} left out of {table}, expecting a refusal")
    netlist = tmp_path / "pierce_core.spice"
    shutil.copy(NETLIST, netlist)
    monkeypatch.delitem(getattr(pierce_core, table), name, raising=False)
    assert f"{netlist}: {kind} {name} has no current rating" in refusal(netlist, tmp_path, capsys)


def test_new_trunk_without_a_rating_fails(tmp_path, monkeypatch, capsys):
    print("drawing the core with the gate of XM3 on a new trunk VBN, expecting a refusal")
    netlist = tmp_path / "vbn_gate.spice"
    text = NETLIST.read_text()
    line = "XM3 XI VDD1 XO VSS sg13_lv_nmos w=0.15u l=4u ng=1 m=1"
    assert line in text
    netlist.write_text(text.replace(line, line.replace("VDD1", "VBN")))
    monkeypatch.setattr(pierce_core, "LEFT_TRUNKS", pierce_core.LEFT_TRUNKS + ["VBN"])
    assert f"{netlist}: net VBN has no current rating" in refusal(netlist, tmp_path, capsys)


def test_root_without_a_specification_fails(tmp_path, capsys):
    print(f"drawing the core with --root {tmp_path}, which holds no specification")
    error = refusal(NETLIST, tmp_path, capsys, "--root", str(tmp_path))
    assert f"{tmp_path}/signoff/pierce.limits.toml: no specification rows" in error


def test_xi_and_xo_keep_apart(core):
    print("tracing XI and XO from their labels")
    extractor, circuit, layers = nets(core)
    xi, xo = circuit.net_by_name("XI"), circuit.net_by_name("XO")
    assert xi is not None and xo is not None

    # nothing of XI comes within 2 um of XO from Metal2 up
    for name in CONNECTED[CONNECTED.index("Metal2"):]:
        if name.startswith("Via") or name == "TopVia1":
            continue
        near = extractor.shapes_of_net(xi, layers[name], True).separation_check(
            extractor.shapes_of_net(xo, layers[name], True), 2000)
        print(f"  {name}: {near.count()} places closer than 2 um")
        assert near.is_empty(), name

    # on Metal1 only the drain finger ends of M1 and M2 face their gate strap
    near = extractor.shapes_of_net(xi, layers["Metal1"], True).separation_check(
        extractor.shapes_of_net(xo, layers["Metal1"], True), 1000)
    inverter = db.Region(placed(core, "XM1")) + db.Region(placed(core, "XM2"))
    print(f"  Metal1: {near.count()} places closer than 1 um")
    assert not near.is_empty()
    assert (near.polygons() - inverter).is_empty()
    assert min(pair.distance() for pair in near.each()) >= 300


def test_core_path_carries_the_core_current(core):
    current = core_current_ma()
    print(f"checking the supply path for {current} mA at {tech.CURRENT_MA_PER_UM} mA/um")
    least = tech.to_dbu(core, current / tech.CURRENT_MA_PER_UM)
    top = core.top_cell()
    supplies = trunks(core)
    for net in ("VSS", "VDD1"):
        print(f"  {net} trunk {supplies[net].width() * core.dbu:.2f} um wide")
        assert supplies[net].width() >= least

    # fingers of the devices on the path
    netlist = read_subcircuit(NETLIST, pierce_core.CELL)
    for name in ("XM1", "XM2", "XMSW"):
        cell = core.cell(name)
        fingers = netlist.device(name).fingers
        share = current * min(2, fingers) / fingers
        columns = (region(core, cell, "Metal1") & region(core, cell, "Activ")).merged()
        narrowest = min(polygon.bbox().width() for polygon in columns.each())
        print(f"  {name}: {columns.count()} columns, narrowest {narrowest * core.dbu:.2f} um for {share:.3f} mA")
        assert columns.count() == fingers + 1
        assert narrowest >= tech.to_dbu(core, share / tech.CURRENT_MA_PER_UM)

        # no neck on the fingers between the channel and the bars, and cuts for each finger's share
        need = tech.to_dbu(core, share / tech.CURRENT_MA_PER_UM)
        metal1 = region(core, cell, "Metal1")
        metal2 = region(core, cell, "Metal2")
        poly = region(core, cell, "GatPoly").bbox()
        active = region(core, cell, "Activ").bbox()
        drain_top = (metal2 & db.Region(db.Box(poly.left - 10000, poly.bottom - 10000, poly.right + 10000,
                                               poly.bottom))).bbox().top
        source_bottom = (metal2 & db.Region(db.Box(poly.left - 10000, poly.top, poly.right + 10000,
                                                   poly.top + 10000))).bbox().bottom
        drain_band = db.Region(db.Box(active.left - 1000, drain_top, active.right + 1000, active.top))
        source_band = db.Region(db.Box(active.left - 1000, active.bottom, active.right + 1000, source_bottom))
        assert (metal1 & drain_band).width_check(need).is_empty(), f"{name}: Metal1 finger below {share} mA"
        straps = (metal2 & source_band).merged()
        assert straps.count() == fingers // 2 + 1
        assert straps.width_check(need).is_empty(), f"{name}: source strap below {share} mA"
        contacts = region(core, cell, "Cont")
        via1 = region(core, cell, "Via1")
        for column in columns.each():
            assert contacts.interacting(db.Region(column)).count() >= tech.cuts_for(share)
        for strap in straps.each():
            assert via1.interacting(db.Region(strap)).count() >= tech.cuts_for(share)

        # bars above the gate strap and below the gate endcaps
        below = metal2 & db.Region(db.Box(poly.left - 10000, poly.bottom - 10000, poly.right + 10000, poly.bottom))
        above = metal2 & db.Region(db.Box(poly.left - 10000, poly.top, poly.right + 10000, poly.top + 10000))
        for bar in (below.bbox(), above.bbox()):
            assert bar.height() >= least and bar.width() >= least

    # plates between the stacked devices
    for lower, upper in (("XM1", "XM2"), ("XM2", "XMSW")):
        gap = db.Box(placed(core, lower).left, placed(core, lower).top, placed(core, lower).right,
                     placed(core, upper).bottom)
        plate = (db.Region(top.shapes(tech.layer_index(core, "Metal2"))) & db.Region(gap)).merged()
        print(f"  plate {lower} to {upper}: {plate.bbox().width() * core.dbu:.2f} um wide")
        assert plate.count() == 1 and plate.bbox().width() >= least
        assert plate.width_check(least).is_empty(), f"plate {lower} to {upper} has a neck"

    # Via2 where the trunks meet the source bars of M1 and MSW
    cuts = db.Region(top.shapes(tech.layer_index(core, "Via2")))
    for net, device in (("VSS", "XM1"), ("VDD1", "XMSW")):
        box = db.Box(supplies[net].left, placed(core, device).bottom, supplies[net].right, placed(core, device).top)
        count = cuts.interacting(db.Region(box)).count()
        print(f"  {count} Via2 cuts where the {net} trunk meets {device}")
        assert count * tech.CURRENT_MA_PER_CUT >= current


def test_resonator_path_carries_the_motional_current(core):
    current = limit("motional_current")
    print(f"checking XI, XO and the capacitor stacks for {current} mA")
    pins = trunks(core)
    top = core.top_cell()
    for net in ("XI", "XO"):
        trunk = pins[net]
        print(f"  {net} trunk {trunk.width() * core.dbu:.2f} um wide")
        assert trunk.width() >= tech.to_dbu(core, current / tech.CURRENT_MA_PER_UM)

        # every level of the stack from the trunk up to the top plate's strap
        column = db.Region(db.Box(trunk.left - 5000, trunk.bottom, trunk.right + 5000, trunk.top))
        for cut in ("Via3", "Via4", "TopVia1"):
            count = db.Region(top.shapes(tech.layer_index(core, cut))).interacting(column).count()
            print(f"  {count} {cut} cuts on the {net} stack")
            assert count * tech.CURRENT_MA_PER_CUT >= current
