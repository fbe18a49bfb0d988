"""Damaged copies of a generated cell, from the recipes in tests/cases/damaged_layout.toml.

Every check ERLA runs must catch its damaged copy (SPEC S-6.7). The recipes are data; this
module only knows the operations: bar_beside_pin, remove_cont_on, swap_pins, cut_site (a layer
erased inside the boxes named in CUTS, placed from the cell generator's coordinates), reframe
(the cell redrawn in a template of another width), set_edge (a front-end edge pulled in to a rule
value, tests/cases/damaged_feol.toml) and box_beside_gate (an extra box beside the gate, as the
issue 27 case draws it); box_at (a box at given coordinates, as the issue 33 case draws it).
"""
from __future__ import annotations

import fnmatch
import tomllib
from pathlib import Path

import klayout.db as db

from erla import build, kit, template
from erla.geom import add_box, box, li, new_layout, snap, write_gds
from erla.spec import ROOT
from erla.spec import template as template_numbers

RECIPES = ROOT / "tests" / "cases" / "damaged_layout.toml"
FEOL = ROOT / "tests" / "cases" / "damaged_feol.toml"       # front-end copies, DRC only


def recipes(path: Path = RECIPES) -> dict:
    with open(path, "rb") as f:
        return tomllib.load(f)


def bar_beside_pin(cell: db.Cell, pin: str, gap_rule: str, gap_delta: float,
                   yc: float | None = None) -> None:
    """A legal Metal1 bar (M1.a wide, M1.d area) right of `pin`, at gap = rule + delta, centred
    on the pin's middle or on y = `yc` µm (where a dense cell has room for it only as a widening
    of the Metal1 beside it)."""
    b = template.pin_boxes(cell)[pin][0]
    um = cell.layout().dbu
    x0 = snap(b.right * um + kit.rule(gap_rule) + gap_delta)
    w = kit.rule("M1.a")
    h = snap(kit.rule("M1.d") / w + 0.05)
    yc = snap(b.center().y * um if yc is None else yc)
    add_box(cell, "Metal1", box(x0, snap(yc - h / 2), snap(x0 + w), snap(yc + h / 2)))


def remove_cont_on(cell: db.Cell, layer: str) -> int:
    """Remove every Cont that sits on `layer` (e.g. the only contact of the gate)."""
    ly = cell.layout()
    region = db.Region(cell.shapes(li(ly, layer)))
    cont = cell.shapes(li(ly, "Cont"))
    gone = [s for s in cont.each() if region.interacting(db.Region(s.box)).count()]
    if not gone:
        raise ValueError(f"no Cont on {layer} in {cell.name}")
    for s in gone:
        cont.erase(s)
    return len(gone)


def swap_pins(cell: db.Cell, pins: list) -> None:
    """Swap the labels of two pins (each label moves to the other pin's box)."""
    a, b = pins
    texts = [s for s in cell.shapes(li(cell.layout(), "Metal1", "text")).each() if s.is_text()]
    for t in texts:
        if t.text_string in (a, b):
            t.text_string = b if t.text_string == a else a


# Named cuts a damaged copy makes, per cell, from its generator's own coordinates: the layer and
# the boxes (µm) whose shapes of that layer are erased. Removing a Cont opens a connection without
# leaving a DRC fault behind.
def _tgff_cuts(g) -> dict:
    return {
        # the clock inverter's output (ckb) reaches the ckb track only through this Cont
        "ckb_driver": {"layer": "Cont", "boxes": [(snap(g.XP - 0.1), g.TRACK_CONT[0] - 0.1,
                                                   snap(g.XP + 0.1), g.TRACK_CONT[0] + 0.1)]},
        # the master inverter's gate takes m only through its two Cont: without them m is open
        "master_node": {"layer": "Cont", "boxes": [
            (snap(g.X["m5"] - 0.1), g.INV_PAD_LO - 0.1, snap(g.X["m5"] + 0.1), g.INV_PAD_LO + 0.1),
            (snap(g.X["m5"] - 0.1), g.INV_PAD_HI - 0.1, snap(g.X["m5"] + 0.1), g.INV_PAD_HI + 0.1)]},
    }


CUTS = {"erla_tgff_1": _tgff_cuts}


def cut_site(cell: db.Cell, site: str) -> float:
    """Open the connection named `site` in ``CUTS`` for the cell: erase the site's layer
    (e.g. Cont, Metal1) inside its boxes (µm), as a klayout.db Region op (the layer's shapes NOT
    the boxes). Returns the area cut (µm²). A site that is not named, a cut that removes nothing,
    or one that would have to reach into a subcell raises."""
    ly = cell.layout()
    cuts = CUTS[cell.name](build.generator(cell.name))
    if site not in cuts:
        raise KeyError(f"{cell.name} has no cut site {site!r}; its sites: {', '.join(cuts)}")
    layer = li(ly, cuts[site]["layer"])
    cut = db.Region([box(*b) for b in cuts[site]["boxes"]])
    if not (db.Region(cell.begin_shapes_rec(layer)) - db.Region(cell.shapes(layer))).interacting(cut).is_empty():
        raise ValueError(f"cut {site}: {cuts[site]['layer']} of a subcell lies under the cut boxes")
    before = db.Region(cell.shapes(layer))
    after = before - cut
    gone = (before - after).area() * ly.dbu ** 2
    if gone <= 0:
        raise ValueError(f"cut {site}: no {cuts[site]['layer']} of {cell.name} inside {cuts[site]['boxes']}")
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(after)
    return gone


def _key(s: db.Shape) -> str:
    return str(s.text) if s.is_text() else f"{s.polygon}"


def reframe(cell: db.Cell, sites: int) -> None:
    """Redraw the cell's template `sites` wide: every shape the template draws for the cell's
    present width (erla.template.frame, identical shape on identical layer) is erased, then the
    frame is drawn again at the new width. The devices and wiring stay where they are; the new
    sites are empty."""
    ly = cell.layout()
    pb = li(ly, "prBoundary", "boundary")
    w = db.Region(cell.shapes(pb)).bbox().width() * ly.dbu
    old = round(w / template_numbers()["site_width"])
    scratch = ly.create_cell(f"{cell.name}_old_frame")
    template.frame(scratch, old)
    for idx in ly.layer_indexes():
        drawn = {_key(s) for s in scratch.shapes(idx).each()}
        if not drawn:
            continue
        shapes = cell.shapes(idx)
        hit = [s for s in shapes.each() if _key(s) in drawn]
        if len(hit) < len(drawn):
            raise ValueError(f"reframe: {cell.name} lacks template shapes of {ly.get_info(idx)}")
        for s in hit:
            shapes.erase(s)
    ly.delete_cell(scratch.cell_index())
    template.frame(cell, sites)


def _piece(cell: db.Cell, layer: str, at: tuple) -> db.Polygon:
    """The merged shape of `layer` (the cell's own shapes, not a subcell's) that holds the point
    `at` (µm); none or several raise."""
    ly = cell.layout()
    pt = db.Point(round(at[0] / ly.dbu), round(at[1] / ly.dbu))
    hits = [p for p in db.Region(cell.shapes(li(ly, layer))).merged().each() if p.inside(pt)]
    if len(hits) != 1:
        raise ValueError(f"{len(hits)} {layer} shapes of {cell.name} itself hold {at}")
    return hits[0]


SIDES = {"left": -1, "bottom": -1, "right": 1, "top": 1}     # outward sign of each edge


def edge_gap(cell: db.Cell, layer: str, at: list, side: str, ref_layer: str) -> float:
    """How far (µm) the `side` edge of the `layer` shape holding `at` lies outside the same edge
    of the `ref_layer` shape holding `at` (an enclosure, or an end cap)."""
    um = cell.layout().dbu
    piece, ref = _piece(cell, layer, at).bbox(), _piece(cell, ref_layer, at).bbox()
    return (getattr(piece, side) - getattr(ref, side)) * SIDES[side] * um


def set_edge(cell: db.Cell, layer: str, at: list, side: str, ref_layer: str, rule: str, delta: float) -> float:
    """Pull the `side` edge ("left", "right", "bottom", "top") of the `layer` shape that holds the
    point `at` (µm) in, so that it lies rule + delta (µm; the kit's rule value) outside the same
    edge of the `ref_layer` shape holding `at`: an enclosure or end cap set just past or exactly
    at its rule. The strip between the old and the new edge is cut across the shape; moving the
    edge out, or not at all, raises. Returns the distance moved (µm)."""
    ly = cell.layout()
    um = ly.dbu
    piece, ref = _piece(cell, layer, at).bbox(), _piece(cell, ref_layer, at).bbox()
    d = round((kit.rule(rule) + delta) / um)
    sign = SIDES[side]
    old, new = getattr(piece, side), getattr(ref, side) + sign * d
    moved = (old - new) * sign
    if moved <= 0:
        raise ValueError(f"{layer} {side} edge of {cell.name} at {old * um:g} µm: setting it {kit.rule(rule) + delta:g} µm "
                         f"past {ref_layer} ({new * um:g} µm) would not pull it in")
    if side in ("left", "right"):
        strip = db.Box(min(old, new), piece.bottom, max(old, new), piece.top)
    else:
        strip = db.Box(piece.left, min(old, new), piece.right, max(old, new))
    idx = li(ly, layer)
    after = db.Region(cell.shapes(idx)) - db.Region(strip)
    cell.shapes(idx).clear()
    cell.shapes(idx).insert(after)
    return moved * um


def box_beside_gate(cell: db.Cell, layer: str, dx_um: list, y_um: list) -> None:
    """A `layer` box from the gate's right edge + dx_um[0] to + dx_um[1] (µm), y from y_um[0] to
    y_um[1]: the gate is the GatPoly that crosses Activ (its rightmost edge)."""
    ly = cell.layout()
    gp = db.Region(cell.begin_shapes_rec(li(ly, "GatPoly"))).merged()
    gate = gp.interacting(db.Region(cell.begin_shapes_rec(li(ly, "Activ"))) & gp)
    if gate.is_empty():
        raise ValueError(f"{cell.name}: no GatPoly crosses Activ")
    x = gate.bbox().right * ly.dbu
    add_box(cell, layer, box(snap(x + dx_um[0]), y_um[0], snap(x + dx_um[1]), y_um[1]))


OPS = {"bar_beside_pin": bar_beside_pin, "remove_cont_on": remove_cont_on, "swap_pins": swap_pins,
       "cut_site": cut_site, "reframe": reframe, "set_edge": set_edge, "box_beside_gate": box_beside_gate}
NOT_OP_ARGS = ("catch", "reason", "grader_errors", "deck", "reference_at_rule")   # what the tests expect


def reported(text: str, reason: str) -> bool:
    """A check's report names the expected fault: `reason` is found on one line of `text`
    ('*' stands for any text there, e.g. a measured voltage)."""
    return any(fnmatch.fnmatchcase(line, f"*{reason}*") for line in str(text).splitlines())


def _damaged(ly: db.Layout, rec: dict, cell_name: str) -> db.Cell:
    rec = dict(rec)
    name = rec.pop("cell")
    op = OPS[rec.pop("op")]
    for k in NOT_OP_ARGS:
        rec.pop(k, None)
    cell = build.generator(name).build(ly, cell_name or name)
    op(cell, **rec)
    return cell


def make(case: str, out: Path, path: Path = RECIPES, rec: dict | None = None) -> Path:
    """Write the damaged copy named `case` (a section of the recipes in `path`, or the recipe
    `rec`) as GDS to `out`, its top cell named as the cell."""
    rec = rec if rec is not None else recipes(path)[case]
    ly = new_layout()
    cell = _damaged(ly, rec, rec["cell"])
    return write_gds(ly, out, cell)


SIDE_BY_SIDE = 10.0            # µm between the origins of the copies in one layout (none is wider)


def make_side_by_side(cases: list, out: Path, path: Path, top: str) -> Path:
    """Every damaged copy of `cases` (sections of `path`) as a cell named after its case, placed
    SIDE_BY_SIDE apart in one top cell `top`: one DRC run checks them all, each copy's verdict
    being the items in its own cell."""
    ly = new_layout()
    t = ly.create_cell(top)
    recs = recipes(path)
    for k, case in enumerate(cases):
        c = _damaged(ly, recs[case], case)
        if c.dbbox().width() >= SIDE_BY_SIDE - 2:
            raise ValueError(f"{case}: {c.dbbox().width():g} µm wide, too wide for {SIDE_BY_SIDE:g} µm apart")
        t.insert(db.CellInstArray(c.cell_index(), db.Trans(db.Point(round(k * SIDE_BY_SIDE / ly.dbu), 0))))
    return write_gds(ly, out, t)


def box_at(cell: db.Cell, layer: str, x_um: list, y_um: list) -> None:
    """A `layer` box at x from x_um[0] to x_um[1], y from y_um[0] to y_um[1] (µm, the cell's own
    coordinates; off the manufacturing grid raises)."""
    add_box(cell, layer, box(x_um[0], y_um[0], x_um[1], y_um[1]))


OPS["box_at"] = box_at
