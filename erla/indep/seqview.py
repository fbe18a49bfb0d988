"""The Liberty side of the independent flip-flop bench (erla.indep.seq): what a Liberty (or
erla.char's library data) says about a flip-flop, at which points it is re-simulated, and how the
simulated values are compared with it, each comparison with its tolerance and the reason for it.

``view`` turns library data (liberty.library_data of a file, or erla.char's dict) into a
``SeqView``; ``kit_data`` reads the kit's Liberty of a kit flip-flop (tied pins' ``when``
literals dropped, states with a tied pin at the other level left out); ``points`` names the
points; ``rows`` / ``compare`` set the simulated results (erla.indep.seq.simulate) beside the
view, each row naming the Liberty entry types it checks.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

import numpy as np

from .. import kit, liberty, spec
from .common import IndepError, gates, index_pos, resim_ok

STATES = tuple((c, dv, q) for c in (0, 1) for dv in (0, 1) for q in (0, 1))   # (CLK, D, Q)


def _get(tree: dict, path: tuple):
    for k in path:
        if not isinstance(tree, dict) or k not in tree:
            return None
        tree = tree[k]
    return tree


# Tolerances of the comparisons, each with its reason. In brackets the largest deviation
# measured between this bench and erla.char on erla_tgff_1 (Magic extraction) at tt and slow, on
# the points above, the entries where the two agree on the definition (the others: the rows
# tests/test_indep_seq.py prints), and on the skewed variant; each tolerance lies well below what a
# damaged entry moves, which tests/test_indep_seq.py shows entry by entry (a factor of 2; rise
# and fall, setup and hold, high and low swapped; min for max; a setup, hold, CLK->Q delay or
# transition table transposed, and at tt a Q power table; two leakage states swapped; on the
# skewed variant the CLK power's two `when` states swapped):
# * CLK->Q delays and transitions: the re-simulation gate itself, gates.resim_rel or resim_abs,
#   5 % or 2 ps (SPEC S-6.5) [0.51 %, 2.8 ps].
TOL_POWER = 0.05            # internal energies (Q, CLK, D power) [0.84 %; skewed 0.51 %]
# setup, hold, min pulse width: 5 % or 10 ps, the larger [5.4 ps; the kit's sg13g2_dfrbpq_1 from
# its CDL against the kit's own Liberty, another characterizer, at tt: 12.9 ps = 5.0 % at the far
# corner, within 6 ps at the figure point; at slow the hold entries at the far corner and at the
# off point lie 38, 68 and 22 ps off it (reports/indep_kit_calibration.txt, UNMET.md)]. 10 ps is
# what issue 7 asks of the kit calibration;
# the swaps it must catch move 27 ps or more at the figure point, a factor of 2 at the far corner
# over 100 ps.
TOL_CONSTRAINT = (0.05, 0.010)
TOL_CAP = 0.05              # pin capacitance: our mean vs the Liberty's [2.5 %]
TOL_LEAK = 0.01             # leakage per state and cell_leakage_power: the same .op reached by
                            # another route [0.01 %]


# ---------------------------------------------------------------- points
ROLES = ("figure", "far", "off", "off2")


def points(roles=ROLES) -> dict:
    """The points simulated, by table kind and role ("figure", "far", "off", "off2"; `roles`
    keeps some), from the spec's indices: CLK->Q / Q power (clk slew ns, load pF); constraints
    (D slew, CLK slew); min pulse width and passive power (slew). The figure and far points lie
    on the tables' diagonals, where a table written transposed (index_1 and index_2 exchanged)
    reads the same; the points off the diagonal are where it does not (tests/test_indep_seq.py:
    setup, hold, CLK->Q delays and transitions by more than three times the tolerance; Q power,
    nearly symmetric in its indices, by 10-14 % at tt and under 3.5 % at slow):
    * constraints, "off": D slew 1.263 ns, CLK slew 0.51636 ns (the third and the second index
      points);
    * CLK->Q and Q power (7x7), "off": the last CLK slew and the first load (2.5074 ns,
      0.001 pF), and "off2": the first CLK slew and the last load (0.0186 ns, 0.3 pF), the
      table's two corners off its diagonal (each reads the other's value in a transposed table).
      At "off" Q's own edge (about 25 ps at tt) is far faster than the 2.5 ns CLK edge: the runs'
      max step follows it too (erla.indep.seq.Q_STEP_PER_SLEW).
    (The slowest D edge against the fastest CLK edge does not run here: the runs' time step
    follows the slowest driven edge, 25 ps, and the 18.6 ps CLK edge then fails the bench's own
    slew check.)"""
    conv = spec.conventions()
    sl, ld, cs = conv["index_slews"], conv["index_loads"], conv["constraint_slews"]
    fig = conv["figure_slew"]
    near = min(cs, key=lambda x: abs(x - fig))
    pts = {"clkq": {"figure": (fig, conv["figure_load"]), "far": (sl[-1], ld[-1]),
                    "off": (sl[-1], ld[0]), "off2": (sl[0], ld[-1])},
           "constraint": {"figure": (near, near), "far": (cs[-1], cs[-1]), "off": (cs[2], cs[1])},
           "mpw": {"figure": near, "far": cs[-1]},
           "passive": {"figure": fig, "far": sl[-1]}}
    return {k: {r: x for r, x in v.items() if r in roles} for k, v in pts.items()}


# ---------------------------------------------------------------- the Liberty side
def literals(when: str | None, drop: dict | None = None) -> frozenset | None:
    """A ``when`` as a set of (pin, level) ("!CLK&D" -> {(CLK,0),(D,1)}; '&', '*', blanks and
    brackets accepted); literals of the pins in `drop` (pin -> tied level) left out, and None
    when one of them names the other level (a state the tie never reaches)."""
    drop = drop or {}
    out = set()
    for lit in re.split(r"[&*\s()]+", (when or "").strip()):
        if not lit:
            continue
        pin, lv = lit.lstrip("!"), 0 if lit.startswith("!") else 1
        if pin in drop:
            if drop[pin] != lv:
                return None
            continue
        out.add((pin, lv))
    return frozenset(out)


def when_text(lits: frozenset, order) -> str:
    """The ``when`` of a literal set, pins in `order` ("!CLK&D&Q")."""
    lv = dict(lits)
    return "&".join(("" if lv[p] else "!") + p for p in order if p in lv)


@dataclass
class SeqView:
    """What one Liberty (or characterizer dict) says about a flip-flop's sequential entries."""
    cell: str
    clk: str
    d: str
    q: str
    vdd: float
    temp: float
    tables: dict = field(default_factory=dict)   # name -> (index_1, index_2 or None, array; NaN = absent)
    caps: dict = field(default_factory=dict)     # pin -> {capacitance, rise_/fall_capacitance, *_range}
    leakage: dict = field(default_factory=dict)  # frozenset literals -> pW
    cell_leakage: float | None = None

    def entry(self, name: str, *at) -> float:
        """Table `name` at index point `at` (1 or 2 coordinates, each on its index)."""
        i1, i2, v = self.tables[name]
        try:
            k = index_pos(i1, at[0])
            return float(v[k] if i2 is None else v[k, index_pos(i2, at[1])])
        except ValueError:
            raise IndepError(f"{self.cell} {name}: {at} is not an index point") from None


def _arr(rows) -> np.ndarray:
    return np.array([[math.nan if x is None else x for x in r] if isinstance(r, (list, tuple))
                     else (math.nan if r is None else r) for r in rows], dtype=float)


def view(data: dict, cell: str) -> SeqView:
    """The SeqView of flip-flop `cell` in a library-data dict (liberty.library_data of a file,
    or the dict erla.char returns for one corner)."""
    c = data["cells"][cell]
    ff = c.get("ff")
    if not ff:
        raise IndepError(f"{cell}: no ff group (not a flip-flop)")
    pins = c["pins"]
    clk, d = ff["clocked_on"].strip(), ff["next_state"].strip()
    outs = [p for p, x in pins.items() if x["direction"] == "output"]
    if len(outs) != 1 or clk not in pins or d not in pins:
        raise IndepError(f"{cell}: a D flip-flop needs pins {clk}, {d} and one output (has {list(pins)})")
    q = outs[0]
    v = SeqView(cell, clk, d, q, float(data["voltage"]), float(data["temperature"]))
    slews, loads = c.get("slews", data["slews"]), c.get("loads", data["loads"])
    cs = spec.conventions()["constraint_slews"]
    ps = spec.conventions()["index_slews"]
    for t in pins[q].get("timing", []):
        if t.get("related_pin") == clk and t.get("timing_type") == "rising_edge":
            for g, rows in t["tables"].items():
                v.tables[g] = (slews, loads, _arr(rows))
    for ip in pins[q].get("internal_power", []):
        if ip.get("related_pin") in (None, clk) and not ip.get("when"):
            for g, rows in ip["tables"].items():
                v.tables[f"Q.{g}"] = (slews, loads, _arr(rows))
    for t in pins[d].get("timing", []):
        kind = {"setup_rising": "setup", "hold_rising": "hold"}.get(t.get("timing_type"))
        if kind and t.get("related_pin") == clk:
            for g, rows in t["tables"].items():
                v.tables[f"{kind}.{g}"] = (cs, cs, _arr(rows))
    for t in pins[clk].get("timing", []):
        if t.get("timing_type") == "min_pulse_width":
            for g, rows in t["tables"].items():
                v.tables[f"mpw.{g}"] = (cs, None, _arr(rows).ravel())
    for pin in (clk, d):
        p = pins[pin]
        v.caps[pin] = {k: p.get(k) for k in ("capacitance", "rise_capacitance", "fall_capacitance",
                                             "rise_capacitance_range", "fall_capacitance_range")}
        for ip in p.get("internal_power", []):
            lits = literals(ip.get("when"))
            for g, rows in ip["tables"].items():
                v.tables[f"{pin}.power[{when_text(lits, (clk, d, q))}].{g}"] = (ps, None, _arr(rows).ravel())
    for when, val in c.get("leakage", []):
        v.leakage[literals(when)] = val
    v.cell_leakage = c.get("cell_leakage_power")
    return v


def kit_data(cell: str, corner: str, ties: dict) -> dict:
    """The library-data dict of a kit flip-flop from the kit's own Liberty of `corner`, for the
    bench's calibration: the entries this bench checks, with the tied pins (pin -> level) taken
    out of every ``when`` (entries whose ``when`` names a tied pin at the other level, and
    scalar placeholder tables, left out)."""
    lib = liberty.read(kit.path("lib_typ").parent / spec.corner(corner)["kit_lib"], cells=[cell])
    oc = lib.sub("operating_conditions")[0]
    c = lib.one("cell", cell)
    ff = c.one("ff")
    pins = {p.args[0]: p for p in c.sub("pin")}
    out = {"name": lib.args[0], "voltage": float(oc.get("voltage")),
           "temperature": float(oc.get("temperature")), "slews": None, "loads": None, "cells": {}}

    def tabs(g):
        return {t.kind: liberty.table_values(t).tolist() for t in g.groups
                if t.args and t.args[0] != "scalar"}

    def keep(when):
        lits = literals(when, ties)
        return None if lits is None else when_text(lits, list(pins))

    cd = {"ff": {"clocked_on": ff.get("clocked_on"), "next_state": ff.get("next_state")},
          "leakage": [], "pins": {}, "cell_leakage_power": None}
    for lp in c.sub("leakage_power"):
        w = keep(lp.get("when"))
        if w is not None:
            cd["leakage"].append((w, float(lp.get("value"))))
    if cd["leakage"]:
        cd["cell_leakage_power"] = float(np.mean([x for _, x in cd["leakage"]]))
    for n, p in pins.items():
        if n in ties:
            continue
        d = {"direction": p.get("direction"), "timing": [], "internal_power": []}
        for t in p.sub("timing"):
            if t.get("related_pin") in ties:
                continue
            d["timing"].append({"related_pin": t.get("related_pin"), "timing_type": t.get("timing_type"),
                                "tables": tabs(t)})
            for g in t.groups:
                if g.attrs.get("index_2") and out["slews"] is None and t.get("timing_type") == "rising_edge":
                    out["slews"] = liberty.floats(g.attrs["index_1"][0])
                    out["loads"] = liberty.floats(g.attrs["index_2"][0])
        for ip in p.sub("internal_power"):
            if ip.get("related_pin") in ties:
                continue
            w = keep(ip.get("when"))
            if w is None or (p.get("direction") == "input" and not ip.get("when")):
                continue
            d["internal_power"].append({"related_pin": ip.get("related_pin"), "when": w or None,
                                        "tables": tabs(ip)})
        if d["direction"] == "input":
            for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                d[k] = float(p.get(k))
            for k in ("rise_capacitance_range", "fall_capacitance_range"):
                d[k] = tuple(liberty.floats(p.attrs[k][0]))
        cd["pins"][n] = d
    out["cells"][cell] = cd
    return out


# ---------------------------------------------------------------- comparison
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINTS = ("rise_constraint", "fall_constraint")
POWERS = ("rise_power", "fall_power")


def rows(v: SeqView, res: dict) -> list[dict]:
    """Every comparison of a view with the simulation, as rows: what, kinds (the Liberty entry
    types it checks, e.g. "cell_rise", "setup.fall_constraint", "CLK.power[D&Q].rise_power",
    "leakage[!CLK&D&Q]"), lib, indep, ratio, tol (relative; the absolute part in the text), ok.
    An entry the view does not hold (NaN: not characterized) is not compared."""
    rel_g, abs_g = gates()
    out = []

    def add(what, kinds, lib, ind, tol, ok, tol_abs=0.0):
        out.append({"what": what, "kinds": tuple(kinds), "lib": lib, "indep": ind,
                    "ratio": ind / lib if lib else math.inf, "tol": tol, "tol_abs": tol_abs,
                    "ok": bool(ok)})

    def have(name, *at):
        return name in v.tables and not math.isnan(v.entry(name, *at))

    at = res["at"]
    for role, (s, ld) in at["clkq"].items():
        r = _get(res, ("clkq", role))
        if r is None:
            continue
        for g in TIMING:
            if have(g, s, ld):
                lib = v.entry(g, s, ld)
                add(f"{g} @{role} ({s}, {ld})", [g], lib, r[g], rel_g, resim_ok(r[g], lib), abs_g)
        for g in POWERS:
            if have(f"Q.{g}", s, ld):
                lib = v.entry(f"Q.{g}", s, ld)
                add(f"{v.q} {g} (related {v.clk}) @{role} ({s}, {ld})", [f"Q.{g}"], lib, r[f"Q.{g}"],
                    TOL_POWER, liberty.within(r[f"Q.{g}"], lib, TOL_POWER))
    rel_c, abs_c = TOL_CONSTRAINT
    for kind in ("setup", "hold"):
        for role, (ds, cs) in at["constraint"].items():
            for g in CONSTRAINTS:
                r = _get(res, (kind, role, g))
                if r is None or not have(f"{kind}.{g}", ds, cs):
                    continue
                lib = v.entry(f"{kind}.{g}", ds, cs)
                add(f"{kind}_rising {g} @{role} (D {ds}, CLK {cs})", [f"{kind}.{g}"], lib, r["value"],
                    rel_c, liberty.within(r["value"], lib, rel_c, abs_c), abs_c)
    for role, s in at["mpw"].items():
        for g in CONSTRAINTS:
            r = _get(res, ("mpw", role, g))
            if r is None or not have(f"mpw.{g}", s):
                continue
            lib = v.entry(f"mpw.{g}", s)
            by = ", ".join(f"capturing {k}: {x:.5g}" for k, x in sorted(r.get("by", {}).items()))
            add(f"min_pulse_width {g} ({'high' if g[0] == 'r' else 'low'}) @{role} ({s}) [{by}]",
                [f"mpw.{g}"], lib, r["value"], rel_c, liberty.within(r["value"], lib, rel_c, abs_c), abs_c)
    for part, pin, lits in (("clk_power", v.clk, lambda lv: {(v.d, lv), (v.q, lv)}),
                            ("d_power", v.d, lambda lv: {(v.clk, lv)})):
        for role, s in at["passive"].items():
            for lv in (1, 0):
                r = _get(res, (part, role, lv))
                if r is None:
                    continue
                when = when_text(frozenset(lits(lv)), (v.clk, v.d, v.q))
                for g in POWERS:
                    name = f"{pin}.power[{when}].{g}"
                    if have(name, s):
                        lib = v.entry(name, s)
                        add(f"{pin} internal_power when {when} {g} @{role} ({s})", [name], lib, r[g],
                            TOL_POWER, liberty.within(r[g], lib, TOL_POWER))
    for part, pin in (("clk_power", v.clk), ("d_power", v.d)):
        runs = [x for role in at["passive"] for x in (_get(res, (part, role)) or {}).values()]
        caps = v.caps.get(pin, {})
        if not runs or caps.get("rise_capacitance") is None:
            continue
        rc = [x["rise_capacitance"] for x in runs]
        fc = [x["fall_capacitance"] for x in runs]
        for k, vals in (("rise_capacitance", rc), ("fall_capacitance", fc), ("capacitance", rc + fc)):
            ind = float(np.mean(vals))
            add(f"{pin} {k} (mean of {len(vals)} edges)", [f"{pin}.{k}"], caps[k], ind, TOL_CAP,
                liberty.within(ind, caps[k], TOL_CAP))
    leak = res.get("leakage") or {}
    if leak:
        for st, r in sorted(leak.items()):
            lits = frozenset({(v.clk, st[0]), (v.d, st[1]), (v.q, st[2])})
            when = when_text(lits, (v.clk, v.d, v.q))
            add(f"leakage {when} {v.q} level", [f"leakage[{when}]"], st[2], r["q"], 0.0, r["q"] == st[2])
            if lits not in v.leakage:
                add(f"leakage {when}: not in the Liberty", [f"leakage[{when}]"], math.nan, r["power"], TOL_LEAK, False)
                continue
            add(f"leakage {when}", [f"leakage[{when}]"], v.leakage[lits], r["power"], TOL_LEAK,
                liberty.within(r["power"], v.leakage[lits], TOL_LEAK))
        extra = set(v.leakage) - {frozenset({(v.clk, a), (v.d, b_), (v.q, c)}) for a, b_, c in leak}
        for lits in extra:
            when = when_text(lits, (v.clk, v.d, v.q))
            add(f"leakage {when}: a state the cell has not", [f"leakage[{when}]"], v.leakage[lits],
                math.nan, TOL_LEAK, False)
        if v.cell_leakage is not None and len(leak) == len(STATES):
            mean = float(np.mean([r["power"] for r in leak.values()]))
            add("cell_leakage_power (mean of the 8 states)", ["cell_leakage_power"], v.cell_leakage,
                mean, TOL_LEAK, liberty.within(mean, v.cell_leakage, TOL_LEAK))
    return out


def compare(v: SeqView, res: dict) -> list[str]:
    """Every comparison that fails, as text (empty: the view agrees with the simulation)."""
    return [f"{r['what']}: Liberty {r['lib']:.6g} vs independent {r['indep']:.6g} "
            f"(ratio {r['ratio']:.4f}, limit {r['tol']:.3g}"
            + (f" or {r['tol_abs'] * 1e3:.3g} ps)" if r["tol_abs"] else ")") for r in rows(v, res) if not r["ok"]]
