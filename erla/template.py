"""The ERLA cell template (SPEC S-3): abuts the kit's sg13g2_stdcell cells.

Rails, ties, NWell, pSD, prBoundary and pins drawn as the kit's cells draw them; every number
comes from spec/erla.toml ([template]) and every rule from the kit.
"""
from __future__ import annotations

import klayout.db as db

from .geom import add_box, add_text, box, snap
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
def numbers() -> dict:
    """The spec file's [template] in the shape of the README table that erla.measure reads
    (erla.measure.readme_template): the stated numbers plus the rails' y ranges, the tie Cont
    size (the kit's Cnt.a) and pitch (one per site)."""
    t = dict(T())
    t.update(vss_rail=rail_y("VSS"), vdd_rail=rail_y("VDD"), tie_cont_size=r("Cnt.a"),
             tie_cont_pitch=t["site_width"])
    return t


def check(cell: db.Cell) -> list[str]:
    """Every way `cell` departs from the spec file's template numbers (empty list: it conforms).
    The one checker (erla.measure.departures) that also holds every cell to the README table."""
    from . import measure
    return measure.departures(measure.measure_cell(cell), numbers())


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
