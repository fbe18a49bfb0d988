"""LEF view (SPEC S-6.5, S-6.7): committed = regenerated, LEF matches the GDS, damage is caught."""
from __future__ import annotations

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

import lef_damage
from erla import build, kit, lef
from erla.spec import ROOT

CASES = tomllib.loads((ROOT / "tests" / "cases" / "damaged_views.toml").read_text())


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    """Every ERLA cell built into a fresh folder."""
    return lef.build_all(out_dir=tmp_path_factory.mktemp("gds"))


@pytest.fixture(scope="module")
def text(gds):
    return lef.lef_text(gds)


def test_committed_lef_equals_regenerated(text):
    assert lef.LEF_PATH.is_file(), "lef/erla_stdcell.lef is not committed: run python3 -m erla.lef"
    assert lef.LEF_PATH.read_text() == text, "committed LEF differs: run python3 -m erla.lef"


def test_byte_stable(gds, text, tmp_path):
    again = lef.build_all(out_dir=tmp_path / "again")
    assert lef.lef_text(again) == text
    for name in gds:
        assert Path(gds[name]).read_bytes() == Path(again[name]).read_bytes()


def test_every_cell_has_a_macro(text):
    assert sorted(lef.parse(text)) == build.cell_names()


def test_lef_matches_gds(gds, text):
    assert lef.check(text, gds) == []


def test_macro_is_gds_cell(gds, text):
    """MACRO name = GDS cell name = FOREIGN, ORIGIN 0 0 at the prBoundary origin, SIZE = prBoundary."""
    macros = lef.parse(text)
    for name, path in gds.items():
        ly = db.Layout()
        ly.read(str(path))
        assert ly.cell(name) is not None
        bnd = db.Region(ly.cell(name).begin_shapes_rec(ly.layer(*kit.layer("prBoundary", "boundary"))))
        b = bnd.bbox()
        m = macros[name]
        assert m["foreign"] == name and m["foreign_at"] == (0, 0)
        assert m["origin"] == (0, 0) and (b.left, b.bottom) == (0, 0)
        assert m["size"] == (b.width(), b.height())
        assert m["site"] == "CoreSite" and m["class"] == "CORE"


def test_pins_and_directions(text):
    macros = lef.parse(text)
    for name in build.cell_names():
        d = build.definition(name)
        pins = macros[name]["pins"]
        assert set(pins) == set(d["inputs"]) | set(d["outputs"]) | {"VDD", "VSS"}
        for p in d["inputs"]:
            assert pins[p]["direction"] == "INPUT" and pins[p]["use"] == "SIGNAL"
        for p in d["outputs"]:
            assert pins[p]["direction"] == "OUTPUT" and pins[p]["use"] == "SIGNAL"
        assert pins["VDD"]["use"] == "POWER" and pins["VSS"]["use"] == "GROUND"
        assert pins["VDD"]["shape"] == pins["VSS"]["shape"] == "ABUTMENT"


@pytest.mark.parametrize("cell", build.combinational_cells())
def test_inverter_antenna(text, cell):
    """Each inverter: gate area = fingers x (Wn + Wp) L on A; drain diffusion on Y (both drains)."""
    pins = lef.parse(text)[cell]["pins"]
    d = build.definition(cell)
    gate = float(re.search(r"ANTENNAGATEAREA (\S+)", " ".join(pins["A"]["antenna"])).group(1))
    assert gate == pytest.approx(d.get("fingers", 1) * (d["nmos_w"] + d["pmos_w"]) * d["l"], abs=1e-6)
    diff = float(re.search(r"ANTENNADIFFAREA (\S+)", " ".join(pins["Y"]["antenna"])).group(1))
    assert diff > 0


@pytest.mark.parametrize("cell", build.sequential_cells())
def test_flip_flop_antenna(text, cell):
    """Each flip-flop: D and CLK each drive one inverter's gates, (Wn + Wp) L (cell.toml, the sizes
    LVS compares with the hand schematic); Q carries the output stage's drains."""
    pins = lef.parse(text)[cell]["pins"]
    d = build.definition(cell)
    for p in d["inputs"]:
        gate = float(re.search(r"ANTENNAGATEAREA (\S+)", " ".join(pins[p]["antenna"])).group(1))
        assert gate == pytest.approx((d["nmos_w"] + d["pmos_w"]) * d["l"], abs=1e-6), p
    for p in d["outputs"]:
        diff = float(re.search(r"ANTENNADIFFAREA (\S+)", " ".join(pins[p]["antenna"])).group(1))
        assert diff > 0, p


def test_antenna_reproduces_kit_lef():
    """The antenna areas computed from the kit's GDS equal the kit's own LEF on every signal pin."""
    macros = lef.parse(kit.path("stdcell_lef").read_text())
    n = 0
    for name, m in sorted(macros.items()):
        sig = {p: v for p, v in m["pins"].items() if p not in lef.POWER}
        d = {"inputs": [p for p, v in sig.items() if v["direction"] == "INPUT"],
             "outputs": [p for p, v in sig.items() if v["direction"] != "INPUT"]}
        g = lef.read_cell(kit.path("stdcell_gds"), name, d)
        for p, v in sig.items():
            ant = " ".join(v["antenna"])
            kg = re.search(r"ANTENNAGATEAREA (\S+)", ant)
            kd = re.search(r"ANTENNADIFFAREA (\S+)", ant)
            assert g.gate_area[p] / 1e6 == pytest.approx(float(kg.group(1)) if kg else 0, abs=1e-4), (name, p)
            assert g.diff_area[p] / 1e6 == pytest.approx(float(kd.group(1)) if kd else 0, abs=1e-4), (name, p)
            n += 1
    assert n > 250


# ----------------------------------------------------------------------------- damaged copies
def names_the_move(problems: list[str], cell: str, pin: str, dx: float, dy: float) -> bool:
    """The check names the moved pin, that it lies off its GDS shape, and the offset."""
    offset = f"moved by ({lef.num(round(dx * lef.DBU))}, {lef.num(round(dy * lef.DBU))}) µm"
    return any(p.startswith(f"{cell}: PIN {pin} ") and "off the GDS" in p and offset in p for p in problems)


def test_pin_moved_off_its_shape(gds, text):
    c = CASES["lef_pin_moved"]
    bad = lef_damage.moved_pin(text, c["cell"], c["pin"], c["dx"], c["dy"])
    problems = lef.check(bad, gds)
    assert names_the_move(problems, c["cell"], c["pin"], c["dx"], c["dy"]), problems


def test_pin_moved_just_past_limit(gds, text):
    """A 5 nm move of any pin of any cell, in each direction, fails naming the pin and the
    offset; an exact copy passes."""
    c = CASES["lef_pin_moved"]
    macros = lef.parse(text)
    for name in build.cell_names():
        for pin in macros[name]["pins"]:
            for dx, dy in c["limit_moves"]:
                problems = lef.check(lef_damage.moved_pin(text, name, pin, dx, dy), gds)
                assert names_the_move(problems, name, pin, dx, dy), (name, pin, dx, dy, problems)
            dx, dy = c["exact"]
            assert lef.check(lef_damage.moved_pin(text, name, pin, dx, dy), gds) == []


def _edit(text: str, cell: str, old: str, new: str) -> str:
    start = text.index(f"MACRO {cell}\n")
    end = text.index(f"END {cell}\n", start)
    body = text[start:end]
    assert old in body, old
    return text[:start] + body.replace(old, new, 1) + text[end:]


@pytest.mark.parametrize("edit", CASES["lef_edits"]["edits"], ids=lambda e: e[1])
def test_lef_edit_caught(gds, text, edit):
    bad = _edit(text, CASES["lef_edits"]["cell"], *edit)
    assert lef.check(bad, gds) != []


def test_gds_renamed_caught(gds, text, tmp_path):
    c = CASES["lef_gds"]
    ly = db.Layout()
    ly.read(str(gds[c["cell"]]))
    ly.rename_cell(ly.cell(c["cell"]).cell_index(), c["rename_to"])
    p = tmp_path / "renamed.gds"
    ly.write(str(p))
    problems = lef.check(text, {**gds, c["cell"]: p})
    assert any("no cell named" in x for x in problems), problems


def test_gds_shifted_caught(gds, text, tmp_path):
    c = CASES["lef_gds"]
    ly = db.Layout()
    ly.read(str(gds[c["cell"]]))
    dx, dy = (round(v * 1000) for v in c["shift"])
    ly.cell(c["cell"]).transform(db.Trans(dx, dy))
    p = tmp_path / "shifted.gds"
    ly.write(str(p))
    problems = lef.check(text, {**gds, c["cell"]: p})
    assert any("origin" in x for x in problems), problems


def test_nokit_message():
    env = {**os.environ, "PDK_ROOT": "/nonexistent/erla-nokit"}
    p = subprocess.run([sys.executable, "-m", "erla.lef", "check"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert p.returncode == 2 and "nokit" in p.stderr


def test_openroad_reads_the_lef(tmp_path):
    """OpenROAD reads the committed LEF after the kit's LEFs, without a warning, as CORE macros on
    CoreSite with the pins and directions of cell.toml."""
    kit_lef = kit.path("stdcell_lef").parent
    tcl = tmp_path / "read.tcl"
    tcl.write_text(
        f"read_lef {kit_lef / 'sg13g2_tech.lef'}\nread_lef {kit_lef / 'sg13g2_stdcell.lef'}\n"
        f"read_lef {lef.LEF_PATH}\n"
        "foreach name {" + " ".join(build.cell_names()) + "} {\n"
        "  set m [[ord::get_db] findMaster $name]\n"
        '  puts "M $name [$m getWidth] [$m getHeight] [[$m getSite] getName] [$m getType]"\n'
        '  foreach t [$m getMTerms] { puts "P $name [$t getName] [$t getSigType] [$t getIoType]" }\n'
        "}\nexit\n")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], env=kit.env(),
                       capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert "WARNING" not in out and "ERROR" not in out, out
    macros = lef.parse(lef.LEF_PATH.read_text())
    for name in build.cell_names():
        w, h = macros[name]["size"]
        assert f"M {name} {w} {h} CoreSite CORE" in out
        d = build.definition(name)
        for pin in d["inputs"]:
            assert f"P {name} {pin} SIGNAL INPUT" in out
        for pin in d["outputs"]:
            assert f"P {name} {pin} SIGNAL OUTPUT" in out
        assert f"P {name} VDD POWER INOUT" in out and f"P {name} VSS GROUND INOUT" in out
