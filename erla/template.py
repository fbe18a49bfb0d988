"""The ERLA cell template (SPEC S-3): abuts the kit's sg13g2_stdcell cells.

Rails, ties, NWell, pSD, prBoundary and pins drawn as the kit's cells draw them; every number
comes from spec/erla.toml ([template]) and every rule from the kit.
"""
from __future__ import annotations

import klayout.db as db

from .geom import add_box, add_text, box, dbu, snap
from .pcells import r
from .spec import template as T


def sites_width(sites: int) -> float:
    return snap(sites * T()["site_width"])


def pin_tracks(sites: int) -> list[float]:
    """x of every pin track inside a cell of `sites` sites (µm)."""
    t = T()
    return [snap(t["pin_track_offset"] + t["pin_track_pitch"] * k) for k in range(1, sites)]


def frame(cell: db.Cell, sites: int, height_rows: int = 1) -> float:
    """Draw the template of a single-height cell `sites` wide; returns its width (µm).

    VSS rail centred on y = 0, VDD rail on y = row height; P+ substrate tie under the VSS rail,
    N+ well tie under the VDD rail, one Cont per site; NWell and pSD over the PMOS half.
    """
    if height_rows != 1:
        raise NotImplementedError("double-height cells come with lab 5")
    t = T()
    w = sites_width(sites)
    h = t["row_height"]
    hr = t["rail_width"] / 2
    add_box(cell, "prBoundary", box(0, 0, w, h), "boundary")
    # rails with pins and labels
    for net, y in (("VSS", 0.0), ("VDD", h)):
        b = box(0, snap(y - hr), w, snap(y + hr))
        add_box(cell, "Metal1", b)
        add_box(cell, "Metal1", b, "pin")
        add_text(cell, "Metal1", net, w / 2, y)
    # ties
    a = r("Cnt.a")
    for y0, y1 in ((t["ptie_y0"], t["ptie_y1"]), (t["ntie_y0"], t["ntie_y1"])):
        add_box(cell, "Activ", box(0, y0, w, y1))
        yc = (y0 + y1) / 2
        for k in range(sites):
            x = snap(t["tie_cont_x0"] + t["site_width"] * k)
            add_box(cell, "Cont", box(x, snap(yc - a / 2), snap(x + a), snap(yc - a / 2) + a))
    o = t["psd_overhang"]
    add_box(cell, "pSD", box(-o, t["psd_tie_y0"], snap(w + o), t["psd_tie_y1"]))
    add_box(cell, "pSD", box(-o, t["psd_p_y0"], snap(w + o), t["psd_p_y1"]))
    no = t["nwell_overhang"]
    add_box(cell, "NWell", box(-no, t["nwell_y0"], snap(w + no), t["nwell_y1"]))
    return w


def pin(cell: db.Cell, name: str, x0: float, y0: float, x1: float, y1: float) -> None:
    """A signal pin: Metal1 drawing, an identical Metal1 pin box, and its label on Metal1 text."""
    b = box(x0, y0, x1, y1)
    add_box(cell, "Metal1", b)
    add_box(cell, "Metal1", b, "pin")
    add_text(cell, "Metal1", name, (x0 + x1) / 2, (y0 + y1) / 2)


def rail_y(net: str) -> tuple[float, float]:
    """(y0, y1) of a rail's Metal1 in a single-height cell."""
    t = T()
    y = 0.0 if net == "VSS" else t["row_height"]
    return snap(y - t["rail_width"] / 2), snap(y + t["rail_width"] / 2)


# ---------------------------------------------------------------- the template check
def _region(cell: db.Cell, name: str, purpose: str = "drawing") -> db.Region:
    from .geom import li
    return db.Region(cell.begin_shapes_rec(li(cell.layout(), name, purpose))).merged()


def _um(b: db.Box, dbu_um: float) -> tuple:
    return tuple(round(v * dbu_um, 4) for v in (b.left, b.bottom, b.right, b.top))


def check(cell: db.Cell) -> list[str]:
    """Every way `cell` departs from the stated template numbers (empty list: it conforms)."""
    from .geom import li
    t = T()
    um = cell.layout().dbu
    probs = []
    bnd = _region(cell, "prBoundary", "boundary")
    if bnd.count() != 1 or not bnd.is_box():
        return [f"prBoundary is not one box ({bnd.count()} polygons)"]
    x0, y0, w, h = _um(bnd.bbox(), um)
    if (x0, y0, h) != (0, 0, t["row_height"]):
        probs.append(f"prBoundary {_um(bnd.bbox(), um)} not at the origin {t['row_height']} high")
    sites = w / t["site_width"]
    if abs(sites - round(sites)) > 1e-6:
        probs.append(f"width {w} is not a whole number of {t['site_width']} sites")
    sites = round(sites)
    # rails: Metal1 pin box labelled VSS / VDD, centred on the edges, full width
    m1 = _region(cell, "Metal1")
    pins = pin_boxes(cell)
    for net in ("VSS", "VDD"):
        want = (0.0, *rail_y(net))
        want = (0.0, want[1], w, want[2])
        got = [_um(b, um) for b in pins.get(net, [])]
        if want not in got:
            probs.append(f"{net} rail pin {got} is not {want} (rail width {t['rail_width']})")
        if not (db.Region(box(*want)) - m1).is_empty():
            probs.append(f"{net} rail not fully covered by Metal1")
    # wells and implants
    no = t["nwell_overhang"]
    nw = _region(cell, "NWell")
    want = (-no, t["nwell_y0"], snap(w + no), t["nwell_y1"])
    if not nw.is_box() or _um(nw.bbox(), um) != want:
        probs.append(f"NWell {_um(nw.bbox(), um)} is not the box {want}")
    o = t["psd_overhang"]
    want_psd = db.Region(box(-o, t["psd_tie_y0"], snap(w + o), t["psd_tie_y1"])) + \
        db.Region(box(-o, t["psd_p_y0"], snap(w + o), t["psd_p_y1"]))
    if not (_region(cell, "pSD") ^ want_psd.merged()).is_empty():
        probs.append(f"pSD is not the two template boxes at y {t['psd_tie_y0']}..{t['psd_tie_y1']} "
                     f"and {t['psd_p_y0']}..{t['psd_p_y1']}, overhang {o}")
    act = _region(cell, "Activ")
    for nm, a, b in (("substrate tie", t["ptie_y0"], t["ptie_y1"]), ("well tie", t["ntie_y0"], t["ntie_y1"])):
        if not (db.Region(box(0, a, w, b)) - act).is_empty():
            probs.append(f"{nm} Activ does not span the cell at y {a}..{b}")
    # signal pins on pin tracks
    tracks = pin_tracks(sites)
    for name, boxes in pins.items():
        if name in ("VDD", "VSS"):
            continue
        for b in boxes:
            bx = _um(b, um)
            xc = round((bx[0] + bx[2]) / 2, 4)
            if not any(abs(xc - x) < 1e-6 for x in tracks):
                probs.append(f"pin {name} centred at x {xc}, not on a pin track {tracks}")
            if bx[2] - bx[0] < t["pin_min_width"] - 1e-9:
                probs.append(f"pin {name} {bx[2] - bx[0]:.3f} µm narrower than {t['pin_min_width']}")
            if not (db.Region(b) - m1).is_empty():
                probs.append(f"pin {name} box not on Metal1 drawing")
    # devices in their rows, straight gates
    gates = (_region(cell, "GatPoly") & act)
    nwell = nw
    for g in gates.each():
        bb = _um(g.bbox(), um)
        if not g.is_box():
            probs.append(f"gate at {bb} is not straight")
        p = db.Region(g).interacting(nwell).count() > 0
        lo, hi = (t["pmos_y0_min"], t["pmos_y1_max"]) if p else (t["nmos_y0_min"], t["nmos_y1_max"])
        if bb[1] < lo - 1e-9 or bb[3] > hi + 1e-9:
            probs.append(f"{'PMOS' if p else 'NMOS'} gate y {bb[1]}..{bb[3]} outside {lo}..{hi}")
    return probs


def pin_boxes(cell: db.Cell) -> dict:
    """Label -> list of Metal1 pin boxes (8/2) holding that label's origin (8/25)."""
    from .geom import li
    ly = cell.layout()
    texts = [(s.text.string, s.text.trans.disp.to_p()) for s in cell.shapes(li(ly, "Metal1", "text")).each()
             if s.is_text()]
    out: dict = {}
    for s in cell.shapes(li(ly, "Metal1", "pin")).each():
        b = s.bbox()
        names = [n for n, p in texts if b.contains(p)]
        for n in names:
            out.setdefault(n, []).append(b)
        if not names:
            out.setdefault("?", []).append(b)
    return out
