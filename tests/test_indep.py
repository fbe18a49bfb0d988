"""Independent simulation of every Liberty entry type (SPEC S-6.5, S-6.9, S-6.10), erla/indep.py.

(a) The re-simulated arc (figure point: cell_rise, cell_fall, rise_transition, fall_transition)
    lies within spec gates.resim_rel / resim_abs of the committed Liberty, at tt and slow.
(b) Every entry type of the committed Liberty agrees with the independent bench within the
    tolerances stated in erla/indep.py, and damaged copies (x2, x0.5, min for max, swaps; recipes
    in tests/cases/damaged_views.toml [indep_views]) all fail; rise/fall swaps are shown on a
    deliberately skewed inverter characterized now by erla.char.
(c) A copy with the re-simulated delay halved fails; values just past the gate on each side fail
    the same comparison function, values just inside pass.
"""
from __future__ import annotations

import copy
import hashlib
import math
import time
import tomllib

import pytest

from erla import build, char, geom, indep, liberty, spec
from erla.spec import ROOT

CASE = tomllib.loads((ROOT / "tests" / "cases" / "damaged_views.toml").read_text())["indep_views"]
CELL = CASE["cell"]
REL, ABS = indep.gates()
ENTRY_TYPES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
               "fall_power", "capacitance", "rise_capacitance", "fall_capacitance", "leakage",
               "cell_leakage_power", "max_transition[A]", "max_transition[Y]", "max_capacitance")


def lib_path(corner: str):
    return ROOT / "lib" / spec.corner(corner)["lib"]


# ---------------------------------------------------------------- damaging a Liberty copy
def _cell(data):
    return data["cells"][CELL]


def _slot(data, entry: str):
    """(container, key) holding `entry` in liberty.library_data form."""
    c = _cell(data)
    pins = c["pins"]
    out = next(p for p, d in pins.items() if d["direction"] == "output")
    inp = next(p for p, d in pins.items() if d["direction"] == "input")
    if entry in liberty.TABLE_GROUPS:
        return pins[out]["timing"][0]["tables"], entry
    if entry in liberty.POWER_GROUPS:
        return pins[out]["internal_power"][0]["tables"], entry
    if entry in ("capacitance", "rise_capacitance", "fall_capacitance"):
        return pins[inp], entry
    if entry == "cell_leakage_power":
        return c, entry
    if entry == "max_capacitance":
        return pins[out], entry
    if entry.startswith("max_transition["):
        return pins[entry[len("max_transition["):-1]], "max_transition"
    if entry.startswith("leakage["):
        when = entry[len("leakage["):-1]
        k = [w for w, _ in c["leakage"]].index(when)
        return c["leakage"], k
    raise KeyError(entry)


def _get(data, entry):
    box, k = _slot(data, entry)
    v = box[k]
    return v[1] if entry.startswith("leakage[") else v


def _set(data, entry, value):
    box, k = _slot(data, entry)
    box[k] = (box[k][0], value) if entry.startswith("leakage[") else value


def damage(data: dict, recipe: dict) -> dict:
    """A damaged deep copy of library_data `data` by one recipe of [indep_views]."""
    d = copy.deepcopy(data)
    op = recipe["op"]
    if op == "scale":
        v = _get(d, recipe["entry"])
        f = recipe["factor"]
        _set(d, recipe["entry"], [[x * f for x in r] for r in v] if isinstance(v, list) else v * f)
    elif op == "scale_point":
        v = _get(d, recipe["entry"])
        i, j = d["slews"].index(recipe["slew"]), d["loads"].index(recipe["load"])
        v[i][j] *= recipe["factor"]
    elif op == "flip":
        _set(d, recipe["entry"], [list(reversed(r)) for r in reversed(_get(d, recipe["entry"]))])
    elif op == "transpose":
        _set(d, recipe["entry"], [list(r) for r in zip(*_get(d, recipe["entry"]))])
    elif op == "to_first":
        e = recipe["entry"]
        _set(d, e, d["loads"][0] if e == "max_capacitance" else d["slews"][0])
    elif op == "swap":
        a, b = _get(d, recipe["a"]), _get(d, recipe["b"])
        _set(d, recipe["a"], b)
        _set(d, recipe["b"], a)
    else:
        raise ValueError(f"unknown op {op}")
    return d


def damaged_view(text: str, recipe: dict, tmp_path) -> indep.View:
    """Write the damaged copy of Liberty `text` to a file, read it back, return its View."""
    data = liberty.library_data(liberty.parse(text))
    p = tmp_path / f"damaged_{hashlib.sha1(repr(recipe).encode()).hexdigest()[:12]}.lib"
    p.write_text(liberty.write_library(damage(data, recipe)))
    return indep.view(liberty.read(p), CELL)


# ---------------------------------------------------------------- the simulations
@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    """erla_inv_1 rebuilt from source now (S-6.1)."""
    return build.build_gds(CELL, tmp_path_factory.mktemp("indep") / f"{CELL}.gds")


def _simulate(cell: str, gds, root) -> dict:
    """Per corner: (Liberty text, View, Dut, run cache, results) of `cell` in the committed Liberty."""
    out = {}
    for n in CASE["corners"]:
        t0 = time.monotonic()
        text = lib_path(n).read_text()
        v = indep.view(liberty.parse(text), cell)
        d = indep.dut(gds, cell, n, v, root)
        cache = {}
        res = indep.simulate(d, indep.points(v), root / n, cache=cache)
        print(f"{cell} {n}: independent bench in {time.monotonic() - t0:.1f} s")
        out[n] = (text, v, d, cache, res, root / n)
    return out


@pytest.fixture(scope="module")
def sims(gds):
    """The damage cell (CASE cell): per corner, its committed Liberty and the independent bench."""
    return _simulate(CELL, gds, spec.build_dir() / "test" / "indep")


@pytest.fixture(scope="module")
def every_cell(sims, tmp_path_factory):
    """Every ERLA cell (rebuilt from source): {(cell, corner): simulation}, the damage cell's reused."""
    out = {(CELL, n): s for n, s in sims.items()}
    for cell in build.combinational_cells():
        if cell != CELL:
            g = build.build_gds(cell, tmp_path_factory.mktemp("indep") / f"{cell}.gds")
            out.update({(cell, n): s for n, s in
                        _simulate(cell, g, spec.build_dir() / "test" / "indep" / cell).items()})
    return out


def _recheck(sim, v: indep.View, pts=None) -> list[dict]:
    """The failing rows of another View (a damaged copy) against the same cell's simulation."""
    text, _, d, cache, _, root = sim
    rows = indep.rows(v, indep.simulate(d, pts or indep.points(v), root, cache=cache))
    return [r for r in rows if not r["ok"]]


def _kind(entry: str) -> str:
    return "leakage" if entry.startswith("leakage[") else entry


def _entries(recipe: dict) -> set:
    return {_kind(recipe[k]) for k in ("entry", "a", "b") if k in recipe}


def _print_rows(corner, rows):
    corner = " ".join(corner) if isinstance(corner, tuple) else corner
    for r in rows:
        print(f"{corner:5s} {'ok ' if r['ok'] else 'BAD'} {r['what']:58s} lib {r['lib']:<11.5g} "
              f"indep {r['indep']:<11.5g} ratio {r['ratio']:.4f}")


# ---------------------------------------------------------------- (a) the re-simulated arc
def test_resimulated_arc_within_gate(every_cell):
    """One arc per cell re-simulated (S-6.5), every cell at both corners, at its drive's figure
    point (erla_inv_4: 0.0966 ns, 0.0936 pF)."""
    assert (REL, ABS) == (0.05, 0.002)          # SPEC S-6.5; never loosened
    for n, (_, v, _, _, res, _) in every_cell.items():
        assert res["at"]["figure"] == (spec.conventions()["figure_slew"], indep.figure_load(v))
        rows = [r for r in indep.rows(v, res) if r["what"].endswith("@figure")
                and r["kinds"][0] in indep.TIMING]
        assert len(rows) == 4
        _print_rows(n, rows)
        assert all(r["ok"] for r in rows), rows


def test_resim_driver_matches_the_slew(every_cell):
    """The re-simulated arc is driven by the kit buffer of the cell's drive (buf_1 for erla_inv_1,
    buf_4 for erla_inv_4: indep.drivers), its output tuned to the figure slew."""
    fig = spec.conventions()["figure_slew"]
    for n, (_, v, _, cache, res, _) in every_cell.items():
        for rising in (True, False):
            e = cache[(round(fig, 12), round(indep.figure_load(v), 12), rising)]
            assert e["driver"] == f"sg13g2_buf_{indep.figure_load(v) / spec.conventions()['figure_load']:.0f}", (n, e)
            assert e["in_slew"] == pytest.approx(fig, rel=indep.SLEW_MATCH)


# ---------------------------------------------------------------- (b) every entry type
def test_every_entry_type_agrees(every_cell):
    for n, (_, v, _, _, res, _) in every_cell.items():
        rows = indep.rows(v, res)
        _print_rows(n, rows)
        covered = {k for r in rows for k in r["kinds"]}
        assert set(ENTRY_TYPES) <= covered, set(ENTRY_TYPES) - covered
        bad = [r["what"] for r in rows if not r["ok"]]
        assert not bad, f"{n}: {bad}"


@pytest.fixture(scope="module")
def catch_views(sims, tmp_path_factory):
    """Every [indep_views] catch recipe's damaged copy, per corner; the new points they need
    (damaged limits) are simulated together, in parallel, before the tests look at them."""
    tmp = tmp_path_factory.mktemp("damaged")
    views = {}
    for n, sim in sims.items():
        extra = {}
        for k, r in enumerate(CASE["catch"]):
            views[(n, k)] = v = damaged_view(sim[0], r, tmp)
            extra.update({f"{name}#{k}": p for name, p in indep.points(v).items()})
        _, _, d, cache, _, root = sim
        indep.simulate(d, extra, root, cache=cache)
    return views


@pytest.mark.parametrize("k", range(len(CASE["catch"])),
                         ids=["-".join(str(x) for x in r.values()) for r in CASE["catch"]])
def test_damaged_copy_fails(sims, catch_views, k):
    recipe = CASE["catch"][k]
    for n, sim in sims.items():
        bad = _recheck(sim, catch_views[(n, k)])
        print(n, recipe, "->", [(r["what"], round(r["ratio"], 3)) for r in bad])
        # caught by the comparison of the damaged entry type itself
        assert any(_entries(recipe) & set(r["kinds"]) for r in bad), \
            f"{n}: damaged copy {recipe} passed the independent check ({bad})"


# ---------------------------------------------------------------- (c) halved delay, gate edges
def test_halved_delay_fails_resim(sims, tmp_path):
    r = CASE["halved"]
    for n, sim in sims.items():
        bad = _recheck(sim, damaged_view(sim[0], r, tmp_path))
        assert [b["what"] for b in bad] == [f"{r['entry']} @figure"], (n, bad)


def test_gate_fails_just_past_each_side(sims):
    eps, eps_abs = CASE["gate_eps"], CASE["gate_eps_abs"]
    for n, (_, v, _, _, res, _) in sims.items():
        s, l = res["at"]["figure"]
        for g in indep.TIMING:
            lib = v.entry(g, s, l)
            assert REL * lib > ABS                      # the relative side governs here
            assert not indep.resim_ok(lib * (1 + REL + eps), lib)
            assert not indep.resim_ok(lib * (1 - REL - eps), lib)
            assert indep.resim_ok(lib * (1 + REL - eps), lib)
            assert indep.resim_ok(lib * (1 - REL + eps), lib)
        # the absolute side: an entry under 40 ps (2 ps > 5 %)
        s0, l0 = res["at"]["corner[0,0]"]
        for g in indep.TIMING:
            lib = v.entry(g, s0, l0)
            assert REL * lib < ABS
            assert not indep.resim_ok(lib + ABS + eps_abs, lib)
            assert not indep.resim_ok(lib - ABS - eps_abs, lib)
            assert indep.resim_ok(lib + ABS - eps_abs, lib)
            assert indep.resim_ok(lib - ABS + eps_abs, lib)
        # and through the row comparison itself: the simulated arc moved just past the gate
        for sign in (1, -1):
            moved = copy.deepcopy(res)
            ent = moved["points"]["figure"]
            ent["cell_rise"] = v.entry("cell_rise", s, l) * (1 + sign * (REL + eps))
            bad = indep.compare(v, moved)
            assert [b for b in bad if b.startswith("cell_rise @figure")], (n, sign)


# ---------------------------------------------------------------- rise/fall on a skewed cell
@pytest.fixture(scope="module")
def skewed(tmp_path_factory):
    """erla_inv_1 drawn with a much weaker PMOS, characterized by erla.char at the independent
    bench's table points (figure and index corners) at one corner, and simulated independently."""
    sk = CASE["skewed"]
    root = tmp_path_factory.mktemp("skewed")
    ly = geom.new_layout()
    cell = ly.create_cell(CELL)
    build.generator(CELL).draw(cell, nmos_w=sk["nmos_w"], pmos_w=sk["pmos_w"])
    gds = geom.write_gds(ly, root / f"{CELL}.gds", cell)
    base = indep.view(liberty.read(lib_path(sk["corner"])), CELL)
    pts = {k: p for k, p in indep.points(base).items() if not k.startswith("limit")}
    data = char.characterize(CELL, gds, [sk["corner"]],
                             char.Options(points=sorted(set(pts.values())), jobs=min(4, char.jobs_default())),
                             run_root=root / "char")[sk["corner"]]
    y = data["cells"][CELL]["pins"]["Y"]
    for tabs in (y["timing"][0]["tables"], y["internal_power"][0]["tables"]):
        for k in tabs:                     # points not characterized: NaN (never compared)
            tabs[k] = [[math.nan if x is None else x for x in r] for r in tabs[k]]
    text = liberty.write_library(data)
    v = indep.view(liberty.parse(text), CELL)
    d = indep.dut(gds, CELL, sk["corner"], v, root)
    cache = {}
    res = indep.simulate(d, pts, root / "ind", cache=cache)
    return text, v, d, cache, res, root / "ind"


def test_skewed_inverter_agrees(skewed):
    _, v, _, _, res, _ = skewed
    rows = indep.rows(v, res)
    _print_rows("skew", rows)
    assert all(r["ok"] for r in rows), [r["what"] for r in rows if not r["ok"]]


@pytest.mark.parametrize("pair", CASE["skewed"]["swaps"], ids="-".join)
def test_skewed_inverter_tells_rise_from_fall(skewed, pair, tmp_path):
    text, v, d, cache, res, root = skewed
    recipe = {"op": "swap", "a": pair[0], "b": pair[1]}
    bad = _recheck(skewed, damaged_view(text, recipe, tmp_path), res["at"])
    print(pair, "->", [(r["what"], round(r["ratio"], 3)) for r in bad])
    assert any(_entries(recipe) & set(r["kinds"]) for r in bad), \
        f"swapping {pair} on the skewed inverter was not caught"
