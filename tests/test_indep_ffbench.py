"""Independent check of every S-7 bench figure (issue 8 item 4; SPEC S-6.9, S-6.10, S-7),
erla/indep/ffbench.py on the figures of erla.ffbench.

(a) The real figures of both DUTs at tt and slow (the session fixture ffbench_figures) pass every
    row of the check; the rows are printed (figure, bench, independent, ratio, difference).
(b) Damaged copies (tests/cases/ffbench_damage.toml: each figure x2 and x1/2, C-Q rise<->fall,
    setup<->hold per edge, setup and hold rise<->fall, setup + C-Q rise<->fall, each worst as the
    min, leakage states swapped, Vmin a step up and down, what limits Vmin moved to the next bit,
    its direction swapped, another kind) are each caught by name at every DUT
    point (a copy that moves Vmin at one point: ``points_for``): a failing row names a figure the
    recipe changed. Where one is not, the damage must move
    the figure by at most twice the gate there (the real DUT cannot tell it apart) and the recipe
    must be in CLOSE.
(c) CLOSE lists every such recipe, and every one of them is caught on a deliberately skewed
    erla_tgff_1 (the hand schematic with SKEW's widths, erla.seqsim.cdl_to_spice), whose figures
    of those kinds (SKEW_TASKS) erla.ffbench.figures.measure makes at tt and the check agrees with.
(d) A check whose input is missing or garbled fails: a figure taken out, NaN, a string, no
    vmin_pattern, an unknown leakage state, no Liberty.
(e) The gate: a figure just past it on each side fails, just inside passes.
"""
from __future__ import annotations

import copy
import math
import re
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from erla import build, seqsim, spec
from erla.indep import common
from erla.indep import ffbench as F
from erla.spec import ROOT

CASES = ROOT / "tests" / "cases" / "ffbench_damage.toml"
REL, ABS = common.gates()          # 5 %, 2 ps (ns)
JOBS = min(3, common.workers())
STEP = spec.spec()["power_bench"]["vmin_step"]

# The skewed erla_tgff_1: its hand schematic with these widths, at tt. The output stage made
# lopsided (PMOS M24 weak, NMOS M23 wide: Q rises late and falls early; with Q = 1 the wide NMOS is
# off and leaks), the input inverter too (NMOS M5 weak, PMOS M6 strong: D rising reaches the master
# late, D falling early) and the clock inverter's NMOS M1 weak (the master closes late), so that
# C-Q, setup + C-Q, setup, hold and the leakage of the two Q states differ between the edges (and
# states) by far more than the gate, and hold of D falling lies well above 0 (measured by this
# check: C-Q 503 / 278 ps, setup + C-Q 643 / 305 ps, hold -91 / +24 ps, leakage with Q = 1 about
# 35-50 % above Q = 0 in each (CLK, D)).
SKEW = {"corner": "tt", "widths": {"M24": "0.30u", "M23": "10.0u", "M5": "0.15u", "M6": "2.0u", "M1": "0.15u"}}

# What the skewed DUT is measured and checked on: the figures the CLOSE recipes move (C-Q, setup +
# C-Q and the worsts of both, the leakage states), with the searches the worsts need; no power
# runs and no Vmin search (neither is in CLOSE).
SKEW_TASKS = [("power", "clkq")] + [("search", k, e) for k in ("setup", "hold") for e in ("rise", "fall")] + \
    [("leak", s) for s in F.STATES]
SKEW_PARTS = ("identity", "clock", "clkq", "timing", "worst", "leakage")

# Recipes the real DUTs cannot tell apart at some point (the damage moves the figure there by at
# most twice the gate); each is proven on the skewed DUT. Test (c) shows nothing else is missed.
CLOSE = [
    "clkq rise<->fall",                    # sg13g2_dfrbp_1 slow: 379.0 / 374.5 ps
    "clkq worst as min",                   # sg13g2_dfrbp_1 tt and slow
    "setup_clkq rise<->fall",              # erla_tgff_1 tt 360.2 / 367.8 ps, slow 578.3 / 583.7 ps
    "setup_clkq worst as min",             # erla_tgff_1 tt and slow
    "leakage Q swapped, CLK=0 D=0",        # erla_tgff_1 tt: 332.5 / 342.7 pW
    "leakage Q swapped, CLK=0 D=1",        # sg13g2_dfrbp_1 tt 632.9 / 625.2 pW, slow 3.000 / 2.902 nW
    "leakage Q swapped, CLK=1 D=0",        # erla_tgff_1 slow: 1.536 / 1.561 nW
]


# ---------------------------------------------------------------- recipes
def recipes() -> list[dict]:
    with open(CASES, "rb") as f:
        c = tomllib.load(f)
    out = []
    sc = c["scale"]
    keys = list(sc["keys"])
    if sc.get("states"):
        keys += [f"leakage_states[{c},{d},{q}]" for c, d, q in F.STATES]
    for f in sc["factors"]:
        for k in keys:
            out.append({"name": f"x{f:g} {k}", "op": "scale", "key": k, "factor": f})
    out += c["damage"]
    return out


RECIPES = recipes()


def _state_key(fig: dict, spec_: str, pins: tuple) -> str:
    """The figures' leakage_states key of "c,d,q" bits, or of "max" / "min"."""
    ls = fig["leakage_states"]
    if spec_ in ("max", "min"):
        return (max if spec_ == "max" else min)(ls, key=lambda w: ls[w])
    st = tuple(int(x) for x in spec_.split(","))
    return next(w for w in ls if F.state_of(w, pins) == st)


def _key(fig: dict, key: str, pins: tuple) -> tuple:
    """(container, key) of a figure name (a leakage state as leakage_states[c,d,q])."""
    m = re.fullmatch(r"leakage_states\[(.*)\]", key)
    if m:
        return fig["leakage_states"], _state_key(fig, m.group(1), pins)
    return fig, key


def damage(fig: dict, r: dict, pins: tuple) -> tuple[dict, list[str], list[tuple]]:
    """(damaged deep copy, figure names that must be caught, [(original, damaged, figure key)])."""
    out = copy.deepcopy(fig)
    op = r["op"]
    moved = []
    if op == "scale":
        box, k = _key(out, r["key"], pins)
        moved.append((box[k], box[k] * r["factor"], r["key"]))
        box[k] = box[k] * r["factor"]
        names = [f"leakage_states[{k}]" if box is not out else k]
    elif op == "swap":
        a, b = r["a"], r["b"]
        moved += [(out[a], out[b], a), (out[b], out[a], b)]
        out[a], out[b] = out[b], out[a]
        names = [a, b]
    elif op == "worst_min":
        k = r["key"]
        lo = min(("rise", "fall"), key=lambda e: out[f"{k}_{e}"])
        moved.append((out[f"{k}_worst"], out[f"{k}_{lo}"], f"{k}_worst"))
        out["worst"][k], out[f"{k}_worst"] = lo, out[f"{k}_{lo}"]
        names = [f"{k}_worst", f"worst[{k}]"]
    elif op == "swap_states":
        ls = out["leakage_states"]
        a, b = _state_key(out, r["a"], pins), _state_key(out, r["b"], pins)
        assert a != b, r
        moved += [(ls[a], ls[b], "leakage"), (ls[b], ls[a], "leakage")]
        ls[a], ls[b] = ls[b], ls[a]
        names = [f"leakage_states[{a}]", f"leakage_states[{b}]"]
    elif op == "limit":
        lim, ch = out["vmin_limit"], r["change"]
        if ch == "next_edge":
            lim["edge"] += 1
        elif ch == "swap_direction":
            lim["from"], lim["to"] = lim["to"], lim["from"]
        elif ch == "next_kind":
            kinds = list(F.R.LIMIT_KINDS)
            lim["kind"] = kinds[(kinds.index(lim["kind"]) + 1) % len(kinds)]
        else:
            raise ValueError(f"unknown limit change {ch}")
        names = ["vmin_limit"]
    elif op == "vmin_step":
        for k in ("vmin", "vmin_fail"):
            out[k] = round(out[k] + r["steps"] * STEP, 6)
        names = []
    else:
        raise ValueError(f"unknown op {op}")
    return out, r.get("caught", names), moved


def close(moved: list[tuple]) -> bool:
    """The damage moves each figure by at most twice the gate (a real DUT cannot be expected to
    tell it apart). Vmin moves are never close: that check is not a gate."""
    for orig, new, key in moved:
        if key in ("vmin", "vmin_fail"):
            return False
        ab = ABS * 1e-9 if key in F.TIME_KEYS else 0.0
        if abs(new - orig) > 2 * max(REL * abs(orig), ab):
            return False
    return True


def caught_rows(rows: list, names: list) -> list:
    return [r for r in rows if not r["ok"] and r["figure"] in names]


def _pins(check) -> tuple:
    return (check.dut.clk, check.dut.d, check.dut.q)


# ---------------------------------------------------------------- the real figures
@pytest.fixture(scope="module")
def checks(ffbench_figures, run_root):
    """{(dut, point tag): (figures, Check, rows)} of the real figures, the DUT points side by side
    in a pool of JOBS threads (each point's Check with JOBS ngspice at once)."""
    t0 = time.monotonic()

    def one(key):
        (dut, tag), fig = key, ffbench_figures[key]
        t = time.monotonic()
        c = F.Check(dut, F.point_of(fig), run_root / "indep_ffbench" / dut, JOBS)
        rows = c.rows(fig)
        print(f"{dut} {tag}: {time.monotonic() - t:.1f} s wall, {sum(c.seconds.values()):.1f} s in runs")
        return fig, c, rows

    keys = sorted(ffbench_figures)
    with ThreadPoolExecutor(max_workers=max(1, JOBS)) as ex:
        out = dict(zip(keys, ex.map(one, keys)))
    print(f"independent S-7 check of {len(out)} DUT points: {time.monotonic() - t0:.1f} s wall")
    return out


# every figure of a figures dict that the check must hold a row for (and of the skewed DUT's)
FIGURES = (["dut", "corner", "temp", "vdd", "sizes.devices", "sizes.clk_gate_w", "clk_slew_rise", "clk_slew_fall",
            "clk_delay"] + list(F.POWER_KEYS) +
           [f"{k}_{e}" for k in F.TWO_EDGE for e in ("rise", "fall", "worst")] +
           [f"worst[{k}]" for k in F.TWO_EDGE] + ["leakage", "vmin", "vmin_fail", "vmin_limit"])
SKEW_FIGURES = [f for f in FIGURES if f not in F.POWER_KEYS and not f.startswith("vmin")]


def test_real_figures_pass(checks):
    """(a)"""
    bad = []
    for (dut, tag), (fig, c, rows) in checks.items():
        print(f"\n{dut} at {tag} ({c.what}):")
        print(F.rows_text(rows, "  "))
        have = {r["figure"] for r in rows}
        assert set(FIGURES) <= have, set(FIGURES) - have
        assert sum(r["figure"].startswith("leakage_states[") for r in rows) == 8
        bad += [f"{dut} {tag} {r['figure']}: bench {r['bench']} indep {r['indep']} {r['note']}"
                for r in rows if not r["ok"]]
    assert not bad, "\n".join(bad)


def moves_vmin(r: dict) -> bool:
    return r["op"] == "vmin_step" or (r["op"] == "scale" and r["key"] == "vmin")


def points_for(checks: dict, r: dict) -> list:
    """The DUT points a recipe is tried at: every one, but one (the first, erla_tgff_1) for a
    recipe that moves Vmin: each such copy costs two runs of the whole ten-DUT bench at 1 MHz per
    point, and one point shows the check catches it (Vmin damage is never close, ``close``)."""
    keys = sorted(checks)
    return keys[:1] if moves_vmin(r) else keys


@pytest.mark.parametrize("recipe", RECIPES, ids=lambda r: r["name"])
def test_damaged_copy_caught(checks, recipe):
    """(b)"""
    missed = []
    for (dut, tag) in points_for(checks, recipe):
        fig, c, _ = checks[(dut, tag)]
        dmg, names, moved = damage(fig, recipe, _pins(c))
        assert dmg != fig, f"{recipe['name']} changed nothing"
        got = caught_rows(c.rows(dmg), names)
        print(f"{recipe['name']} on {dut} {tag}: " +
              ("; ".join(f"{r['figure']} bench {F.fmt(r['bench'], r['figure'], r['unit'])} indep "
                         f"{F.fmt(r['indep'], r['figure'], r['unit'])}" for r in got) or "NOT caught"))
        if not got:
            missed.append((dut, tag, close(moved)))
    far = [m for m in missed if not m[2]]
    assert not far, f"{recipe['name']}: not caught where the damage moves the figure past twice the gate: {far}"
    assert not missed or recipe["name"] in CLOSE, f"{recipe['name']}: not caught at {missed}, not in CLOSE"


def test_close_recipes_are_listed(checks):
    """(c) CLOSE holds every recipe some real DUT point cannot tell apart, each close there."""
    unlisted = []
    for r in RECIPES:
        for (dut, tag) in points_for(checks, r):
            fig, c, _ = checks[(dut, tag)]
            dmg, names, moved = damage(fig, r, _pins(c))
            if not caught_rows(c.rows(dmg), names):
                print(f"not told apart: {r['name']} at {dut} {tag} (close: {close(moved)})")
                if r["name"] not in CLOSE:
                    unlisted.append((r["name"], dut, tag))
    assert not unlisted, unlisted
    assert set(CLOSE) <= {r["name"] for r in RECIPES}, set(CLOSE) - {r["name"] for r in RECIPES}


# ---------------------------------------------------------------- the skewed DUT
@pytest.fixture(scope="module")
def skewed(tmp_path_factory):
    """The skewed erla_tgff_1 at SKEW's corner: its figures by erla.ffbench (the tasks of the
    figures CLOSE moves: C-Q, the four constraint searches with setup + C-Q, the leakage states),
    and its Check on those (C-Q from erla.char on the same netlist)."""
    from erla.ffbench import figures as bench
    from erla.ffbench.deck import Point
    root = tmp_path_factory.mktemp("ffskew")
    text = build.schematic("erla_tgff_1").read_text()
    for dev, w in SKEW["widths"].items():
        text, k = re.subn(rf"(?m)^({dev} \S+ \S+ \S+ \S+ \S+ w=)\S+", rf"\g<1>{w}", text)
        assert k == 1, dev
    net = root / "erla_tgff_1_skewed.spice"
    net.write_text(seqsim.cdl_to_spice(text))
    t0 = time.monotonic()
    figs = bench.measure(["erla_tgff_1"], [Point.of(SKEW["corner"])], jobs=JOBS, root=root / "bench",
                         netlists={"erla_tgff_1": net}, only=SKEW_TASKS)
    (fig,) = figs.values()
    t1 = time.monotonic()
    c = F.Check("erla_tgff_1", F.point_of(fig), root / "indep", JOBS, netlist=net)
    rows = c.rows(fig, SKEW_PARTS)
    print(f"skewed erla_tgff_1: bench {t1 - t0:.1f} s, independent check {time.monotonic() - t1:.1f} s wall")
    return fig, c, rows


def test_skewed_agrees(skewed):
    fig, c, rows = skewed
    print(F.rows_text(rows, "  skew "))
    assert set(SKEW_FIGURES) <= {r["figure"] for r in rows}
    bad = [f"{r['figure']}: bench {r['bench']} indep {r['indep']} {r['note']}" for r in rows if not r["ok"]]
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("name", CLOSE)
def test_skewed_tells_apart(skewed, name):
    """(c) Each recipe the real DUTs cannot tell apart is caught by name on the skewed DUT, where it
    moves its figure past twice the gate."""
    fig, c, _ = skewed
    (r,) = [x for x in RECIPES if x["name"] == name]
    dmg, names, moved = damage(fig, r, _pins(c))
    assert not close(moved), f"{name}: the skewed DUT cannot tell it apart either ({moved})"
    got = caught_rows(c.rows(dmg, SKEW_PARTS), names)
    print(name, "->", [(g["figure"], F.fmt(g["bench"], g["figure"], g["unit"]), F.fmt(g["indep"], g["figure"], g["unit"]))
                       for g in got])
    assert got, f"{name} not caught on the skewed erla_tgff_1"


# ---------------------------------------------------------------- missing or garbled inputs
def _one(checks):
    return checks[sorted(checks)[0]]


@pytest.mark.parametrize("how", ["missing", "nan", "string", "none"])
def test_garbled_figure_fails(checks, how):
    """(d) A figure taken out, NaN, a string or None fails its row, never passes."""
    fig, c, _ = _one(checks)
    for key in ("clock_power_d0", "clkq_rise", "setup_rise", "hold_fall", "setup_clkq_fall", "clk_slew_fall",
                "leakage", "vmin", "clkq_worst"):
        g = copy.deepcopy(fig)
        if how == "missing":
            del g[key]
        else:
            g[key] = {"nan": math.nan, "string": "fast", "none": None}[how]
        rows = [r for r in c.rows(g) if r["figure"] == key]
        assert rows and not any(r["ok"] for r in rows), (how, key, rows)


def test_garbled_structures_fail(checks):
    fig, c, _ = _one(checks)
    g = copy.deepcopy(fig)
    g.pop("vmin_pattern")
    assert not any(r["ok"] for r in c.rows(g) if r["figure"] in ("vmin", "vmin_fail"))
    g = copy.deepcopy(fig)
    g["vmin_pattern"] = [1, 0, 2]
    assert not any(r["ok"] for r in c.rows(g) if r["figure"] == "vmin")
    for garble in ("missing", "no kind", "unknown kind", "not a dict"):
        g = copy.deepcopy(fig)
        if garble == "missing":
            g.pop("vmin_limit")
        elif garble == "no kind":
            g["vmin_limit"].pop("kind")
        elif garble == "unknown kind":
            g["vmin_limit"]["kind"] = "slow"
        else:
            g["vmin_limit"] = "too slow"
        rows = [r for r in c.rows(g) if r["figure"] == "vmin_limit"]
        assert rows and not any(r["ok"] for r in rows), (garble, rows)
    g = copy.deepcopy(fig)
    w = sorted(g["leakage_states"])[0]
    g["leakage_states"]["CLK&D&X"] = g["leakage_states"].pop(w)
    rows = c.rows(g)
    assert not next(r for r in rows if r["figure"] == "leakage_states[CLK&D&X]")["ok"]
    assert not next(r for r in rows if r["figure"] == f"leakage_states[{w}]")["ok"]
    g = copy.deepcopy(fig)
    g["worst"] = "rise"
    assert not any(r["ok"] for r in c.rows(g) if r["figure"].startswith("worst["))
    g = copy.deepcopy(fig)
    g.pop("leakage_states")
    assert not any(r["ok"] for r in c.rows(g) if r["figure"].startswith("leakage_states["))
    assert not c.rows([])[0]["ok"]


def test_missing_liberty_fails(checks, tmp_path):
    """(d) Without the Liberty the C-Q (ERLA cell) and power rows (the buffer's energy) fail."""
    fig, c, _ = checks[next(k for k in sorted(checks) if k[0] == "erla_tgff_1")]
    saved = c.lib_dir
    try:
        c.lib_dir = tmp_path
        rows = {r["figure"]: r for r in c.rows(fig)}
    finally:
        c.lib_dir = saved
    for k in ("clkq_rise", "clkq_fall", "clkq_worst", *F.POWER_KEYS):
        assert not rows[k]["ok"], (k, rows[k])
    assert "no Liberty" in rows["clkq_rise"]["note"]


# ---------------------------------------------------------------- the gate
def test_gate_just_past_each_side():
    """(e) Times: 5 % or 2 ps, the larger; powers and leakage: 5 %. Just past fails, inside passes."""
    assert (REL, ABS) == (0.05, 0.002)              # SPEC S-6.5; never loosened
    eps = 1e-3
    for key, ref, lim in (("clkq_rise", 300e-12, 15e-12), ("hold_fall", 10e-12, 2e-12),
                          ("hold_rise", -60e-12, 3e-12), ("clock_power_d0", 14e-6, 0.7e-6),
                          ("leakage", 3e-10, 0.15e-10)):
        for sign in (1, -1):
            assert not F.within_gate(key, ref + sign * lim * (1 + eps), ref), (key, sign)
            assert F.within_gate(key, ref + sign * lim * (1 - eps), ref), (key, sign)


def test_each_point_keeps_its_own_extraction(cell_gds, tmp_path):
    """Two Checks of one DUT in one run folder, at tt and then at slow (S-4: each corner its own
    Magic style): the tt Check still simulates the tt extraction after the slow Check was made
    (each point extracts into a folder of its own; a shared folder let the second extraction
    overwrite the first one's netlist)."""
    from erla import extract
    from erla.ffbench.deck import Point
    tt = F.Check("erla_tgff_1", Point.of("tt"), tmp_path / "run", 1)
    want = tt.netlist.read_text()
    slow = F.Check("erla_tgff_1", Point.of("slow"), tmp_path / "run", 1)
    assert tt.netlist != slow.netlist and tt.buf_netlist != slow.buf_netlist
    assert tt.netlist.read_text() == want
    fresh = extract.extract(cell_gds["erla_tgff_1"], "erla_tgff_1", "tt", tmp_path / "fresh").read_text()
    assert _elements(tt.netlist.read_text()) == _elements(fresh)
    assert _elements(slow.netlist.read_text()) != _elements(fresh), "the two corners' styles give one netlist"


def _elements(text: str) -> list:
    """A Magic netlist's lines without comments, each capacitor as (its two nodes in order, its
    value): Magic numbers and orders the capacitors differently from run to run."""
    out = []
    for line in text.splitlines():
        f = line.split()
        if not f or line.startswith("*"):
            continue
        out.append((tuple(sorted(f[1:3])), f[3]) if f[0][0] == "C" and len(f) == 4 else tuple(f))
    return sorted(out, key=repr)
