"""Gate-drain overlap of M1"""

from pathlib import Path

import pytest

from eggtimer import gmid, kit

CACHE = Path(__file__).parents[1] / "build" / "gmid"


def test_intrinsic_cgd_of_m1_is_small_beside_its_overlap():
    corner = gmid.sweep([kit.corner_named("typical")], folder=CACHE, workers=2)["typical"]
    table = corner.device("nmos", 0.13, 10.0)
    print(f"typical {table.geometry.label}, scaled to M1 (W = 40 um, 4 fingers) at V_GS = V_DS = 0.6 V")

    # split the table's cgd + cgdol and correct the overlap to 4 fingers
    point = table.at(0.6, 0.6).scaled(40.0)
    intrinsic = point.cgd - point.cgdol
    overlap = point.cgdol * table.overlap_scale(4)
    print(f"  cgd {intrinsic * 1e15:.4f} fF, cgdol {overlap * 1e15:.4f} fF, "
          f"ratio {intrinsic / overlap * 100:.2f} %")

    assert 0 < intrinsic < 0.01 * overlap
    assert intrinsic * 1e15 == pytest.approx(0.12, abs=0.005)
    assert overlap * 1e15 == pytest.approx(18.2, abs=0.05)
