"""LEF view of the ERLA cells (SPEC S-3, S-6.5), read back from each cell's GDS.

    python3 -m erla.lef            rebuild every cell's GDS (build/lef/gds/), write lef/erla_stdcell.lef
    python3 -m erla.lef check      rebuild, compare the committed LEF with the regenerated text and
                                   check it against the GDS (exit 1 with a list of problems)

Everything in a MACRO comes from the GDS, never from the generator:
- SIZE from the prBoundary (189/4) box, which must sit at the origin (ORIGIN 0 0);
- a PIN per port of cells/<cell>/cell.toml, in the order of its `ports`. A pin is the set of
  pin-purpose boxes (Metal1 8/2, Metal2 10/2) labelled by a text (8/25, 10/25) lying on them.
  Signal pins: the pin boxes exactly. Power pins (USE POWER/GROUND, SHAPE ABUTMENT): the rail
  pin boxes plus the drawn metal connected to them on the same layer (as the kit's LEF does);
- OBS: every drawn Metal1/Metal2 shape that is not in a pin;
- ANTENNAGATEAREA (with ANTENNAMODEL OXIDE1): GatPoly & Activ on the pin's net; ANTENNADIFFAREA:
  area of the Activ - GatPoly regions on the pin's net. The net is traced through
  Metal2 - Via1 - Metal1 - Cont - (GatPoly | diffusion) by overlap, as the kit's LEF states them.
The file references SITE CoreSite without defining it: read it after the kit's sg13g2_stdcell.lef.
Output is byte-stable (sorted rectangles, fixed number format).

The check (``check``) compares a LEF with the GDS: MACRO name = GDS cell name = FOREIGN, ORIGIN
at the prBoundary's lower left (0 0), SIZE = prBoundary; for every pin and layer the union of its
LEF RECTs equals the GDS pin region (no RECT off its shape, no shape left out), pins and
directions as cell.toml says, and OBS equal to the drawn metal that is not a pin.
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import build, kit
from .spec import ROOT, build_dir

LEF_PATH = ROOT / "lef" / "erla_stdcell.lef"
METALS = ("Metal1", "Metal2")           # LEF layer names are the kit's layer names
POWER = {"VDD": "POWER", "VSS": "GROUND"}
DBU = 1000                               # dbu per µm in the GDS and in this file's arithmetic


class LefError(RuntimeError):
    """A cell's GDS cannot be turned into a LEF macro (missing boundary, unlabelled pin, ...)."""


# ----------------------------------------------------------------------------- geometry
@dataclass
class CellGeom:
    """What the LEF states of one cell, read from its GDS (all in dbu)."""
    name: str
    boundary: db.Box
    pins: dict = field(default_factory=dict)        # name -> {layer: Region}
    obs: dict = field(default_factory=dict)         # layer -> Region
    gate_area: dict = field(default_factory=dict)   # pin -> dbu²
    diff_area: dict = field(default_factory=dict)   # pin -> dbu²
    directions: dict = field(default_factory=dict)  # pin -> INPUT / OUTPUT / INOUT


def _region(cell: db.Cell, name: str, purpose: str = "drawing") -> db.Region:
    ly = cell.layout()
    ln, dt = kit.layer(name, purpose)
    idx = ly.find_layer(ln, dt)
    if idx is None:
        return db.Region()
    r = db.Region()
    r.insert(cell.begin_shapes_rec(idx))      # a flat copy (the iterator form allows no indexing)
    return r


def _texts(cell: db.Cell, name: str) -> list[tuple[str, db.Point]]:
    ly = cell.layout()
    ln, dt = kit.layer(name, "text")
    idx = ly.find_layer(ln, dt)
    out = []
    if idx is None:
        return out
    it = cell.begin_shapes_rec(idx)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            out.append((t.string, db.Point(t.x, t.y)))
        it.next()
    return out


def _pin_shapes(cell: db.Cell, layer: str) -> dict:
    """{label: Region} of the pin boxes of `layer`, each labelled by a text lying on it."""
    ly = cell.layout()
    ln, dt = kit.layer(layer, "pin")
    idx = ly.find_layer(ln, dt)
    if idx is None:
        return {}
    texts = _texts(cell, layer)
    out: dict = {}
    it = cell.begin_shapes_rec(idx)
    while not it.at_end():
        poly = it.shape().polygon.transformed(it.trans())
        names = sorted({s for s, p in texts if poly.inside(p) or _on_edge(poly, p)})
        if not names:
            raise LefError(f"{cell.name}: {layer} pin shape {poly.bbox()} carries no label")
        if len(names) > 1:
            raise LefError(f"{cell.name}: {layer} pin shape {poly.bbox()} carries labels {names}")
        out.setdefault(names[0], db.Region()).insert(poly)
        it.next()
    return {k: v.merged() for k, v in out.items()}


def _on_edge(poly: db.Polygon, p: db.Point) -> bool:
    return any(e.contains(p) for e in poly.each_edge())


def _trace(layers: dict, seed_layer: str, seed: db.Region) -> dict:
    """The net touching `seed`: {layer: Region of whole merged polygons}, traced by overlap."""
    links = [("Metal2", "Via1"), ("Via1", "Metal1"), ("Metal1", "Cont"),
             ("Cont", "GatPoly"), ("Cont", "diff")]
    net = {k: db.Region() for k in layers}
    net[seed_layer] = layers[seed_layer].interacting(seed)
    changed = True
    while changed:
        changed = False
        for a, b in links + [(b, a) for a, b in links]:
            grown = (net[b] + layers[b].overlapping(net[a])).merged()
            if grown.area() != net[b].area():
                net[b] = grown
                changed = True
    return net


def read_cell(gds, name: str, definition: dict | None = None) -> CellGeom:
    """Read cell `name` from `gds` into what its LEF macro states."""
    ly = db.Layout()
    ly.read(str(gds))
    if abs(ly.dbu - 1.0 / DBU) > 1e-12:
        raise LefError(f"{gds}: dbu {ly.dbu} µm, expected {1.0 / DBU}")
    cell = ly.cell(name)
    if cell is None:
        raise LefError(f"{gds} holds no cell named {name} (the GDS cell name must equal the MACRO name)")
    d = definition if definition is not None else build.definition(name)
    bnd = _region(cell, "prBoundary", "boundary")
    if bnd.count() != 1 or not bnd.is_box():
        raise LefError(f"{name}: expected one prBoundary box, found {bnd.count()} shapes")
    g = CellGeom(name=name, boundary=bnd.bbox())
    if g.boundary.left != 0 or g.boundary.bottom != 0:
        raise LefError(f"{name}: prBoundary {g.boundary} does not start at the origin")

    drawn = {m: _region(cell, m).merged() for m in METALS}
    ports = list(d.get("inputs", [])) + list(d.get("outputs", []))
    for p in d.get("inputs", []):
        g.directions[p] = "INPUT"
    for p in d.get("outputs", []):
        g.directions[p] = "OUTPUT"
    for p in POWER:
        g.directions[p] = "INOUT"
    for m in METALS:
        for label, shapes in _pin_shapes(cell, m).items():
            if label not in g.directions:
                raise LefError(f"{name}: {m} pin shape labelled {label}, which is no port of "
                               f"cell.toml ({ports}) nor a rail")
            off = shapes - drawn[m]
            if not off.is_empty():
                raise LefError(f"{name}: {m} pin shape {label} not covered by {m} drawing: {off.bbox()}")
            region = drawn[m].interacting(shapes) if label in POWER else shapes
            g.pins.setdefault(label, {})[m] = region.merged()
    missing = [p for p in ports + list(POWER) if p not in g.pins]
    if missing:
        raise LefError(f"{name}: no labelled pin shape for {missing}")
    for m in METALS:
        obs = drawn[m].dup()
        for layers in g.pins.values():
            if m in layers:
                obs -= layers[m]
        if not obs.is_empty():
            g.obs[m] = obs.merged()

    act = _region(cell, "Activ").merged()
    poly = _region(cell, "GatPoly").merged()
    layers = {"Metal1": drawn["Metal1"], "Metal2": drawn["Metal2"],
              "Via1": _region(cell, "Via1").merged(), "Cont": _region(cell, "Cont").merged(),
              "GatPoly": poly, "diff": (act - poly).merged()}
    for p in ports:
        lay = "Metal1" if "Metal1" in g.pins[p] else "Metal2"
        net = _trace(layers, lay, g.pins[p][lay])
        g.gate_area[p] = (net["GatPoly"] & act).area()
        g.diff_area[p] = net["diff"].area()
    return g


def rects(region: db.Region) -> list[db.Box]:
    """A Manhattan region as sorted, non-overlapping boxes (horizontal slabs joined vertically)."""
    boxes = []
    for poly in region.merged().each():
        if not poly.is_box() and any(e.dx() and e.dy() for e in poly.each_edge()):
            raise LefError(f"non-Manhattan shape {poly}")
        for piece in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            boxes.append(piece.bbox())
    # join boxes with the same x span that abut in y
    boxes.sort(key=lambda b: (b.left, b.right, b.bottom))
    out: list[db.Box] = []
    for b in boxes:
        if out and out[-1].left == b.left and out[-1].right == b.right and out[-1].top == b.bottom:
            out[-1] = db.Box(b.left, out[-1].bottom, b.right, b.top)
        else:
            out.append(b)
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))


# ----------------------------------------------------------------------------- writing
def num(v_dbu: int) -> str:
    """dbu -> µm text as the kit writes it: '0', '3.56', '-0.22'."""
    s = f"{v_dbu / DBU:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def area(v_dbu2: int) -> str:
    s = f"{v_dbu2 / DBU ** 2:.6f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def _rect_lines(layers: dict, indent: str) -> list[str]:
    out = []
    for m in METALS:
        if m not in layers:
            continue
        out.append(f"{indent}LAYER {m} ;")
        for b in rects(layers[m]):
            out.append(f"{indent}  RECT {num(b.left)} {num(b.bottom)} {num(b.right)} {num(b.top)} ;")
    return out


def macro_text(g: CellGeom, definition: dict | None = None) -> str:
    d = definition if definition is not None else build.definition(g.name)
    w, h = g.boundary.width(), g.boundary.height()
    site = d.get("site", "CoreSite")
    L = [f"MACRO {g.name}",
         "  CLASS CORE ;",
         "  ORIGIN 0 0 ;",
         f"  FOREIGN {g.name} 0 0 ;",
         f"  SIZE {num(w)} BY {num(h)} ;",
         "  SYMMETRY X Y ;",
         f"  SITE {site} ;"]
    order = build.port_order(d)                 # cell.toml's ports: the order of every view
    for p in order:
        L.append(f"  PIN {p}")
        L.append(f"    DIRECTION {g.directions[p]} ;")
        if p in POWER:
            L.append(f"    USE {POWER[p]} ;")
            L.append("    SHAPE ABUTMENT ;")
        else:
            L.append("    USE SIGNAL ;")
            lay = "Metal1" if "Metal1" in g.pins[p] else "Metal2"
            if g.diff_area.get(p):
                L.append(f"    ANTENNADIFFAREA {area(g.diff_area[p])} LAYER {lay} ;")
            if g.gate_area.get(p):
                L.append("    ANTENNAMODEL OXIDE1 ;")
                L.append(f"      ANTENNAGATEAREA {area(g.gate_area[p])} LAYER {lay} ;")
        L.append("    PORT")
        L += _rect_lines(g.pins[p], "      ")
        L.append("    END")
        L.append(f"  END {p}")
    if g.obs:
        L.append("  OBS")
        L += _rect_lines(g.obs, "    ")
        L.append("  END")
    L.append(f"END {g.name}")
    return "\n".join(L) + "\n"


HEADER = """\
# ERLA standard cells for IHP SG13G2 (generated by erla/lef.py from each cell's GDS; do not edit).
# Read after the kit's sg13g2_tech.lef and sg13g2_stdcell.lef (SITE CoreSite is defined there).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

"""


def lef_text(gds_by_cell: dict) -> str:
    """The whole LEF for {cell: gds path}, cells in name order."""
    parts = [HEADER]
    for name in sorted(gds_by_cell):
        parts.append(macro_text(read_cell(gds_by_cell[name], name)))
        parts.append("\n")
    parts.append("END LIBRARY\n")
    return "".join(parts)


def run_dir() -> Path:
    d = build_dir() / "lef"
    d.mkdir(parents=True, exist_ok=True)
    return d


def build_all(cells=None, out_dir: Path | None = None) -> dict:
    """Build every cell's GDS into build/lef/gds/ (own copy, byte-equal to build/gds/)."""
    out_dir = out_dir or run_dir() / "gds"
    return {n: build.build_gds(n, out_dir / f"{n}.gds") for n in (cells or build.cell_names())}


def generate(out: Path = LEF_PATH, gds_by_cell: dict | None = None) -> Path:
    text = lef_text(gds_by_cell or build_all())
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


# ----------------------------------------------------------------------------- reading and checking
def parse(text: str) -> dict:
    """Macros of a LEF text: {name: {'class','origin','foreign','size','site','symmetry',
    'pins': {pin: {'direction','use','shape','antenna': [...], 'rects': {layer: [Box dbu]}}},
    'obs': {layer: [Box dbu]}}}. Enough for this project's LEF and the kit's."""
    toks = re.findall(r'"[^"]*"|;|[^\s;]+', re.sub(r"#[^\n]*", "", text))
    macros: dict = {}
    i = 0

    def stmt(j):
        k = toks.index(";", j)
        return toks[j:k], k + 1

    def dbu(x):
        return round(float(x) * DBU)

    def geometry(j, end_word):
        out: dict = {}
        layer = None
        while True:
            t = toks[j]
            if t == "END":
                return out, j + 1
            s, j = stmt(j)
            if s[0] == "LAYER":
                layer = s[1]
                out.setdefault(layer, [])
            elif s[0] == "RECT":
                v = [dbu(x) for x in s[1:] if x not in ("MASK",)][-4:]
                out[layer].append(db.Box(*v))
            elif s[0] == "POLYGON":
                raise LefError(f"POLYGON in {end_word}: not supported by this reader")

    while i < len(toks):
        if toks[i] == "PROPERTYDEFINITIONS":        # holds the word MACRO: skip the block
            while not (toks[i] == "END" and toks[i + 1] == "PROPERTYDEFINITIONS"):
                i += 1
            i += 2
            continue
        if toks[i] != "MACRO":
            i += 1
            continue
        name = toks[i + 1]
        m = {"pins": {}, "obs": {}, "origin": None, "size": None, "foreign": None}
        i += 2
        while not (toks[i] == "END" and toks[i + 1] == name):
            t = toks[i]
            if t == "PIN":
                pname = toks[i + 1]
                pin = {"rects": {}, "antenna": []}
                i += 2
                while not (toks[i] == "END" and toks[i + 1] == pname):
                    if toks[i] == "PORT":
                        g, i = geometry(i + 1, f"PIN {pname}")
                        for k, v in g.items():
                            pin["rects"].setdefault(k, []).extend(v)
                        continue
                    s, i = stmt(i)
                    key = s[0].lower()
                    if key in ("direction", "use", "shape"):
                        pin[key] = s[1]
                    elif key.startswith("antenna"):
                        pin["antenna"].append(" ".join(s))
                i += 2
                m["pins"][pname] = pin
                continue
            if t == "OBS":
                g, i = geometry(i + 1, "OBS")
                for k, v in g.items():
                    m["obs"].setdefault(k, []).extend(v)
                continue
            s, i = stmt(i)
            key = s[0].lower()
            if key == "origin":
                m["origin"] = (dbu(s[1]), dbu(s[2]))
            elif key == "size":
                m["size"] = (dbu(s[1]), dbu(s[3]))
            elif key == "foreign":
                m["foreign"] = s[1]
                m["foreign_at"] = (dbu(s[2]), dbu(s[3])) if len(s) >= 4 else (0, 0)
            elif key in ("class", "site"):
                m[key] = s[1]
            elif key == "symmetry":
                m["symmetry"] = s[1:]
        i += 2
        macros[name] = m
    return macros


def _box_region(boxes) -> db.Region:
    r = db.Region()
    for b in boxes:
        r.insert(b)
    return r.merged()


def _um2(r: db.Region) -> str:
    return f"{r.area() / DBU ** 2:.6f} µm² at {r.bbox()}"


def _moved(lef_r: db.Region, gds_r: db.Region) -> str:
    """'; ... moved by (dx, dy) µm' when the LEF RECTs are the GDS shape translated, else ''."""
    if lef_r.is_empty() or gds_r.is_empty():
        return ""
    d = lef_r.bbox().p1 - gds_r.bbox().p1
    if (gds_r.moved(d) ^ lef_r).is_empty():
        return f"; the RECTs are the GDS shape moved by ({num(d.x)}, {num(d.y)}) µm"
    return ""


def check_macro(m: dict, g: CellGeom, definition: dict | None = None) -> list[str]:
    """Problems of one parsed MACRO against the geometry read from the GDS ([] = clean)."""
    d = definition if definition is not None else build.definition(g.name)
    P = []
    n = g.name
    if m.get("foreign") != n:
        P.append(f"{n}: FOREIGN {m.get('foreign')} is not the GDS cell name {n}")
    if m.get("origin") != (-g.boundary.left, -g.boundary.bottom):
        P.append(f"{n}: ORIGIN {m.get('origin')} dbu is not the prBoundary origin "
                 f"{(-g.boundary.left, -g.boundary.bottom)}")
    if m.get("foreign_at", (0, 0)) != (0, 0):
        P.append(f"{n}: FOREIGN offset {m.get('foreign_at')} is not 0 0")
    if m.get("size") != (g.boundary.width(), g.boundary.height()):
        P.append(f"{n}: SIZE {m.get('size')} dbu is not the prBoundary {g.boundary.width()} x "
                 f"{g.boundary.height()}")
    if m.get("class") != "CORE":
        P.append(f"{n}: CLASS {m.get('class')} is not CORE")
    want = set(g.pins)
    have = set(m["pins"])
    for p in sorted(want - have):
        P.append(f"{n}: GDS pin {p} has no LEF PIN")
    for p in sorted(have - want):
        P.append(f"{n}: LEF PIN {p} has no labelled pin shape in the GDS")
    for p in sorted(want & have):
        lp = m["pins"][p]
        if lp.get("direction") != g.directions[p]:
            P.append(f"{n}: PIN {p} DIRECTION {lp.get('direction')}, cell.toml says {g.directions[p]}")
        use = POWER.get(p, "SIGNAL")
        if lp.get("use") != use:
            P.append(f"{n}: PIN {p} USE {lp.get('use')}, expected {use}")
        for lay in sorted(set(lp["rects"]) | set(g.pins[p])):
            lef_r = _box_region(lp["rects"].get(lay, []))
            gds_r = g.pins[p].get(lay, db.Region())
            what = "pin shape" if p not in POWER else "rail and the metal connected to it"
            off = lef_r - gds_r
            if not off.is_empty():
                P.append(f"{n}: PIN {p} {lay} RECTs lie off the GDS {lay} {what} {p}: {_um2(off)}"
                         f"{_moved(lef_r, gds_r)}")
            left = gds_r - lef_r
            if not left.is_empty():
                P.append(f"{n}: GDS {lay} {what} {p} is not covered by LEF PIN {p}: {_um2(left)}")
    for lay in sorted(set(m["obs"]) | set(g.obs)):
        lef_r = _box_region(m["obs"].get(lay, []))
        gds_r = g.obs.get(lay, db.Region())
        if not (lef_r ^ gds_r).is_empty():
            P.append(f"{n}: OBS {lay} differs from the GDS {lay} that is no pin: {_um2(lef_r ^ gds_r)}")
    return P


def check(text: str, gds_by_cell: dict) -> list[str]:
    """Problems of a LEF text against {cell: gds path}: [] when every check passes."""
    macros = parse(text)
    P = []
    for name in sorted(gds_by_cell):
        if name not in macros:
            P.append(f"{name}: no MACRO {name} in the LEF")
            continue
        try:
            g = read_cell(gds_by_cell[name], name)
        except LefError as e:
            P.append(f"{name}: GDS unusable: {e}")
            continue
        P += check_macro(macros[name], g)
    for name in sorted(set(macros) - set(gds_by_cell)):
        P.append(f"MACRO {name} has no ERLA cell GDS")
    return P


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", nargs="?", default="write", choices=["write", "check"])
    ap.add_argument("--lef", type=Path, default=LEF_PATH)
    a = ap.parse_args(argv)
    try:
        gds = build_all()
        if a.what == "write":
            print(generate(a.lef, gds))
            return 0
        fresh = lef_text(gds)
        P = [] if a.lef.is_file() else [f"{a.lef} does not exist"]
        if not P and a.lef.read_text() != fresh:
            (run_dir() / "regenerated.lef").write_text(fresh)
            P.append(f"{a.lef} differs from the regenerated LEF ({run_dir() / 'regenerated.lef'})")
        if a.lef.is_file():
            P += check(a.lef.read_text(), gds)
        for p in P:
            print(p)
        print("LEF check:", "FAIL" if P else "pass")
        return 1 if P else 0
    except kit.NoKit as e:
        print(e, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
