"""The drawn template measured against the README's table (SPEC S-3 "states in numbers").

The README's table "The template (SPEC S-3), in numbers" is the project's statement of the
template. :func:`readme_template` parses it (no number typed here); :func:`measure` reads a
drawn cell's layers from its GDS with klayout.db; :func:`departures` lists every way the
measurement departs from a table of numbers. It is the one template checker: against the README
table here, against the spec file's numbers in ``erla.template.check`` (template.numbers()).
So a spec-file change that moves the generator (and the spec-based check with it) is caught.

Measured: prBoundary; the merged NWell bounding box; the pSD boxes; the tie Activ (the Activ
crossing y = 0 and y = row height), whether it is P+ (under pSD) or N+; the tie Cont positions;
the VSS/VDD rail Metal1.pin boxes; every signal pin box (centre x, width); the device Activ
(Activ under GatPoly) y extents, split into PMOS (in NWell) and NMOS; gates straight.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import kit
from .spec import ROOT

README = ROOT / "README.md"
HEADING = "## The template (SPEC S-3), in numbers"

NUM = r"[−-]?\d+(?:\.\d+)?"
RANGE = rf"({NUM})\s*(?:…|\.\.\.?)\s*({NUM})"


class ReadmeError(ValueError):
    """The README's template table does not state a value where it should."""


def _n(s: str) -> float:
    return float(s.replace("−", "-"))


# ----------------------------------------------------------------------------- the README table
def _rows(text: str) -> dict[str, str]:
    if HEADING not in text:
        raise ReadmeError(f"README has no section {HEADING!r}")
    body = text.split(HEADING, 1)[1]
    body = re.split(r"^## ", body, maxsplit=1, flags=re.M)[0]
    rows = {}
    for line in body.splitlines():
        s = line.strip()
        if s.startswith("|"):
            cells = [c.strip() for c in s.strip("|").split("|")]
            if len(cells) >= 2 and not re.fullmatch(r":?-+:?", cells[0]):
                rows[cells[0]] = cells[1]
    if not rows:
        raise ReadmeError(f"README {HEADING!r}: no table")
    return rows


def _get(rows: dict, item: str, pattern: str, what: str) -> re.Match:
    if item not in rows:
        raise ReadmeError(f"README template table has no row {item!r}")
    m = re.search(pattern, rows[item])
    if not m:
        raise ReadmeError(f"README template table, row {item!r}: cannot find {what} (looked for /{pattern}/)")
    return m


def readme_template(path: Path | str | None = None) -> dict:
    """The README table as numbers (µm), keyed like spec/erla.toml [template] where the spec
    file has the item, plus ``vss_rail``/``vdd_rail`` (y0, y1), ``tie_cont_size`` and
    ``tie_cont_pitch``."""
    text = Path(path or README).read_text(encoding="utf-8")
    r = _rows(text)
    site = _get(r, "row height, site", rf"^({NUM}); `(\w+)` ({NUM}) × ({NUM}); widths are whole sites",
                "row height and site")
    rails = _get(r, "rails", rf"Metal1 ({NUM}) wide, full width, centred on y = ({NUM}) \(VSS: {RANGE}\) and "
                             rf"y = ({NUM}) \(VDD: {RANGE}\)", "the rails")
    pins = _get(r, "pin tracks", rf"centred on x = ({NUM})·k, k = 1 … sites−1 .*?pitch ({NUM}), offset ({NUM})\); "
                                 rf"pins ≥ ({NUM}) wide", "the pin tracks")
    if _n(pins.group(1)) != _n(pins.group(2)):
        raise ReadmeError(f"README pin tracks: x = {pins.group(1)}·k but pitch {pins.group(2)}")
    nw = _get(r, "NWell", rf"y {RANGE}, x −({NUM}) … W \+ ({NUM}) \(({NUM}) past each side\)", "the NWell edges")
    if not _n(nw.group(3)) == _n(nw.group(4)) == _n(nw.group(5)):
        raise ReadmeError(f"README NWell overhangs disagree: {nw.group(0)}")
    psd = _get(r, "pSD", rf"over the PMOS y {RANGE}, over the substrate tie y {RANGE}; x −({NUM}) … W \+ ({NUM})",
               "the pSD edges")
    if _n(psd.group(5)) != _n(psd.group(6)):
        raise ReadmeError(f"README pSD overhangs disagree: {psd.group(0)}")
    ties = _get(r, "ties", rf"substrate tie P\+ Activ y {RANGE}, well tie N\+ Activ y {RANGE}, full width, one "
                           rf"({NUM}) Cont per site at x = ({NUM}) \+ ({NUM})·k", "the ties")
    dev = _get(r, "device rows", rf"NMOS Activ within y {RANGE}, PMOS Activ within y {RANGE}", "the device rows")
    return {
        "row_height": _n(site.group(1)), "site": site.group(2), "site_width": _n(site.group(3)),
        "site_height": _n(site.group(4)),
        "rail_width": _n(rails.group(1)),
        "vss_rail_y": _n(rails.group(2)), "vss_rail": (_n(rails.group(3)), _n(rails.group(4))),
        "vdd_rail_y": _n(rails.group(5)), "vdd_rail": (_n(rails.group(6)), _n(rails.group(7))),
        "pin_track_pitch": _n(pins.group(2)), "pin_track_offset": _n(pins.group(3)),
        "pin_min_width": _n(pins.group(4)),
        "nwell_y0": _n(nw.group(1)), "nwell_y1": _n(nw.group(2)), "nwell_overhang": _n(nw.group(5)),
        "psd_p_y0": _n(psd.group(1)), "psd_p_y1": _n(psd.group(2)),
        "psd_tie_y0": _n(psd.group(3)), "psd_tie_y1": _n(psd.group(4)), "psd_overhang": _n(psd.group(5)),
        "ptie_y0": _n(ties.group(1)), "ptie_y1": _n(ties.group(2)),
        "ntie_y0": _n(ties.group(3)), "ntie_y1": _n(ties.group(4)),
        "tie_cont_size": _n(ties.group(5)), "tie_cont_x0": _n(ties.group(6)), "tie_cont_pitch": _n(ties.group(7)),
        "nmos_y0_min": _n(dev.group(1)), "nmos_y1_max": _n(dev.group(2)),
        "pmos_y0_min": _n(dev.group(3)), "pmos_y1_max": _n(dev.group(4)),
    }


def compare_spec(template: dict, readme: dict) -> list[str]:
    """Every key of the spec file's [template] that the README table states, with a different value."""
    out = []
    for k, v in template.items():
        if k in readme and readme[k] != v:
            out.append(f"template.{k}: spec file {v!r} != README {readme[k]!r}")
    return out


# ----------------------------------------------------------------------------- measuring a GDS
Box = tuple[int, int, int, int]   # dbu: left, bottom, right, top


@dataclass
class Measured:
    """A drawn cell's template items, in dbu (``um`` converts)."""

    name: str
    dbu: float
    boundary: list[Box] = field(default_factory=list)
    nwell: list[Box] = field(default_factory=list)          # merged polygons' bboxes
    nwell_is_box: bool = True
    psd: list[Box] = field(default_factory=list)            # merged polygons' bboxes, bottom first
    psd_is_boxes: bool = True
    ptie: list[Box] = field(default_factory=list)           # Activ crossing y = 0
    ntie: list[Box] = field(default_factory=list)           # Activ crossing y = row top
    ptie_in_psd: bool = False
    ntie_in_psd: bool = False
    ntie_in_nwell: bool = False
    ptie_cont: list[Box] = field(default_factory=list)
    ntie_cont: list[Box] = field(default_factory=list)
    rails: dict = field(default_factory=dict)               # VSS/VDD -> Metal1.pin boxes
    pins: dict = field(default_factory=dict)                # signal name -> Metal1.pin boxes
    pins_on_metal1: bool = True
    nmos: list[Box] = field(default_factory=list)           # device Activ outside NWell
    pmos: list[Box] = field(default_factory=list)           # device Activ in NWell
    bent_gates: list[Box] = field(default_factory=list)

    def um(self, v: int) -> float:
        return round(v * self.dbu, 4)


def _layer(ly: db.Layout, name: str, purpose: str = "drawing") -> int:
    return ly.layer(db.LayerInfo(*kit.layer(name, purpose)))


def _region(cell: db.Cell, name: str, purpose: str = "drawing") -> db.Region:
    return db.Region(cell.begin_shapes_rec(_layer(cell.layout(), name, purpose))).merged()


def _boxes(r: db.Region) -> list[Box]:
    out = []
    for p in r.each():
        b = p.bbox()
        out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out, key=lambda b: (b[1], b[0]))


def _labels(cell: db.Cell) -> list[tuple[str, db.Point]]:
    ly = cell.layout()
    it = cell.begin_shapes_rec(_layer(ly, "Metal1", "text"))
    out = []
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            out.append((s.text.string, it.trans() * s.text.trans.disp.to_p()))
        it.next()
    return out


def measure_cell(cell: db.Cell) -> Measured:
    """Measure the template items of a drawn cell (see the module docstring)."""
    ly = cell.layout()
    m = Measured(cell.name, ly.dbu)
    bnd = _region(cell, "prBoundary", "boundary")
    m.boundary = _boxes(bnd)
    top = m.boundary[0][3] if m.boundary else 0
    nw = _region(cell, "NWell")
    m.nwell, m.nwell_is_box = _boxes(nw), nw.count() == 1 and nw.is_box()
    psd = _region(cell, "pSD")
    m.psd = _boxes(psd)
    m.psd_is_boxes = all(p.is_box() for p in psd.each())
    act = _region(cell, "Activ")
    gat = _region(cell, "GatPoly")
    cont = _region(cell, "Cont")
    width = m.boundary[0][2] if m.boundary else 0
    ptie = act.interacting(db.Region(db.Box(0, -1, max(width, 1), 1)))
    ntie = act.interacting(db.Region(db.Box(0, top - 1, max(width, 1), top + 1)))
    m.ptie, m.ntie = _boxes(ptie), _boxes(ntie)
    m.ptie_in_psd = not ptie.is_empty() and (ptie - psd).is_empty()
    m.ntie_in_psd = not (ntie & psd).is_empty()
    m.ntie_in_nwell = not ntie.is_empty() and (ntie - nw).is_empty()
    m.ptie_cont = sorted(_boxes(cont.inside(ptie)))
    m.ntie_cont = sorted(_boxes(cont.inside(ntie)))
    # pins: Metal1.pin boxes holding a Metal1.text label's origin
    m1 = _region(cell, "Metal1")
    pin = db.Region(cell.begin_shapes_rec(_layer(ly, "Metal1", "pin")))
    labels = _labels(cell)
    for p in pin.each():
        b = p.bbox()
        for name, pt in labels:
            if b.contains(pt):
                key = "rails" if name in ("VDD", "VSS") else "pins"
                getattr(m, key).setdefault(name, []).append((b.left, b.bottom, b.right, b.top))
                if key == "pins" and not (db.Region(b) - m1).is_empty():
                    m.pins_on_metal1 = False
    # devices: Activ under GatPoly, PMOS in NWell, NMOS outside
    dev = act - ptie - ntie
    dev = dev.interacting(gat)
    m.pmos = _boxes(dev.interacting(nw))
    m.nmos = _boxes(dev.not_interacting(nw))
    m.bent_gates = _boxes(db.Region([g for g in (gat & act).each() if not g.is_box()]))
    return m


def measure(gds: Path | str, name: str | None = None) -> Measured:
    """Measure cell `name` (default: the GDS's only top cell) of a GDS file."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(name) if name else ly.top_cell()
    if cell is None:
        raise ValueError(f"{gds} holds no cell {name}")
    return measure_cell(cell)


# ----------------------------------------------------------------------------- departures
def departures(m: Measured, rd: dict) -> list[str]:
    """Every way a measured cell departs from the README table `rd` (:func:`readme_template`).
    Each line starts with the README item it breaks (rails, pin tracks, NWell, pSD, ties,
    device rows, row height)."""
    d = lambda um: round(um / m.dbu)        # README µm -> dbu  # noqa: E731
    u = m.um
    out: list[str] = []
    if len(m.boundary) != 1:
        return [f"row height: prBoundary is {len(m.boundary)} polygons, not one box"]
    x0, y0, w, h = m.boundary[0]
    if (x0, y0, h) != (0, 0, d(rd["row_height"])):
        out.append(f"row height: prBoundary {tuple(map(u, m.boundary[0]))} is not at the origin "
                   f"{rd['row_height']} high")
    site = d(rd["site_width"])
    if w % site:
        out.append(f"row height, site: width {u(w)} is not whole {rd['site_width']} sites")
    sites = w // site
    # rails
    for net, (a, b) in (("VSS", rd["vss_rail"]), ("VDD", rd["vdd_rail"])):
        want = (0, d(a), w, d(b))
        got = m.rails.get(net, [])
        if want not in got:
            out.append(f"rails: {net} Metal1.pin {[tuple(map(u, g)) for g in got]} is not "
                       f"{(0.0, a, u(w), b)} ({rd['rail_width']} wide)")
        if d(b) - d(a) != d(rd["rail_width"]):
            out.append(f"rails: the README's {net} range {a}…{b} is not {rd['rail_width']} wide")
    # pin tracks
    tracks = {d(rd["pin_track_offset"]) + d(rd["pin_track_pitch"]) * k for k in range(1, sites)}
    for name, boxes in m.pins.items():
        for b in boxes:
            xc2 = b[0] + b[2]
            if xc2 % 2 or xc2 // 2 not in tracks:
                out.append(f"pin tracks: pin {name} centred at x {u(xc2) / 2}, not on "
                           f"{sorted(u(t) for t in tracks)}")
            if b[2] - b[0] < d(rd["pin_min_width"]):
                out.append(f"pin tracks: pin {name} {u(b[2] - b[0])} wide, under {rd['pin_min_width']}")
    if not m.pins_on_metal1:
        out.append("pin tracks: a pin box is not on Metal1 drawing")
    # NWell
    no = d(rd["nwell_overhang"])
    want = (-no, d(rd["nwell_y0"]), w + no, d(rd["nwell_y1"]))
    if not m.nwell_is_box or m.nwell != [want]:
        out.append(f"NWell: {[tuple(map(u, b)) for b in m.nwell]} is not the box {tuple(map(u, want))} "
                   f"(y {rd['nwell_y0']} … {rd['nwell_y1']}, {rd['nwell_overhang']} past each side)")
    # pSD
    o = d(rd["psd_overhang"])
    want = sorted([(-o, d(rd["psd_tie_y0"]), w + o, d(rd["psd_tie_y1"])),
                   (-o, d(rd["psd_p_y0"]), w + o, d(rd["psd_p_y1"]))], key=lambda b: (b[1], b[0]))
    if not m.psd_is_boxes or m.psd != want:
        out.append(f"pSD: {[tuple(map(u, b)) for b in m.psd]} are not the boxes {[tuple(map(u, b)) for b in want]}")
    # ties
    for nm, boxes, y0k, y1k in (("substrate tie", m.ptie, "ptie_y0", "ptie_y1"),
                                ("well tie", m.ntie, "ntie_y0", "ntie_y1")):
        want = (0, d(rd[y0k]), w, d(rd[y1k]))
        if boxes != [want]:
            out.append(f"ties: {nm} Activ {[tuple(map(u, b)) for b in boxes]} is not {tuple(map(u, want))}")
    if not m.ptie_in_psd:
        out.append("ties: substrate tie Activ is not P+ (not all under pSD)")
    if m.ntie_in_psd or not m.ntie_in_nwell:
        out.append("ties: well tie Activ is not N+ in NWell")
    a = d(rd["tie_cont_size"])
    want_x = [d(rd["tie_cont_x0"]) + d(rd["tie_cont_pitch"]) * k for k in range(sites)]
    for nm, conts in (("substrate tie", m.ptie_cont), ("well tie", m.ntie_cont)):
        xs = sorted(c[0] for c in conts)
        sizes = {(c[2] - c[0], c[3] - c[1]) for c in conts}
        if xs != want_x or sizes - {(a, a)}:
            out.append(f"ties: {nm} Cont x {[u(x) for x in xs]} (sizes {sorted(sizes)}) is not one "
                       f"{rd['tie_cont_size']} Cont per site at {[u(x) for x in want_x]}")
    # device rows
    for nm, boxes, lo, hi in (("NMOS", m.nmos, "nmos_y0_min", "nmos_y1_max"),
                              ("PMOS", m.pmos, "pmos_y0_min", "pmos_y1_max")):
        if not boxes:
            out.append(f"device rows: no {nm} Activ under GatPoly")
        for b in boxes:
            if b[1] < d(rd[lo]) or b[3] > d(rd[hi]):
                out.append(f"device rows: {nm} Activ y {u(b[1])} … {u(b[3])} outside {rd[lo]} … {rd[hi]}")
    for b in m.bent_gates:
        out.append(f"device rows: gate at {tuple(map(u, b))} is not straight")
    return out


def check_gds(gds: Path | str, name: str | None = None, readme: Path | str | None = None) -> list[str]:
    """Departures of a GDS cell from the README table (default: the project's README)."""
    return departures(measure(gds, name), readme_template(readme))
