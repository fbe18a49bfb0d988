"""Verilog model (SPEC S-6.5): its delays come from the Liberty files at the figure point.

Flip-flops: while lib/*.lib do not hold one, its committed module is the function alone (no
specify block); its specify block (CLK->Q path, $setuphold, $width from the Liberty) is tested
on a Liberty with the synthetic flip-flop of tests/synthetic_ff.py (MADE-UP numbers) written to
tmp_path: every number against its Liberty entry, and a scaled, a swapped setup/hold and a
swapped rise/fall entry each reported by name; Icarus runs that model as the function.
"""
from __future__ import annotations

import dataclasses
import re
import shutil
import subprocess
import tomllib

import numpy as np
import pytest

import liberty_damage
from erla import build, liberty, seqsim, spec
from erla import verilog as vmod
from erla.spec import ROOT
from synthetic_ff import FF, synthetic_ff, synthetic_library

CASE = tomllib.loads((ROOT / "tests" / "cases" / "damaged_views.toml").read_text())["liberty_delay"]
# cells with Liberty delays (combinational); a flip-flop's module follows whether the Liberty
# holds it (erla/verilog.py ff_module_text), tested below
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
def test_flipflop_module(tmp_path, committed, libs, cell):
    """The committed module of a flip-flop: a specify block exactly when the committed Liberty
    holds the cell, and Icarus gives x until the first rising CLK edge, then D at every rising
    edge (never at a falling edge or between edges)."""
    d = build.definition(cell)
    assert bool(vmod.specify_entries(committed)[cell]) == vmod.in_liberty(libs, cell)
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


def _without(libs: dict, cell: str) -> dict:
    """The libraries with `cell` taken out (as before the characterizer wrote it)."""
    return {c: dataclasses.replace(lib, groups=[g for g in lib.groups if g.args[:1] != [cell]])
            for c, lib in libs.items()}


def test_flipflop_without_liberty_has_no_specify(libs):
    """With no Liberty of the flip-flop its module is the function alone, and a specify path or
    check added to it is reported by the check ("has no Liberty arc")."""
    cell = FLOPS[0] if FLOPS else pytest.fail("no flip-flop in cells/")
    bare = _without(libs, cell)
    text = vmod.verilog_text(bare)
    assert vmod.specify_entries(text)[cell] == {} and vmod.check(text, bare) == []
    for stmt in ("(posedge CLK => (Q : D)) = (0.1, 0.1);", "$setuphold (posedge CLK, posedge D, 0.1, 0.1, notifier);"):
        bad = text.replace("\tbuf (Q, IQ);\n", f"\tbuf (Q, IQ);\n\tspecify\n\t\t{stmt}\n\tendspecify\n")
        assert bad != text
        assert [p for p in vmod.check(bad, bare) if p.startswith(f"{cell}: specify ")
                and p.endswith("has no Liberty arc")], stmt


# ----------------------------------------------------------------------------- flip-flop specify
@pytest.fixture(scope="module")
def synth(tmp_path_factory):
    """The committed libraries plus the synthetic flip-flop (MADE-UP numbers), written to a tmp
    folder and read back as erla.verilog reads lib/: (paths, libs, Verilog text, Liberty texts)."""
    d = tmp_path_factory.mktemp("synthlib")
    paths = {c: d / spec.corner(c)["lib"] for c in dict.fromkeys(vmod.MTM)}
    for c, p in paths.items():
        p.write_text(liberty.write_library(synthetic_library(c)))
    libs = vmod.read_libs(paths)
    return paths, libs, vmod.verilog_text(libs), {c: p.read_text() for c, p in paths.items()}


def _entries(text: str) -> dict:
    return vmod.specify_entries(text)[FF]


def test_synthetic_flipflop_gets_its_specify(synth, committed):
    """The Liberty holds the flip-flop, so its module has one CLK->Q path, two $setuphold and
    two $width, the register on the delayed signals; the check passes; the other modules are
    the committed ones."""
    _, libs, text, _ = synth
    assert sorted(_entries(text)) == sorted([
        ("path", "posedge", "CLK", "Q", "D", ""),
        ("$setuphold", "posedge", "CLK", "posedge", "D"), ("$setuphold", "posedge", "CLK", "negedge", "D"),
        ("$width", "posedge", "CLK"), ("$width", "negedge", "CLK")])
    assert "always @(posedge delayed_CLK)\n\t\tIQ <= delayed_D;" in text
    assert vmod.check(text, libs) == []
    mods = lambda t: dict(re.findall(r"(?ms)^module (\w+)\b(.*?)^endmodule", t))   # noqa: E731
    assert {k: v for k, v in mods(text).items() if k != FF} == {k: v for k, v in mods(committed).items() if k != FF}


def test_kit_writes_the_same_checks():
    """The kit's sg13g2_dfrbpq_1 model has the statements ours writes (with its RESET_B ones)."""
    from erla import kit
    kit_v = (kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "verilog" / "sg13g2_stdcell.v").read_text()
    module = re.search(r"(?ms)^module sg13g2_dfrbpq_1 .*?^endmodule", kit_v).group(0)
    kit_keys = set(vmod.specify_entries(module)["sg13g2_dfrbpq_1"])
    ours = {("path", "posedge", "CLK", "Q", "D", ""), ("$setuphold", "posedge", "CLK", "posedge", "D"),
            ("$setuphold", "posedge", "CLK", "negedge", "D"), ("$width", "posedge", "CLK"), ("$width", "negedge", "CLK")}
    assert ours <= kit_keys, sorted(ours - kit_keys)
    assert re.search(r"\$setuphold \(posedge CLK, posedge D, [^;]*notifier,,, delayed_CLK, delayed_D\)", module)


def _interp(xs, ys, x):
    """Piecewise-linear interpolation (numpy), the test's own."""
    return float(np.interp(x, xs, ys))


def _expected(corner: str) -> dict:
    """Each specify number of the synthetic flip-flop from its data dict (before the Liberty),
    interpolated with numpy at the figure point: {(key, part): value}."""
    c = spec.conventions()
    s, load, cs = c["figure_slew"], c["figure_load"], c["constraint_slews"]
    ff = synthetic_library(corner)["cells"][FF]
    pins = ff["pins"]
    arc = pins["Q"]["timing"][0]["tables"]
    row = lambda t: [_interp(ff["loads"], r, load) for r in t]                  # noqa: E731
    bil = lambda t: _interp(cs, [_interp(cs, r, s) for r in t], s)              # noqa: E731
    con = {t["timing_type"]: t["tables"] for t in pins["D"]["timing"]}
    mpw = pins["CLK"]["timing"][0]["tables"]
    sh = lambda e: ("$setuphold", "posedge", "CLK", e, "D")                     # noqa: E731
    path = ("path", "posedge", "CLK", "Q", "D", "")
    return {(path, "rise"): _interp(ff["slews"], row(arc["cell_rise"]), s),
            (path, "fall"): _interp(ff["slews"], row(arc["cell_fall"]), s),
            (sh("posedge"), "setup"): bil(con["setup_rising"]["rise_constraint"]),
            (sh("posedge"), "hold"): bil(con["hold_rising"]["rise_constraint"]),
            (sh("negedge"), "setup"): bil(con["setup_rising"]["fall_constraint"]),
            (sh("negedge"), "hold"): bil(con["hold_rising"]["fall_constraint"]),
            (("$width", "posedge", "CLK"), "width"): _interp(cs, mpw["rise_constraint"], s),
            (("$width", "negedge", "CLK"), "width"): _interp(cs, mpw["fall_constraint"], s)}


def test_synthetic_numbers_from_the_liberty_data(synth):
    """Every specify number, slot by slot, is its entry of the flip-flop data interpolated here
    with numpy (within the Liberty's 5 significant digits): the right table, edge and corner."""
    got = _entries(synth[2])
    for slot, corner in enumerate(vmod.MTM):
        for (key, part), want in _expected(corner).items():
            assert got[key][part][slot] == pytest.approx(want, rel=1e-4), (key, part, corner)


def _caught(problems: list[str], *names: str) -> None:
    """Some problems, each naming the flip-flop and every one of `names`."""
    assert problems and all(p.startswith(f"{FF}: ") and all(n in p for n in names) for p in problems), problems


@pytest.mark.parametrize("corner", ["tt", "slow"])
@pytest.mark.parametrize("factor", [2.0, 0.5, 1.001, 0.999])
@pytest.mark.parametrize("ttype, table, named", [
    ("setup_rising", "rise_constraint", "$setuphold (posedge CLK, posedge D) setup"),
    ("setup_rising", "fall_constraint", "$setuphold (posedge CLK, negedge D) setup"),
    ("hold_rising", "rise_constraint", "$setuphold (posedge CLK, posedge D) hold"),
    ("hold_rising", "fall_constraint", "$setuphold (posedge CLK, negedge D) hold"),
    ("min_pulse_width", "rise_constraint", "$width (posedge CLK) width"),
    ("min_pulse_width", "fall_constraint", "$width (negedge CLK) width"),
    ("rising_edge", "cell_rise", "path (posedge CLK => (Q : D)) rise"),
    ("rising_edge", "cell_fall", "path (posedge CLK => (Q : D)) fall")])
def test_scaled_flipflop_liberty_caught(synth, corner, factor, ttype, table, named):
    """One Liberty table of the flip-flop scaled (x2, x0.5, and 0.1 % either way): reported for
    that entry, in the slots of that corner, naming the Liberty entry."""
    _, libs, text, lib_text = synth
    bad = {**libs, corner: liberty.parse(liberty_damage.scaled_liberty(lib_text[corner], FF, table, factor,
                                                              timing_type=ttype))}
    _caught(vmod.check(text, bad), named, f"Liberty {corner} {ttype} {table}")


def _swapped(text: str, a: str, b: str, after: str, until: str) -> str:
    """Every `a` and `b` swapped in the flip-flop's cell group between `after` and `until`."""
    i = text.index(after, text.index(f"cell ({FF})"))
    j = text.index(until, i)
    part = re.sub(f"{re.escape(a)}|{re.escape(b)}", lambda m: b if m.group(0) == a else a, text[i:j])
    return text[:i] + part + text[j:]


@pytest.mark.parametrize("corner", ["tt", "slow"])
@pytest.mark.parametrize("a, b, after, until, named", [
    ("setup_rising", "hold_rising", "pin (D)", "internal_power ()",
     ["posedge D) setup", "posedge D) hold", "negedge D) setup", "negedge D) hold"]),
    ("rise_constraint", "fall_constraint", "timing_type : setup_rising", "internal_power ()",
     ["posedge D) setup", "negedge D) setup"]),
    ("rise_constraint", "fall_constraint", "timing_type : hold_rising", "timing ()",
     ["posedge D) hold", "negedge D) hold"]),
    ("rise_constraint", "fall_constraint", "pin (CLK)", "internal_power ()",
     ["$width (posedge CLK)", "$width (negedge CLK)"]),
    ("cell_rise", "cell_fall", "pin (Q)", "internal_power ()", ["Q : D)) rise", "Q : D)) fall"])])
def test_swapped_flipflop_liberty_caught(synth, corner, a, b, after, until, named):
    """Setup swapped with hold, or rise with fall (constraints, pulse widths, CLK->Q): every
    entry that moved is reported by name, and nothing else."""
    _, libs, text, lib_text = synth
    changed = _swapped(lib_text[corner], a, b, after, until)
    assert changed != lib_text[corner]
    problems = vmod.check(text, {**libs, corner: liberty.parse(changed)})
    for n in named:
        assert any(n in p for p in problems), (n, problems)
    assert all(any(n in p for n in named) for p in problems), problems


def test_missing_and_extra_specify_entries_caught(synth):
    """A specify entry taken out is reported missing, one added is reported as having no Liberty
    arc, and a Liberty whose ff group differs from cell.toml's is reported."""
    _, libs, text, lib_text = synth
    for gone, named in (("\t\t$width (negedge CLK", "no specify $width (negedge CLK)"),
                        ("\t\t$setuphold (posedge CLK, posedge D", "no specify $setuphold (posedge CLK, posedge D)"),
                        ("\t\t(posedge CLK => (Q : D))", "no specify path (posedge CLK => (Q : D))")):
        lines = [ln for ln in text.split("\n") if not ln.startswith(gone)]
        assert len(lines) == text.count("\n") and vmod.check("\n".join(lines), libs) == [f"{FF}: {named}"]
    for extra, named in (("$hold (posedge CLK, D, 0.01, notifier);", "specify $hold (posedge CLK, D, 0.01, notifier)"),
                         ("(negedge CLK => (Q : D)) = (0.1, 0.1);", "specify path (negedge CLK => (Q : D))")):
        added = re.sub(rf"(module {FF} .*?)(\tendspecify)", lambda m: f"{m.group(1)}\t\t{extra}\n{m.group(2)}",
                       text, count=1, flags=re.S)
        assert added != text
        assert vmod.check(added, libs) == [f"{FF}: {named} has no Liberty arc"]
    neg = liberty.parse(lib_text["slow"].replace('clocked_on : "CLK"', 'clocked_on : "!CLK"'))
    problems = vmod.check(text, {**libs, "slow": neg})
    assert f"{FF}: the slow Liberty's ff group is {{'clocked_on': '!CLK', 'next_state': 'D'}}, cell.toml's ff " \
           "is {'clocked_on': 'CLK', 'next_state': 'D'}" in problems
    with pytest.raises(vmod.VerilogError, match="ff group"):
        vmod.verilog_text({**libs, "slow": neg})
    with pytest.raises(vmod.VerilogError, match="Liberty of \\['tt'\\] only"):
        vmod.verilog_text({**libs, "slow": _without(libs, FF)["slow"]})


def test_synthetic_model_simulates(tmp_path, synth):
    """Icarus (-gspecify) runs the model with specify: the function as without (x until the first
    rising edge, then D), Q moving cell_rise / cell_fall after the CLK edge in the typ and max
    slots, and erla.seqsim's capture and hold stimuli read the same as on the model without."""
    _, libs, text, _ = synth
    d = build.definition(FF)
    assert _ff_sim(tmp_path, text, FF, d) == _ff_expected("posedge")
    tb = tmp_path / "tb_delay.v"
    tb.write_text(f"`timescale 1ns/1ps\nmodule tb; reg D, CLK; wire Q; {FF} dut(.Q(Q), .D(D), .CLK(CLK));\n"
                  "initial begin D = 1; CLK = 0; #5 CLK = 1; #5 CLK = 0; D = 0; #5 CLK = 1; #5 $finish; end\n"
                  'always @(Q) $display("T %0t %b", $realtime, Q);\nendmodule\n')
    model = tmp_path / "model.v"
    model.write_text(text)
    for slot, k in (("typ", 1), ("max", 2)):
        exe = tmp_path / f"{slot}.vvp"
        subprocess.run(["iverilog", "-gspecify", f"-T{slot}", "-o", str(exe), str(tb), str(model)], check=True)
        out = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, check=True).stdout
        (rise, fall), = [v for key, v in vmod.specify_delays(text)[FF].items()]
        assert re.findall(r"T (\d+) ([01x])", out) == [(str(5000 + round(rise[k] * 1000)), "1"),
                                                      (str(15000 + round(fall[k] * 1000)), "0")], (slot, out)
    bare = tmp_path / "bare.v"
    bare.write_text(vmod.ff_module_text(FF, d))
    clk, data, q = seqsim.pins(FF, d)
    hold, _ = seqsim.hold_stimulus(clk, data)
    for name, stim in (("capture", seqsim.capture_stimulus(clk, data, seqsim.d_bits())), ("hold", hold)):
        for corner in ("tt", "slow"):
            with_specify = seqsim.verilog_samples(FF, stim, q, corner, tmp_path / name / corner / "s", model, d)
            without = seqsim.verilog_samples(FF, stim, q, corner, tmp_path / name / corner / "b", bare, d)
            assert with_specify == without and set(with_specify) <= {"0", "1"}, (name, corner)


# ----------------------------------------------------------------------------- damaged Liberty
@pytest.mark.parametrize("corner", CASE["corners"])
@pytest.mark.parametrize("table", CASE["tables"])
@pytest.mark.parametrize("factor", CASE["factors"])
@pytest.mark.parametrize("cell", CASE["cells"])
def test_scaled_liberty_delay_caught(committed, libs, cell, corner, table, factor):
    text = vmod.lib_path(corner).read_text()
    bad = dict(libs)
    bad[corner] = vmod.read_liberty(liberty_damage.scaled_liberty(text, cell, table, factor))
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
