"""ERLA's own PCells, drawn with klayout.db: ``mos``, ``contact`` and ``via``.

Each is a small typed function that draws into a given cell at a given place (µm at the API,
integer dbu inside) and returns the coordinates a generator needs to wire it. Rule values are
read from the kit (erla.kit.rule), never retyped. No kit PCell is used.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as db

from . import kit
from .geom import add_box, box, dbu, snap

CONT = "Cont"


def r(name: str) -> float:
    return kit.rule(name)


def grow_to_area(b: tuple, area: float, axis: str) -> tuple:
    """Lengthen box b = (x0, y0, x1, y1) µm symmetrically along `axis` ('x' or 'y') to `area` µm²."""
    x0, y0, x1, y1 = b
    if (x1 - x0) * (y1 - y0) >= area - 1e-9:
        return b
    if axis == "x":
        half = math.ceil((area / (y1 - y0) - (x1 - x0)) / 2 / 0.005 - 1e-6) * 0.005
        return (snap(x0 - half), y0, snap(x1 + half), y1)
    half = math.ceil((area / (x1 - x0) - (y1 - y0)) / 2 / 0.005 - 1e-6) * 0.005
    return (x0, snap(y0 - half), x1, snap(y1 + half))


def cont_pitch() -> float:
    return r("Cnt.a") + r("Cnt.b")


def n_cont(length: float, enclosure: float) -> int:
    """How many Cont fit in a line of `length` µm with `enclosure` µm at each end."""
    room = length - 2 * enclosure + 1e-9
    return max(1, int(math.floor((room - r("Cnt.a")) / cont_pitch())) + 1) if room >= r("Cnt.a") else 0


def cont_column(cell: db.Cell, xc: float, y0: float, y1: float, enclosure: float) -> list[float]:
    """Cont squares centred on x = xc, spread evenly between y0 and y1 (µm) keeping `enclosure`.

    Returns the centre y of each contact (on grid)."""
    a = r("Cnt.a")
    n = n_cont(y1 - y0, enclosure)
    if n == 0:
        raise ValueError(f"no room for a contact in {y1 - y0:.3f} µm")
    lo, hi = y0 + enclosure + a / 2, y1 - enclosure - a / 2
    ys = [snap(lo + (hi - lo) * i / (n - 1)) if n > 1 else snap((lo + hi) / 2) for i in range(n)]
    for y in ys:
        add_box(cell, CONT, box(snap(xc - a / 2), snap(y - a / 2), snap(xc - a / 2) + a, snap(y - a / 2) + a))
    return ys


@dataclass
class Mos:
    """What a generator needs of a drawn transistor (µm)."""
    kind: str
    w: float
    l: float
    fingers: int
    gates: list = field(default_factory=list)      # (x0, x1) of each gate
    sd: list = field(default_factory=list)         # x centre of each source/drain column, left to right
    active: tuple = ()                             # (x0, y0, x1, y1)
    poly: tuple = ()                               # (y0, y1) of the gate lines
    m1: list = field(default_factory=list)         # (x0, y0, x1, y1) Metal1 strip over each column


def mos_width(fingers: int, l: float) -> float:
    """Activ width of a `fingers` device: contact columns on both sides of every gate."""
    col = r("Cnt.a") + 2 * r("Cnt.f")
    return fingers * l + (fingers + 1) * col - 2 * r("Cnt.f") + 2 * r("Cnt.c")


def mos(cell: db.Cell, kind: str, x0: float, y0: float, w: float, l: float = 0.13,
        fingers: int = 1, m1: bool = True) -> Mos:
    """Draw an LV MOSFET with its lower-left Activ corner at (x0, y0).

    kind: 'nmos' or 'pmos' (pmos needs pSD and NWell from the template around it).
    w: width per finger, l: gate length, µm. A contact column (Cont, with a Metal1 strip
    over it unless m1 is False) sits on every source/drain; the gates are straight GatPoly
    lines with the end cap Gat.c past the Activ on both ends.
    """
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"kind must be nmos or pmos, not {kind!r}")
    if w < r("Act.a") or l < r("Gat.a") or fingers < 1:
        raise ValueError(f"w={w} l={l} fingers={fingers} under the kit's minimum")
    a, cf, cc = r("Cnt.a"), r("Cnt.f"), r("Cnt.c")
    width = mos_width(fingers, l)
    add_box(cell, "Activ", box(x0, y0, snap(x0 + width), snap(y0 + w)))
    m = Mos(kind, w, l, fingers, active=(x0, y0, snap(x0 + width), snap(y0 + w)))
    ext = r("Gat.c")
    _, py0, _, py1 = grow_to_area((0, snap(y0 - ext), l, snap(y0 + w + ext)), r("Gat.e"), "y")
    m.poly = (py0, py1)
    x = x0 + cc
    for i in range(fingers + 1):
        xc = snap(x + a / 2)
        m.sd.append(xc)
        cont_column(cell, xc, y0, y0 + w, cc)
        x += a + cf
        if i < fingers:
            gx0, gx1 = snap(x), snap(x + l)
            add_box(cell, "GatPoly", box(gx0, m.poly[0], gx1, m.poly[1]))
            m.gates.append((gx0, gx1))
            x += l + cf
    if m1:
        cap = r("M1.c1")
        ys = [snap(y0 + cc), snap(y0 + w - cc)]
        for xc in m.sd:
            s = grow_to_area((snap(xc - a / 2), ys[0] - cap, snap(xc - a / 2) + a, ys[1] + cap), r("M1.d"), "y")
            add_box(cell, "Metal1", box(*s))
            m.m1.append(s)
    return m


def contact(cell: db.Cell, xc: float, yc: float, on: str = "GatPoly", nx: int = 1, ny: int = 1,
            m1_cap: str = "x", m1_area: bool = True) -> tuple:
    """An nx × ny Cont array centred at (xc, yc) on `on` ('GatPoly' or 'Activ'), with the
    enclosing bottom layer and a Metal1 pad. m1_cap: the direction of the Metal1 end caps
    (M1.c1), 'x' or 'y'. m1_area False: the pad is only the Cont plus its end caps (the caller
    joins it to a wire that brings the area, M1.d). Returns the Metal1 pad (x0, y0, x1, y1) in µm."""
    if on not in ("GatPoly", "Activ"):
        raise ValueError("contact on GatPoly or Activ")
    a, p = r("Cnt.a"), cont_pitch()
    sx, sy = a + (nx - 1) * p, a + (ny - 1) * p
    cx0, cy0 = snap(xc - sx / 2), snap(yc - sy / 2)
    for i in range(nx):
        for j in range(ny):
            add_box(cell, CONT, box(snap(cx0 + i * p), snap(cy0 + j * p), snap(cx0 + i * p) + a, snap(cy0 + j * p) + a))
    enc, min_area = (r("Cnt.d"), r("Gat.e")) if on == "GatPoly" else (r("Cnt.c"), r("Act.d"))
    bottom = (snap(cx0 - enc), snap(cy0 - enc), snap(cx0 + sx + enc), snap(cy0 + sy + enc))
    add_box(cell, on, box(*grow_to_area(bottom, min_area, m1_cap)))
    cap = r("M1.c1")
    ex, ey = (cap, 0.0) if m1_cap == "x" else (0.0, cap)
    pad = (snap(cx0 - ex), snap(cy0 - ey), snap(cx0 + sx + ex), snap(cy0 + sy + ey))
    if m1_area:
        pad = grow_to_area(pad, r("M1.d"), "y" if m1_cap == "x" else "x")
    add_box(cell, "Metal1", box(*pad))
    return pad


def via(cell: db.Cell, xc: float, yc: float, cap: str = "y") -> tuple:
    """A Via1 centred at (xc, yc) with Metal1 and Metal2 pads (V1.c on the sides, V1.c1 on the
    ends along `cap`). Returns the Metal2 pad (x0, y0, x1, y1) in µm."""
    a = r("V1.a")
    side, end = r("V1.c"), r("V1.c1")
    vx0, vy0 = snap(xc - a / 2), snap(yc - a / 2)
    add_box(cell, "Via1", box(vx0, vy0, vx0 + a, vy0 + a))
    ex, ey = (end, side) if cap == "x" else (side, end)
    pads = []
    for layer, min_w, min_area in (("Metal1", r("M1.a"), r("M1.d")), ("Metal2", r("Mn.a"), r("Mn.d"))):
        hx = max(a / 2 + ex, min_w / 2)
        hy = max(a / 2 + ey, min_w / 2)
        # lengthen along the end-cap direction until the pad meets the minimum area
        if cap == "x":
            hx = max(hx, math.ceil(min_area / (2 * hy) / 0.01) * 0.005)
        else:
            hy = max(hy, math.ceil(min_area / (2 * hx) / 0.01) * 0.005)
        pad = (snap(xc - hx), snap(yc - hy), snap(xc + hx), snap(yc + hy))
        add_box(cell, layer, box(*pad))
        pads.append(pad)
    return pads[1]


@dataclass
class Chain:
    """What a generator needs of a drawn diffusion chain (µm)."""
    kind: str
    active: tuple = ()                             # (x0, y0, x1, y1)
    gates: dict = field(default_factory=dict)      # x centre -> (x0, x1) of each gate
    conts: dict = field(default_factory=dict)      # x centre -> [y centre of each Cont]


def chain(cell: db.Cell, kind: str, y0: float, w: float, columns: list, l: float = 0.13,
          m1: bool = True) -> Chain:
    """A diffusion strip of several LV MOSFETs in series, sharing their source/drain columns.

    columns, left to right: ("c", x, where) a contacted column at x centre, where = "low" (one
    Cont at the bottom of the Activ), "high" (one at the top) or "all" (as many as fit);
    ("g", x) a gate at x centre; ("b", x) a bare (uncontacted) node between two stacked gates.
    The chain starts and ends with a contacted column. Only the gates over the Activ (plus the
    kit's end cap Gat.c on both sides) are drawn; the generator extends them. Rule values come
    from the kit; a column too close to its neighbour raises. m1: a Metal1 strip over each
    contacted column (end caps M1.c1 along y, area M1.d); False when the generator draws its own."""
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"kind must be nmos or pmos, not {kind!r}")
    if w < r("Act.a") or l < r("Gat.a"):
        raise ValueError(f"w={w} l={l} under the kit's minimum")
    if not columns or columns[0][0] != "c" or columns[-1][0] != "c":
        raise ValueError("a chain starts and ends with a contacted column")
    a, cf, cc = r("Cnt.a"), r("Cnt.f"), r("Cnt.c")
    ch = Chain(kind)
    x0 = snap(columns[0][1] - a / 2 - cc)
    x1 = snap(columns[-1][1] + a / 2 + cc)
    add_box(cell, "Activ", box(x0, y0, x1, snap(y0 + w)))
    ch.active = (x0, y0, x1, snap(y0 + w))
    for (k0, xa, *_), (k1, xb, *_) in zip(columns, columns[1:]):
        if "g" not in (k0, k1):
            raise ValueError(f"two source/drain columns at x {xa} and {xb} with no gate between")
        if "c" in (k0, k1):
            need = a / 2 + cf + l / 2          # Cont to gate (Cnt.f)
        elif k0 == k1 == "g":
            need = r("Gat.b") + l              # two gates, nothing between
        else:
            need = (r("Gat.b") + l) / 2        # gate to the middle of a bare node
        if xb - xa < need - 1e-9:
            raise ValueError(f"columns at x {xa} and {xb} closer than {need} µm")
    cap = r("Gat.c")
    for col in columns:
        k, x = col[0], col[1]
        if k == "g":
            g = (snap(x - l / 2), snap(x + l / 2))
            add_box(cell, "GatPoly", box(*grow_to_area((g[0], snap(y0 - cap), g[1], snap(y0 + w + cap)),
                                                      r("Gat.e"), "y")))
            ch.gates[x] = g
        elif k == "c":
            where = col[2] if len(col) > 2 else "all"
            if where == "all":
                ys = cont_column(cell, x, y0, snap(y0 + w), cc)
            elif where in ("low", "high"):
                yc = snap(y0 + cc + a / 2) if where == "low" else snap(y0 + w - cc - a / 2)
                ys = cont_column(cell, x, snap(yc - a / 2 - cc), snap(yc + a / 2 + cc), cc)
            else:
                raise ValueError(f"contact placement {where!r}: low, high or all")
            ch.conts[x] = ys
            if m1:
                c1 = r("M1.c1")
                strip = (snap(x - a / 2), snap(min(ys) - a / 2 - c1), snap(x + a / 2), snap(max(ys) + a / 2 + c1))
                add_box(cell, "Metal1", box(*grow_to_area(strip, r("M1.d"), "y")))
        elif k != "b":
            raise ValueError(f"column kind {k!r}: c, g or b")
    return ch
