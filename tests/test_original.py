"""Originality (SPEC S-6.6): no ERLA cell equals a kit cell; a copied kit cell is found."""
from __future__ import annotations

import tomllib

import klayout.db as db
import pytest

from erla import build, kit, original
from erla.spec import ROOT

CASE = tomllib.loads((ROOT / "tests" / "cases" / "damaged_views.toml").read_text())["original"]


@pytest.fixture(scope="module")
def kit_shapes():
    return original.kit_cells()


def _copy_kit_cell(tmp_path, transform=None, layer=None, shape_index=None, move=None):
    """The kit cell copied into a fresh layout under the ERLA name, optionally transformed,
    or with shape `shape_index` of `layer` moved by `move` (µm)."""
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
    p = tmp_path / f"copy_{layer}_{shape_index}_{move}.gds"
    ly.write(str(p))
    return p


def test_no_erla_cell_equals_a_kit_cell(tmp_path, kit_shapes):
    for name in build.cell_names():
        gds = build.build_gds(name, tmp_path / f"{name}.gds")
        rows = original.compare(original.read_cells(gds, [name])[name], kit_shapes)
        assert rows, f"{name}: no kit cell of its size was compared"
        assert [r for r in rows if r["equal"]] == [], original.report(rows)


def test_copied_kit_cell_is_found(tmp_path, kit_shapes):
    p = _copy_kit_cell(tmp_path)
    found = original.copies(p, CASE["as_name"], kit_shapes)
    assert {(r["kit_cell"], r["orientation"]) for r in found} >= {(CASE["kit_cell"], "N")}


@pytest.mark.parametrize("name,trans", [("FN", lambda w, h: db.Trans(db.Trans.M90, w, 0)),
                                        ("FS", lambda w, h: db.Trans(db.Trans.M0, 0, h)),
                                        ("S", lambda w, h: db.Trans(db.Trans.R180, w, h))])
def test_mirrored_copy_is_found(tmp_path, kit_shapes, name, trans):
    b = kit_shapes[CASE["kit_cell"]].boundary
    p = _copy_kit_cell(tmp_path, transform=trans(b.width(), b.height()))
    found = original.copies(p, CASE["as_name"], kit_shapes)
    assert (CASE["kit_cell"], name) in {(r["kit_cell"], r["orientation"]) for r in found}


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
