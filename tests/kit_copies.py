"""Kit cells copied under an ERLA name, from the recipes in tests/cases/kit_copies.toml.

Each copy is made at test time from the kit's sg13g2_stdcell.gds (erla.kit.path("stdcell_gds")):
the kit cell's tree copied into a fresh layout under the ERLA cell's name, then changed by the
recipe's operations, written with erla.geom.write_gds. Nothing of the kit is committed. The
operations: move_pin (the edges of a pin's Metal1 drawing and pin box moved, its label
recentred), bar_beside_pin (from
tests/damage.py), add_box (a box of one compare layer beside the cell, its area a fraction of the
kit cell's area on that layer) and cut (a compare layer erased over such a fraction, inside a box
the layer covers).
"""
from __future__ import annotations

import tomllib
from pathlib import Path

import klayout.db as db

import damage
from erla import kit
from erla.geom import li, new_layout, write_gds
from erla.spec import ROOT

RECIPES = ROOT / "tests" / "cases" / "kit_copies.toml"


def recipes() -> dict:
    with open(RECIPES, "rb") as f:
        return tomllib.load(f)


def _dbu(um: float) -> int:
    return round(um * 1000)


def move_pin(cell: db.Cell, pin: str, left: float, right: float) -> None:
    """Move the left and right edges of pin `pin` by `left` and `right` µm: its Metal1 pin box
    and the one Metal1 drawing box identical to it are redrawn so, its label moves to the new
    centre. A pin whose drawing is not one box of its own cannot be moved so."""
    ly = cell.layout()
    texts = [s for s in cell.shapes(li(ly, "Metal1", "text")).each() if s.is_text() and s.text_string == pin]
    if len(texts) != 1:
        raise ValueError(f"{cell.name}: {len(texts)} labels {pin}")
    p = texts[0].text.trans.disp.to_p()
    boxes = [s for s in cell.shapes(li(ly, "Metal1", "pin")).each() if s.bbox().contains(p)]
    if len(boxes) != 1 or not boxes[0].is_box():
        raise ValueError(f"{cell.name}: pin {pin} is not one pin box")
    b = boxes[0].box
    drawn = [s for s in cell.shapes(li(ly, "Metal1")).each()
             if s.polygon is not None and (db.Region(s.polygon) ^ db.Region(b)).is_empty()]
    if len(drawn) != 1:
        raise ValueError(f"{cell.name}: pin {pin}: {len(drawn)} Metal1 drawing shapes equal to its pin box")
    nb = db.Box(b.left + _dbu(left), b.bottom, b.right + _dbu(right), b.top)
    for s in (boxes[0], drawn[0]):
        shapes = s.shapes()
        shapes.erase(s)
        shapes.insert(nb)
    t = texts[0].text
    t.trans = db.Trans(nb.center().x, t.trans.disp.y)
    texts[0].text = t


def add_box(cell: db.Cell, layer: str, fraction: float, kit_area: float, height: float = 1.0) -> float:
    """A box of `layer`, `height` µm high, 1 µm right of the cell's prBoundary, of area
    `fraction` x `kit_area` (µm², to 1 dbu of width): outside every shape, so the XOR grows by
    exactly its area. Returns the area drawn (µm²)."""
    ly = cell.layout()
    b = cell.bbox_per_layer(li(ly, "prBoundary", "boundary"))
    w = round(fraction * kit_area / height * 1000)
    x0 = b.right + 1000
    cell.shapes(li(ly, layer)).insert(db.Box(x0, 0, x0 + w, _dbu(height)))
    return w * _dbu(height) / 1e6


def cut(cell: db.Cell, layer: str, fraction: float, kit_area: float, box: list, side: str) -> float:
    """Erase `layer` over `fraction` x `kit_area` (µm², to 1 dbu): a part of `box` (µm; the layer
    must cover all of it) reaching in from its `side` ("right" or "bottom"). Returns the area
    erased (µm²)."""
    ly = cell.layout()
    x0, y0, x1, y1 = (_dbu(v) for v in box)
    idx = li(ly, layer)
    have = db.Region(cell.shapes(idx)).merged()
    if not (db.Region(db.Box(x0, y0, x1, y1)) - have).is_empty():
        raise ValueError(f"cut: {layer} of {cell.name} does not cover {box}")
    area = fraction * kit_area * 1e6                   # dbu²
    if side == "right":
        c = db.Box(x1 - round(area / (y1 - y0)), y0, x1, y1)
    elif side == "bottom":
        c = db.Box(x0, y0, x1, y0 + round(area / (x1 - x0)))
    else:
        raise ValueError(f"cut: side {side!r}")
    if not db.Box(x0, y0, x1, y1).contains(c.p1) or not db.Box(x0, y0, x1, y1).contains(c.p2):
        raise ValueError(f"cut: {fraction} of {layer} does not fit in {box}")
    after = have - db.Region(c)
    cell.shapes(idx).clear()
    cell.shapes(idx).insert(after)
    return c.area() / 1e6


def copy_kit_cell(kit_cell: str, as_cell: str) -> tuple[db.Layout, db.Cell]:
    """The kit cell's tree copied into a fresh layout as cell `as_cell`."""
    src = db.Layout()
    src.read(str(kit.path("stdcell_gds")))
    if src.cell(kit_cell) is None:
        raise ValueError(f"no cell {kit_cell} in the kit's sg13g2_stdcell.gds")
    ly = new_layout()
    if abs(ly.dbu - src.dbu) > 1e-12:
        raise ValueError(f"dbu {ly.dbu} vs the kit's {src.dbu}")
    cell = ly.create_cell(as_cell)
    cell.copy_tree(src.cell(kit_cell))
    return ly, cell


def apply(cell: db.Cell, op: dict, **kw) -> float | None:
    """One operation of a recipe (a dict with `op` and its arguments) on `cell`; `kw` adds
    arguments computed by the test (fraction, kit_area)."""
    args = {k: v for k, v in op.items() if k != "op"} | kw
    return {"move_pin": move_pin, "bar_beside_pin": damage.bar_beside_pin, "add_box": add_box,
            "cut": cut}[op["op"]](cell, **args)


def make(case: str, out: Path) -> Path:
    """Write the copy named `case` (a section of the recipes with kit_cell, as_cell and ops)."""
    rec = recipes()[case]
    ly, cell = copy_kit_cell(rec["kit_cell"], rec["as_cell"])
    for op in rec.get("ops", []):
        apply(cell, op)
    return write_gds(ly, out, cell)
