"""Calibration (SPEC S-5): our characterizer, run on the kit's own sg13g2_inv_1 (its GDS read
from the kit now and extracted with Magic like ours, each corner simulated at its kit Liberty's
own temperature), reproduces the kit's cell_rise, cell_fall, rise_transition and fall_transition
within spec conventions.calib_tolerance at spec conventions.calib_points, at both corners.
The same on the kit's sg13g2_inv_4 (the drive of erla_inv_4) at the points with loads x 4."""
from __future__ import annotations

import pytest

from erla import char, liberty, spec

TOL = spec.conventions()["calib_tolerance"]
POINTS = [tuple(p) for p in spec.conventions()["calib_points"]]


def calib_ok(ours: float, kit: float) -> bool:
    """The calibration gate: ours within TOL (relative) of the kit's value. No absolute slack."""
    return liberty.within(ours, kit, TOL)


CELLS = {"sg13g2_inv_1": 1, "sg13g2_inv_4": 4}      # kit cell: drive


@pytest.fixture(scope="module", params=list(CELLS))
def rows(request):
    return char.calibrate(cell=request.param)


def test_calibration_covers_every_group_point_and_corner(rows):
    cell = rows[0]["cell"]
    k = CELLS[cell]
    pts = [(s, l if k == 1 else round(l * k, 9)) for s, l in POINTS]
    assert char.calib_points(k) == pts
    got = {(r["corner"], r["group"], r["slew"], r["load"]) for r in rows}
    want = {(c, g, s, l) for c in spec.corners() for g in char.CALIB_GROUPS for s, l in pts}
    assert got == want and {r["cell"] for r in rows} == {cell}


def test_kit_cell_reproduced_within_tolerance(rows):
    for r in rows:
        print(f"{r['cell']} {r['corner']:5s} {r['temp']:6.1f}C {r['group']:16s} slew {r['slew']:<7} "
              f"load {r['load']:<7} ours {r['ours']:.5f} kit {r['kit']:.5f} ratio {r['ratio']:.4f}")
    bad = [r for r in rows if not calib_ok(r["ours"], r["kit"])]
    assert not bad, "outside the calibration gate: " + "; ".join(
        f"{r['corner']} {r['group']} ({r['slew']}, {r['load']}) ratio {r['ratio']:.4f}" for r in bad)


def test_calibration_gate_fails_just_past_its_limit(rows):
    eps = 1e-3
    for r in rows:
        k = r["kit"]
        assert not calib_ok(k * (1 + TOL + eps), k)
        assert not calib_ok(k * (1 - TOL - eps), k)
        assert calib_ok(k * (1 + TOL - eps), k)
        assert calib_ok(k * (1 - TOL + eps), k)
    assert TOL == 0.05      # never loosened (SPEC S-5)
