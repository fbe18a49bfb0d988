"""Abutment arrays for DRC (SPEC S-6.2): ERLA cells beside each other and beside kit cells.

Three rows: the middle one upright (R0), one above flipped about x (sharing VDD) and one below
flipped about x (sharing VSS). In every row each ERLA cell stands upright and mirrored about
y, between kit cells placed by reference from the kit GDS, read at run time.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from . import build, kit
from .geom import dbu, new_layout, write_gds
from .spec import build_dir, template

KIT_NEIGHBOURS = ["sg13g2_fill_1", "sg13g2_inv_1", "sg13g2_inv_4"]


def _width(cell: db.Cell) -> int:
    return cell.bbox_per_layer(cell.layout().layer(*kit.layer("prBoundary", "boundary"))).width()


def row_sequence(ly: db.Layout, erla: list[str], neighbours: list[str]) -> list[tuple[db.Cell, bool]]:
    """(cell, mirrored) left to right.

    First each ERLA cell beside kit cells and itself: kit, cell upright, kit, mirrored, upright,
    mirrored, kit mirrored. Then every pair of ERLA cells side by side in all four edge pairings
    (a|b, b|b mirrored, b mirrored|a mirrored, a mirrored|b), closed by a kit cell."""
    k = [ly.cell(n) for n in neighbours]
    seq = [(k[0], False)]
    for i, name in enumerate(erla):
        c = ly.cell(name)
        seq += [(c, False), (k[(i + 1) % len(k)], False), (c, True), (c, False), (c, True), (k[0], True)]
    for i, a in enumerate(erla):
        for b in erla[i + 1:]:
            ca, cb = ly.cell(a), ly.cell(b)
            seq += [(ca, False), (cb, False), (cb, True), (ca, True), (cb, False), (k[-1], False)]
    return seq


def build_array(erla: list[str] | None = None, neighbours: list[str] | None = None,
                out: Path | None = None, top: str = "erla_abut", sources: dict | None = None) -> tuple[Path, str]:
    """Write the abutment array GDS; returns (path, top cell name).

    sources: {cell name: GDS path} for cells read from a file (a lab submission) rather than
    drawn by their generator."""
    erla = erla or build.cell_names()
    neighbours = neighbours or KIT_NEIGHBOURS
    sources = sources or {}
    ly = new_layout()
    ly.read(str(kit.path("stdcell_gds")))
    for name in erla:
        if name in sources:
            ly.read(str(sources[name]))
            if ly.cell(name) is None:
                raise ValueError(f"{sources[name]} holds no cell {name}")
        else:
            build.generator(name).build(ly, name)
    topc = ly.create_cell(top)
    h = dbu(template()["row_height"])
    seq = row_sequence(ly, erla, neighbours)
    for row, (y, flip) in enumerate(((0, False), (2 * h, True), (0, True))):
        x = 0
        for c, mirror in seq:
            w = _width(c)
            if flip and mirror:
                t = db.Trans(db.Trans.R180, x + w, y)
            elif flip:
                t = db.Trans(db.Trans.M0, x, y)
            elif mirror:
                t = db.Trans(db.Trans.M90, x + w, y)
            else:
                t = db.Trans(db.Trans.R0, x, y)
            topc.insert(db.CellInstArray(c.cell_index(), t))
            x += w
    out = out or build_dir() / "gds" / f"{top}.gds"
    return write_gds(ly, out, topc), top


@kit.cli
def main(argv=None) -> int:
    """python3 -m erla.arrays: write the abutment array GDS of every cell; print (path, top)."""
    print(build_array())
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())


# PCell parameter grid (issue 2, item 3): every variant in its own template frame, with ties.
PCELL_GRID = {
    "nmos": {"w": [0.30, 0.50, 0.74, 0.94], "l": [0.13, 0.20], "fingers": [1, 2, 3]},
    "pmos": {"w": [0.30, 0.70, 1.12], "l": [0.13, 0.20], "fingers": [1, 2]},
    "contact": {"nx": [1, 2], "ny": [1, 2], "on": ["GatPoly", "Activ"]},
    "via": {"cap": ["x", "y"]},
    # pcells.chain at its smallest pitches: Cont to gate 0.255, two gates around a bare node 0.31
    "chain": {"w": [0.30, 0.64], "pattern": ["cgc", "cgbgc", "cgcgc"], "where": ["low", "high", "all"]},
}

CHAIN_STEP = {"cg": 0.255, "gc": 0.255, "gb": 0.155, "bg": 0.155}


def chain_columns(pattern: str, x0: float, where: str) -> list:
    """pcells.chain columns for a pattern such as 'cgbgc', each column at the smallest pitch."""
    cols, x = [], x0
    for i, k in enumerate(pattern):
        if i:
            x = round(x + CHAIN_STEP[pattern[i - 1] + k], 3)
        cols.append((k, x, where) if k == "c" else (k, x))
    return cols


def build_pcell_grid(out: Path | None = None, top: str = "erla_pcell_grid") -> tuple[Path, str]:
    """One frame per PCell variant of PCELL_GRID, frames stacked in rows sharing rails."""
    from itertools import product
    from . import pcells
    from . import template as tpl
    ly = new_layout()
    topc = ly.create_cell(top)
    frames = []
    g = PCELL_GRID
    for kind in ("nmos", "pmos"):
        for w, l, f in product(g[kind]["w"], g[kind]["l"], g[kind]["fingers"]):
            c = ly.create_cell(f"erla_grid_{kind}_w{round(w*1000)}_l{round(l*1000)}_f{f}")
            sites = int(-(-(pcells.mos_width(f, l) + 0.60) // 0.48))
            tpl.frame(c, sites)
            y0 = round(1.42 - w, 3) if kind == "nmos" else 2.12
            pcells.mos(c, kind, 0.30, y0, w, l, f)
            frames.append(c)
    for nx, ny, on in product(g["contact"]["nx"], g["contact"]["ny"], g["contact"]["on"]):
        c = ly.create_cell(f"erla_grid_cont_{on}_{nx}x{ny}")
        tpl.frame(c, 3)
        pcells.contact(c, 0.72, 1.00 if on == "Activ" else 1.66, on=on, nx=nx, ny=ny)
        frames.append(c)
    for kind, w, pat, where in product(("nmos", "pmos"), g["chain"]["w"], g["chain"]["pattern"], g["chain"]["where"]):
        c = ly.create_cell(f"erla_grid_chain_{kind}_w{round(w*1000)}_{pat}_{where}")
        tpl.frame(c, 4)
        y0 = round(1.42 - w, 3) if kind == "nmos" else 2.12
        pcells.chain(c, kind, y0, w, chain_columns(pat, 0.45, where))
        frames.append(c)
    for cap in g["via"]["cap"]:
        c = ly.create_cell(f"erla_grid_via_{cap}")
        tpl.frame(c, 3)
        pcells.via(c, 0.72, 1.66, cap=cap)
        frames.append(c)
    h = dbu(template()["row_height"])
    x, row, per_row = 0, 0, 8
    for i, c in enumerate(frames):
        if i and i % per_row == 0:
            row, x = row + 1, 0
        flip = row % 2 == 1
        y = (row + 1) * h if flip else row * h
        topc.insert(db.CellInstArray(c.cell_index(), db.Trans(db.Trans.M0 if flip else db.Trans.R0, x, y)))
        x += _width(c)
    out = out or build_dir() / "gds" / f"{top}.gds"
    return write_gds(ly, out, topc), top
