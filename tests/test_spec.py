"""SPEC.md is the reference of every number (issue 5 item 3).

* spec/erla.toml equals ../shared/SPEC.md, read and parsed (erla.specmd), section by section;
* the block's SDC, corner/RC setup and config.mk library choices equal SPEC.md itself;
* every drawn cell, measured from its GDS (erla.measure), equals the README's template table,
  and the spec file's [template] equals that table;
* a changed number on either side fails, for one value (or more) of each section; the
  mutations are data in tests/cases/spec_mutations.toml.
"""
from __future__ import annotations

import copy
import math
import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

import erla.spec
from erla import block, build, char, kit, measure, specmd
from erla.geom import new_layout
from erla.spec import ROOT, spec

CASES = ROOT / "tests" / "cases" / "spec_mutations.toml"
with open(CASES, "rb") as _f:
    MUT = tomllib.load(_f)


@pytest.fixture(scope="module")
def md() -> dict:
    """SPEC.md, parsed."""
    return specmd.read()


def _at(d, key: str):
    """The value at a dotted key ('conventions.index_slews.3')."""
    for part in key.split("."):
        d = d[int(part)] if isinstance(d, list) else d[part]
    return d


def _with(d: dict, key: str, value) -> dict:
    """A deep copy of d with the value at a dotted key replaced."""
    d = copy.deepcopy(d)
    *path, last = key.split(".")
    target = d
    for part in path:
        target = target[int(part)] if isinstance(target, list) else target[part]
    if isinstance(target, list):
        target[int(last)] = value
    else:
        target[last] = value
    return d


def _equal(a, b) -> bool:
    if isinstance(a, (int, float)) and isinstance(b, (int, float)):
        return math.isclose(a, b, rel_tol=1e-12, abs_tol=1e-15)
    return a == b


def _spec_md_copy(tmp_path: Path, old: str, new: str) -> Path:
    """SPEC.md with one text replaced (which must occur exactly once), written to tmp."""
    text = specmd.path().read_text(encoding="utf-8")
    assert text.count(old) == 1, f"{old!r} occurs {text.count(old)} times in SPEC.md"
    p = tmp_path / "SPEC.md"
    p.write_text(text.replace(old, new), encoding="utf-8")
    return p


def _keys(errs: list[str]) -> set[str]:
    return {e.split(":", 1)[0] for e in errs}


# ----------------------------------------------------------------------------- the spec file equals SPEC.md
def test_s3_template(md):
    assert specmd.compare(spec(), md, ("kit", "template")) == []
    # the file names S-3 gives: the committed views and the block's views
    assert block.default_views().lef.name == md["lef"] and (ROOT / "lef" / md["lef"]).is_file()
    assert sorted(c["lib"] for c in md["corners"].values()) == sorted(md["libs"])
    for lib in md["libs"]:
        assert (ROOT / "lib" / lib).is_file(), lib
    # the pin layers S-3 numbers are the kit's
    for layer, purposes in md["layers"].items():
        for purpose, numbers in purposes.items():
            assert kit.layer(layer, purpose) == numbers, (layer, purpose)


def test_s4_corners(md):
    assert specmd.compare(spec(), md, ("corners", "temp_sweep")) == []
    # the kit Liberty files SPEC names are the ones erla.kit reads, and exist
    assert {kit.path("lib_typ").name, kit.path("lib_slow").name} == {c["kit_lib"] for c in md["corners"].values()}
    # each ERLA library's name states its corner's VDD and temperature
    for name, c in md["corners"].items():
        assert specmd.lib_states(c["lib"]) == (c["vdd"], c["temp"]), name


def test_s5_conventions(md):
    assert specmd.compare(spec(), md, ("conventions",)) == []
    # the drive-k rule: the characterizer's load index for every drive in use
    for k in sorted({1} | {char.cell_def(n).drive for n in build.combinational_cells()}):
        got, want = char.index_loads(k), specmd.drive_loads(md, k)
        assert len(got) == len(want) and all(_equal(a, b) for a, b in zip(got, want)), (k, got, want)


def test_s2_labs(md):
    assert specmd.compare(spec(), md, ("labs",)) == []


def test_s6_gates(md):
    assert specmd.compare(spec(), md, ("gates",)) == []


def test_s7_power_bench(md):
    assert specmd.compare(spec(), md, ("power_bench",)) == []


def test_s8_block(md):
    assert specmd.compare(spec(), md, ("block",)) == []


def test_every_covered_section_compared(md):
    """The per-section tests above cover every section compare() walks."""
    assert specmd.compare(spec(), md) == []
    assert set(specmd.SECTIONS) == {"kit", "labs", "template", "corners", "temp_sweep", "conventions", "gates",
                                    "power_bench", "block"}


def test_spec_md_path_override(monkeypatch, tmp_path):
    p = _spec_md_copy(tmp_path, "period 2.0 ns", "period 2.5 ns")
    monkeypatch.setenv("ERLA_SPEC_MD", str(p))
    assert specmd.path() == p
    assert specmd.read()["block"]["clock_period"] == 2.5


@pytest.mark.parametrize("case", MUT["reworded"], ids=lambda c: c["what"])
def test_reworded_spec_md_is_an_error(tmp_path, case):
    """A value SPEC.md no longer states where the parser looks: an error naming it, not a pass."""
    p = _spec_md_copy(tmp_path, case["text_old"], case["text_new"])
    with pytest.raises(specmd.SpecMdError, match=re.escape(case["what"])):
        specmd.read(p)


# ----------------------------------------------------------------------------- a changed number fails
def test_mutations_cover_every_section():
    assert {c["section"] for c in MUT["specmd"]} == {"S-2", "S-3", "S-4", "S-5", "S-6", "S-7", "S-8"}
    named = {(c["key"], c["new"]) for c in MUT["specmd"]}
    assert {("block.clock_period", 2.5), ("block.derate_late", 1.10), ("gates.lib_abs", 0.0)} <= named
    assert ("nwell_y0", 1.80) in {(c["key"], c["new"]) for c in MUT["readme"]}


def _leaves(d, key: str = ""):
    """(dotted key, value) of every number and string below d."""
    if isinstance(d, dict):
        for k, v in d.items():
            yield from _leaves(v, f"{key}.{k}" if key else k)
    elif isinstance(d, list):
        for i, v in enumerate(d):
            yield from _leaves(v, f"{key}.{i}")
    else:
        yield key, d


def _nudged(v):
    """Just past a value: an int by one, a float by one part in a million, a string by a letter."""
    if isinstance(v, str):
        return v + "x"
    if isinstance(v, int):
        return v + 1
    return v + max(abs(v), 1e-3) * 1e-6


def test_every_value_changed_alone_is_named(md):
    """Each value SPEC.md states, nudged just past in the spec file alone, is named, and only it."""
    leaves = [kv for sec in specmd.SECTIONS for kv in _leaves(md[sec], sec)]
    assert len(leaves) > 60
    for key, v in leaves:
        errs = specmd.compare(_with(spec(), key, _nudged(v)), md)
        assert _keys(errs) == {key}, (key, errs)


@pytest.mark.parametrize("case", MUT["specmd"], ids=lambda c: c["key"])
def test_mutation_is_current(md, case):
    """Each mutation starts from the value both sides hold today."""
    assert _equal(_at(spec(), case["key"]), case["old"])
    assert _equal(_at(md, case["key"]), case["old"])


@pytest.mark.parametrize("case", MUT["specmd"], ids=lambda c: c["key"])
def test_changed_spec_md_fails(tmp_path, case):
    md2 = specmd.read(_spec_md_copy(tmp_path, case["text_old"], case["text_new"]))
    assert _equal(_at(md2, case["key"]), case["new"]), "the parser did not read the changed value"
    errs = specmd.compare(spec(), md2)
    assert _keys(errs) == {case["key"]}, errs


@pytest.mark.parametrize("case", MUT["specmd"], ids=lambda c: c["key"])
def test_changed_spec_file_fails(md, case):
    errs = specmd.compare(_with(spec(), case["key"], case["new"]), md)
    assert _keys(errs) == {case["key"]}, errs


# ----------------------------------------------------------------------------- the block against SPEC.md
def test_block_sdc_equals_spec_md(md):
    """The SDC generated from the spec file, read back, holds SPEC.md's S-8 values."""
    assert block.compare_sdc(block.parse_sdc(block.sdc_text()), b=md["block"]) == []


SDC_CASES = [c for c in MUT["specmd"] if c.get("sdc")]


@pytest.mark.parametrize("case", SDC_CASES, ids=lambda c: c["key"])
def test_block_sdc_from_changed_spec_file_fails(monkeypatch, md, case):
    mutated = _with(spec(), case["key"], case["new"])
    monkeypatch.setattr(block, "spec", lambda: mutated)
    text = block.sdc_text()
    errs = block.compare_sdc(block.parse_sdc(text), b=md["block"])
    assert _keys(errs) == {case["sdc_key"]}, errs


@pytest.mark.parametrize("case", SDC_CASES, ids=lambda c: c["key"])
def test_block_sdc_against_changed_spec_md_fails(tmp_path, case):
    md2 = specmd.read(_spec_md_copy(tmp_path, case["text_old"], case["text_new"]))
    errs = block.compare_sdc(block.parse_sdc(block.sdc_text()), b=md2["block"])
    assert _keys(errs) == {case["sdc_key"]}, errs


def test_block_corners_equal_spec_md(md):
    assert block.compare_corners(block.corner_setup(), md) == []


CORNER_CASES = [c for c in MUT["specmd"] if c.get("corners")]


@pytest.mark.parametrize("case", CORNER_CASES, ids=lambda c: c["key"])
def test_block_corners_changed_fail(monkeypatch, tmp_path, md, case):
    """The corner setup built from a changed spec file, and the real setup against a changed
    SPEC.md, each differ from SPEC.md in the changed corner."""
    corner = next(p for p in case["key"].split(".") if p in md["corners"])
    md2 = specmd.read(_spec_md_copy(tmp_path, case["text_old"], case["text_new"]))
    real = block.corner_setup()
    errs = block.compare_corners(real, md2)
    assert errs and all(corner in e for e in errs), errs
    mutated = _with(spec(), case["key"], case["new"])
    monkeypatch.setattr(block, "spec", lambda: mutated)
    errs = block.compare_corners(block.corner_setup(), md)
    assert errs and all(corner in e for e in errs), errs


# config.mk: which SPEC corner each of ORFS's library variables serves
CONFIG_MK_CORNER = {"TYP": "tt", "SLOW": "slow"}


def make_vars(text: str) -> dict[str, str]:
    """`[export] NAME [?:]= value` lines of a Makefile, each $(NAME) it defines expanded
    (names whose value calls a make function, like ERLA_ROOT, are left as they are)."""
    raw = dict(re.findall(r"^(?:export\s+)?(\w+)\s*[?:]?=\s*(.*?)\s*$", text, re.M))

    def plain(name: str) -> bool:      # defined here and no make function ($(abspath …)) in it
        return name in raw and not re.search(r"\$\(\w+ ", raw[name])

    def expand(v: str, depth: int = 0) -> str:
        assert depth < 20, f"recursive make variable in {v}"
        return re.sub(r"\$\((\w+)\)", lambda m: expand(raw[m.group(1)], depth + 1) if plain(m.group(1))
                      else m.group(0), v)
    return {k: expand(v) for k, v in raw.items()}


def config_mk_differences(text: str, md: dict) -> list[str]:
    """config.mk's library and LEF choices against SPEC.md (S-3 names, S-4 kit Liberty)."""
    v = make_vars(text)
    errs = []
    for prefix, corner in CONFIG_MK_CORNER.items():
        c = md["corners"][corner]
        files = {Path(w).name for w in v.get(f"{prefix}_LIB_FILES", "").split()}
        if files != {c["kit_lib"], c["lib"]}:
            errs.append(f"{prefix}_LIB_FILES: {sorted(files)} != SPEC.md {corner} {sorted([c['kit_lib'], c['lib']])}")
        erla_lib = Path(v.get(f"ERLA_{prefix}_LIB", "")).name
        if erla_lib != c["lib"]:
            errs.append(f"ERLA_{prefix}_LIB: {erla_lib} != SPEC.md {corner} {c['lib']}")
    if Path(v.get("ERLA_LEF", "")).name != md["lef"]:
        errs.append(f"ERLA_LEF: {v.get('ERLA_LEF')} != SPEC.md {md['lef']}")
    return errs


def test_config_mk_libraries_equal_spec_md(md):
    assert config_mk_differences(block.CONFIG_MK.read_text(), md) == []


@pytest.mark.parametrize("case", MUT["config_mk"], ids=lambda c: c["var"])
def test_changed_config_mk_fails(md, case):
    text = block.CONFIG_MK.read_text()
    assert text.count(case["text_old"]) == 1
    errs = config_mk_differences(text.replace(case["text_old"], case["text_new"]), md)
    assert case["var"] in _keys(errs), errs


@pytest.mark.parametrize("case", [c for c in MUT["specmd"] if c.get("config_mk")], ids=lambda c: c["key"])
def test_config_mk_against_changed_spec_md_fails(tmp_path, case):
    md2 = specmd.read(_spec_md_copy(tmp_path, case["text_old"], case["text_new"]))
    errs = config_mk_differences(block.CONFIG_MK.read_text(), md2)
    corner = case["key"].split(".")[1]
    prefix = {v: k for k, v in CONFIG_MK_CORNER.items()}[corner]
    assert f"{prefix}_LIB_FILES" in _keys(errs), errs


# ----------------------------------------------------------------------------- the drawn template against the README
@pytest.fixture(scope="module")
def readme() -> dict:
    return measure.readme_template()


def test_spec_template_equals_readme(readme, md):
    """The spec file's [template] equals the README table; every [template] key is stated by
    the README or by SPEC.md; the README agrees with SPEC.md where both state a value."""
    t = spec()["template"]
    assert measure.compare_spec(t, readme) == []
    assert set(t) - set(readme) - set(md["template"]) == set()
    for k, v in md["template"].items():
        if k in readme:
            assert readme[k] == v, k
    assert readme["site_height"] == md["template"]["row_height"]


@pytest.mark.parametrize("name", build.cell_names())
def test_cell_measures_as_readme(cell_gds, readme, name):
    """Each cell's GDS, measured layer by layer, is the README's template."""
    assert measure.departures(measure.measure(cell_gds[name], name), readme) == []


def _cell_from_spec(spec_dict: dict, name: str, monkeypatch):
    """Cell `name` drawn by its generator while the spec file reads as spec_dict."""
    with monkeypatch.context() as m:
        m.setattr(erla.spec, "spec", lambda: spec_dict)
        assert erla.spec.template() is spec_dict["template"]
        ly = new_layout()
        cell = build.generator(name).build(ly, name)
        return ly, measure.measure_cell(cell)


@pytest.mark.parametrize("name", build.cell_names())
@pytest.mark.parametrize("case", MUT["readme"], ids=lambda c: c["key"])
def test_changed_spec_template_moves_the_gds_and_is_caught(monkeypatch, readme, case, name):
    """A [template] number changed in the spec file moves the generator; the GDS, measured,
    departs from the README under the item that number belongs to."""
    assert _equal(spec()["template"][case["key"]], case["old"]) and _equal(readme[case["key"]], case["old"])
    mutated = _with(spec(), f"template.{case['key']}", case["new"])
    assert measure.compare_spec(mutated["template"], readme) != []
    _, good = _cell_from_spec(spec(), name, monkeypatch)
    assert measure.departures(good, readme) == []
    _, bad = _cell_from_spec(mutated, name, monkeypatch)
    errs = measure.departures(bad, readme)
    assert errs and {e.split(":", 1)[0] for e in errs} == {case["item"]}, errs


@pytest.mark.parametrize("case", MUT["readme"], ids=lambda c: c["key"])
def test_changed_readme_is_caught_against_the_gds(cell_gds, tmp_path, case):
    text = measure.README.read_text(encoding="utf-8")
    assert text.count(case["text_old"]) == 1, case["text_old"]
    p = tmp_path / "README.md"
    p.write_text(text.replace(case["text_old"], case["text_new"]), encoding="utf-8")
    rd = measure.readme_template(p)
    assert _equal(rd[case["key"]], case["new"])
    assert measure.compare_spec(spec()["template"], rd) != []
    for name, gds in cell_gds.items():
        errs = measure.departures(measure.measure(gds, name), rd)
        assert errs and {e.split(":", 1)[0] for e in errs} == {case["item"]}, (name, errs)


# Just past each measured item (one 5 nm grid step, both ways) on a freshly drawn erla_inv_1.
def _shift(cell, layer, purpose, dx, dy, pick) -> int:
    """Move the shapes of one layer whose bbox `pick` accepts; returns how many moved."""
    ly = cell.layout()
    n = 0
    for s in list(cell.shapes(ly.layer(*kit.layer(layer, purpose))).each()):
        if pick(s.bbox()):
            s.transform(db.Trans(dx, dy))
            n += 1
    return n


def _label_box(cell, text):
    ly = cell.layout()
    for t in cell.shapes(ly.layer(*kit.layer("Metal1", "text"))).each():
        if t.is_text() and t.text.string == text:
            p = t.text.trans.disp.to_p()
            return lambda b: b.contains(p)
    raise AssertionError(f"no label {text}")


STEP = 5    # dbu: one manufacturing grid step
SHIFTS = {   # what moves, the README item that must name it
    "NWell y": ("NWell", lambda c, d: _shift(c, "NWell", "drawing", 0, d, lambda b: True)),
    "NWell x": ("NWell", lambda c, d: _shift(c, "NWell", "drawing", d, 0, lambda b: True)),
    "pSD over PMOS y": ("pSD", lambda c, d: _shift(c, "pSD", "drawing", 0, d, lambda b: b.bottom > 1000)),
    "pSD tie x": ("pSD", lambda c, d: _shift(c, "pSD", "drawing", d, 0, lambda b: b.bottom < 0)),
    "substrate tie Activ y": ("ties", lambda c, d: _shift(c, "Activ", "drawing", 0, d, lambda b: b.bottom < 0)),
    "well tie Activ y": ("ties", lambda c, d: _shift(c, "Activ", "drawing", 0, d, lambda b: b.top > 3780)),
    "substrate tie Cont x": ("ties", lambda c, d: _shift(c, "Cont", "drawing", d, 0, lambda b: b.bottom < 0)),
    "VDD rail pin y": ("rails", lambda c, d: _shift(c, "Metal1", "pin", 0, d, _label_box(c, "VDD"))),
    "VSS rail pin y": ("rails", lambda c, d: _shift(c, "Metal1", "pin", 0, d, _label_box(c, "VSS"))),
    "pin A x": ("pin tracks", lambda c, d: _shift(c, "Metal1", "pin", d, 0, _label_box(c, "A"))),
}


_KEEP: list = []   # klayout cells do not keep their layout alive


def _fresh(monkeypatch):
    ly, _ = _cell_from_spec(spec(), "erla_inv_1", monkeypatch)
    _KEEP.append(ly)
    return ly.cell("erla_inv_1")


@pytest.mark.parametrize("step", [STEP, -STEP], ids=["+5nm", "-5nm"])
@pytest.mark.parametrize("what", list(SHIFTS))
def test_one_grid_step_off_departs(monkeypatch, readme, what, step):
    item, damage = SHIFTS[what]
    cell = _fresh(monkeypatch)
    assert measure.departures(measure.measure_cell(cell), readme) == []
    assert damage(cell, step) > 0
    errs = measure.departures(measure.measure_cell(cell), readme)
    assert errs and {e.split(":", 1)[0] for e in errs} == {item}, errs


@pytest.mark.parametrize("past", [0, STEP], ids=["at the limit", "5nm past"])
@pytest.mark.parametrize("device,edge", [("NMOS", "bottom"), ("NMOS", "top"), ("PMOS", "bottom"), ("PMOS", "top")])
def test_device_row_limits(monkeypatch, readme, device, edge, past):
    """The device Activ moved so its edge sits exactly on the README's row limit: clean;
    one grid step further: a 'device rows' departure."""
    cell = _fresh(monkeypatch)
    m = measure.measure_cell(cell)
    (box,) = m.nmos if device == "NMOS" else m.pmos
    lo, hi = (readme["nmos_y0_min"], readme["nmos_y1_max"]) if device == "NMOS" else \
        (readme["pmos_y0_min"], readme["pmos_y1_max"])
    dy = round(lo / m.dbu) - box[1] - past if edge == "bottom" else round(hi / m.dbu) - box[3] + past
    assert _shift(cell, "Activ", "drawing", 0, dy, lambda b: (b.left, b.bottom, b.right, b.top) == box) == 1
    errs = measure.departures(measure.measure_cell(cell), readme)
    if past == 0:
        assert errs == []
    else:
        assert errs and {e.split(":", 1)[0] for e in errs} == {"device rows"}, errs
        assert device in errs[0]


# ---------------------------------------------------------------- the issues' cases
@pytest.mark.parametrize("path", sorted((ROOT / "tests" / "fixtures" / "cases").glob("*.toml")), ids=lambda p: p.stem)
def test_case_fixture_is_the_shared_copy(path):
    """Each committed fallback copy of an issue's case (tests/fixtures/cases/<name>.toml) is the
    shared case beside the project, byte for byte; with no shared case there to compare, the
    test fails (a copy that cannot be compared is not a pass)."""
    import shared_cases
    shared = shared_cases.SHARED / path.stem / "case.toml"
    assert shared.is_file(), f"no {shared} beside the project: the copy {path.name} cannot be compared"
    assert path.read_text() == shared.read_text(), f"{path} differs from {shared}"
