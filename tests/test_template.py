"""Every ERLA cell keeps the stated template numbers (SPEC S-3), and the check catches a
departure of one manufacturing grid step (5 nm) in each of them."""
from __future__ import annotations

import klayout.db as db
import pytest

from erla import build, template
from erla.geom import li, new_layout
from erla.spec import template as T


_KEEP = []   # klayout cells do not keep their layout alive


def load(gds, name):
    ly = db.Layout()
    ly.read(str(gds))
    _KEEP.append(ly)
    return ly.cell(name)


@pytest.mark.parametrize("name", build.cell_names())
def test_cell_keeps_the_template(cell_gds, name):
    assert template.check(load(cell_gds[name], name)) == []


def test_stated_numbers_are_the_kits_template():
    """The spec's template numbers are those measured on the kit's cells (KIT-NOTES): rails
    0.44, NWell 1.75..4.17 with 0.24 overhang, pSD 1.76..3.60."""
    t = T()
    assert (t["row_height"], t["site_width"], t["rail_width"]) == (3.78, 0.48, 0.44)
    assert template.pin_tracks(3) == [0.48, 0.96]


def shift_layer(cell, name, purpose, dx, dy, only_text=None):
    ly = cell.layout()
    sh = cell.shapes(li(ly, name, purpose))
    for s in list(sh.each()):
        if only_text is None or (s.is_box() and any(
                s.box.contains(t.text.trans.disp.to_p()) for t in cell.shapes(li(ly, "Metal1", "text")).each()
                if t.is_text() and t.text.string == only_text)):
            s.transform(db.Trans(dx, dy))


def _fresh():
    ly = new_layout()
    _KEEP.append(ly)
    return build.generator("erla_inv_1").build(ly, "erla_inv_1")


# (what, function that damages the cell by one 5 nm grid step)
def _widen_boundary(c, d):
    for s in c.shapes(li(c.layout(), "prBoundary", "boundary")).each():
        s.box = db.Box(s.box.left, s.box.bottom, s.box.right + d, s.box.top)


# (what, function that moves one template item by d dbu); each is tried at +5 nm and -5 nm
DAMAGES = {
    "NWell y": lambda c, d: shift_layer(c, "NWell", "drawing", 0, d),
    "pSD y": lambda c, d: shift_layer(c, "pSD", "drawing", 0, d),
    "pin A x (off track)": lambda c, d: shift_layer(c, "Metal1", "pin", d, 0, only_text="A"),
    "VDD rail pin y": lambda c, d: shift_layer(c, "Metal1", "pin", 0, d, only_text="VDD"),
    "prBoundary width": _widen_boundary,
}


@pytest.mark.parametrize("step", [5, -5], ids=["+5nm", "-5nm"])
@pytest.mark.parametrize("what", list(DAMAGES))
def test_one_grid_step_off_is_caught(what, step):
    cell = _fresh()
    assert template.check(cell) == []
    DAMAGES[what](cell, step)
    assert template.check(cell), what


# ---------------------------------------------------------------- the README's flip-flop widths
def _readme_width_rows() -> dict:
    import re
    from erla.spec import ROOT
    text = (ROOT / "README.md").read_text()
    body = text.split("<!-- tgff-width:begin -->")[1].split("<!-- tgff-width:end -->")[0]
    rows = {}
    for ln in body.splitlines():
        m = re.match(r"\|\s*`(\w+)`\s*\|\s*(\d+)\s*\|\s*(\d+)\s*\|\s*([\d.]+)\s*\|\s*([\d.]+)\s*\|", ln)
        if m:
            rows[m.group(1)] = tuple(float(g) for g in m.groups()[1:])
    return rows


def _cdl_devices(text: str, cell: str) -> int:
    import re
    body = re.search(rf"^\.SUBCKT {cell}\b.*?^\.ENDS", text, re.S | re.M | re.I).group(0)
    return sum(1 for ln in body.splitlines() if re.match(r"^M\S*\s", ln, re.I))


def test_readme_states_the_flip_flop_widths(cell_gds):
    """README: erla_tgff_1's devices, sites, width and area beside sg13g2_dfrbpq_1 and
    sg13g2_dfrbp_1, each number measured now: ours from the GDS boundary and the hand schematic,
    the kit's from its LEF SIZE and its CDL."""
    import re
    from erla import kit
    rows = _readme_width_rows()
    d = build.definition("erla_tgff_1")
    assert set(rows) == {"erla_tgff_1", *d["compare_width"]}
    site, h = T()["site_width"], T()["row_height"]
    from erla import measure
    m = measure.measure(cell_gds["erla_tgff_1"], "erla_tgff_1")
    assert len(m.boundary) == 1
    bw = m.um(m.boundary[0][2])
    lef = kit.path("stdcell_lef").read_text()
    cdl = kit.path("stdcell_cdl").read_text()
    measured = {"erla_tgff_1": (_cdl_devices(build.schematic("erla_tgff_1").read_text(), "erla_tgff_1"),
                                bw)}
    for k in d["compare_width"]:
        w = float(re.search(rf"MACRO {k}\b.*?SIZE ([\d.]+) BY", lef, re.S).group(1))
        measured[k] = (_cdl_devices(cdl, k), w)
    for name, (n, w) in measured.items():
        assert rows[name] == (n, round(w / site), w, round(w * h, 2)), (name, rows[name], n, w)
    from erla.spec import spec
    assert rows["erla_tgff_1"][1] == d["sites"] <= spec()["labs"]["lab2"]["max_sites"]
