"""Originality check (SPEC S-6.6): no ERLA cell equals a kit cell, nor is a near copy of one.

    python3 -m erla.original [cell ...]   build the cells, compare, write build/original/report.txt;
                                          exit 1 when a cell equals a kit cell or is a near copy

Every ERLA cell is compared with **every** cell of the kit's sg13g2_stdcell.gds (read at run
time), whatever its prBoundary size. A KLayout XOR is taken on each of Activ, GatPoly and Metal1
(drawing purpose, all shapes merged, hierarchy flattened); the pair is **equal** when the XOR is
empty on all three layers (SPEC S-6.6 as it stands). Each pair is tried

- in the four row orientations of the ERLA cell (the placements a row allows), inside its own
  prBoundary: as drawn (N), mirrored in x (FN: x -> W - x), mirrored in y (FS: y -> H - y) and
  turned 180° (S);
- in two alignments: both prBoundary lower-left corners at the origin ("boundary"), and both
  bounding boxes of the three compare layers starting at the origin ("shapes"). The second finds
  a kit cell copied with a padded prBoundary (wider on either side), whose shapes moved
  relative to its origin.

One equal (orientation, alignment) makes the cell a copy.

**Near copy** (what the lab graders refuse, issue 13: a kit cell with a few shapes moved, added
or removed). Per layer, the relative XOR is the XOR area over the kit cell's own area on that
layer (a layer the kit cell does not draw: 0 if the XOR is empty, else infinite); the
**distance** of a placement is the largest of the three. A cell is a near copy of a kit cell when
some (orientation, alignment) has distance <= THRESHOLD = 0.10: every one of the three layers
differs from the kit cell by at most 10 % of the kit cell's area on it. One layer beyond 10 % is
enough to make the pair not a copy (a copy keeps all three layers). Equal implies near copy
(distance 0).

Why 0.10, from the distances measured (min over kit cells, orientations and alignments; the
layer giving the distance in brackets). tests/test_original.py measures the copies, ERLA's cells,
the starting cells and the kit pair again; the damaged copies and the scan of the kit's 84 cells
each against every other were measured once with this module's compare(), not in a test:

| layout | nearest kit cell | distance |
|---|---|---|
| sg13g2_inv_1 copied as erla_inv_1 | sg13g2_inv_1 | 0 |
| the same with pins A and Y moved onto the pin tracks (10-15 nm) | sg13g2_inv_1 | 0.0232 (Metal1) |
| the same with one extra Metal1 bar beside pin Y | sg13g2_inv_1 | 0.0381 (Metal1) |
| sg13g2_dfrbp_1 copied as erla_tgff_1 | sg13g2_dfrbp_1 | 0 |
| the closest pair of distinct kit cells: sg13g2_sdfrbpq_1 / _2 (drive variants) | each other | 0.0773 / 0.0804 (GatPoly) |
| erla_inv_1 (the ERLA cell nearest any kit cell) | sg13g2_inv_1 N | 0.1797 (GatPoly; Activ 0.1068, Metal1 0.1526) |
| erla_inv_1's damaged copies (tests/cases/damaged_layout.toml) | sg13g2_inv_1 N | 0.1797-0.1907 |
| erla_inv_4 | sg13g2_inv_4 FN | 0.3268 (Metal1) |
| erla_tgff_1 (and its damaged and reframed copies) | sg13g2_buf_16 FN | 1.24 (GatPoly) |
| lab starting cells (lab 1 student.py, student_inv_4.py; lab 2 student.py) | | 0.482, 0.430, 1.12 |

The copies with a few shapes changed lie at most 0.038 from their kit cell (0.10 is 2.6x that),
ERLA's own cells at least 0.180 (1.8x above 0.10); a kit cell taken for its drive variant
(sdfrbpq_1 against sdfrbpq_2, the same flip-flop at another drive) also lies inside. Without the
gate, lab 1's rows (each scored once by erla.grade.check, not in a test) gave the copy with its
pins on the tracks 100/100 and the copy as it is 90/100: only this check tells them apart.

The report lists, per ERLA cell, the nearest kit cells by distance.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

from . import build, kit
from .spec import build_dir

LAYERS = ("Activ", "GatPoly", "Metal1")
ORIENTATIONS = ("N", "FN", "FS", "S")
ALIGNMENTS = ("boundary", "shapes")
NEAREST = 5          # kit cells per ERLA cell in the printed summary
THRESHOLD = 0.10     # near copy: relative XOR at most this on each layer (see the module doc)


class OriginalError(RuntimeError):
    pass


@dataclass(frozen=True)
class Shapes:
    """A cell's prBoundary box and its merged, flattened compare layers (dbu), both placed with
    the prBoundary lower-left corner at the origin."""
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


def align(layers: dict, how: str) -> dict:
    """'boundary': as placed (prBoundary lower-left at the origin); 'shapes': moved so that the
    bounding box of all compare layers starts at the origin."""
    if how == "boundary":
        return layers
    box = db.Box()
    for r in layers.values():
        box += r.bbox()
    if box.empty():
        return layers
    t = db.Trans(-box.left, -box.bottom)
    return {k: r.transformed(t) for k, r in layers.items()}


def xor_areas(a: dict, b: dict) -> dict:
    """{layer: XOR area in dbu²}."""
    return {k: (a[k] ^ b[k]).area() for k in LAYERS}


def relative(xor: dict, kit_layers: dict) -> dict:
    """{layer: XOR area / the kit cell's area on that layer}; a layer the kit cell does not draw:
    0 when the XOR is empty too, else infinite (a copy draws what the kit cell draws)."""
    out = {}
    for k in LAYERS:
        area = kit_layers[k].area()
        out[k] = xor[k] / area if area else (0.0 if xor[k] == 0 else float("inf"))
    return out


def may_be_equal(a: dict, b: dict) -> bool:
    """Same bounding box and area on every layer: needed for an empty XOR, and 40x faster."""
    return all(a[k].bbox() == b[k].bbox() and a[k].area() == b[k].area() for k in LAYERS)


def compare(erla: Shapes, kit_shapes: dict, only_equal: bool = False) -> list[dict]:
    """One row per (kit cell, orientation, alignment): XOR areas (µm²), the relative
    XOR per layer, the distance (the largest of those), 'near' (distance <= THRESHOLD) and 'equal'.
    only_equal: the equal rows only (pairs that cannot be equal are not XORed)."""
    rows = []
    placed = {(o, a): align(orient(erla, o), a) for o in ORIENTATIONS for a in ALIGNMENTS}
    for kname in sorted(kit_shapes):
        for a in ALIGNMENTS:
            k = align(kit_shapes[kname].layers, a)
            for o in ORIENTATIONS:
                if only_equal and not may_be_equal(placed[o, a], k):
                    continue
                x = xor_areas(placed[o, a], k)
                rel = relative(x, k)
                rows.append({"cell": erla.name, "kit_cell": kname, "orientation": o, "align": a,
                             "xor_um2": {l: v / 1e6 for l, v in x.items()}, "relative": rel,
                             "distance": max(rel.values()), "near": max(rel.values()) <= THRESHOLD,
                             "equal": all(v == 0 for v in x.values())})
    return rows


def copies(gds, cell: str, kit_shapes: dict | None = None) -> list[dict]:
    """The rows where `cell` in `gds` equals a kit cell ([] = original)."""
    rows = compare(read_cells(gds, [cell])[cell], kit_shapes or kit_cells(), only_equal=True)
    return [r for r in rows if r["equal"]]


def near_copies(gds, cell: str, kit_shapes: dict | None = None) -> tuple[list[dict], dict]:
    """(one row per kit cell that `cell` in `gds` is a near copy of, nearest first ([] =
    original); the nearest row of all): every kit cell, orientation and alignment compared."""
    rows = compare(read_cells(gds, [cell])[cell], kit_shapes or kit_cells())
    best = nearest(rows)
    return [r for r in best if r["near"]], best[0]


def describe(r: dict) -> str:
    """One row's placement and relative XOR per layer, in words."""
    rel = ", ".join(f"{l} {100 * r['relative'][l]:.3g} %" for l in LAYERS)
    return (f"kit cell {r['kit_cell']} (orientation {r['orientation']}, aligned by {r['align']}): "
            f"XOR {rel} of the kit cell's area on each layer")


def total(r: dict) -> float:
    return sum(r["xor_um2"].values())


def nearest(rows: list[dict]) -> list[dict]:
    """Per (ERLA cell, kit cell) the row with the smallest distance (then total XOR area),
    nearest first."""
    best: dict = {}
    for r in rows:
        key = (r["cell"], r["kit_cell"])
        if key not in best or (r["distance"], total(r)) < (best[key]["distance"], total(best[key])):
            best[key] = r
    return sorted(best.values(), key=lambda r: (r["cell"], r["distance"], total(r), r["kit_cell"]))


def report(rows: list[dict], limit: int | None = None) -> str:
    """One line per (ERLA cell, kit cell): its nearest orientation and alignment, nearest first;
    at most `limit` kit cells per ERLA cell (None: all)."""
    L = [f"{'cell':<16} {'kit cell':<22} {'or':<3} {'align':<9}"
         + " ".join(f"{l + ' XOR µm²':>16}" for l in LAYERS) + f" {'distance':>9}  verdict"]
    shown: dict = {}
    for r in nearest(rows):
        shown[r["cell"]] = shown.get(r["cell"], 0) + 1
        if limit is not None and shown[r["cell"]] > limit:
            continue
        L.append(f"{r['cell']:<16} {r['kit_cell']:<22} {r['orientation']:<3} {r['align']:<9}"
                 + " ".join(f"{r['xor_um2'][l]:>16.4f}" for l in LAYERS) + f" {r['distance']:>9.4f}"
                 + ("  EQUAL (copy)" if r["equal"] else "  NEAR COPY" if r["near"] else "  different"))
    return "\n".join(L) + "\n"


@kit.cli
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    run = build_dir() / "original"
    ks = kit_cells()
    rows = []
    for name in a.cells or build.cell_names():
        gds = build.build_gds(name, run / "gds" / f"{name}.gds")
        rows += compare(read_cells(gds, [name])[name], ks)
    (run / "report.txt").write_text(report(rows))
    print(f"each cell against all {len(ks)} kit cells, {len(ORIENTATIONS)} orientations, "
          f"{len(ALIGNMENTS)} alignments; the {NEAREST} nearest (all in {run / 'report.txt'}):")
    print(report(rows, NEAREST), end="")
    equal = [r for r in rows if r["equal"]]
    for r in equal:
        print(f"{r['cell']} EQUALS kit cell {r['kit_cell']} (orientation {r['orientation']}, "
              f"aligned by {r['align']})")
    near = [r for r in nearest(rows) if r["near"]]
    for r in near:
        print(f"{r['cell']} is a NEAR COPY of {describe(r)} (each at most {THRESHOLD:g})")
    print("originality:", "FAIL" if equal else "pass")
    print(f"near copy (distance <= {THRESHOLD:g}):", "FAIL" if near else "pass")
    return 1 if equal or near else 0


if __name__ == "__main__":
    sys.exit(main())
