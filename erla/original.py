"""Originality check (SPEC S-6.6): no ERLA cell equals a kit cell.

    python3 -m erla.original [cell ...]   build the cells, compare, write build/original/report.txt;
                                          exit 1 when a cell equals a kit cell

For an ERLA cell and every cell of the kit's sg13g2_stdcell.gds with the same prBoundary size,
both placed with their prBoundary at the origin, a KLayout XOR is taken on each of Activ, GatPoly
and Metal1 (drawing purpose, all shapes merged, hierarchy flattened). The pair is **equal** when
the XOR is empty on all three layers. The ERLA cell is compared in all four row orientations
(the placements a row allows): as drawn (N), mirrored in x (FN: x -> W - x), mirrored in y
(FS: y -> H - y) and turned 180° (S). One equal orientation makes the cell a copy.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import build, kit
from .spec import build_dir

LAYERS = ("Activ", "GatPoly", "Metal1")
ORIENTATIONS = ("N", "FN", "FS", "S")


class OriginalError(RuntimeError):
    pass


@dataclass(frozen=True)
class Shapes:
    """A cell's prBoundary box and its merged, flattened compare layers (dbu)."""
    name: str
    boundary: db.Box
    layers: dict


def _read(layout: db.Layout, name: str) -> Shapes:
    cell = layout.cell(name)
    if cell is None:
        raise OriginalError(f"no cell {name}")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise OriginalError(f"{name}: dbu {layout.dbu}, expected 0.001")
    bi = layout.find_layer(*kit.layer("prBoundary", "boundary"))
    bnd = db.Region() if bi is None else db.Region(cell.begin_shapes_rec(bi))
    if bnd.is_empty():
        raise OriginalError(f"{name} has no prBoundary")
    b = bnd.bbox()
    move = db.Trans(-b.left, -b.bottom)           # prBoundary to the origin
    layers = {}
    for lay in LAYERS:
        li = layout.find_layer(*kit.layer(lay, "drawing"))
        r = db.Region()
        if li is not None:
            r.insert(cell.begin_shapes_rec(li))
        layers[lay] = r.transformed(move).merged()
    return Shapes(name, b.moved(-b.left, -b.bottom), layers)


def read_cells(gds, names=None) -> dict:
    """{name: Shapes} of `names` (default: every cell) in a GDS file."""
    ly = db.Layout()
    ly.read(str(gds))
    names = names or [c.name for c in ly.each_cell()]
    return {n: _read(ly, n) for n in names}


def kit_cells() -> dict:
    return read_cells(kit.path("stdcell_gds"))


def orient(s: Shapes, o: str) -> dict:
    """The compare layers of `s` placed in orientation `o` inside its own boundary."""
    w, h = s.boundary.width(), s.boundary.height()
    t = {"N": db.Trans(),
         "FN": db.Trans(db.Trans.M90, w, 0),       # x -> w - x
         "FS": db.Trans(db.Trans.M0, 0, h),        # y -> h - y
         "S": db.Trans(db.Trans.R180, w, h)}[o]
    return {k: r.transformed(t) for k, r in s.layers.items()}


def xor_areas(a: dict, b: dict) -> dict:
    """{layer: XOR area in dbu²}."""
    return {k: (a[k] ^ b[k]).area() for k in LAYERS}


def compare(erla: Shapes, kit_shapes: dict) -> list[dict]:
    """One row per (kit cell of the same size, orientation): xor areas and 'equal'."""
    rows = []
    for kname in sorted(kit_shapes):
        k = kit_shapes[kname]
        if (k.boundary.width(), k.boundary.height()) != (erla.boundary.width(), erla.boundary.height()):
            continue
        for o in ORIENTATIONS:
            x = xor_areas(orient(erla, o), k.layers)
            rows.append({"cell": erla.name, "kit_cell": kname, "orientation": o,
                         "xor_um2": {l: v / 1e6 for l, v in x.items()},
                         "equal": all(v == 0 for v in x.values())})
    return rows


def copies(gds, cell: str, kit_shapes: dict | None = None) -> list[dict]:
    """The rows where `cell` in `gds` equals a kit cell ([] = original)."""
    rows = compare(read_cells(gds, [cell])[cell], kit_shapes or kit_cells())
    return [r for r in rows if r["equal"]]


def report(rows: list[dict]) -> str:
    L = [f"{'cell':<16} {'kit cell':<22} {'or':<3} " + " ".join(f"{l + ' XOR µm²':>16}" for l in LAYERS)
         + "  verdict"]
    for r in rows:
        L.append(f"{r['cell']:<16} {r['kit_cell']:<22} {r['orientation']:<3} "
                 + " ".join(f"{r['xor_um2'][l]:>16.4f}" for l in LAYERS)
                 + ("  EQUAL (copy)" if r["equal"] else "  different"))
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    try:
        run = build_dir() / "original"
        ks = kit_cells()
        rows = []
        for name in a.cells or build.cell_names():
            gds = build.build_gds(name, run / "gds" / f"{name}.gds")
            r = compare(read_cells(gds, [name])[name], ks)
            if not r:
                print(f"{name}: no kit cell has its size: nothing to compare")
            rows += r
    except kit.NoKit as e:
        print(e, file=sys.stderr)
        return 2
    text = report(rows)
    (run / "report.txt").write_text(text)
    print(text, end="")
    equal = [r for r in rows if r["equal"]]
    for r in equal:
        print(f"{r['cell']} EQUALS kit cell {r['kit_cell']} (orientation {r['orientation']})")
    print("originality:", "FAIL" if equal else "pass")
    return 1 if equal else 0


if __name__ == "__main__":
    sys.exit(main())
