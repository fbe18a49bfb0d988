"""Independent bench of the flip-flop's sequential Liberty entries (issue 7 item 4; SPEC S-6.5,
S-6.9, S-6.10), erla/indep/seq.py.

(a) erla_tgff_1 (rebuilt from source, Magic extraction) simulated by the independent bench at tt
    and slow agrees with every sequential entry type of lib/*.lib at the figure point and at the
    far corner of each table, the CLK->Q and the setup and hold tables also off their diagonal
    (points: erla.indep.seqview.points; tolerances: erla.indep.seqview). Off the CLK->Q diagonal
    the bench itself agrees with the shared cases c-clkq-offdiag and c-ff-qtran (a bench written
    apart), Q's fast edge at 0.001 pF included (the max time step follows it).
(b) Damaged Liberty copies (written out and read back) are each caught by the entry they damage,
    on a row that passed on the undamaged file: a factor of 2 on a CLK->Q delay, rise/fall,
    setup/hold and min-pulse high/low swapped, min for max, a setup, hold, CLK->Q delay,
    transition or Q power table transposed (caught at a point off the diagonal), two leakage
    states swapped, a power value halved (DAMAGES).
(c) Every tolerance has a value just past it on each side that fails, and one just inside that
    passes, through the comparison itself.
(d) Pairs too close at the reference to tell apart (SKEW["pairs"]; (e) checks the list is
    complete) are told apart on a deliberately skewed erla_tgff_1: the hand schematic with the
    widths of SKEW["widths"], characterized now by erla.char at the bench's figure points only;
    the bench agrees with it there, and every swap of such a pair fails.
"""
from __future__ import annotations

import copy
import re
import time

import numpy as np
import pytest

from erla import build, char, liberty, seqsim, spec
from erla.indep import common, seq, seqview
from erla.spec import ROOT

import shared_cases

CELL = "erla_tgff_1"
CORNERS = spec.corners()
REL, ABS = common.gates()
EPS, EPS_ABS = 1e-3, 1e-6          # relative / ns: just past a gate

# Every sequential entry type the bench must cover (row kinds of erla.indep.seqview.rows).
ENTRY_TYPES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "Q.rise_power", "Q.fall_power",
               "setup.rise_constraint", "setup.fall_constraint",
               "hold.rise_constraint", "hold.fall_constraint",
               "mpw.rise_constraint", "mpw.fall_constraint",
               "CLK.power[D&Q].rise_power", "CLK.power[D&Q].fall_power",
               "CLK.power[!D&!Q].rise_power", "CLK.power[!D&!Q].fall_power",
               "D.power[CLK].rise_power", "D.power[CLK].fall_power",
               "D.power[!CLK].rise_power", "D.power[!CLK].fall_power",
               "CLK.capacitance", "CLK.rise_capacitance", "CLK.fall_capacitance",
               "D.capacitance", "D.rise_capacitance", "D.fall_capacitance",
               "cell_leakage_power") + tuple(f"leakage[{seqview.when_text(frozenset(zip(('CLK', 'D', 'Q'), st)), ('CLK', 'D', 'Q'))}]"
                                             for st in seqview.STATES)

# Damaged copies, each made from the committed Liberty at test time (ops: scale an entry by
# `factor`; swap entries a and b; flip = a table read from the opposite end of its index, min
# for max; transpose = a square table, the 4x4 setup and hold or the 7x7 CLK->Q ones, with
# index_1 and index_2 exchanged). Each must fail at every corner (or at `corners`), on a row of
# its own entry that passed undamaged; a transposed table at a point off the diagonal.
# `corners`: Q power is nearly symmetric in its two indices at slow (the table and its transpose
# within 0.1 % (rise) and 3.2 % (fall) at the CLK->Q off points, 5.6 % and 7.1 % at most
# anywhere), so a transposed Q power table is a fault the 5 % power gate is asked to tell at tt
# only (10-11 % and 12-14 % there at the off points); at the other corners the test shows the
# damage within the gate at every point compared.
DAMAGES = [
    {"op": "scale", "entry": "cell_rise", "factor": 2.0},
    {"op": "scale", "entry": "cell_fall", "factor": 0.5},
    {"op": "scale", "entry": "rise_transition", "factor": 2.0},
    {"op": "scale", "entry": "fall_transition", "factor": 0.5},
    {"op": "swap", "a": "cell_rise", "b": "cell_fall"},
    {"op": "swap", "a": "rise_transition", "b": "fall_transition"},
    {"op": "flip", "entry": "cell_rise"},
    {"op": "scale", "entry": "setup.rise_constraint", "factor": 2.0},
    {"op": "scale", "entry": "hold.fall_constraint", "factor": 2.0},
    {"op": "swap", "a": "setup.rise_constraint", "b": "hold.rise_constraint"},
    {"op": "swap", "a": "setup.fall_constraint", "b": "hold.fall_constraint"},
    {"op": "swap", "a": "setup.rise_constraint", "b": "setup.fall_constraint"},
    {"op": "swap", "a": "hold.rise_constraint", "b": "hold.fall_constraint"},
    {"op": "flip", "entry": "setup.rise_constraint"},
    {"op": "transpose", "entry": "setup.rise_constraint"},
    {"op": "transpose", "entry": "setup.fall_constraint"},
    {"op": "transpose", "entry": "hold.rise_constraint"},
    {"op": "transpose", "entry": "hold.fall_constraint"},
    {"op": "transpose", "entry": "cell_rise"},
    {"op": "transpose", "entry": "cell_fall"},
    {"op": "transpose", "entry": "rise_transition"},
    {"op": "transpose", "entry": "fall_transition"},
    {"op": "transpose", "entry": "Q.rise_power", "corners": ["tt"]},
    {"op": "transpose", "entry": "Q.fall_power", "corners": ["tt"]},
    {"op": "swap", "a": "mpw.rise_constraint", "b": "mpw.fall_constraint"},
    {"op": "scale", "entry": "mpw.rise_constraint", "factor": 2.0},
    {"op": "flip", "entry": "mpw.rise_constraint"},
    {"op": "scale", "entry": "Q.rise_power", "factor": 0.5},
    {"op": "scale", "entry": "Q.fall_power", "factor": 2.0},
    {"op": "scale", "entry": "CLK.power[D&Q].fall_power", "factor": 0.5},
    {"op": "scale", "entry": "CLK.power[!D&!Q].rise_power", "factor": 0.5},
    {"op": "swap", "a": "CLK.power[D&Q].rise_power", "b": "CLK.power[D&Q].fall_power"},
    {"op": "scale", "entry": "D.power[!CLK].rise_power", "factor": 0.5},
    {"op": "scale", "entry": "D.power[CLK].fall_power", "factor": 2.0},
    {"op": "swap", "a": "D.power[CLK].rise_power", "b": "D.power[CLK].fall_power"},
    {"op": "swap", "a": "D.power[CLK].rise_power", "b": "D.power[!CLK].rise_power"},
    {"op": "scale", "entry": "CLK.capacitance", "factor": 2.0},
    {"op": "scale", "entry": "D.rise_capacitance", "factor": 0.5},
    {"op": "swap", "a": "leakage[!CLK&D&!Q]", "b": "leakage[!CLK&D&Q]"},
    {"op": "swap", "a": "leakage[!CLK&!D&!Q]", "b": "leakage[CLK&D&!Q]"},
    {"op": "scale", "entry": "leakage[CLK&!D&Q]", "factor": 2.0},
    {"op": "scale", "entry": "cell_leakage_power", "factor": 0.5},
]

# The skewed variant: hand-schematic devices with other widths (the output inverter's PMOS much
# narrower: Q rises far slower than it falls; the clock and data inverters skewed: the pins'
# rise and fall capacitances, D's power with CLK low and two leakage states pulled apart; the
# slave keeper's clocked devices wide, the cki-gated PMOS M19 and the ckb-gated NMOS M17: each
# has a channel under its gate in one stored state only (M19 with s = 1, i.e. D = Q = 1; M17 with
# s = 0, i.e. D = Q = 0), so the CLK pin's two `when` states differ: D&Q costs more on the rising
# CLK edge, where cki rises, !D&!Q on the falling one, where ckb rises; both on the slave's node,
# which D does not move), and the pairs (too close at the reference to tell apart) whose swap it
# must catch.
SKEW = {
    "corner": "tt",
    "widths": {"M24": "0.30u", "M2": "0.15u", "M5": "1.5u", "M6": "0.15u", "M9": "1.0u", "M19": "1.5u"},
    "pairs": [["cell_rise", "cell_fall"], ["rise_transition", "fall_transition"],
              ["Q.rise_power", "Q.fall_power"],
              ["D.power[!CLK].rise_power", "D.power[!CLK].fall_power"],
              ["CLK.rise_capacitance", "CLK.fall_capacitance"],
              ["D.rise_capacitance", "D.fall_capacitance"],
              ["leakage[CLK&!D&!Q]", "leakage[CLK&D&Q]"],
              ["CLK.power[D&Q].rise_power", "CLK.power[!D&!Q].rise_power"],
              ["CLK.power[D&Q].fall_power", "CLK.power[!D&!Q].fall_power"]],
}


def lib_path(corner: str):
    return ROOT / "lib" / spec.corner(corner)["lib"]


# ---------------------------------------------------------------- damaging a library-data dict
def _slot(cell: dict, entry: str):
    """(container, key) holding `entry` (a row kind of erla.indep.seqview.rows) in one cell's dict."""
    pins = cell["pins"]
    clk, d = cell["ff"]["clocked_on"], cell["ff"]["next_state"]
    q = next(p for p, x in pins.items() if x["direction"] == "output")

    def timing(pin, ttype):
        return next(t for t in pins[pin]["timing"] if t["timing_type"] == ttype)["tables"]

    if entry in seqview.TIMING:
        return timing(q, "rising_edge"), entry
    if entry.startswith("Q."):
        return next(ip for ip in pins[q]["internal_power"] if not ip.get("when"))["tables"], entry[2:]
    m = re.fullmatch(r"(setup|hold|mpw)\.(\w+)", entry)
    if m:
        if m.group(1) == "mpw":
            return timing(clk, "min_pulse_width"), m.group(2)
        return timing(d, f"{m.group(1)}_rising"), m.group(2)
    m = re.fullmatch(r"(\w+)\.power\[(.*)\]\.(\w+)", entry)
    if m:
        want = seqview.literals(m.group(2))
        ip = next(ip for ip in pins[m.group(1)]["internal_power"] if seqview.literals(ip.get("when")) == want)
        return ip["tables"], m.group(3)
    m = re.fullmatch(r"(\w+)\.(\w*capacitance)", entry)
    if m:
        return pins[m.group(1)], m.group(2)
    m = re.fullmatch(r"leakage\[(.*)\]", entry)
    if m:
        want = seqview.literals(m.group(1))
        return cell["leakage"], next(k for k, (w, _) in enumerate(cell["leakage"]) if seqview.literals(w) == want)
    if entry == "cell_leakage_power":
        return cell, entry
    raise KeyError(entry)


def _get(cell, entry):
    box, k = _slot(cell, entry)
    return box[k][1] if entry.startswith("leakage[") else box[k]


def _set(cell, entry, value):
    box, k = _slot(cell, entry)
    box[k] = (box[k][0], value) if entry.startswith("leakage[") else value


def _scale(v, f):
    if isinstance(v, list):
        return [_scale(x, f) for x in v]
    return None if v is None else v * f


def _flip(v):
    return [_flip(x) for x in reversed(v)] if isinstance(v, list) else v


def damage(data: dict, recipe: dict) -> dict:
    """A damaged deep copy of library-data `data` (cell CELL) by one recipe of DAMAGES."""
    out = copy.deepcopy(data)
    cell = out["cells"][CELL]
    op = recipe["op"]
    if op == "scale":
        _set(cell, recipe["entry"], _scale(_get(cell, recipe["entry"]), recipe["factor"]))
    elif op == "flip":
        _set(cell, recipe["entry"], _flip(_get(cell, recipe["entry"])))
    elif op == "transpose":
        _set(cell, recipe["entry"], [list(r) for r in zip(*_get(cell, recipe["entry"]))])
    elif op == "swap":
        a, b = _get(cell, recipe["a"]), _get(cell, recipe["b"])
        _set(cell, recipe["a"], b)
        _set(cell, recipe["b"], a)
    else:
        raise ValueError(f"unknown op {op}")
    return out


def _kinds(recipe: dict) -> set:
    return {recipe[k] for k in ("entry", "a", "b") if k in recipe}


def _print_rows(tag, rows):
    for r in rows:
        print(f"{tag:5s} {'ok ' if r['ok'] else 'BAD'} {r['what']:70s} lib {r['lib']:<11.5g} "
              f"indep {r['indep']:<11.5g} ratio {r['ratio']:.4f}")


def _caught(good_rows, bad_rows, kinds) -> list:
    """Rows of `kinds` that passed on the undamaged view and fail on the damaged one."""
    passed = {r["what"] for r in good_rows if r["ok"]}
    return [r for r in bad_rows if not r["ok"] and r["what"] in passed and kinds & set(r["kinds"])]


# ---------------------------------------------------------------- the reference
@pytest.fixture(scope="module")
def sims(tmp_path_factory):
    """erla_tgff_1 rebuilt from source; per corner: (library data, view, bench, results), both
    corners simulated in one pool of ERLA_JOBS workers (at most 2 here)."""
    gds = build.build_gds(CELL, tmp_path_factory.mktemp("indep_seq") / f"{CELL}.gds")
    root = spec.build_dir() / "test" / "indep_seq"
    t0 = time.monotonic()
    out, benches = {}, []
    for n in CORNERS:
        assert CELL in lib_path(n).read_text(), f"{lib_path(n)} holds no {CELL}"
        data = liberty.library_data(liberty.read(lib_path(n)))
        v = seqview.view(data, CELL)
        b = seq.Bench(seq.dut(CELL, n, root / n, gds=gds, vdd=v.vdd, temp=v.temp), root / n,
                      min(2, common.workers()))
        benches.append(b)
        out[n] = [data, v, b, None]
    for n, res in zip(CORNERS, seq.simulate_all(benches, jobs=min(2, common.workers()))):
        out[n][3] = res
    print(f"{CELL}: independent bench at {', '.join(CORNERS)} in {time.monotonic() - t0:.1f} s, "
          + ", ".join(f"{n}: {out[n][2].runs} transients {out[n][2].stats}" for n in CORNERS))
    for n in CORNERS:
        for tag, used, edge, new in out[n][2].reruns:
            print(f"{n}: {tag} rerun: Q's {edge * 1e12:.2f} ps edge at a {used * 1e12:.2f} ps max step, "
                  f"again at {new * 1e12:.2f} ps")
    return {n: tuple(x) for n, x in out.items()}


def test_reference_agrees(sims):
    """(a) Every sequential entry type of the committed Liberty, both corners, every point."""
    bad = []
    for n, (_, v, b, res) in sims.items():
        rows = seqview.rows(v, res)
        _print_rows(n, rows)
        print("\n".join(f"{n:5s} stimulus {s}" for s in seq.Check(v, b, res, rows).stimuli()))
        covered = {k for r in rows for k in r["kinds"]}
        assert set(ENTRY_TYPES) <= covered, set(ENTRY_TYPES) - covered
        bad += [f"{n}: {m}" for m in seqview.compare(v, res)]
    assert not bad, "\n".join(bad)


# ---------------------------------------------------------------- (b) damaged copies
@pytest.mark.parametrize("recipe", DAMAGES,
                         ids=lambda r: "-".join(str(x) for k, x in r.items() if k != "corners"))
def test_damaged_copy_caught(sims, recipe, tmp_path):
    for n, (data, v, _, res) in sims.items():
        text = liberty.write_library(damage(data, recipe))
        p = tmp_path / f"damaged_{n}.lib"
        p.write_text(text)
        dv = seqview.view(liberty.library_data(liberty.read(p)), CELL)
        good, bad = seqview.rows(v, res), seqview.rows(dv, res)
        caught = _caught(good, bad, _kinds(recipe))
        if recipe["op"] == "transpose":          # on the diagonal a transposed table reads the same
            caught = [r for r in caught if "@off" in r["what"]]
        print(n, recipe, "->", [(r["what"], round(r["ratio"], 3)) for r in caught])
        if n not in recipe.get("corners", CORNERS):
            # not asked here: the damaged entry within its row's gate of the undamaged one everywhere
            was = {r["what"]: r for r in good}
            moved = [(r["what"], r["lib"], was[r["what"]]["lib"]) for r in bad if _kinds(recipe) & set(r["kinds"])
                     and not liberty.within(r["lib"], was[r["what"]]["lib"], r["tol"], r["tol_abs"])]
            assert not moved, f"{n}: {recipe} moves an entry past its gate, so it must be caught: {moved}"
            continue
        assert caught, f"{n}: damaged copy {recipe} passed the independent bench"


def test_damage_is_real(sims):
    """Each recipe changes the entries it names (a damage that moved nothing proves nothing)."""
    data = sims[CORNERS[0]][0]
    for r in DAMAGES:
        cell, dcell = data["cells"][CELL], damage(data, r)["cells"][CELL]
        for k in _kinds(r):
            assert _get(cell, k) != _get(dcell, k), r


# ---------------------------------------------------------------- (c) gates just past each side
def _moved(res, path, value):
    out = copy.deepcopy(res)
    box = out
    for k in path[:-1]:
        box = box[k]
    box[path[-1]] = value
    return out


def _row(v, res, what_start):
    rows = [r for r in seqview.rows(v, res) if r["what"].startswith(what_start)
            and not r["what"].endswith(" level")]
    assert len(rows) == 1, (what_start, [r["what"] for r in rows])
    return rows[0]


def test_gates_fail_just_past_each_side(sims):
    """Each tolerance, through seqview.rows: the simulated value moved to just past the limit on each
    side fails, just inside passes."""
    assert (REL, ABS) == (0.05, 0.002)                     # SPEC S-6.5; never loosened
    n = CORNERS[0]
    _, v, _, res = sims[n]
    at = res["at"]
    s, ld = at["clkq"]["figure"]
    ds, cs = at["constraint"]["figure"]
    fs, fc = at["constraint"]["far"]
    ps = at["passive"]["figure"]
    rel_c, abs_c = seqview.TOL_CONSTRAINT
    cases = [  # (row text start, result path, Liberty value, relative limit, absolute limit)
        ("cell_rise @figure", ("clkq", "figure", "cell_rise"), v.entry("cell_rise", s, ld), REL, ABS),
        ("Q rise_power (related CLK) @figure", ("clkq", "figure", "Q.rise_power"),
         v.entry("Q.rise_power", s, ld), seqview.TOL_POWER, 0.0),
        ("CLK internal_power when D&Q fall_power @figure", ("clk_power", "figure", 1, "fall_power"),
         v.entry("CLK.power[D&Q].fall_power", ps), seqview.TOL_POWER, 0.0),
        ("leakage CLK&D&Q", ("leakage", (1, 1, 1), "power"),
         v.leakage[seqview.literals("CLK&D&Q")], seqview.TOL_LEAK, 0.0),
    ]
    # constraints: the relative side on a value above abs/rel, the absolute side below it
    big = max(((k, g, v.entry(f"{k}.{g}", fs, fc)) for k in ("setup", "hold") for g in seqview.CONSTRAINTS),
              key=lambda x: abs(x[2]))
    small = min(((k, g, v.entry(f"{k}.{g}", ds, cs)) for k in ("setup", "hold") for g in seqview.CONSTRAINTS),
                key=lambda x: abs(x[2]))
    assert rel_c * abs(big[2]) > abs_c > rel_c * abs(small[2])
    cases += [(f"{big[0]}_rising {big[1]} @far", (big[0], "far", big[1], "value"), big[2], rel_c, 0.0),
              (f"{small[0]}_rising {small[1]} @figure", (small[0], "figure", small[1], "value"),
               small[2], 0.0, abs_c)]
    assert REL * v.entry("cell_rise", s, ld) > ABS          # the relative side of the arc gate
    for start, path, lib, rel, ab in cases:
        lim = max(rel * abs(lib), ab)
        step = EPS * abs(lib) if rel * abs(lib) >= ab else EPS_ABS
        for sign in (1, -1):
            past = _row(v, _moved(res, path, lib + sign * (lim + step)), start)
            inside = _row(v, _moved(res, path, lib + sign * (lim - step)), start)
            assert not past["ok"], (start, sign, past)
            assert inside["ok"], (start, sign, inside)
    # the absolute side of the arc gate (no flip-flop entry lies under 40 ps): the gate itself
    for lib in (0.012, 0.03):
        assert REL * lib < ABS
        assert not common.resim_ok(lib + ABS + EPS_ABS, lib) and not common.resim_ok(lib - ABS - EPS_ABS, lib)
        assert common.resim_ok(lib + ABS - EPS_ABS, lib) and common.resim_ok(lib - ABS + EPS_ABS, lib)
    # capacitance: the mean over the edges moved past the limit by scaling every edge
    lib = v.caps["CLK"]["rise_capacitance"]
    runs = [(role, lv) for role in res["clk_power"] for lv in res["clk_power"][role]]
    mean = sum(res["clk_power"][r][lv]["rise_capacitance"] for r, lv in runs) / len(runs)
    for sign in (1, -1):
        for k, ok in ((seqview.TOL_CAP + EPS, False), (seqview.TOL_CAP - EPS, True)):
            moved = copy.deepcopy(res)
            for r, lv in runs:
                moved["clk_power"][r][lv]["rise_capacitance"] *= lib * (1 + sign * k) / mean
            assert _row(v, moved, "CLK rise_capacitance")["ok"] is ok, (sign, k)


@pytest.mark.parametrize("corner", CORNERS)
def test_off_point_tells_a_transposed_table(corner):
    """At the bench's off-diagonal constraint point (D slew a, CLK slew b) every setup and hold
    table of the committed Liberty differs from its own value at (b, a) by more than three times
    the bench's tolerance there: a table written transposed fails the comparison at that point."""
    v = seqview.view(liberty.library_data(liberty.read(lib_path(corner))), CELL)
    a, b = seqview.points()["constraint"]["off"]
    assert a != b
    rel, ab = seqview.TOL_CONSTRAINT
    for kind in ("setup", "hold"):
        for g in seqview.CONSTRAINTS:
            x, y = v.entry(f"{kind}.{g}", a, b), v.entry(f"{kind}.{g}", b, a)
            assert abs(x - y) > 3 * max(rel * abs(x), ab), (corner, kind, g, x, y)


@pytest.mark.parametrize("corner", CORNERS)
def test_clkq_off_points_tell_a_transposed_table(corner):
    """The bench's figure and far CLK->Q points lie on the 7x7 tables' diagonal (a table with its
    CLK-slew and load axes exchanged reads the same there); at each of its points off the
    diagonal every CLK->Q delay and transition table of the committed Liberty differs from its
    own value at the mirrored index point by more than three times the gate (5 % or 2 ps): a
    table written transposed fails the comparison there."""
    v = seqview.view(liberty.library_data(liberty.read(lib_path(corner))), CELL)
    pts = seqview.points()["clkq"]
    off = [r for r in pts if r.startswith("off")]
    assert off and set(pts) - set(off) == {"figure", "far"}
    for role, (s, ld) in pts.items():
        for g in seqview.TIMING:
            i1, i2, a = v.tables[g]
            assert a.shape == (7, 7), (g, a.shape)
            i, j = common.index_pos(i1, s), common.index_pos(i2, ld)
            assert (i == j) == (role not in off), (role, i, j)
            if i != j:
                x, y = a[i, j], a[j, i]
                assert abs(x - y) > 3 * max(REL * abs(x), ABS), (corner, role, g, x, y)


def test_q_edge_sets_the_step(sims):
    """Every CLK->Q run measured Q's edges with a max step no longer than its fastest edge /
    Q_STEP_PER_SLEW (at the off point (2.5074 ns, 0.001 pF) the input edges alone would give
    25 ps against a 25-40 ps Q edge: issue 34); no setup, hold, settled or pulse-width run was
    run again for it (those searches' cost is unchanged)."""
    for n, (_, _, b, res) in sims.items():
        for role, r in res["clkq"].items():
            edge = min(r["rise_transition"], r["fall_transition"])
            assert r["max_step"] <= edge / seq.Q_STEP_PER_SLEW * (1 + 1e-6), (n, role, r)
        s, _ = res["at"]["clkq"]["off"]              # there Q's edge, not the inputs', set the step
        assert res["clkq"]["off"]["max_step"] < s / seq.TSTEP_PER_SLEW, (n, res["clkq"]["off"])
        assert not {tag.split("_")[0] for tag, *_ in b.reruns} & {"setup", "hold", "settled", "mpw"}, b.reruns


def test_wave_edges():
    """Wave.edges (what Q's step is asked from): complete 20-80 % edges only, a glitch that turns
    back before the second threshold is none."""
    t = np.arange(0.0, 10e-9, 1e-12)
    y = np.zeros_like(t)
    for t0, dur, a, b in ((1e-9, 100e-12, 0, 1.2), (3e-9, 50e-12, 1.2, 0), (5e-9, 50e-12, 0, 0.7),
                          (5.2e-9, 50e-12, 0.7, 0), (7e-9, 200e-12, 0, 1.2), (8e-9, 40e-12, 1.2, 0.5),
                          (8.1e-9, 40e-12, 0.5, 1.2)):
        k = (t >= t0) & (t < t0 + dur)
        y[k] = a + (b - a) * (t[k] - t0) / dur
        y[t >= t0 + dur] = b
    w = seq.Wave(t, {"time": t, "v(p_out)": y})
    got = [(r, round(a * 1e12, 3), round(x * 1e12, 3)) for r, a, x in w.edges(y, 1.2)]
    assert got == [(True, 1020.0, 60.0), (False, 3010.0, 30.0), (True, 7040.0, 120.0)], got
    ask, edge = w.q_step(1.2)
    assert abs(edge - 30e-12) < 1e-15 and abs(ask - 30e-12 / seq.Q_STEP_PER_SLEW) < 1e-16


def test_off_points_agree_with_cases(sims):
    """Off the CLK->Q diagonal the bench agrees with the shared cases' bench written apart:
    c-clkq-offdiag (cell_rise and cell_fall, its tolerance_rel) and c-ff-qtran (rise and fall
    transition, its tolerance_ps), at every case point the bench simulates (both off points at tt
    and slow of the first; (2.5074 ns, 0.001 pF) of the second)."""
    checked, bad = 0, []
    for case, keys, within in (
            ("c-clkq-offdiag", ("cell_rise", "cell_fall"),
             lambda x, ref, c: liberty.within(x, ref, c["tolerance_rel"])),
            ("c-ff-qtran", ("rise_transition", "fall_transition"),
             lambda x, ref, c: abs(x - ref) <= c["tolerance_ps"])):
        c = shared_cases.load(case)
        for name, pt in c["point"].items():
            if pt["corner"] not in sims:
                continue
            res = sims[pt["corner"]][3]
            role = next((r for r, (s, ld) in res["at"]["clkq"].items()
                         if abs(s - pt["clk_slew_ns"]) < 1e-9 and abs(ld - pt["load_pF"]) < 1e-9), None)
            if role is None:
                continue
            for k in keys:
                x, ref = res["clkq"][role][k] * 1e3, pt[f"{k}_ps"]
                checked += 1
                print(f"{case} {name} {k}: bench {x:.2f} ps, case {ref:.2f} ps ({x / ref - 1:+.2%})")
                if not within(x, ref, c):
                    bad.append((case, name, k, round(x, 2), ref))
    assert checked == 6 * len(CORNERS), checked
    assert not bad, bad


def test_tolerances_are_specs():
    """The bench's gates against SPEC.md itself (erla.specmd, not the spec file's copy): the
    re-simulation gate of CLK->Q is S-6.5's "within 5 % (or 2 ps, whichever is larger)", and no
    relative tolerance of the other entries (power, capacitance, leakage, constraints) is wider
    than S-6.5's 5 %."""
    from erla import specmd
    md = specmd.read()["gates"]
    rel, ab = md["resim_rel"], md["resim_abs"]
    assert (rel, ab) == (0.05, 0.002)
    assert common.gates() == (rel, ab), f"the bench's re-simulation gate {common.gates()}, SPEC S-6.5 {(rel, ab)}"
    for name, tol in (("TOL_POWER", seqview.TOL_POWER), ("TOL_CAP", seqview.TOL_CAP),
                      ("TOL_LEAK", seqview.TOL_LEAK), ("TOL_CONSTRAINT[0]", seqview.TOL_CONSTRAINT[0])):
        assert 0 < tol <= rel, f"seqview.{name} {tol:g} is wider than SPEC S-6.5's {rel:g} (within {rel * 100:g} %)"


def test_search_resolution(sims):
    """Every constraint and pulse-width search closed its bracket to RESOLUTION (1 ps, S-5) and
    its value's run passed (CLK->Q within 1 + PUSH_OUT of settled)."""
    for n, (_, _, b, _) in sims.items():
        searches = [(k, role, g, r) for k in ("setup", "hold") for role, gs in b.cache[k].items()
                    for g, r in gs.items()]
        searches += [("mpw", role, f"{g} capturing {c}", r) for role, gs in b.cache["mpw_by"].items()
                     for g, by in gs.items() for c, r in by.items()]
        assert len(searches) == 20, len(searches)
        for kind, role, g, r in searches:
            assert r["clkq"] <= (1 + seq.PUSH_OUT) * r["settled_clkq"] + 1e-9, (n, kind, role, g, r)
            fails = [x for x, ok, rail, ratio in r["log"]
                     if not (ok and rail is not False and ratio is not None and ratio <= 1 + seq.PUSH_OUT)]
            below = [x for x in fails if x < r["scheduled"] * 1e3]
            assert below and r["scheduled"] * 1e3 - max(below) <= seq.RESOLUTION * 1e12 + 1e-6, \
                (n, kind, role, g, r["log"])


# ---------------------------------------------------------------- (d) the skewed variant
@pytest.fixture(scope="module")
def skewed(tmp_path_factory):
    """The hand schematic of erla_tgff_1 with SKEW's widths (erla.seqsim.cdl_to_spice), at SKEW's
    corner: erla.char at the bench's figure points only, and the bench."""
    root = tmp_path_factory.mktemp("skew")
    text = build.schematic(CELL).read_text()
    for dev, w in SKEW["widths"].items():
        text, k = re.subn(rf"(?m)^({dev} \S+ \S+ \S+ \S+ \S+ w=)\S+", rf"\g<1>{w}", text)
        assert k == 1, dev
    net = root / f"{CELL}_skewed.spice"
    net.write_text(seqsim.cdl_to_spice(text))
    n = SKEW["corner"]
    pts = seqview.points(("figure",))
    t0 = time.monotonic()
    opts = char.Options(jobs=min(2, common.workers()), points=list(pts["clkq"].values()),
                        constraint_points=[], mpw_slews=[], power_slews=list(pts["passive"].values()),
                        leakage=True)
    data = char.characterize(CELL, None, [n], opts, run_root=root / "char", netlists={n: net})[n]
    t1 = time.monotonic()
    b = seq.Bench(seq.dut(CELL, n, root / "indep", netlist=net), root / "indep", min(2, common.workers()))
    res = seq.simulate(b, ("clkq", "clk_power", "d_power", "leakage"), roles=("figure",))
    print(f"skewed {CELL}: erla.char {t1 - t0:.1f} s, independent bench {time.monotonic() - t1:.1f} s")
    return data, seqview.view(data, CELL), res


def test_skewed_variant_agrees(skewed):
    _, v, res = skewed
    rows = seqview.rows(v, res)
    _print_rows("skew", rows)
    kinds = {k for r in rows for k in r["kinds"]}
    for pair in SKEW["pairs"]:
        assert set(pair) <= kinds, pair
    assert all(r["ok"] for r in rows), [r["what"] for r in rows if not r["ok"]]


@pytest.mark.parametrize("pair", SKEW["pairs"], ids="-".join)
def test_skewed_variant_tells_the_pair_apart(skewed, pair):
    data, v, res = skewed
    recipe = {"op": "swap", "a": pair[0], "b": pair[1]}
    caught = _caught(seqview.rows(v, res), seqview.rows(seqview.view(damage(data, recipe), CELL), res), set(pair))
    print(pair, "->", [(r["what"], round(r["ratio"], 3)) for r in caught])
    assert caught, f"swapping {pair} on the skewed variant was not caught"


def test_close_pairs_are_the_skewed_ones(sims):
    """(e) Every rise/fall (and leakage-state) pair whose swap the reference cannot tell apart at
    some corner is one of SKEW["pairs"]: nothing left unproven."""
    skewed = {tuple(p) for p in SKEW["pairs"]}
    rf = [(a, a.replace("rise", "fall")) for a in ENTRY_TYPES if "rise" in a and "leakage" not in a]
    states = [f"leakage[{seqview.when_text(frozenset(zip(('CLK', 'D', 'Q'), st)), ('CLK', 'D', 'Q'))}]"
              for st in seqview.STATES]
    pairs = rf + [(a, b) for i, a in enumerate(states) for b in states[i + 1:]]
    unproven = []
    for n, (data, v, _, res) in sims.items():
        good = seqview.rows(v, res)
        for a, b in pairs:
            bad = seqview.rows(seqview.view(damage(data, {"op": "swap", "a": a, "b": b}), CELL), res)
            if not _caught(good, bad, {a, b}) and (a, b) not in skewed:
                unproven.append((n, a, b))
    assert not unproven, unproven
