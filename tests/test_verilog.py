"""Verilog model (SPEC S-6.5): its delays come from the Liberty files at the figure point."""
from __future__ import annotations

import re
import shutil
import subprocess
import tomllib

import pytest

from erla import build, spec
from erla import verilog as vmod
from erla.spec import ROOT

CASE = tomllib.loads((ROOT / "tests" / "cases" / "damaged_views.toml").read_text())["liberty_delay"]
# cells with Liberty delays (combinational); flip-flops have no Liberty yet: their module is the
# function alone (erla/verilog.py ff_module_text), tested below
COMB = build.combinational_cells()
FLOPS = build.sequential_cells()


@pytest.fixture(scope="module")
def libs():
    return vmod.read_libs()


@pytest.fixture(scope="module")
def committed():
    assert vmod.VERILOG_PATH.is_file(), "verilog/erla_stdcell.v is not committed: python3 -m erla.verilog"
    return vmod.VERILOG_PATH.read_text()


def test_committed_equals_regenerated(libs, committed):
    assert committed == vmod.verilog_text(libs), "stale: run python3 -m erla.verilog"


def test_byte_stable(libs):
    assert vmod.verilog_text(libs) == vmod.verilog_text(vmod.read_libs())


def test_every_cell_has_a_module(committed):
    assert sorted(vmod.specify_delays(committed)) == build.cell_names()


def test_delays_equal_liberty_at_figure_point(libs, committed):
    assert vmod.check(committed, libs) == []


def _figure_value(lib_text: str, cell: str, table: str) -> float:
    """The table value at the figure point, found by hand in the Liberty text (index positions
    of figure_slew in index_1 and figure_load x drive in index_2): independent of the reader."""
    c = spec.conventions()
    body = lib_text[re.search(rf'cell\s*\(\s*"?{cell}"?\s*\)', lib_text).start():]
    g = re.search(rf'{table}\s*\([^)]*\)\s*\{{\s*index_1\s*\(\s*"([^"]*)"\s*\)\s*;\s*'
                  rf'index_2\s*\(\s*"([^"]*)"\s*\)\s*;\s*values\s*\((.*?)\)\s*;', body, re.S)
    i1 = [float(x) for x in g.group(1).split(",")]
    i2 = [float(x) for x in g.group(2).split(",")]
    rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', g.group(3))]
    load = c["figure_load"] * vmod.drive(cell, build.definition(cell))
    return rows[min(range(len(i1)), key=lambda k: abs(i1[k] - c["figure_slew"]))][
        min(range(len(i2)), key=lambda k: abs(i2[k] - load))]


def test_delays_against_liberty_text(committed):
    """Each min:typ:max slot holds its corner's cell_rise / cell_fall (read independently)."""
    got = vmod.specify_delays(committed)
    for name in COMB:
        for corner_slot, corner in enumerate(vmod.MTM):
            text = vmod.lib_path(corner).read_text()
            rise, fall = _figure_value(text, name, "cell_rise"), _figure_value(text, name, "cell_fall")
            for (r, f) in got[name].values():
                assert r[corner_slot] == rise and f[corner_slot] == fall


@pytest.mark.parametrize("cell", COMB)
def test_simulated_delays(tmp_path, committed, libs, cell):
    """Icarus with -gspecify applies them: A rises -> Y falls after cell_fall, and so on (1 ps)."""
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    d = build.definition(cell)
    assert (d["inputs"], d["outputs"]) == (["A"], ["Y"]), "this bench is an inverter's"
    tb = tmp_path / "tb.v"
    tb.write_text(f"`timescale 1ns/1ps\nmodule tb; reg A; wire Y; {cell} dut(.Y(Y), .A(A));\n"
                  "initial begin A = 0; #5 A = 1; #5 A = 0; #5 $finish; end\n"
                  'always @(Y) $display("T %0t %b", $realtime, Y);\nendmodule\n')
    for slot, corner in (("typ", "tt"), ("max", "slow")):
        exe = tmp_path / f"{slot}.vvp"
        subprocess.run(["iverilog", "-gspecify", f"-T{slot}", "-o", str(exe), str(tb),
                        str(vmod.VERILOG_PATH)], check=True)
        out = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, check=True).stdout
        ev = [(int(t), v) for t, v in re.findall(r"T (\d+) ([01x])", out)]
        (rise, fall), = vmod.figure_delays(libs[corner], cell, d).values()
        assert (5000 + round(fall * 1000), "0") in ev, (corner, ev)
        assert (10000 + round(rise * 1000), "1") in ev, (corner, ev)


# ----------------------------------------------------------------------------- flip-flops
FF_STEPS = [  # (time ns, D, CLK): D set between edges, away from them
    (0, 1, 0), (5, 1, 1), (7, 0, 1), (10, 0, 0), (12, 1, 0), (15, 1, 1), (17, 0, 1), (20, 0, 0),
    (25, 0, 1), (27, 1, 1), (30, 1, 0), (32, 1, 0), (35, 1, 1), (40, 1, 0)]


def _ff_expected(edge: str) -> list[str]:
    """Q after every step by hand: x until the first active edge, then D at each active edge.
    CLK starts as x: its first value 0 is a negedge in Verilog (x -> 0), not a posedge."""
    q, clk, out = "x", "x", []
    for _, d, c in FF_STEPS:
        if (edge == "posedge" and clk in (0, "x") and c == 1) or (edge == "negedge" and clk in (1, "x") and c == 0):
            q = str(d)
        clk = c
        out.append(q)
    return out


def _ff_sim(tmp_path, model: str, cell: str, d: dict) -> list[str]:
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    ins, outs = d["inputs"], d["outputs"]
    assert ins == ["D", "CLK"] and outs == ["Q"], "this bench is a D flip-flop's"
    steps = []
    last = 0
    for t, dv, c in FF_STEPS:
        steps.append(f"#{t - last} D = {dv}; CLK = {c}; #1 $display(\"S %b\", Q);")
        last = t + 1
    tb = tmp_path / "tb.v"
    tb.write_text(f"`timescale 1ns/1ps\nmodule tb; reg D, CLK; wire Q; {cell} dut(.Q(Q), .D(D), .CLK(CLK));\n"
                  f"initial begin {' '.join(steps)} $finish; end\nendmodule\n")
    v = tmp_path / "model.v"
    v.write_text(model)
    exe = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-gspecify", "-o", str(exe), str(tb), str(v)], check=True)
    out = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, check=True).stdout
    return re.findall(r"^S ([01xz])$", out, re.M)


@pytest.mark.parametrize("cell", FLOPS)
def test_flipflop_module(tmp_path, committed, cell):
    """The committed module of a flip-flop: no specify path, and Icarus gives x until the first
    rising CLK edge, then D at every rising edge (never at a falling edge or between edges)."""
    d = build.definition(cell)
    assert vmod.specify_delays(committed)[cell] == {}
    assert vmod.clock_edge(cell, d) == ("posedge", "CLK")
    assert _ff_sim(tmp_path, committed, cell, d) == _ff_expected("posedge")


def test_flipflop_module_follows_cell_toml(tmp_path):
    """The module is written from cell.toml's ff group: a falling-edge definition gives a model
    that a rising-edge expectation rejects (so the test above can fail)."""
    cell = FLOPS[0] if FLOPS else pytest.fail("no flip-flop in cells/")
    d = build.definition(cell)
    neg = {**d, "ff": {**d["ff"], "clocked_on": "!" + d["ff"]["clocked_on"]}}
    got = _ff_sim(tmp_path, vmod.ff_module_text(cell, neg), cell, neg)
    assert got == _ff_expected("negedge") != _ff_expected("posedge")


def test_flipflop_specify_path_reported(committed, libs):
    """A flip-flop has no Liberty yet: a specify path in its module is reported by the check."""
    cell = FLOPS[0] if FLOPS else pytest.fail("no flip-flop in cells/")
    bad = committed.replace("\tbuf (Q, IQ);\n",
                            "\tbuf (Q, IQ);\n\tspecify\n\t\t(posedge CLK => (Q : D)) = (0.1, 0.1);\n\tendspecify\n")
    assert bad != committed
    assert any(p.startswith(f"{cell}: specify path") for p in vmod.check(bad, libs))


# ----------------------------------------------------------------------------- damaged Liberty
@pytest.mark.parametrize("corner", CASE["corners"])
@pytest.mark.parametrize("table", CASE["tables"])
@pytest.mark.parametrize("factor", CASE["factors"])
@pytest.mark.parametrize("cell", CASE["cells"])
def test_scaled_liberty_delay_caught(committed, libs, cell, corner, table, factor):
    text = vmod.lib_path(corner).read_text()
    bad = dict(libs)
    bad[corner] = vmod.read_liberty(vmod.scaled_liberty(text, cell, table, factor))
    problems = vmod.check(committed, bad)
    assert problems, (cell, corner, table, factor)
    # reported for that cell and that table alone
    assert all(cell in p and table.split("_")[1] in p for p in problems), problems


def test_swapped_rise_fall_caught(committed, libs):
    text = vmod.lib_path("tt").read_text()
    swapped = re.sub(r"\bcell_(rise|fall)\b", lambda m: "cell_" + ("fall" if m.group(1) == "rise" else "rise"), text)
    assert vmod.check(committed, {**libs, "tt": vmod.read_liberty(swapped)}) != []


def test_corners_swapped_caught(committed, libs):
    assert vmod.check(committed, {"tt": libs["slow"], "slow": libs["tt"]}) != []
