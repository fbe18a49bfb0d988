"""Independent simulation of every Liberty entry type of a single-input cell (SPEC S-6.5, S-6.10).

Written apart from the characterizer (erla.char): its own decks (benches/indep/edge.cir,
slew.cir, static.cir), its own stimulus, windows and measures; from erla it uses only the ngspice
runner/parser (erla.spice), Magic extraction and port-by-name instance lines (erla.extract), and
the Liberty reader; the driver and its tuning are erla.indep.common's.

    python3 -m erla.indep --cell erla_inv_1 --gds build/gds/erla_inv_1.gds [--lib-dir lib/]

What is simulated (per corner: models from the spec corner, VDD and temperature from the
Liberty's operating_conditions, netlist = Magic extraction in the corner's style):

* **Input edge, driven like a cell** (benches/indep/edge.cir): the kit driver of
  erla.indep.common, tuned on the cell's pin (the cell and its load in the tuning run) to the
  target slew. At the figure slew that is buf_1 with ~10-26 fF: the kit's driver, as erla.char's
  shape, generated here by simulating it in the deck. Only a target faster than every driver
  would fall back to an ideal linear ramp on the pin (reported as the stimulus used; not needed
  at tt or slow). One run per input edge (rising and falling input separately).
* Measured per run: delay pin 50 % -> output 50 %; output 20-80 % transition; the direction the
  output moved (so cell_rise is the run whose output *rose*, whatever the Liberty says);
  internal energy E = 1/2*VDD*(Q_VDD + Q_VSS) - 1/2*C_L*VDD*|dV_out| over the whole run
  (Q_VDD charge delivered by the DUT's VDD source, Q_VSS charge returned to its VSS source);
  pin capacitance = charge into the pin from rest until the pin's 50 % point, over VDD/2.
  The output must end within SETTLE_TOL of its rail, else the run is made longer.
* **Rest** (benches/indep/static.cir): one operating point per input state; power = the sum over
  all sources of V_source x I_delivered (VDD's, and that of an input held high); output levels
  read back, so a leakage ``when`` label is checked against the state it names.

What is compared (``compare``), each against the entries of the Liberty at hand:
* the re-simulated arc: cell_rise, cell_fall, rise_transition, fall_transition at the figure
  point, gate spec gates.resim_rel or resim_abs (``resim_ok``);
* the same four tables at the four corners of their index: the same gate;
* rise_power, fall_power at the figure point and the four index corners: TOL_POWER;
* capacitance, rise_capacitance, fall_capacitance (the Liberty's are means over its table): the
  mean over the simulated points: TOL_CAP;
* leakage of every ``when`` state and cell_leakage_power (the mean over all input states): TOL_LEAK,
  and the output literals of each ``when`` must be the simulated levels;
* max_capacitance of the output and max_transition of every pin: the cell simulated *at* those
  limits (input slew = the pin's max_transition, load = max_capacitance) must give the table's
  last-index entries of the four timing tables (same gate); the output transition simulated there
  must not exceed the output's max_transition.
Tolerances and the reasons for them: see the TOL_* constants.
"""
from __future__ import annotations

import concurrent.futures as cf
import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import extract, kit, liberty, spec, spice
from .common import (SETTLE_TOL, SETTLE_TRIES, T0, IndepError, Load, gates, index_pos, levels,
                     resim_ok, stimulus, tstep, tune, workers)
from .common import drivers as kit_drivers

# ---------------------------------------------------------------- constants
# Tolerances of the comparisons other than the re-simulated arc, each set from the spread measured
# between this bench and erla.char on erla_inv_1 at tt and slow (in brackets) with a margin of
# several times, and each far below what a damaged entry moves: a factor of 2 is a 50 % / 100 %
# change; the index corners of a table differ by factors of 5-100; a rise/fall swap is shown to be
# caught on a skewed inverter whose rise and fall entries differ by much more than these
# (tests/test_indep.py).
# Delays and transitions, anywhere in the table and at the limits: the re-simulation gate itself,
# gates.resim_rel or resim_abs (5 % or 2 ps) [largest 0.86 ps = 7.5 % on a 12 ps fall_transition
# at the fastest index corner, where the input's shape counts most; elsewhere <= 3.0 %].
TOL_POWER = 0.05     # internal energy per transition [<= 0.8 %]
TOL_CAP = 0.05       # pin capacitance: mean over the simulated points vs the Liberty's mean over
                     # its table [<= 0.9 %]
TOL_LEAK = 0.01      # leakage: the same operating point by another route [< 1e-4]

# Pairs whose swap the check must tell apart (entry names as in `View.entries`).
RISE_FALL_PAIRS = (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"),
                   ("rise_power", "fall_power"), ("rise_capacitance", "fall_capacitance"))
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")


# ---------------------------------------------------------------- the Liberty side
@dataclass
class View:
    """What one Liberty file says about one single-input, single-output cell."""
    cell: str
    inp: str
    out: str
    vdd: float
    temp: float
    tables: dict = field(default_factory=dict)     # group -> (index_1, index_2, 2-D values)
    caps: dict = field(default_factory=dict)       # capacitance / rise_ / fall_capacitance (pF)
    leakage: dict = field(default_factory=dict)    # when -> pW
    cell_leakage: float | None = None
    max_transition: dict = field(default_factory=dict)   # pin -> ns
    max_capacitance: float | None = None

    def entry(self, group: str, slew: float, load: float) -> float:
        """The table value at index point (slew, load); the point must be on the index."""
        i1, i2, v = self.tables[group]
        try:
            return float(v[index_pos(i1, slew), index_pos(i2, load)])
        except ValueError:
            raise IndepError(f"{group}: ({slew}, {load}) is not an index point") from None


def view(lib: liberty.Group, cell: str) -> View:
    """The View of `cell` in a parsed Liberty (our files or the kit's)."""
    oc = lib.sub("operating_conditions")
    if not oc:
        raise IndepError(f"{lib.args} has no operating_conditions")
    c = lib.one("cell", cell)
    pins = {p.args[0]: p for p in c.sub("pin")}
    outs = [n for n, p in pins.items() if p.get("direction") == "output"]
    ins = [n for n, p in pins.items() if p.get("direction") == "input"]
    if len(outs) != 1 or len(ins) != 1:
        raise IndepError(f"{cell}: only single-input, single-output cells (pins {list(pins)})")
    v = View(cell, ins[0], outs[0], float(oc[0].get("voltage")), float(oc[0].get("temperature")))
    y, a = pins[v.out], pins[v.inp]
    t = y.one("timing")
    ip = y.one("internal_power")
    for g in list(t.groups) + list(ip.groups):
        i1 = liberty.floats(g.attrs["index_1"][0])
        i2 = liberty.floats(g.attrs["index_2"][0])
        v.tables[g.kind] = (i1, i2, liberty.table_values(g))
    for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
        v.caps[k] = float(a.get(k))
    for lp in c.sub("leakage_power"):
        v.leakage[lp.get("when")] = float(lp.get("value"))
    if c.get("cell_leakage_power") is not None:
        v.cell_leakage = float(c.get("cell_leakage_power"))
    for n, p in pins.items():
        if p.get("max_transition") is not None:
            v.max_transition[n] = float(p.get("max_transition"))
    if y.get("max_capacitance") is not None:
        v.max_capacitance = float(y.get("max_capacitance"))
    return v


def figure_load(v: View) -> float:
    """The figure load (pF) of the cell's drive (SPEC S-5: figure point 0.0234 pF for drive 1;
    drive k has the loads x k after the first). The drive is read from the cell's own load
    index against the spec's drive-1 index, and must be a whole number."""
    loads1 = spec.conventions()["index_loads"]
    i2 = v.tables["cell_rise"][1]
    k = i2[-1] / loads1[-1]
    if abs(k - round(k)) > 1e-6 or any(abs(a - round(k) * b) > 1e-9 for a, b in zip(i2[1:], loads1[1:])):
        raise IndepError(f"{v.cell}: load index {i2} is not a whole drive of {loads1}")
    return round(spec.conventions()["figure_load"] * round(k), 9)


def points(v: View) -> dict:
    """(slew, load) points to simulate, by role: the figure point, the four index corners,
    and the limits (each pin's max_transition with the output's max_capacitance)."""
    conv = spec.conventions()
    i1, i2, _ = v.tables["cell_rise"]
    out = {"figure": (conv["figure_slew"], figure_load(v))}
    for a, b in itertools.product((0, -1), (0, -1)):
        out[f"corner[{a},{b}]"] = (i1[a], i2[b])
    for pin, mt in sorted(v.max_transition.items()):
        out[f"limit[{pin}]"] = (mt, v.max_capacitance)
    return out


# ---------------------------------------------------------------- the simulation side
@dataclass
class Dut:
    cell: str
    inp: str
    out: str
    netlist: Path
    models: str
    vdd: float
    temp: float
    drive: int = 1

    def params(self) -> dict:
        return {"models_lib": str(spice.models_lib()), "models": self.models,
                "vdd": spice.fmt(self.vdd), "temp": spice.fmt(self.temp),
                "dut_netlist": str(self.netlist), "inp": self.inp, "out": self.out}

    def xdut(self, pin_net: str, out_net: str) -> str:
        return extract.instance_line("Xdut", self.netlist, self.cell,
                                     {self.inp: pin_net, self.out: out_net,
                                      "VDD": "dvdd", "VSS": "dvss"})


def dut(gds, cell: str, corner: str, v: View, run_dir) -> Dut:
    """The cell extracted from `gds` in the spec corner's Magic style, at the Liberty's VDD/T."""
    net = extract.extract(gds, cell, corner, Path(run_dir) / f"extract_{corner}")
    drive = round(figure_load(v) / spec.conventions()["figure_load"])
    return Dut(cell, v.inp, v.out, net, spec.corner(corner)["models"], v.vdd, v.temp, drive)


def drivers(d: Dut) -> tuple:
    """The kit drivers tried on this cell's pin (erla.indep.common.drivers of its drive)."""
    return kit_drivers(d.drive, d.cell)


def load(d: Dut, load_pf: float) -> Load:
    """What the driver sees: the cell with its output loaded by `load_pf` pF."""
    return Load(d.netlist, d.models, d.vdd, d.temp,
                f"{d.xdut('pin_in', 'pin_out')}\nCload pin_out 0 {spice.fmt(load_pf * 1e-12)}",
                d.drive, f"{d.cell} (pin {d.inp}, {d.out} loaded by {load_pf:g} pF)")


def edge(d: Dut, slew_ns: float, load_pf: float, rising: bool, out_rises: bool, run_dir,
         tag: str) -> dict:
    """One input edge at (slew ns, load pF); numbers in ns, pF, pJ."""
    slew = slew_ns * 1e-9
    t = tune(load(d, load_pf), slew, rising, run_dir, tag)
    drv, ctune, got = t.driver, t.ctune, t.slew
    lines, desc, t_end = stimulus(drv, slew, rising, d.vdd)
    frm, to, idir = levels(d.vdd, rising)
    ofrm, oto, odir = levels(d.vdd, out_rises)
    settle = 0.5e-9 + 40e-9 * load_pf + 3 * slew
    for _ in range(SETTLE_TRIES):
        tend = t_end + settle
        tstop = tend + 2 * tstep(slew)
        p = dict(d.params(), kit_spice=str(kit.path("stdcell_spice")), driver=lines, stimulus=desc,
                 ctune=spice.fmt(ctune), cload=spice.fmt(load_pf * 1e-12),
                 xdut=d.xdut("pin_in", "pin_out"), tstop=tstop, tstep=spice.fmt(tstep(slew)),
                 in_from=frm, in_to=to, in_dir=idir, out_from=ofrm, out_to=oto, out_dir=odir,
                 vhalf=spice.fmt(spec.conventions()["delay_threshold"] * d.vdd),
                 tend=spice.fmt(tend), tquiet=spice.fmt(T0 / 2))
        m = spice.run_bench("indep/edge", p, run_dir, stem=f"edge_{tag}")
        rail = d.vdd if out_rises else 0.0
        if abs(m["y_end"] - rail) <= SETTLE_TOL * d.vdd:
            break
        settle *= 2
    else:
        raise IndepError(f"{tag}: output not within {SETTLE_TOL:.1%} of its rail after "
                         f"{SETTLE_TRIES} runs")
    if abs(m["in_slew"] - got) > 1e-3 * got:
        raise IndepError(f"{tag}: pin slew {m['in_slew']} s differs from the tuned {got} s")
    dy = m["y_end"] - m["y_start"]
    if (dy > 0) != out_rises or abs(dy) < 0.9 * d.vdd:
        raise IndepError(f"{tag}: output moved {dy:+.3f} V, expected a full {'rise' if out_rises else 'fall'}")
    q_vdd, q_vss = -m["q_dd"], m["q_ss"]      # i(V) > 0 flows into the source's + node
    energy = 0.5 * d.vdd * (q_vdd + q_vss) - 0.5 * load_pf * 1e-12 * d.vdd * abs(dy)
    return {"delay": m["delay"] * 1e9, "transition": m["out_slew"] * 1e9,
            "energy": energy * 1e12, "cap": abs(m["q_pin_end"] - m["q_pin_start"]) * 1e-12 / (0.5 * d.vdd) * 1e12,
            "in_slew": m["in_slew"] * 1e9, "driver": drv[0] if drv else "ramp",
            "ctune": ctune * 1e12}


def static(d: Dut, level: int, run_dir, tag: str) -> dict:
    """Power (pW) and output voltage with the input held at 0 or VDD."""
    va = d.vdd if level else 0.0
    prints = "\n".join(f"let {k} = {e}\nprint {k}" for k, e in
                       (("i_vdd", "i(Vdut_vdd)"), ("i_in", "i(Vin_hold)"), ("v_out", "v(pin_out)")))
    p = dict(d.params(), state=f"{d.inp}={level}", sources=f"Vin_hold pin_in 0 {spice.fmt(va)}",
             xdut=d.xdut("pin_in", "pin_out"), prints=prints)
    deck = spice.render("indep/static", p)
    m = spice.parse(spice.run_deck(deck, run_dir, stem=f"static_{tag}"), ["i_vdd", "i_in", "v_out"])
    power = d.vdd * -m["i_vdd"] + va * -m["i_in"]          # every source: V x current delivered
    return {"power": power * 1e12, "out_level": int(m["v_out"] > d.vdd / 2), "v_out": m["v_out"]}


def simulate(d: Dut, pts: dict, run_dir, jobs: int | None = None, cache: dict | None = None) -> dict:
    """Everything the comparison needs, for the (slew, load) points `pts` (name -> (ns, pF)).

    `cache` (a dict kept by the caller for one Dut) holds runs already made, so that checking
    several Liberty views of one cell simulates each point once.
    """
    run_dir = Path(run_dir)
    jobs = workers(jobs)
    cache = {} if cache is None else cache
    if "static" not in cache:
        cache["static"] = {lv: static(d, lv, run_dir / "static", f"{d.inp}{lv}") for lv in (0, 1)}
    res = {"static": cache["static"]}
    out_at = {lv: res["static"][lv]["out_level"] for lv in (0, 1)}
    if out_at[0] == out_at[1]:
        raise IndepError(f"{d.cell}: {d.out} does not follow {d.inp} ({out_at})")
    work = []
    for s_l in sorted(set(pts.values())):
        for rising in (True, False):
            key = (round(s_l[0], 12), round(s_l[1], 12), rising)
            if key not in cache:
                tag = f"s{s_l[0]:g}_l{s_l[1]:g}_{'r' if rising else 'f'}"
                work.append((key, rising, bool(out_at[1] if rising else out_at[0]), tag))
    with cf.ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = [ex.submit(edge, d, k[0], k[1], r, o, run_dir / t, t) for k, r, o, t in work]
        for (k, r, o, _), f in zip(work, futs):
            cache[k] = dict(f.result(), out_rises=o)
    res["points"] = {}
    for name, (sl, ld) in pts.items():
        ent = {}
        for rising in (True, False):
            e = cache[(round(sl, 12), round(ld, 12), rising)]
            o = "rise" if e["out_rises"] else "fall"
            i = "rise" if rising else "fall"
            ent[f"cell_{o}"] = e["delay"]
            ent[f"{o}_transition"] = e["transition"]
            ent[f"{o}_power"] = e["energy"]
            ent[f"{i}_capacitance"] = e["cap"]
            ent[f"stim_{i}"] = (f"{e['driver']} Ctune {e['ctune']:.4g} pF, "
                                f"pin slew {e['in_slew']:.5g} ns")
        res["points"][name] = ent
    res["at"] = dict(pts)
    return res


# ---------------------------------------------------------------- comparison
def _literals(when: str) -> dict:
    out = {}
    for lit in re.split(r"\s*[&*]\s*|\s+", when.strip()):
        if lit:
            out[lit.lstrip("!")] = 0 if lit.startswith("!") else 1
    return out


def rows(v: View, res: dict) -> list[dict]:
    """Every comparison as a row: what, kinds (the Liberty entry types it checks), Liberty value,
    independent value, ratio, limit, ok."""
    rel_g, abs_g = gates()
    out = []

    def add(what, kinds, lib, ind, tol, ok):
        out.append({"what": what, "kinds": tuple(kinds), "lib": lib, "indep": ind,
                    "ratio": ind / lib if lib else math.inf, "tol": tol, "ok": bool(ok)})

    pts = res["at"]
    table_pts = [n for n in pts if n == "figure" or n.startswith("corner")]
    for name in table_pts:
        s, l = pts[name]
        for g in TIMING:
            lib, ind = v.entry(g, s, l), res["points"][name][g]
            add(f"{g} @{name}", [g], lib, ind, rel_g, resim_ok(ind, lib))
        for g in POWER:
            lib, ind = v.entry(g, s, l), res["points"][name][g]
            add(f"{g} @{name}", [g], lib, ind, TOL_POWER, liberty.within(ind, lib, TOL_POWER))
    # pin capacitance: mean over the simulated table points against the Liberty's mean
    rc = float(np.mean([res["points"][n]["rise_capacitance"] for n in table_pts]))
    fc = float(np.mean([res["points"][n]["fall_capacitance"] for n in table_pts]))
    for k, ind in (("rise_capacitance", rc), ("fall_capacitance", fc), ("capacitance", (rc + fc) / 2)):
        add(k, [k], v.caps[k], ind, TOL_CAP, liberty.within(ind, v.caps[k], TOL_CAP))
    # leakage: each labelled state (value and output literals), and the mean over all states
    st = res["static"]
    for when, val in sorted(v.leakage.items()):
        lits = _literals(when)
        if v.inp not in lits:
            add(f"leakage[{when}] names no level of {v.inp}", ["leakage"], val, math.nan, TOL_LEAK,
                False)
            continue
        s = st[lits[v.inp]]
        add(f"leakage[{when}]", ["leakage"], val, s["power"], TOL_LEAK,
            liberty.within(s["power"], val, TOL_LEAK))
        if v.out in lits:
            add(f"leakage[{when}] output {v.out}", ["leakage"], lits[v.out], s["out_level"], 0.0,
                lits[v.out] == s["out_level"])
    if v.cell_leakage is not None:
        mean = float(np.mean([st[lv]["power"] for lv in sorted(st)]))
        add("cell_leakage_power", ["cell_leakage_power"], v.cell_leakage, mean, TOL_LEAK,
            liberty.within(mean, v.cell_leakage, TOL_LEAK))
    # limits: the cell simulated at them must give the tables' last-index entries
    for name in (n for n in pts if n.startswith("limit")):
        pin = name[len("limit["):-1]
        kinds = [f"max_transition[{pin}]", "max_capacitance"]
        for g in TIMING:
            lib, ind = float(v.tables[g][2][-1, -1]), res["points"][name][g]
            add(f"{g} @{name} {pts[name]} vs table[-1][-1]", kinds, lib, ind, rel_g,
                resim_ok(ind, lib))
        worst = max(res["points"][name]["rise_transition"], res["points"][name]["fall_transition"])
        add(f"{v.out} transition @{name} <= {v.out}.max_transition", [f"max_transition[{v.out}]"],
            v.max_transition[v.out], worst, 0.0, worst <= v.max_transition[v.out])
    return out


def compare(v: View, res: dict) -> list[str]:
    """Every comparison that fails, as text (empty: the Liberty agrees with the simulation)."""
    return [f"{r['what']}: Liberty {r['lib']:.6g} vs independent {r['indep']:.6g} "
            f"(ratio {r['ratio']:.4f}, limit {r['tol']:.3g})" for r in rows(v, res) if not r["ok"]]


def check(lib_path, gds, cell: str, corner: str, run_dir, jobs: int | None = None) -> tuple:
    """Simulate `cell` from `gds` at spec `corner` against Liberty `lib_path`: (view, res, rows)."""
    v = view(liberty.read(lib_path), cell)
    d = dut(gds, cell, corner, v, run_dir)
    res = simulate(d, points(v), Path(run_dir) / corner, jobs)
    return v, res, rows(v, res)
