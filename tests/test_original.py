"""Originality (SPEC S-6.6): no ERLA cell equals a kit cell; a copied kit cell is found."""
from __future__ import annotations

import tomllib

import klayout.db as db
import pytest

from erla import build, kit, original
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
