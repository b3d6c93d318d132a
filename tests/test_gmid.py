"""Device table tests"""

import itertools
import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from eggtimer import cli, gmid, kit, sizing, spice
from test_mim import kit_coefficients  # noqa: F401 (fixture)

CACHE = Path(__file__).parents[1] / "build" / "gmid"
CASES = Path(__file__).parent / "cases" / "gmid"
CORNERS = ("typical", "ss_wcs_cold")

# sweep a small grid whose points all lie on the default grid
SMALL_GEOMETRY = gmid.Geometry("pmos", 0.13, 2.0)
SMALL_GRID = gmid.Grid(vgs=(0.5, 0.7, 0.1), vds=(0.6, 1.2, 0.6), vsb=(0.0, 0.2, 0.2), geometries=(SMALL_GEOMETRY,))

# off-grid bias points, as magnitudes
BIASES = [
    ("typical", gmid.Geometry("nmos", 0.2, 5.0), 0.61, 0.55, 0.15),
    ("ss_wcs_cold", gmid.Geometry("pmos", 0.35, 5.0), 0.73, 0.47, 0.05),
]


@pytest.fixture(scope="module")
def tables():
    print(f"sweeping {', '.join(CORNERS)} into {CACHE}")
    return gmid.sweep([kit.corner_named(name) for name in CORNERS], folder=CACHE, workers=2)


@pytest.fixture(scope="module")
def typical_tables():
    print(f"typical tables from {CACHE}")
    return gmid.sweep([kit.corner_named("typical")], folder=CACHE, workers=2)["typical"]


@pytest.fixture(scope="module")
def small_sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("small")
    print(f"sweeping {SMALL_GEOMETRY.label} at typical on {SMALL_GRID.size} points into {folder}")
    return gmid.sweep([kit.corner_named("typical")], grid=SMALL_GRID, folder=folder, workers=1)["typical"], folder


def device_lines(geometry, vgs, vds, vsb, ac=""):
    sign = 1 if geometry.kind == "nmos" else -1
    return [f"VG g 0 dc {sign * vgs:g}",
            f"VD d 0 dc {sign * vds:g} {ac}",
            f"VB b 0 dc {-sign * vsb:g}",
            f"XM1 d g 0 b {geometry.device} w={geometry.w_um:g}u l={geometry.l_um:g}u ng={geometry.fingers}"]


def simulate(title, corner, lines, control, names, folder):
    deck = "\n".join([title, *kit.model_lines(corner), *lines, ".option num_threads=1", ".control",
                      *control, "option numdgt=10", "print " + " ".join(names), ".endc", ".end", ""])
    spice.run(deck, folder, init=kit.spiceinit())
    return spice.echoed(folder / "run.out", names)


def with_header(source, target, change):
    """Copy of a table file with its header edited by change."""
    with np.load(source) as archive:
        members = {name: archive[name] for name in archive.files}
    header = json.loads(str(members["header"][()]))
    change(header)
    members["header"] = np.array(json.dumps(header))
    np.savez(target, **members)
    return target


@pytest.mark.parametrize("corner_name, geometry, vgs, vds, vsb", BIASES)
def test_table_matches_an_operating_point(corner_name, geometry, vgs, vds, vsb, tables, tmp_path):
    print(f"{corner_name} {geometry.label} at {vgs}, {vds}, {vsb} V")
    corner = kit.corner_named(corner_name)
    inner = f"@n.xm1.{kit.INNER[geometry.device]}"
    sign = 1 if geometry.kind == "nmos" else -1

    # the device alone at the bias
    control = ["op",
               f"let op_id = {-sign} * i(vd)",
               f"let op_gm = {inner}[gm]",
               f"let op_gds = {inner}[gds]",
               f"let op_cgd = {inner}[cgd] + {inner}[cgdol]",
               f"let op_vdsat = {inner}[vdss]"]
    names = ("op_id", "op_gm", "op_gds", "op_cgd", "op_vdsat")
    found = simulate("op: one device", corner, device_lines(geometry, vgs, vds, vsb), control, names, tmp_path)

    # the table at the same bias
    point = tables[corner_name].device(geometry.kind, geometry.l_um, geometry.finger_um).at(vgs, vds, vsb)
    point = point.scaled(geometry.w_um)
    for name, limit in (("id", 0.02), ("gm", 0.02), ("gds", 0.02), ("cgd", 0.02), ("vdsat", 0.05)):
        table, direct = getattr(point, name), found[f"op_{name}"]
        print(f"  {name}: table {table:.5g}, op {direct:.5g}, {(table / direct - 1) * 100:+.2f} %")
        assert table == pytest.approx(direct, rel=limit, abs=0)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_gate_drain_capacitance_matches_ac(kind, tables, tmp_path):
    geometry = gmid.Geometry(kind, 0.13, 5.0)
    vgs, vds = 0.6, 0.8
    print(f"typical {geometry.label}: Y parameters at 1 GHz, {vgs} V gate, {vds} V drain")

    # AC on the drain, gate and bulk held
    control = ["ac lin 1 1e9 1e9",
               "let c_gd = imag(i(vg)) / (2 * pi * 1e9)",
               "let c_dd = -imag(i(vd)) / (2 * pi * 1e9)"]
    lines = device_lines(geometry, vgs, vds, 0.0, ac="ac 1")
    found = simulate("ac: Y_gd and Y_dd", kit.corner_named("typical"), lines, control, ("c_gd", "c_dd"), tmp_path)

    point = tables["typical"].device(kind, 0.13, 5.0).at(vgs, vds).scaled(geometry.w_um)
    assert point.vdsat < vds
    print(f"  C_gd: table {point.cgd * 1e15:.4f} fF, AC {found['c_gd'] * 1e15:.4f} fF")
    drain = point.cgd + point.cdb
    print(f"  drain total: table cgd + cdb {drain * 1e15:.4f} fF, AC Y_dd {found['c_dd'] * 1e15:.4f} fF, "
          f"{(drain / found['c_dd'] - 1) * 100:+.2f} % (information only)")
    assert point.cgd == pytest.approx(found["c_gd"], rel=0.05, abs=0)


def test_bad_table_files_are_refused(tables, tmp_path):
    garbled = CASES / "garbled.npz"
    print(f"loading {garbled}")
    with pytest.raises(gmid.TableError, match="garbled.npz: unreadable"):
        gmid.load(garbled)

    # first half of a good file
    good = tables["typical"].path
    truncated = tmp_path / "truncated.npz"
    truncated.write_bytes(good.read_bytes()[:good.stat().st_size // 2])
    print(f"loading {truncated}")
    with pytest.raises(gmid.TableError, match="truncated.npz: unreadable"):
        gmid.load(truncated)

    # a header moved to another temperature without a new digest
    moved = with_header(good, tmp_path / "moved.npz", lambda header: header["corner"].update(temp=85.0))
    print(f"loading {moved}")
    with pytest.raises(gmid.TableError, match="moved.npz: header does not match its digest"):
        gmid.load(moved)

    # a good file asked for under another digest
    with pytest.raises(gmid.TableError, match="another kit, corner, grid or model set"):
        gmid.load(good, digest="0" * 64)


def test_unknown_kit_is_refused(tmp_path):
    print("asking for the kit nokit")
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.kit_root("nokit")
    with pytest.raises(gmid.TableError, match="unknown kit 'nokit'"):
        gmid.sweep([kit.corner_named("typical")], kit="nokit", folder=tmp_path)


def test_missing_or_failing_ngspice_is_reported(tmp_path):
    print("sweeping with no-such-ngspice")
    with pytest.raises(gmid.TableError, match="ngspice not found .*no-such-ngspice"):
        gmid.sweep([kit.corner_named("typical")], folder=tmp_path, ngspice="no-such-ngspice")
    assert not any(tmp_path.iterdir())

    # a program that exits with 1 stands in for a failing ngspice
    print("sweeping with false")
    with pytest.raises(gmid.TableError, match=f"{re.escape(str(tmp_path))}/ihp-sg13g2/runs/.*: ngspice exited with 1"):
        gmid.sweep([kit.corner_named("typical")], folder=tmp_path, ngspice="false", workers=1)


@pytest.mark.parametrize("kind, bias, words", [
    ("nmos", (1.33, 0.5, 0.0), "V_GS = 1.33 V is outside"),
    ("nmos", (-0.41, 0.5, 0.0), "V_GS = -0.41 V is outside"),
    ("nmos", (0.5, -0.01, 0.0), "V_DS = -0.01 V is outside"),
    ("nmos", (0.5, 0.5, 0.95), "V_SB = 0.95 V is outside"),
    ("pmos", (0.5, 1.4, 0.0), "V_SD = 1.4 V is outside"),
    ("pmos", (0.5, 0.5, -0.05), "V_BS = -0.05 V is outside"),
])
def test_lookup_outside_the_grid_is_refused(kind, bias, words, tables):
    print(f"{kind} at {bias}")
    table = tables["typical"].device(kind, 0.2, 5.0)
    with pytest.raises(gmid.TableError, match=words):
        table.at(*bias)
    with pytest.raises(gmid.TableError, match=words):
        table.current(*bias)


@pytest.mark.parametrize("bias", [(-0.4, 0.0, 0.0), (1.32, 1.32, 0.9), (1.32 + 1e-9, 0.0, 0.9 + 1e-9)])
def test_lookup_at_the_grid_edge_passes(bias, tables):
    print(f"nmos L=0.2 um at {bias}")
    table = tables["typical"].device("nmos", 0.2, 5.0)
    assert table.current(*bias) == pytest.approx(table.at(*bias).id, rel=1e-12, abs=0)


def test_device_choice(tables):
    corner = tables["typical"]
    assert corner.device("nmos", 4.0, 0.15).geometry == gmid.Geometry("nmos", 4.0, 0.15, 1)
    assert corner.device("nmos", 4.0 + 5e-7, 0.15).geometry.l_um == 4.0
    assert corner.device("pmos", 0.13, 5.0 * 1.0099).geometry == gmid.Geometry("pmos", 0.13, 5.0)
    assert corner.device("nmos", 0.13, 10.0).geometry == gmid.Geometry("nmos", 0.13, 10.0)
    with pytest.raises(gmid.TableError, match="no pmos table at L=4 um"):
        corner.device("pmos", 4.0, 0.15)
    with pytest.raises(gmid.TableError, match="with 5.0505 um fingers"):
        corner.device("pmos", 0.13, 5.0 * 1.0101)


@pytest.mark.parametrize("kind, fingers", [("nmos", 14), ("pmos", 14), ("nmos", 1), ("pmos", 80)])
def test_overlap_follows_the_finger_count(kind, fingers, tables, tmp_path):
    geometry = gmid.Geometry(kind, 0.2, 5.0, fingers)
    vgs, vds = 0.6, 0.6
    print(f"typical {geometry.label}: overlap from a direct operating point")
    inner = f"@n.xm1.{kit.INNER[geometry.device]}"
    control = ["op", f"let overlap = {inner}[cgsol] + {inner}[cgdol]"]
    found = simulate("op: overlap", kit.corner_named("typical"), device_lines(geometry, vgs, vds, 0.0),
                     control, ("overlap",), tmp_path)

    table = tables["typical"].device(kind, 0.2, 5.0)
    point = table.at(vgs, vds).scaled(geometry.w_um)
    scaled = (point.cgsol + point.cgdol) * table.overlap_scale(fingers)
    print(f"  table {scaled * 1e15:.3f} fF (x{table.overlap_scale(fingers):.3f}), op {found['overlap'] * 1e15:.3f} fF")
    assert scaled == pytest.approx(found["overlap"], rel=0.01, abs=0)


def test_mim_coefficients_match_the_kit(tables, kit_coefficients):  # noqa: F811
    area, perimeter = kit_coefficients
    for name in CORNERS:
        found = tables[name]
        print(f"{name}: {found.cmim_area * 1e15:.5f} fF/um2, {found.cmim_perimeter * 1e18:.3f} aF/um")
    found = tables["typical"]
    assert found.cmim_area == pytest.approx(area, rel=0.02, abs=0)
    assert found.cmim_perimeter == pytest.approx(perimeter, rel=0.02, abs=0)
    assert found.cmim(10, 30) == pytest.approx(300 * area + 80 * perimeter, rel=0.02, abs=0)


def test_second_sweep_is_a_cache_hit(tables, capsys):
    code = cli.main(["tables", "--corners", ",".join(CORNERS), "--folder", str(CACHE)])
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    assert "summary: 0 ngspice runs, 0 points, 2 cache hits" in output


def test_default_grid_holds_every_sizing_geometry():
    sizes = [(kind, l_um, finger_um) for kind in ("nmos", "pmos")
             for l_um in sizing.LENGTHS_UM for finger_um in sizing.FINGERS_UM]
    sizes += [(size.kind, size.l_um, size.finger_um) for size in sizing.FIXED.values()]
    print(f"{len(sizes)} sizing geometries against {len(gmid.DEFAULT_GRID.geometries)} table geometries")
    held = {(geometry.kind, geometry.l_um, geometry.finger_um) for geometry in gmid.DEFAULT_GRID.geometries}
    missing = [size for size in sizes if size not in held]
    assert not missing


def test_small_sweep_matches_an_operating_point_and_the_full_table(small_sweep, typical_tables, tmp_path):
    tables, folder = small_sweep
    runs = sorted(path.name for path in (folder / kit.KIT / "runs").glob("*/*"))
    print(f"{tables.runs} runs: {', '.join(runs)}")
    assert not tables.cached
    assert tables.runs == 3
    assert runs == sorted([SMALL_GEOMETRY.tag, "cmim", "overlap"])
    assert set(tables.devices) == {SMALL_GEOMETRY}
    table = tables.devices[SMALL_GEOMETRY]

    # compare with the device alone and with an 8-finger twin
    vgs, vds, vsb = 0.6, 0.6, 0.0
    corner = kit.corner_named("typical")
    inner = f"@n.xm1.{kit.INNER[SMALL_GEOMETRY.device]}"
    sign = 1 if SMALL_GEOMETRY.kind == "nmos" else -1
    control = ["op", f"let op_id = {-sign} * i(vd)", f"let op_gm = {inner}[gm]", f"let op_gds = {inner}[gds]",
               f"let op_overlap = {inner}[cgsol] + {inner}[cgdol]"]
    names = ("op_id", "op_gm", "op_gds", "op_overlap")
    for fingers in (SMALL_GEOMETRY.fingers, 8):
        geometry = gmid.Geometry(SMALL_GEOMETRY.kind, SMALL_GEOMETRY.l_um, SMALL_GEOMETRY.finger_um, fingers)
        print(f"{geometry.label} at {vgs}, {vds}, {vsb} V")
        found = simulate("op: one device", corner, device_lines(geometry, vgs, vds, vsb), control, names,
                         tmp_path / f"op{fingers}")
        point = table.at(vgs, vds, vsb).scaled(geometry.w_um)
        pairs = {"id": (point.id, found["op_id"]), "gm": (point.gm, found["op_gm"]),
                 "gds": (point.gds, found["op_gds"]),
                 "overlap": ((point.cgsol + point.cgdol) * table.overlap_scale(fingers), found["op_overlap"])}
        for name, (swept, direct) in pairs.items():
            print(f"  {name}: sweep {swept:.6g}, op {direct:.6g}")
            assert swept == pytest.approx(direct, rel=1e-3, abs=0)

    # compare every point with the full table
    full = typical_tables.device(SMALL_GEOMETRY.kind, SMALL_GEOMETRY.l_um, SMALL_GEOMETRY.finger_um)
    print(f"overlap edge term: sweep {table.edge:.6g}, full table {full.edge:.6g}")
    assert table.edge == pytest.approx(full.edge, rel=1e-3, abs=0)
    for bias in itertools.product(*(SMALL_GRID.axis(name) for name in ("vgs", "vds", "vsb"))):
        swept, reference = table.at(*bias), full.at(*bias)
        for name in gmid.FIELDS:
            assert getattr(swept, name) == pytest.approx(getattr(reference, name), rel=1e-3, abs=0), (bias, name)
    print(f"  {SMALL_GRID.size} points agree with the full table")

    # repeat the call to read the file it wrote
    again = gmid.sweep([corner], grid=SMALL_GRID, folder=folder, ngspice="no-such-ngspice")["typical"]
    assert again.cached and again.runs == 0 and again.path == tables.path


@pytest.mark.parametrize("geometry, vgs, vsb", [
    (gmid.Geometry("pmos", 4.0, 0.5, 1), 0.62, 0.6),
    (gmid.Geometry("nmos", 4.0, 0.15, 1), 0.58, 0.6),
], ids=["pmos", "nmos"])
def test_drain_source_charge_matches_an_operating_point(typical_tables, tmp_path, geometry, vgs, vsb):
    # take the transmission gate's bias at V_DS = 0, on the grid
    table = typical_tables.device(geometry.kind, geometry.l_um, geometry.finger_um)
    point = table.at(vgs, 0.0, vsb).scaled(geometry.w_um)
    inner = f"@n.xm1.{kit.INNER[geometry.device]}"
    parts = ("cds", "csd", "csg", "cgsol", "cdd", "css")
    control = ["op"] + [f"let op_{name} = {inner}[{name}]" for name in parts]
    found = simulate("op: drain-source charge", kit.corner_named("typical"), device_lines(geometry, vgs, 0.0, vsb),
                     control, [f"op_{name}" for name in parts], tmp_path)
    op = {name: found[f"op_{name}"] for name in parts}

    # compare the stored fields, then rebuild PSP's cdd and css from them by row sums
    pairs = {"cds": (point.cds, op["cds"]), "csd": (point.csd, op["csd"]),
             "csg": (point.csg, op["csg"] + op["cgsol"]),
             "cdd": (point.cdg + point.cds + point.cdb - point.cjd, op["cdd"]),
             "css": (point.csg - point.cgsol + point.csd + point.csb - point.cjs, op["css"])}
    for name, (swept, direct) in pairs.items():
        print(f"  {geometry.label} {name}: table {swept * 1e15:.5f} fF, op {direct * 1e15:.5f} fF")
    assert point.cds < 0 and point.csd < 0
    for swept, direct in pairs.values():
        assert swept == pytest.approx(direct, rel=1e-3, abs=0)


def test_corners_of_one_process_and_temperature_share_their_mos_runs(tmp_path):
    names = ("ss_wcs_cold", "ss_bcs_cold")
    print(f"sweeping {SMALL_GEOMETRY.label} at {', '.join(names)} into {tmp_path / 'both'}")
    both = gmid.sweep([kit.corner_named(name) for name in names], grid=SMALL_GRID, folder=tmp_path / "both",
                      workers=2)
    runs = sorted(str(path.relative_to(tmp_path / "both" / kit.KIT / "runs"))
                  for path in (tmp_path / "both" / kit.KIT / "runs").glob("*/*"))
    print(f"runs: {', '.join(runs)}")
    assert [both[name].runs for name in names] == [3, 1]
    assert runs == sorted([f"mos-ss--40C/{SMALL_GEOMETRY.tag}", "mos-ss--40C/overlap",
                           f"{kit.corner_named(names[0]).key}/cmim", f"{kit.corner_named(names[1]).key}/cmim"])

    # the MIM differs between the corners, and the MOS equals a sweep of the second corner alone
    assert both[names[0]].cmim_area > both[names[1]].cmim_area
    alone = gmid.sweep([kit.corner_named(names[1])], grid=SMALL_GRID, folder=tmp_path / "alone",
                       workers=1)[names[1]]
    assert alone.runs == 3
    for found in both.values():
        table = found.devices[SMALL_GEOMETRY]
        assert np.array_equal(table.data, alone.devices[SMALL_GEOMETRY].data)
        assert table.edge == alone.devices[SMALL_GEOMETRY].edge
    assert (both[names[1]].cmim_area, both[names[1]].cmim_perimeter) == (alone.cmim_area, alone.cmim_perimeter)


def test_sweep_of_other_vectors_fails(tmp_path):
    deck = "\n".join(["raw: one resistor", "VIN in 0 dc 0", "R1 in 0 1k", ".option num_threads=1", ".control",
                      "set filetype=binary", "dc VIN 0 1 1", "write vsb_0.raw v(in) i(vin)", ".endc", ".end", ""])
    spice.run(deck, tmp_path)
    print(f"reading {tmp_path / 'vsb_0.raw'} as a sweep of {SMALL_GEOMETRY.label}")
    with pytest.raises(gmid.TableError, match="vsb_0.raw: unexpected vectors v-sweep v\\(in\\) i\\(vin\\)"):
        gmid.read_sweep(tmp_path / "vsb_0.raw", ["v(g)", "v(d)"], SMALL_GEOMETRY, SMALL_GRID, 0.0)


def write_raw(path, names, rows):
    """A binary raw file as ngspice writes it, with the given vectors and points."""
    head = ["Title: made for a test", "Plotname: DC transfer characteristic", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{number}\t{name}\tvoltage" for number, name in enumerate(names)]
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + np.asarray(rows, dtype="<f8").tobytes())
    return path


def plane(edit=None):
    """Every point of the small grid's V_SB = 0 plane, each field 1, with an edit of the rows."""
    _, vectors = gmid.device_deck(SMALL_GEOMETRY, kit.corner_named("typical"), SMALL_GRID, kit.KIT)
    rows = []
    for vds in SMALL_GRID.axis("vds"):
        for vgs in SMALL_GRID.axis("vgs"):
            rows.append([-vgs, -vgs, -vds, 0.0] + [1.0] * (len(vectors) - 3))
    return vectors, rows if edit is None else edit(rows)


@pytest.mark.parametrize("edit, words", [
    (lambda rows: rows[:-1], "5 points, expected 6"),
    (lambda rows: [rows[0][:5] + [math.nan] + rows[0][6:]] + rows[1:], "values that are not finite"),
    (lambda rows: [rows[0][:2] + [0.5] + rows[0][3:]] + rows[1:], "v\\(d\\) does not follow the grid"),
])
def test_garbled_sweep_fails(tmp_path, edit, words):
    vectors, rows = plane()
    good = write_raw(tmp_path / "good.raw", ["v(v-sweep)"] + vectors, rows)
    data = gmid.read_sweep(good, vectors, SMALL_GEOMETRY, SMALL_GRID, 0.0)
    print(f"good plane read as {data.shape}, drain current {data[0, 0, 0]:g}")
    assert data.shape == (len(gmid.FIELDS), 2, 3) and data[0, 0, 0] == -1.0

    vectors, rows = plane(edit)
    path = write_raw(tmp_path / "garbled.raw", ["v(v-sweep)"] + vectors, rows)
    with pytest.raises(gmid.TableError, match=words):
        gmid.read_sweep(path, vectors, SMALL_GEOMETRY, SMALL_GRID, 0.0)


def test_changed_resistor_models_refuse_the_cache(small_sweep, tmp_path, monkeypatch):
    tables, _ = small_sweep
    real = kit.kit_root()
    folder = tmp_path / "cache"
    (folder / kit.KIT).mkdir(parents=True)
    shutil.copy(tables.path, folder / kit.KIT / tables.path.name)

    # copy the kit's models and link its compact models
    fake = tmp_path / "pdk" / kit.KIT / "libs.tech" / "ngspice"
    shutil.copytree(real / "libs.tech" / "ngspice" / "models", fake / "models")
    (fake / "osdi").symlink_to(real / "libs.tech" / "ngspice" / "osdi")
    digest = gmid.models_digest()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    print(f"unchanged copy of the kit under {tmp_path / 'pdk'}")
    assert gmid.models_digest() == digest
    found = gmid.sweep([kit.corner_named("typical")], grid=SMALL_GRID, folder=folder, ngspice="no-such-ngspice")
    assert found["typical"].cached

    # change the rppd sheet resistance at res_typ
    library = fake / "models" / kit.RES_LIB
    text = library.read_text()
    assert "rsh_rppd  = 260.0" in text
    library.write_text(text.replace("rsh_rppd  = 260.0", "rsh_rppd  = 261.0", 1))
    print(f"changed {library}")
    assert gmid.models_digest() != digest
    with pytest.raises(gmid.TableError, match="ngspice not found"):
        gmid.sweep([kit.corner_named("typical")], grid=SMALL_GRID, folder=folder, ngspice="no-such-ngspice")


def test_committed_table_file_is_read(tmp_path):
    path = CASES / "small_table.npz"
    print(f"loading {path}")
    tables = gmid.load(path)
    corner = kit.Corner("typical", "tt", 27.0)
    geometries = (gmid.Geometry("nmos", 0.13, 2.0), gmid.Geometry("pmos", 0.13, 2.0))
    assert (tables.kit, tables.corner, tables.models) == (kit.KIT, corner, "0" * 64)
    assert tables.grid == gmid.Grid((0.5, 0.7, 0.1), (0.6, 1.2, 0.6), (0.0, 0.2, 0.2), geometries)
    assert tables.digest == gmid.table_digest(kit.KIT, corner, tables.grid, "0" * 64)
    assert gmid.load(path, tables.digest).digest == tables.digest
    assert (tables.cmim_area, tables.cmim_perimeter) == (1.5e-15, 4e-17)
    assert tables.cmim(10, 30) == pytest.approx(300 * 1.5e-15 + 80 * 4e-17, rel=1e-12, abs=0)

    # check fields, where field n at grid indices (i, j, k) holds (n + 1) (1 + i + 10 j + 100 k) 1e-6
    # for nmos and three times that for pmos
    nmos, pmos = (tables.device(kind, 0.13, 2.0) for kind in ("nmos", "pmos"))
    assert (nmos.edge, pmos.edge) == (0.25, 0.3)
    corner_point = nmos.at(0.7, 1.2, 0.2)
    print(f"nmos at 0.7, 1.2, 0.2 V: id {corner_point.id:.6g}, vth {corner_point.vth:.6g}")
    assert corner_point.id == pytest.approx(113e-6, rel=1e-6, abs=0)
    assert corner_point.vth == pytest.approx(16 * 113e-6, rel=1e-6, abs=0)
    assert nmos.at(0.55, 0.9, 0.1).gm == pytest.approx(2 * 56.5e-6, rel=1e-6, abs=0)
    assert pmos.at(0.5, 0.6, 0.0).cdg == pytest.approx(3 * 14e-6, rel=1e-6, abs=0)
    assert pmos.current(0.6, 1.2, 0.0) == pytest.approx(3 * 12e-6, rel=1e-6, abs=0)

    # write it again and compare headers and arrays
    copy = tmp_path / "copy.npz"
    gmid.save(tables, copy)
    print(f"writing {copy}")
    with np.load(path) as committed, np.load(copy) as written:
        assert sorted(committed.files) == sorted(written.files)
        assert json.loads(str(written["header"][()])) == json.loads(str(committed["header"][()]))
        for name in committed.files:
            assert np.array_equal(written[name], committed[name])


def test_table_file_of_another_format_is_refused(tmp_path):
    older = with_header(CASES / "small_table.npz", tmp_path / "older.npz", lambda header: header.update(format=1))
    print(f"loading {older}")
    with pytest.raises(gmid.TableError, match="older.npz: unreadable header \\(format 1 "):
        gmid.load(older)


def test_table_file_without_the_drain_source_charge_is_refused(tmp_path):
    # a cache written before cds, csd and csg were swept
    fields = [name for name in gmid.FIELDS if name not in ("cds", "csd", "csg")]
    older = with_header(CASES / "small_table.npz", tmp_path / "older.npz",
                        lambda header: header.update(format=2, fields=fields))
    print(f"loading {older} with fields {' '.join(fields)}")
    with pytest.raises(gmid.TableError, match="older.npz: unreadable header \\(format 2 "):
        gmid.load(older)

    # the current format with those fields left out
    partial = with_header(CASES / "small_table.npz", tmp_path / "partial.npz",
                          lambda header: header.update(fields=fields))
    with pytest.raises(gmid.TableError, match="partial.npz: unreadable header"):
        gmid.load(partial)
