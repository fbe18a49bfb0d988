"""Single-input combinational cells: one transient per (slew, load) point gives both input edges'
delays, transitions, internal energies and pin charges (package doc, step 3)."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from .. import extract as ex
from .. import spec, spice
from .cells import CellDef, CharError, cell_area, cell_def, evaluate, unateness
from .corner import Corner, index_loads, index_slews
from .options import Options
from .pool import Pool, wdir
from .waveform import Shape, pwl_crossing, pwl_edges, pwl_text, stretch

TSTEP_DIV = 20                     # max time step = slew / TSTEP_DIV ...
TSTEP_MIN = 0.5e-12                # ... clamped to [TSTEP_MIN, TSTEP_MAX] (s)
TSTEP_MAX = 5e-12
# The output's edge is measured with the same step; the shortest output edge per step in the
# committed tables is erla_inv_4's fall at (0.0966 ns, 0.001 pF, tt), 21.5 ps with a 4.83 ps step.
# That deck rerun with a 0.25 ps max step gave its delays and transitions within 0.01 ps (also
# erla_inv_1 there): the input PWL's breakpoints hold the step short while the output switches.
T_START = 0.05e-9                  # first input edge starts here (s)
SETTLE_BASE = 0.3e-9               # settling window after an edge (s): SETTLE_BASE + ...
SETTLE_PER_PF = 30e-9              # ... SETTLE_PER_PF * C_L (pF)
SETTLE_TOL = 0.01                  # output must end within 1 % of VDD of its rail
SETTLE_RETRIES = 3                 # window doublings before giving up


def settle_window(load_pf: float) -> float:
    """s: how long an output loaded by load_pf is given to settle after an edge."""
    return SETTLE_BASE + SETTLE_PER_PF * load_pf


def energy(vdd: float, q_vdd_meas: float, q_vss_meas: float, cl: float, ya: float, yb: float) -> float:
    """J: the internal energy of a window (package doc, step 3),
    1/2*VDD*(Q_VDD + Q_VSS) - 1/2*C_L*VDD*|dV_out|, from the measured INTEG of i(vvdd) (negative
    while VDD delivers) and of i(vvss) (positive while charge returns to VSS), C_L in F, and the
    output at the window's ends."""
    return 0.5 * vdd * (-q_vdd_meas + q_vss_meas) - 0.5 * cl * vdd * abs(yb - ya)


def tstep_for(slew: float) -> float:
    return min(TSTEP_MAX, max(TSTEP_MIN, slew / TSTEP_DIV))


def arc_job(job: dict) -> dict:
    """One (slew, load) point of a single-input arc: both input edges, all measures (SI)."""
    c = job["corner"]
    vdd = c["vdd"]
    lo, hi = job["lo"], job["hi"]
    rise = stretch(Shape(np.array(job["shape"]["rise"][0]), np.array(job["shape"]["rise"][1])),
                   job["slew"], lo, hi)
    fall = stretch(Shape(np.array(job["shape"]["fall"][0]), np.array(job["shape"]["fall"][1])),
                   job["slew"], lo, hi)
    cl = job["load"]
    settle = settle_window(cl)
    e1, e2 = job["out_edges"]            # output edge on input rise / fall: "RISE" / "FALL"
    rdir = wdir(job)
    stem = f"arc_{c['name']}_{job['tag']}"
    for attempt in range(SETTLE_RETRIES + 1):
        w1a = T_START
        w2a = w1a + float(rise.t[-1]) + settle
        tstop = w2a + float(fall.t[-1]) + settle
        pts = pwl_edges([(w1a, rise), (w2a, fall)], vdd)
        h1 = pwl_crossing(pts, job["mid"] * vdd, True)
        h2 = pwl_crossing(pts, job["mid"] * vdd, False, after=w2a)

        def ends(edge):
            return (lo * vdd, hi * vdd) if edge == "RISE" else (hi * vdd, lo * vdd)
        params = dict(c["params"], dut_netlist=job["netlist"], xdut=job["xdut"], pin=job["pin"],
                      out=job["out"], pwl=pwl_text(pts), tstop=tstop,
                      tstep=spice.fmt(tstep_for(job["slew"])), cload=spice.fmt(cl * 1e-12),
                      vmid=spice.fmt(job["mid"] * vdd), e1=e1, e2=e2,
                      v1a=spice.fmt(ends(e1)[0]), v1b=spice.fmt(ends(e1)[1]),
                      v2a=spice.fmt(ends(e2)[0]), v2b=spice.fmt(ends(e2)[1]),
                      w1a=spice.fmt(w1a), w1b=spice.fmt(w2a), w2a=spice.fmt(w2a),
                      w2b=spice.fmt(tstop - tstep_for(job["slew"])),  # AT=tstop may miss
                      h1=spice.fmt(h1), h2=spice.fmt(h2))
        m = spice.run_bench("arc1", params, rdir, stem=stem)
        final1 = vdd if e1 == "RISE" else 0.0
        final2 = vdd if e2 == "RISE" else 0.0
        if abs(m["y1b"] - final1) <= SETTLE_TOL * vdd and abs(m["y2b"] - final2) <= SETTLE_TOL * vdd:
            break
        settle *= 2
    else:
        raise CharError(f"{stem}: output not settled within 1 % after {SETTLE_RETRIES} doublings")
    cf_ = cl * 1e-12
    return {
        "d1": m["d1"], "s1": m["s1"], "d2": m["d2"], "s2": m["s2"],
        "e1": energy(vdd, m["q1"], m["qs1"], cf_, m["y1a"], m["y1b"]),
        "e2": energy(vdd, m["q2"], m["qs2"], cf_, m["y2a"], m["y2b"]),
        "e_vdd1": -vdd * m["q1"], "e_vdd2": -vdd * m["q2"],    # J: VDD energy of each window
        "cin_rise": -m["qin1"] / (job["mid"] * vdd), "cin_fall": m["qin2"] / (job["mid"] * vdd),
    }


def characterize(cell: str, gds, corners: list[str], opts: Options | None = None,
                 run_root=None, netlists: dict | None = None, cdef: CellDef | None = None) -> dict:
    """Characterize `cell` from `gds` at the named spec corners.

    Returns {corner: library-data dict} as liberty.write_library takes it (units ns, pF, pJ, pW).
    """
    opts = opts or Options()
    cd = cdef or cell_def(cell)
    if len(cd.inputs) != 1:
        raise CharError(f"{cell}: only single-input combinational cells are characterized so far")
    pin = cd.inputs[0]
    conv = spec.conventions()
    lo, hi, mid = conv["slew_lower"], conv["slew_upper"], conv["delay_threshold"]
    slews, loads = index_slews(), index_loads(cd.drive)
    points = opts.points or [(s, c) for s in slews for c in loads]
    run_root = Path(run_root) if run_root else spec.build_dir() / "char" / cell
    cs = {n: Corner.from_spec(n, (opts.temps or {}).get(n)) for n in corners}
    nets = {pin: pin.lower(), "VDD": "vdd", "VSS": "vss"}
    nets.update({o: o.lower() for o in cd.outputs})

    area = cell_area(gds, cell) if gds else None
    netlists = dict(netlists) if netlists else {n: ex.extract(gds, cell, n, run_root / f"extract_{n}")
                                                for n in cs}
    xdut = {n: ex.instance_line("Xdut", netlists[n], cell, nets) for n in cs}
    cdict = {n: {"name": n, "vdd": c.vdd, "params": c.sim_params()} for n, c in cs.items()}

    pool = Pool(run_root, opts.jobs)
    try:
        drv = pool.map([{"kind": "driver", "root": str(run_root), "corner": cdict[n],
                         "slew": conv["figure_slew"] * 1e-9, "load": conv["figure_load"] * 1e-12,
                         "hold": 3e-9, "lo": lo, "hi": hi} for n in cs])
        shapes = dict(zip(cs, drv))
        jobs, keys = [], []
        for n in cs:
            for out in cd.outputs:
                sense = unateness(cd, out, pin)
                edges = ("RISE", "FALL") if sense == "positive_unate" else ("FALL", "RISE")
                for s, l in points:
                    jobs.append({"kind": "arc", "root": str(run_root), "corner": cdict[n],
                                 "shape": shapes[n], "slew": s * 1e-9, "load": l,
                                 "lo": lo, "hi": hi, "mid": mid, "out_edges": edges,
                                 "netlist": str(netlists[n]), "xdut": xdut[n], "pin": pin.lower(),
                                 "out": out.lower(),
                                 "tag": f"{out}_{slews.index(s) if s in slews else s}_"
                                        f"{loads.index(l) if l in loads else l}"})
                    keys.append(("arc", n, out, s, l))
            if opts.leakage:
                for v in (0, 1):
                    jobs.append({"kind": "leak", "root": str(run_root), "corner": cdict[n],
                                 "state": {pin: v}, "netlist": str(netlists[n]), "xdut": xdut[n],
                                 "tag": f"{pin}{v}"})
                    keys.append(("leak", n, v))
        res = dict(zip(keys, pool.map(jobs)))
    finally:
        pool.close()

    out = {}
    for n, c in cs.items():
        out[n] = _assemble(cd, n, c, area, pin, points, slews, loads, res, opts)
    return out


def _table(points, slews, loads, get):
    """7x7 list (rows = slews, columns = loads) from per-point values; None where not run."""
    have = {(s, l): get(s, l) for s, l in points}
    return [[have.get((s, l)) for l in loads] for s in slews]


def _assemble(cd, n, c, area, pin, points, slews, loads, res, opts) -> dict:
    conv = spec.conventions()
    pins = {}
    cin_r = [res[("arc", n, o, s, l)]["cin_rise"] for o in cd.outputs for s, l in points]
    cin_f = [res[("arc", n, o, s, l)]["cin_fall"] for o in cd.outputs for s, l in points]
    rc, fc = float(np.mean(cin_r)) * 1e12, float(np.mean(cin_f)) * 1e12
    pins[pin] = {"direction": "input", "capacitance": (rc + fc) / 2,
                 "rise_capacitance": rc, "fall_capacitance": fc,
                 "rise_capacitance_range": (min(cin_r) * 1e12, max(cin_r) * 1e12),
                 "fall_capacitance_range": (min(cin_f) * 1e12, max(cin_f) * 1e12),
                 "max_transition": max(slews)}
    for o in cd.outputs:
        sense = unateness(cd, o, pin)
        # edge 1 = input rise: output falls if negative unate
        ir, if_ = ("1", "2") if sense == "positive_unate" else ("2", "1")   # which edge is output rise

        def g(key):
            return lambda s, l: res[("arc", n, o, s, l)][key]
        tables = {
            "cell_rise": _table(points, slews, loads, lambda s, l: g("d" + ir)(s, l) * 1e9),
            "rise_transition": _table(points, slews, loads, lambda s, l: g("s" + ir)(s, l) * 1e9),
            "cell_fall": _table(points, slews, loads, lambda s, l: g("d" + if_)(s, l) * 1e9),
            "fall_transition": _table(points, slews, loads, lambda s, l: g("s" + if_)(s, l) * 1e9),
        }
        power = {
            "rise_power": _table(points, slews, loads, lambda s, l: g("e" + ir)(s, l) * 1e12),
            "fall_power": _table(points, slews, loads, lambda s, l: g("e" + if_)(s, l) * 1e12),
        }
        pins[o] = {"direction": "output", "function": cd.functions[o],
                   "max_transition": max(slews), "max_capacitance": loads[-1],
                   "timing": [{"related_pin": pin, "timing_sense": sense,
                               "timing_type": "combinational", "tables": tables}],
                   "internal_power": [{"related_pin": pin, "tables": power}]}
    leak = []
    if opts.leakage:
        for v in (0, 1):
            lits = [pin if v else f"!{pin}"]
            for o in cd.outputs:
                lits.append(o if evaluate(cd.functions[o], {pin: v}) else f"!{o}")
            leak.append(("&".join(lits), res[("leak", n, v)]["power"] * 1e12))
    cell = {"area": area, "slews": slews, "loads": loads, "pins": pins, "leakage": leak,
            "cell_leakage_power": float(np.mean([p for _, p in leak])) if leak else None}
    return {"name": Path(c.lib).stem, "process": c.process, "voltage": c.vdd,
            "temperature": c.temp, "slews": slews, "loads": index_loads(1),
            "thresholds": {"delay": conv["delay_threshold"], "lower": conv["slew_lower"],
                           "upper": conv["slew_upper"], "derate": conv["slew_derate"]},
            "cells": {cd.name: cell}}
