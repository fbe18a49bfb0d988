"""Originality (SPEC S-6.6): no ERLA cell equals a kit cell; a copied kit cell is found. The
near-copy threshold (issue 13 item 2, erla/original.py THRESHOLD): no ERLA cell or lab starting
cell comes within it (with the margin erla/original.py states), the kit copies of
tests/cases/kit_copies.toml lie well inside it, and each compare layer changed (added or erased)
just inside it is still a copy while just outside it is not, the other two layers equal."""
from __future__ import annotations

import tomllib

import klayout.db as db
import pytest

import kit_copies
from erla import build, grade, kit, original
from erla.geom import write_gds
from erla.spec import ROOT, template

CASE = tomllib.loads((ROOT / "tests" / "cases" / "damaged_views.toml").read_text())["original"]


@pytest.fixture(scope="module")
def kit_shapes():
    return original.kit_cells()


def _copy_kit_cell(tmp_path, transform=None, layer=None, shape_index=None, move=None, pad=None):
    """The kit cell copied into a fresh layout under the ERLA name, optionally transformed,
    with shape `shape_index` of `layer` moved by `move` (µm), and with its prBoundary padded by
    `pad` = (sites, "right" | "left") ("left": every shape moves right by the padding)."""
    src = db.Layout()
    src.read(str(kit.path("stdcell_gds")))
    ly = db.Layout()
    ly.dbu = src.dbu
    cell = ly.create_cell(CASE["as_name"])
    cell.copy_tree(src.cell(CASE["kit_cell"]))
    if transform is not None:
        cell.transform(transform)
    if layer is not None:
        li = ly.find_layer(*kit.layer(layer, "drawing"))
        shapes = sorted(cell.shapes(li).each(), key=lambda s: (s.bbox().left, s.bbox().bottom,
                                                                s.bbox().right, s.bbox().top))
        s = shapes[shape_index]
        s.transform(db.Trans(round(move[0] * 1000), round(move[1] * 1000)))
    if pad is not None:
        sites, side = pad
        d = round(sites * template()["site_width"] * 1000)
        bi = ly.find_layer(*kit.layer("prBoundary", "boundary"))
        b = cell.bbox_per_layer(bi)
        if side == "left":
            cell.transform(db.Trans(d - b.left, -b.bottom))      # shapes right of the origin by d
        cell.shapes(bi).clear()
        cell.shapes(bi).insert(db.Box(0, 0, b.width() + d, b.height()))
    p = tmp_path / f"copy_{layer}_{shape_index}_{move}_{pad}.gds"
    ly.write(str(p))
    return p


MIRRORS = {"N": lambda w, h: db.Trans(),
           "FN": lambda w, h: db.Trans(db.Trans.M90, w, 0),
           "FS": lambda w, h: db.Trans(db.Trans.M0, 0, h),
           "S": lambda w, h: db.Trans(db.Trans.R180, w, h)}


def test_no_erla_cell_equals_a_kit_cell(tmp_path, kit_shapes):
    """Every ERLA cell against every kit cell (whatever its size), in every orientation and
    alignment: equal to none."""
    names = build.cell_names()
    assert {"erla_inv_1", "erla_inv_4"} <= set(names)
    assert len(kit_shapes) > 50                   # the whole kit library was read, not a few cells
    for name in names:
        gds = build.build_gds(name, tmp_path / f"{name}.gds")
        rows = original.compare(original.read_cells(gds, [name])[name], kit_shapes)
        pairs = {(r["kit_cell"], r["orientation"], r["align"]) for r in rows}
        assert pairs == {(k, o, a) for k in kit_shapes for o in original.ORIENTATIONS
                         for a in original.ALIGNMENTS}, name
        assert [r for r in rows if r["equal"]] == [], original.report(rows)
        assert [r for r in rows if r["near"]] == [], original.report(rows)
        # the margin erla/original.py states: ERLA's nearest cell (erla_inv_1, 0.180) 1.8x above
        assert min(r["distance"] for r in rows) >= 1.5 * original.THRESHOLD, original.report(rows, 3)
        print(f"\n{name}: nearest kit cell\n" + original.report(rows, 1), end="")


def test_copied_kit_cell_is_found(tmp_path, kit_shapes):
    p = _copy_kit_cell(tmp_path)
    found = original.copies(p, CASE["as_name"], kit_shapes)
    assert {(r["kit_cell"], r["orientation"]) for r in found} >= {(CASE["kit_cell"], "N")}


@pytest.mark.parametrize("name", ["FN", "FS", "S"])
def test_mirrored_copy_is_found(tmp_path, kit_shapes, name):
    b = kit_shapes[CASE["kit_cell"]].boundary
    p = _copy_kit_cell(tmp_path, transform=MIRRORS[name](b.width(), b.height()))
    found = original.copies(p, CASE["as_name"], kit_shapes)
    assert (CASE["kit_cell"], name) in {(r["kit_cell"], r["orientation"]) for r in found}


def _padded(tmp_path, kit_shapes, case, **damage):
    b = kit_shapes[CASE["kit_cell"]].boundary
    mirror = case.get("mirror", "N")
    return _copy_kit_cell(tmp_path, transform=MIRRORS[mirror](b.width(), b.height()),
                          pad=(case["sites"], case["side"]), **damage), mirror


@pytest.mark.parametrize("case", CASE["padded"], ids=lambda c: "-".join(str(v) for v in c.values()))
def test_copy_with_padded_boundary_is_found(tmp_path, kit_shapes, case):
    """A kit cell copied with a wider prBoundary (on the right: shapes in place; on the left:
    shapes moved away from the origin) is still found equal to the kit cell."""
    p, mirror = _padded(tmp_path, kit_shapes, case)
    copy = original.read_cells(p, [CASE["as_name"]])[CASE["as_name"]]
    k = kit_shapes[CASE["kit_cell"]].boundary
    pad = round(case["sites"] * template()["site_width"] * 1000)
    assert (copy.boundary.width(), copy.boundary.height()) == (k.width() + pad, k.height())
    found = original.copies(p, CASE["as_name"], kit_shapes)
    assert (CASE["kit_cell"], mirror) in {(r["kit_cell"], r["orientation"]) for r in found}, \
        original.report(original.compare(copy, kit_shapes), 3)
    # Turned back to the kit's orientation, the padding lies right of the kit's shapes (they sit
    # at the origin: both alignments find the copy) or left of them (they moved away from the
    # origin: only the shape alignment finds it). FN and S turn left into right.
    right = (case["side"] == "right") == (mirror in ("N", "FS"))
    aligns = {r["align"] for r in found if (r["kit_cell"], r["orientation"]) == (CASE["kit_cell"], mirror)}
    assert aligns == ({"boundary", "shapes"} if right else {"shapes"})


@pytest.mark.parametrize("case", CASE["padded"], ids=lambda c: "-".join(str(v) for v in c.values()))
def test_padded_copy_with_one_shape_moved_5nm_is_different(tmp_path, kit_shapes, case):
    """Just past: the padded copy with the first shape of each layer moved 5 nm each way."""
    for layer in CASE["layers"]:
        for move in CASE["moves"]:
            p, _ = _padded(tmp_path, kit_shapes, case, layer=layer, shape_index=0, move=move)
            found = original.copies(p, CASE["as_name"], kit_shapes)
            assert found == [], (layer, move, found)


def test_one_shape_moved_5nm_is_different(tmp_path, kit_shapes):
    """Every drawn Activ/GatPoly/Metal1 shape of the kit cell, moved 5 nm each way in turn."""
    src = db.Layout()
    src.read(str(kit.path("stdcell_gds")))
    n = 0
    for layer in CASE["layers"]:
        li = src.find_layer(*kit.layer(layer, "drawing"))
        count = src.cell(CASE["kit_cell"]).shapes(li).size()
        assert count > 0
        for i in range(count):
            for move in CASE["moves"]:
                p = _copy_kit_cell(tmp_path, layer=layer, shape_index=i, move=move)
                found = original.copies(p, CASE["as_name"], kit_shapes)
                assert found == [], (layer, i, move, found)
                n += 1
    assert n >= 4 * len(CASE["layers"])


# ---- near copies (issue 13 item 2) ---------------------------------------------------------
COPIES = kit_copies.recipes()
COPY_CASES = [c for c, r in COPIES.items() if "ops" in r]
THRESHOLD_CASES = COPIES["threshold"]


@pytest.mark.parametrize("cell", ["erla_inv_1", "erla_inv_4", "erla_tgff_1"])
def test_starting_cells_are_not_near_copies(tmp_path, kit_shapes, cell):
    """Each lab's starting cell (the lab's student generator) is far from every kit cell: its
    originality gate passes, with the same margin as the reference cells."""
    lab = next(grade.lab_dir(n) for n in (1, 2) if cell in grade.rubric(grade.lab_dir(n))["cells"])
    gds = grade.as_gds(lab / grade.rubric(lab)["student"][cell], cell, tmp_path)
    near, best = original.near_copies(gds, cell, kit_shapes)
    assert near == [] and best["distance"] >= 1.5 * original.THRESHOLD, original.describe(best)
    print(f"\n{cell} starting cell: distance {best['distance']:.4f} to " + original.describe(best))


@pytest.mark.parametrize("case", COPY_CASES)
def test_kit_copies_are_near_copies(tmp_path, kit_shapes, case):
    """The kit copies the graders must refuse (tests/cases/kit_copies.toml): each is a near copy
    of its kit cell, the nearest, at most half the threshold away (the margin stated in
    erla/original.py: the farthest, the extra Metal1 bar, is 0.038)."""
    rec = COPIES[case]
    gds = kit_copies.make(case, tmp_path / f"{rec['as_cell']}.gds")
    near, best = original.near_copies(gds, rec["as_cell"], kit_shapes)
    assert near and near[0]["kit_cell"] == best["kit_cell"] == rec["kit_cell"], (near, best)
    assert best["distance"] <= original.THRESHOLD / 2, original.describe(best)
    assert best["equal"] == (rec["ops"] == [])
    print(f"\n{case}: distance {best['distance']:.4f} to " + original.describe(best))


def test_kit_drive_variants_are_near_copies(kit_shapes):
    """The closest pair of distinct kit cells (each against every other, measured once for
    erla/original.py's doc): sg13g2_sdfrbpq_1 and _2, the same flip-flop at another drive
    strength, lie inside the threshold: a kit cell taken for its drive variant is a copy."""
    for a, b, d in (("sg13g2_sdfrbpq_1", "sg13g2_sdfrbpq_2", 0.0773), ("sg13g2_sdfrbpq_2", "sg13g2_sdfrbpq_1", 0.0804)):
        best = original.nearest(original.compare(kit_shapes[a], {b: kit_shapes[b]}))[0]
        assert best["near"] and best["distance"] == pytest.approx(d, abs=5e-5), original.describe(best)


def _kit_area(kit_shapes, layer) -> float:
    return kit_shapes[THRESHOLD_CASES["kit_cell"]].layers[layer].area() / 1e6      # µm²


def _threshold_copy(tmp_path, kit_shapes, ops, fraction):
    ly, cell = kit_copies.copy_kit_cell(THRESHOLD_CASES["kit_cell"], THRESHOLD_CASES["as_cell"])
    for op in ops:
        changed = kit_copies.apply(cell, op, fraction=fraction, kit_area=_kit_area(kit_shapes, op["layer"]))
        assert changed == pytest.approx(fraction * _kit_area(kit_shapes, op["layer"]), abs=2e-3)
    return write_gds(ly, tmp_path / f"{THRESHOLD_CASES['as_cell']}.gds", cell)


@pytest.mark.parametrize("side", ["inside", "outside"])
@pytest.mark.parametrize("op", THRESHOLD_CASES["cases"], ids=lambda o: f"{o['op']}-{o['layer']}")
def test_one_layer_just_past_the_threshold(tmp_path, kit_shapes, op, side):
    """The kit cell copied, ONE compare layer changed (a box added beside it, or a part erased)
    by THRESHOLD -/+ step of the kit cell's area on that layer, the other two layers equal: just
    inside it is a near copy naming the kit cell (distance = that layer's relative XOR); just
    outside it is no copy at all, though two layers of three are equal."""
    step = THRESHOLD_CASES["step"]
    t = original.THRESHOLD
    fraction = t - step if side == "inside" else t + step
    gds = _threshold_copy(tmp_path, kit_shapes, [op], fraction)
    near, best = original.near_copies(gds, THRESHOLD_CASES["as_cell"], kit_shapes)
    assert best["kit_cell"] == THRESHOLD_CASES["kit_cell"] and (best["orientation"], best["align"]) == ("N", "boundary")
    assert best["relative"][op["layer"]] == pytest.approx(fraction, abs=1e-3), original.describe(best)
    assert [v for l, v in best["relative"].items() if l != op["layer"]] == [0.0, 0.0]
    if side == "inside":
        assert [r["kit_cell"] for r in near] == [THRESHOLD_CASES["kit_cell"]], original.describe(best)
    else:
        assert near == [] and best["distance"] > t, original.describe(best)


@pytest.mark.parametrize("kind", ["add_box", "cut"])
def test_all_three_layers_just_inside_is_a_copy(tmp_path, kit_shapes, kind):
    """Every compare layer changed by THRESHOLD - step at once: still a near copy (the rule is
    per layer); with one of them at THRESHOLD + step instead: not a copy."""
    step = THRESHOLD_CASES["step"]
    ops = [o for o in THRESHOLD_CASES["cases"] if o["op"] == kind]
    assert sorted(o["layer"] for o in ops) == sorted(original.LAYERS)
    gds = _threshold_copy(tmp_path / "in", kit_shapes, ops, original.THRESHOLD - step)
    near, best = original.near_copies(gds, THRESHOLD_CASES["as_cell"], kit_shapes)
    assert [r["kit_cell"] for r in near] == [THRESHOLD_CASES["kit_cell"]], original.describe(best)
    assert all(v == pytest.approx(original.THRESHOLD - step, abs=1e-3) for v in best["relative"].values())
    ly, cell = kit_copies.copy_kit_cell(THRESHOLD_CASES["kit_cell"], THRESHOLD_CASES["as_cell"])
    for i, o in enumerate(ops):
        f = original.THRESHOLD + (step if i == len(ops) - 1 else -step)
        kit_copies.apply(cell, o, fraction=f, kit_area=_kit_area(kit_shapes, o["layer"]))
    gds = write_gds(ly, tmp_path / "out" / f"{THRESHOLD_CASES['as_cell']}.gds", cell)
    near, best = original.near_copies(gds, THRESHOLD_CASES["as_cell"], kit_shapes)
    assert near == [] and best["distance"] == pytest.approx(original.THRESHOLD + step, abs=1e-3), \
        original.describe(best)
