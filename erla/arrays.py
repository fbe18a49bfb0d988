"""Abutment arrays for DRC (SPEC S-6.2): ERLA cells beside each other and beside kit cells.

Three rows (ROW_ORIGINS): the middle one upright (R0), one above flipped about x (MX, sharing
VDD) and one below flipped about x (sharing VSS). Every row is the same walk of placements
(row_sequence), each cell upright or mirrored about y; kit cells are placed by reference from the
kit GDS, read at run time.

The array is also read back (issue 33): ``contents`` gives the placements of a written array GDS
(cell, orientation, prBoundary in the top cell), ``problems`` lists every way it departs from what
the README says the array holds (empty: it holds everything). The DRC gate calls ``problems`` on
the very GDS it hands to the kit's run_drc.py (erla.signoff.abutment_drc). What ``problems``
wants, in each row:

- the rows: ROWS of them, each one row height tall, stacked with no gap or overlap, the same x
  extent, orientations ROW_ORIENTATIONS; at each edge two rows share, the same rail on both sides
  (the rails of each cell read from its labelled Metal1 pins, which must be the template's,
  erla.template.rail_y), VDD at one shared edge and VSS at the other;
- the cells: each placed cell has a prBoundary, is placed R0, MX, MY or R180 (no rotation or
  magnification), is an ERLA cell or a kit neighbour, a kit neighbour being the kit GDS's cell
  unchanged; in a row the cells stand boundary to boundary (no gap, no overlap);
- each ERLA cell upright and mirrored about y;
- each edge (left and right) of each ERLA cell against each kit neighbour;
- every ordered pair (a, b) of ERLA cells, a == b included (a cell beside itself), in the four
  edge pairings with a on the left: a | b (a's right edge against b's left), a | b mirrored (a's
  right against b's right), a mirrored | b (a's left against b's left), a mirrored | b mirrored
  (a's left against b's right).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import build, kit
from .geom import dbu, new_layout, write_gds
from .spec import build_dir, template

KIT_NEIGHBOURS = ["sg13g2_fill_1", "sg13g2_inv_1", "sg13g2_inv_4"]
ROWS = 3
ROW_ORIENTATIONS = ("R0", "MX")          # upright rows and rows flipped about x
# the rows build_array writes: (origin y in row heights, flipped about x)
ROW_ORIGINS: tuple[tuple[int, bool], ...] = ((0, False), (2, True), (0, True))
SUPPLY_NETS = ("VDD", "VSS")
Placed = tuple[str, bool]                # (cell name, mirrored about y)


def _width(cell: db.Cell) -> int:
    return cell.bbox_per_layer(cell.layout().layer(*kit.layer("prBoundary", "boundary"))).width()


def walk(arcs: list[tuple[Placed, Placed]], start: Placed) -> list[Placed]:
    """One sequence of placements, left to right, in which each (left, right) pair of `arcs`
    stands side by side once, starting and ending at `start`: an Eulerian circuit (Hierholzer)
    of the directed graph the arcs make. Arcs that leave a placement unbalanced (more arcs into
    it than out of it) or unreachable from `start` raise."""
    out: dict[Placed, list[Placed]] = {}
    bal: dict[Placed, int] = {}
    for a, b in arcs:
        out.setdefault(a, []).append(b)
        bal[a] = bal.get(a, 0) + 1
        bal[b] = bal.get(b, 0) - 1
    if any(bal.values()):
        raise ValueError(f"abutments unbalanced at {[p for p, n in bal.items() if n]}")
    todo = {a: list(reversed(bs)) for a, bs in out.items()}
    stack, seq = [start], []
    while stack:
        v = stack[-1]
        if todo.get(v):
            stack.append(todo[v].pop())
        else:
            seq.append(stack.pop())
    seq.reverse()
    if len(seq) != len(arcs) + 1:
        raise ValueError(f"abutments not all reachable from {start}")
    return seq


def abutments(erla: list[str], neighbours: list[str]) -> list[tuple[Placed, Placed]]:
    """Every (left, right) pair a row of the array stands side by side: each ordered pair of
    ERLA cells (a cell with itself too) in the four edge pairings, and each ERLA cell upright
    with each kit neighbour (upright) on its left and on its right (so both of its edges)."""
    arcs = [((a, ma), (b, mb)) for a in erla for b in erla for ma in (False, True) for mb in (False, True)]
    for c in erla:
        for k in neighbours:
            arcs += [((k, False), (c, False)), ((c, False), (k, False))]
    return arcs


def row_sequence(ly: db.Layout, erla: list[str], neighbours: list[str]) -> list[tuple[db.Cell, bool]]:
    """(cell, mirrored about y) left to right: one walk through every abutment of ``abutments``,
    starting and ending with the first kit neighbour."""
    return [(ly.cell(n), m) for n, m in walk(abutments(erla, neighbours), (neighbours[0], False))]


def place(x: int, y: int, w: int, flip: bool, mirror: bool) -> db.Trans:
    """The transformation that puts a cell `w` wide with its prBoundary's lower left corner
    at (x, y) of its row (y: the row's origin; a row flipped about x hangs below it)."""
    if flip and mirror:
        return db.Trans(db.Trans.R180, x + w, y)
    if flip:
        return db.Trans(db.Trans.M0, x, y)
    if mirror:
        return db.Trans(db.Trans.M90, x + w, y)
    return db.Trans(db.Trans.R0, x, y)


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
    for rows_up, flip in ROW_ORIGINS:
        x = 0
        for c, mirror in seq:
            w = _width(c)
            topc.insert(db.CellInstArray(c.cell_index(), place(x, rows_up * h, w, flip, mirror)))
            x += w
    out = out or build_dir() / "gds" / f"{top}.gds"
    return write_gds(ly, out, topc), top


# ---------------------------------------------------------------- the array read back (issue 33)
class ArrayError(ValueError):
    """An abutment array GDS that cannot be read, or that lacks what the array must hold."""


# (angle in quarter turns, mirrored) of a klayout.db.Trans -> orientation (LEF/DEF words in the
# case's terms: MX flipped about x, MY mirrored about y)
ORIENT = {(0, False): "R0", (0, True): "MX", (2, True): "MY", (2, False): "R180"}


@dataclass(frozen=True)
class Placement:
    """One cell placed in the top cell of an array: its name, orientation (ORIENT, or the
    klayout text of any other transformation), prBoundary in the top cell's coordinates (dbu:
    left, bottom, right, top; None without one) and the y (dbu, top cell) of the centre of each
    rail of the template (erla.template.rail_y) as placed."""
    cell: str
    orient: str
    box: tuple[int, int, int, int] | None
    rails: tuple[tuple[str, int], ...]

    @property
    def flipped(self) -> bool:
        """Flipped about x (the cell upside down: VDD at the bottom)."""
        return self.orient in ("MX", "R180")

    @property
    def mirrored(self) -> bool:
        """Mirrored about y (the cell's left edge on the right)."""
        return self.orient in ("MY", "R180")

    def edge_facing(self, side: str) -> str:
        """The cell's own edge ("left" or "right") that faces `side` of the row."""
        other = {"left": "right", "right": "left"}[side]
        return other if self.mirrored else side

    def rail_at(self, y: int) -> str | None:
        return next((n for n, ry in self.rails if ry == y), None)


def _read(gds: Path | str, top: str) -> tuple[db.Layout, db.Cell]:
    gds = Path(gds)
    if not gds.is_file():
        raise ArrayError(f"abutment array {gds}: no such file")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise ArrayError(f"abutment array {gds}: unreadable ({e})") from e
    c = ly.cell(top)
    if c is None:
        raise ArrayError(f"abutment array {gds}: no top cell {top}")
    return ly, c


def _boundary(cell: db.Cell) -> db.Box | None:
    li = cell.layout().find_layer(*kit.layer("prBoundary", "boundary"))
    if li is None:
        return None
    b = cell.bbox_per_layer(li)
    return None if b.empty() else b


def _rail_centres() -> dict[str, int]:
    """{net: y (dbu) of its rail's centre in a cell} from the template (erla.template.rail_y)."""
    from . import template as tpl
    return {n: (dbu(tpl.rail_y(n)[0]) + dbu(tpl.rail_y(n)[1])) // 2 for n in SUPPLY_NETS}


def _placements(top: db.Cell) -> list[Placement]:
    ly = top.layout()
    centres = _rail_centres()
    out = []
    for inst in top.each_inst():
        c = ly.cell(inst.cell_index)
        b = _boundary(c)
        for t in inst.cell_inst.each_cplx_trans():
            st = t.s_trans() if t.is_ortho() and not t.is_mag() else None
            orient = ORIENT.get((st.angle, st.is_mirror()), str(t)) if st is not None else str(t)
            tb = b.transformed(t) if b is not None else None
            box = (tb.left, tb.bottom, tb.right, tb.top) if tb is not None else None
            rails = tuple((n, t.trans(db.Point(0, y)).y) for n, y in centres.items())
            out.append(Placement(c.name, orient, box, rails))
    return out


def contents(gds: Path | str, top: str) -> list[Placement]:
    """Every cell placed in the top cell `top` of the array GDS (an instance array counted once
    per element), in the order stored; a missing or unreadable file or top cell raises ArrayError."""
    ly, topc = _read(gds, top)          # ly held: the cell lives only as long as its layout
    return _placements(topc)


def _um(v: int) -> str:
    return f"{v / 1000:g}"


def _rows(ps: list[Placement]) -> list[list[Placement]]:
    """Placements with a prBoundary grouped by its y extent, bottom row first, each left to right."""
    rows: dict[tuple[int, int], list[Placement]] = {}
    for p in ps:
        rows.setdefault((p.box[1], p.box[3]), []).append(p)
    return [sorted(rows[k], key=lambda p: p.box[0]) for k in sorted(rows)]


def _name(p: Placed) -> str:
    return f"{p[0]} mirrored" if p[1] else p[0]


def _drawn(cell: db.Cell) -> dict:
    """{(layer, datatype): (its shapes merged, as polygons in dbu; its texts)} of every layer
    on which the cell (with its subcells) draws: two cells draw the same when these are equal."""
    ly = cell.layout()
    out = {}
    for li in ly.layer_indexes():
        it = cell.begin_shapes_rec(li)
        if it.at_end():
            continue
        info = ly.get_info(li)
        polys = sorted(str(p) for p in db.Region(cell.begin_shapes_rec(li)).merged().each())
        texts = sorted(str(t) for t in db.Texts(cell.begin_shapes_rec(li)).each())
        out[(info.layer, info.datatype)] = (polys, texts)
    return out


def cell_problems(ly: db.Layout, names: list[str], neighbours: list[str]) -> list[str]:
    """Per cell of the array: a rail that is not the template's (the cell's labelled Metal1 pins
    of VDD and VSS, full width, at erla.template.rail_y), a kit neighbour that differs from the
    kit GDS's cell of that name."""
    from . import measure
    from . import template as tpl
    out = []
    kit_ly = None
    for n in names:
        c = ly.cell(n)
        b = _boundary(c)
        if b is None:
            continue
        rails = measure.measure_cell(c).rails
        for net in SUPPLY_NETS:
            y0, y1 = (dbu(v) for v in tpl.rail_y(net))
            if (b.left, y0, b.right, y1) not in rails.get(net, []):
                out.append(f"cell {n}: no labelled {net} rail over its width at y {_um(y0)}..{_um(y1)} µm "
                           f"(the template's); found {[tuple(_um(v) for v in r) for r in rails.get(net, [])]}")
        if n in neighbours:
            if kit_ly is None:
                kit_ly = db.Layout()
                kit_ly.read(str(kit.path("stdcell_gds")))
            ref = kit_ly.cell(n)
            if ref is None or _drawn(c) != _drawn(ref):
                out.append(f"kit neighbour {n} is not the cell {n} of the kit's {kit.path('stdcell_gds').name}")
    return out


def row_problems(rows: list[list[Placement]], height: int) -> list[str]:
    """The rows: their number, height, orientation, stacking, x extent and shared rails."""
    out = []
    if len(rows) != ROWS:
        out.append(f"{len(rows)} row{'s' if len(rows) != 1 else ''}, not {ROWS}")
    shared = []
    for i, row in enumerate(rows):
        b, t = row[0].box[1], row[0].box[3]
        if t - b != height:
            out.append(f"row {i} (y {_um(b)}..{_um(t)} µm) is {_um(t - b)} µm tall, not one row height "
                       f"{_um(height)} µm")
        if len({p.flipped for p in row}) > 1:
            out.append(f"row {i} (y {_um(b)}..{_um(t)} µm) mixes upright cells and cells flipped about x")
        if i == 0:
            continue
        low = rows[i - 1]
        lt = low[0].box[3]
        if lt != b:
            out.append(f"rows {i - 1} and {i} do not share an edge: {'gap' if b > lt else 'overlap'} between "
                       f"y {_um(lt)} and {_um(b)} µm")
            continue
        if (low[0].box[0], low[-1].box[2]) != (row[0].box[0], row[-1].box[2]):
            out.append(f"rows {i - 1} and {i} span different x: {_um(low[0].box[0])}..{_um(low[-1].box[2])} and "
                       f"{_um(row[0].box[0])}..{_um(row[-1].box[2])} µm")
        below = {p.rail_at(b) for p in low}
        above = {p.rail_at(b) for p in row}
        if len(below) == 1 and below == above and None not in below:
            shared.append(below.pop())
        else:
            out.append(f"rows {i - 1} and {i} do not share a rail at y {_um(b)} µm: row {i - 1} has "
                       f"{'/'.join(sorted(map(str, below)))} there, row {i} {'/'.join(sorted(map(str, above)))}")
    orients = {ROW_ORIENTATIONS[1] if row[0].flipped else ROW_ORIENTATIONS[0] for row in rows}
    for o in ROW_ORIENTATIONS:
        if o not in orients:
            out.append(f"no row in orientation {o}")
    if len(rows) == ROWS and len(shared) == ROWS - 1 and set(shared) != set(SUPPLY_NETS):
        out.append(f"the rows share {' and '.join(shared)}, not both {' and '.join(SUPPLY_NETS)}")
    return out


def in_row_problems(i: int, row: list[Placement], erla: list[str], neighbours: list[str]) -> list[str]:
    """One row: cells boundary to boundary; each ERLA cell upright and mirrored about y; each
    edge of each ERLA cell against each kit neighbour; every ordered pair of ERLA cells in the
    four edge pairings (module doc)."""
    where = f"row {i} ({ROW_ORIENTATIONS[1] if row[0].flipped else ROW_ORIENTATIONS[0]}, " \
            f"y {_um(row[0].box[1])}..{_um(row[0].box[3])} µm)"
    out = []
    side: list[tuple[Placement, Placement]] = []
    for p, q in zip(row, row[1:]):
        d = q.box[0] - p.box[2]
        if d:
            out.append(f"{where}: {'gap' if d > 0 else 'overlap'} of {_um(abs(d))} µm between {p.cell} and "
                       f"{q.cell} at x {_um(p.box[2])} µm")
        else:
            side.append((p, q))
    present = {(p.cell, p.mirrored) for p in row}
    for c in erla:
        for m in (False, True):
            if (c, m) not in present:
                out.append(f"{where}: {c} never {'mirrored about y' if m else 'upright'}")
    for k in neighbours:
        if not any(p.cell == k for p in row):
            out.append(f"{where}: no kit neighbour {k}")
    touch = set()
    for p, q in side:
        touch.add((p.cell, p.edge_facing("right"), q.cell))
        touch.add((q.cell, q.edge_facing("left"), p.cell))
    for c in erla:
        for k in neighbours:
            for e in ("left", "right"):
                if (c, e, k) not in touch:
                    out.append(f"{where}: the {e} edge of {c} never abuts kit neighbour {k}")
    pairs = {((p.cell, p.mirrored), (q.cell, q.mirrored)) for p, q in side}
    for a in erla:
        for b in erla:
            for ma in (False, True):
                for mb in (False, True):
                    if ((a, ma), (b, mb)) not in pairs:
                        ea = "left" if ma else "right"
                        eb = "right" if mb else "left"
                        out.append(f"{where}: no {_name((a, ma))} | {_name((b, mb))} ({a}'s {ea} edge against "
                                   f"{b}'s {eb} edge)")
    return out


def problems(gds: Path | str, top: str, erla_cells: list[str], neighbours: list[str] | None = None) -> list[str]:
    """Every way the abutment array `top` of `gds` departs from what it must hold (module doc),
    one line each; empty: it holds everything. A file, top cell or array that cannot be read is
    a problem too (never an empty list)."""
    neighbours = KIT_NEIGHBOURS if neighbours is None else neighbours
    try:
        ly, topc = _read(gds, top)
    except ArrayError as e:
        return [str(e)]
    ps = _placements(topc)
    if not ps:
        return [f"abutment array {gds}: top cell {top} places no cell"]
    names = list(dict.fromkeys(p.cell for p in ps))
    out = [f"cell {n} is neither an ERLA cell ({', '.join(erla_cells)}) nor a kit neighbour"
           for n in names if n not in erla_cells and n not in neighbours]
    bad = [f"cell {p.cell} has no prBoundary" for p in ps if p.box is None]
    bad += [f"cell {p.cell} placed {p.orient}: not R0, MX, MY or R180" for p in ps if p.orient not in ORIENT.values()]
    if bad:                          # rows cannot be told without boundaries and plain orientations
        return out + list(dict.fromkeys(bad))
    out += cell_problems(ly, names, neighbours)
    rows = _rows(ps)
    out += row_problems(rows, dbu(template()["row_height"]))
    for i, row in enumerate(rows):
        out += in_row_problems(i, row, erla_cells, neighbours)
    return out


def check(gds: Path | str, top: str, erla_cells: list[str], neighbours: list[str] | None = None) -> None:
    """Raise ArrayError naming every problem of the array (``problems``); return when there is none."""
    probs = problems(gds, top, erla_cells, neighbours)
    if probs:
        raise ArrayError(f"abutment array {Path(gds).name} ({top}) does not hold what it must "
                         f"({len(probs)} problems): " + "; ".join(probs))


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
