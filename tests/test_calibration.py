"""Calibration (SPEC S-5): our characterizer, run on the kit's own sg13g2_inv_1 (its GDS read
from the kit now and extracted with Magic like ours, each corner simulated at its kit Liberty's
own temperature), reproduces the kit's cell_rise, cell_fall, rise_transition and fall_transition
within spec conventions.calib_tolerance at spec conventions.calib_points, at both corners.
The same on the kit's sg13g2_inv_4 (the drive of erla_inv_4) at the points with loads x 4."""
from __future__ import annotations

import re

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


# ---------------------------------------------------------------- the kit's flip-flop (issue 7)
from erla.char import calib  # noqa: E402


@pytest.fixture(scope="module")
def ff_rows():
    """sg13g2_dfrbpq_1 from the kit's CDL (RESET_B tied high), both corners at the kit's
    temperatures: erla.char.calib.calibrate_ff."""
    return calib.calibrate_ff()


def test_ff_calibration_covers_every_figure(ff_rows):
    groups = {(r["corner"], r["group"]) for r in ff_rows}
    for n in spec.corners():
        for g in calib.CALIB_FF_TIMING:
            assert (n, g) in groups
        for t in ("setup_rising", "hold_rising"):
            for g in ("rise_constraint", "fall_constraint"):
                assert sum(1 for r in ff_rows if r["corner"] == n and r["group"] == f"{t} {g}") == 4
        assert (n, "CLK capacitance") in groups
        leak = [r for r in ff_rows if r["corner"] == n and r["group"].startswith("leakage")]
        assert len(leak) == 8 and all("RESET_B" in r["group"] for r in leak)
    assert all(r["netlist"] == calib.CALIB_FF_NETLIST for r in ff_rows)


UNMET_ROW = re.compile(r"`(tt|slow) (\w+ \w+) \(([\d.]+), ([\d.]+)\)`")


def unmet_calibration(text: str) -> set:
    """The calibration points UNMET.md lists as not met: (corner, group, (D slew, CLK slew)),
    each written `<corner> <timing_type> <group> (<D slew>, <CLK slew>)` on a row naming
    `sg13g2_dfrbpq_1` calibration."""
    out = set()
    for line in text.splitlines():
        if line.startswith("|") and "calibration" in line and calib.CALIB_FF_CELL in line:
            for c, g, a, b in UNMET_ROW.findall(line):
                out.add((c, g, (float(a), float(b))))
    return out


def test_kit_flipflop_reproduced(ff_rows):
    """Every figure within its gate, but for the points UNMET.md lists (the one list of figures
    not met); a listed point must really miss (no stale row), and is printed."""
    for r in ff_rows:
        print(f"{r['corner']:5s} {r['temp']:6.1f}C {r['group']:34s} {str(r['point']):18s} "
              f"ours {r['ours']:.5g} kit {r['kit']:.5g} ratio {r['ratio']:.4f} diff {r['diff']:+.4g} gate {r['gate']}")
    listed = unmet_calibration((spec.ROOT / "UNMET.md").read_text())
    key = lambda r: (r["corner"], r["group"], tuple(r["point"]) if r["point"] else None)   # noqa: E731
    bad = [r for r in ff_rows if not r["ok"] and key(r) not in listed]
    assert not bad, "outside the calibration gates: " + "; ".join(
        f"{r['corner']} {r['group']} {r['point']} ours {r['ours']:.5g} kit {r['kit']:.5g}" for r in bad)
    stale = listed - {key(r) for r in ff_rows if not r["ok"]}
    assert not stale, f"UNMET.md lists calibration points that now meet their gate: {sorted(stale)}"


def test_unmet_rows_are_read():
    """The UNMET.md reader finds a listed point, and only on a calibration row of the kit cell."""
    row = ("| S-5 | `sg13g2_dfrbpq_1` calibration: `slow hold_rising fall_constraint (0.0186, 0.51636)` "
           "ours 83 ps |")
    assert unmet_calibration(row) == {("slow", "hold_rising fall_constraint", (0.0186, 0.51636))}
    assert unmet_calibration(row.replace("calibration", "figure")) == set()


def test_ff_calibration_gates_fail_just_past_their_limits():
    """Each gate of the flip-flop calibration, just past its limit on both sides (never loosened)."""
    assert (calib.CALIB_FF_CONSTRAINT_ABS, calib.CALIB_FF_CAP_REL, calib.CALIB_FF_LEAK_REL) == (0.010, 0.10, 0.10)
    k = 0.1
    assert abs((k + 0.0099) - k) <= calib.CALIB_FF_CONSTRAINT_ABS
    assert not abs((k + 0.0101) - k) <= calib.CALIB_FF_CONSTRAINT_ABS
    assert not abs((k - 0.0101) - k) <= calib.CALIB_FF_CONSTRAINT_ABS
    for rel in (calib.CALIB_FF_CAP_REL, calib.CALIB_FF_LEAK_REL, TOL):
        assert liberty.within(k * (1 + rel - 1e-3), k, rel) and liberty.within(k * (1 - rel + 1e-3), k, rel)
        assert not liberty.within(k * (1 + rel + 1e-3), k, rel)
        assert not liberty.within(k * (1 - rel - 1e-3), k, rel)


def test_readme_shows_this_calibration(ff_rows):
    """The README's table of our characterizer on the kit's flip-flop is this run's (within the
    Liberty gate, 1 %, plus half the last printed digit)."""
    from erla import figures
    got = figures.README.read_text().split(figures.CALIB_BEGIN, 1)[1].split(figures.CALIB_END, 1)[0]
    want = figures.calib_table(ff_rows)
    num = re.compile(r"(?<![\w.])[-+]?\d+\.?\d*(?:e-?\d+)?")
    rows_g = [ln for ln in got.splitlines() if ln.startswith("| ") and not ln.startswith("| figure")]
    rows_w = [ln for ln in want.splitlines() if ln.startswith("| ") and not ln.startswith("| figure")]
    assert len(rows_g) == len(rows_w)
    rel = spec.spec()["gates"]["lib_rel"]
    for a, b in zip(rows_g, rows_w):
        assert a.split("|")[1:4] == b.split("|")[1:4], (a, b)
        for x, y in zip(num.findall("|".join(a.split("|")[4:6])), num.findall("|".join(b.split("|")[4:6]))):
            assert abs(float(x) - float(y)) <= rel * abs(float(y)) + 0.06, (a, b)
