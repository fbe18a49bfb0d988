"""Setup, hold and setup + C-Q in the bench (SPEC S-5, S-7), the ten DUTs used as ten trials.

A capture run: two source edges, a (T0) and b (T0 + T), each a rising DUT clock edge through the
buffer, at the bench's 500 MHz; tstop just before the clock falls after edge b. Edge a stores
`old`; edge b captures `new`. Every DUT has its own data source:

* setup (rise_constraint: D 0 -> 1, new = 1; fall: D 1 -> 0, new = 0): D = old from the start and
  moves to new at t(CLK b 50 %) - x; x = t(CLK 50 %) - t(D 50 %);
* hold (rise: D 0 -> 1 after the edge that captures 0, new = 0; fall: D 1 -> 0 after the edge
  that captures 1, new = 1): D = old from the start, moves to new half way through edge a's high
  phase (1.5 ns before edge b) and back to old at t(CLK b 50 %) + x; x = t(D 50 %) - t(CLK 50 %).

DUT 0 of every run is the reference (D moves to new 1.5 ns before edge b and, for hold, never
moves back: the settled capture, as the activity run's); DUTs 1..9 are trials at nine offsets.
The offsets used are the ones measured in the run (the CLK crossing from the waveform, D's from
its ideal edge). A trial passes (SPEC S-5) when Q's last 50 % crossing towards new after the
CLK edge comes at most (1 + PUSH) x the reference's C-Q after it and Q ends within Q_TOL of new's
rail; the reference itself must capture. A trial captured when Q made that crossing (any C-Q)
and ended at new.

``boundary`` finds the smallest passing x to RESOLUTION: the first run spreads the trials over
SPAN around a guess (shifted by whole spans, at most SHIFTS times, until it holds both a failing
and a passing trial); each next run puts nine trials evenly inside the bracket (the largest
failing x below every passing one, and the smallest passing x above it), shrinking it tenfold,
until the bracket is at most RESOLUTION wide; the value is its passing end. Setup + C-Q
(``setup_clkq``): D->Q = t(Q 50 %) - t(D 50 %) of every setup trial that captured (any C-Q,
Q ends at new), minimised over x: from the largest setup trial x that did not capture up to setup + PUSH x C-Q (beyond, D->Q
exceeds its value at the setup point), each run spreading nine trials over the current interval
and keeping the two spacings around the least D->Q, until the spacing is at most RESOLUTION.
"""
from __future__ import annotations

import numpy as np

from .. import spec
from .deck import Bench, Stimulus, Wave, run
from .dut import BenchError
from .power import Q_TOL, T0, clock_edge, period

PUSH = spec.conventions()["constraint_pushout"]
RESOLUTION = round(spec.conventions()["constraint_resolution"] * 1e-9, 15)
TSTEP = 5e-12         # s: max time step (KIT-NOTES: 5 ps is within 0.1 ps of 1 ps on a flip-flop)
SPAN = {"setup": (-0.2e-9, 0.6e-9), "hold": (-0.4e-9, 0.4e-9)}   # s: the first run's trials
SHIFTS = 4            # span shifts at most before giving up
RUNS = 12             # bracket runs at most (tenfold each: 1e-12 of a 1 ns span takes 4)
SETTLED_LEAD = 0.75   # of a period: D of the reference moves this long before edge b


def _plan(b: Bench, kind: str, new: int, xs: list[float], delay: float) -> Stimulus:
    """The stimulus of one capture run: DUT 0 the reference, DUT k the trial at xs[k-1]."""
    T = period()
    old = 1 - new
    tb = T0 + T + delay                         # edge b's CLK 50 % (from the bench's clock delay)
    ref = (old, [(tb - SETTLED_LEAD * T, new)])
    d = [ref]
    for x in xs:
        if kind == "setup":
            d.append((old, [(tb - x, new)]))
        else:
            d.append((old, [(tb - SETTLED_LEAD * T, new), (tb + x, old)]))
    return Stimulus(T0, T, 2, d)


def capture_run(b: Bench, kind: str, new: int, xs: list[float], delay: float, tag: str) -> list[dict]:
    """Run the nine trials at xs (s; placed with `delay`, the source edge to CLK 50 % time);
    return per DUT (reference first): measured x, C-Q, D->Q, Q at the end, passed; the reference
    also carries the measured delay."""
    if len(xs) != b.n - 1:
        raise BenchError(f"{len(xs)} trials for {b.n - 1} DUTs")
    T, vdd = period(), b.point.vdd
    st = _plan(b, kind, new, xs, delay)
    tstop = T0 + 1.45 * T
    w, _ = run(b, st, tstop, TSTEP, tag)
    tc = clock_edge(w, vdd, T0 + T)
    out = []
    for k in range(b.n):
        r = _trial(w, k, tc, new, vdd, tstop)
        if k:
            # D's last edge: towards new (setup), back to old (hold); the only one that way
            last = new if kind == "setup" else 1 - new
            td = _d_cross(w, k, vdd, bool(last))
            r["x"] = tc - td if kind == "setup" else td - tc
            r["dq"] = None if r["tq"] is None else r["tq"] - td
        out.append(r)
    ref = out[0]
    ref["delay"] = tc - (T0 + T)
    if ref["cq"] is None or abs(ref["q_end"] - new * vdd) > Q_TOL * vdd:
        raise BenchError(f"{tag}: the reference capture of {new} failed (C-Q {ref['cq']}, Q end {ref['q_end']:.3f} V)")
    for r in out[1:]:
        r["passed"] = r["cq"] is not None and r["cq"] <= (1 + PUSH) * ref["cq"] and \
            abs(r["q_end"] - new * vdd) <= Q_TOL * vdd
        r["captured"] = r["cq"] is not None and abs(r["q_end"] - new * vdd) <= Q_TOL * vdd
    return out


def _d_cross(w: Wave, k: int, vdd: float, rising: bool) -> float:
    c = w.crossings(f"d{k}", vdd / 2, rising)
    if len(c) != 1:
        raise BenchError(f"D of DUT {k} crosses 50 % {'upwards' if rising else 'downwards'} {len(c)} times")
    return c[0]


def _trial(w: Wave, k: int, tc: float, new: int, vdd: float, tstop: float) -> dict:
    tq = w.crossings(f"q{k}", vdd / 2, bool(new), tc)
    t = tq[-1] if tq else None
    return {"tq": t, "cq": None if t is None else t - tc, "q_end": w.at(f"q{k}", tstop)}


def bracket(trials: list[dict]) -> tuple[float | None, float | None]:
    """(largest failing x below every passing one, smallest passing x above it) of a run's
    trials; None where the run has none."""
    xs = sorted(trials, key=lambda r: r["x"])
    fails = [r["x"] for r in xs if not r["passed"]]
    if not fails:
        return None, xs[0]["x"]
    lo = max(fails)
    above = [r["x"] for r in xs if r["passed"] and r["x"] > lo]
    return lo, (min(above) if above else None)


def boundary(b: Bench, kind: str, new: int, tag: str, delay: float = 0.0) -> dict:
    """The smallest passing offset (s) for one kind and captured value, and every run's trials.
    `delay`: a first guess of the source-to-CLK delay; each run's measured one places the next."""
    a, z = SPAN[kind]
    runs, k = [], 0
    for _ in range(SHIFTS + 1):
        xs = list(np.linspace(a, z, b.n - 1))
        res = capture_run(b, kind, new, xs, delay, f"{tag}_{k}")
        runs.append(res)
        delay = res[0]["delay"]
        k += 1
        lo, hi = bracket(res[1:])
        if lo is not None and hi is not None:
            break
        step = z - a
        a, z = (a - step, z - step) if lo is None else (a + step, z + step)
    else:
        raise BenchError(f"{tag}: no failing and passing trial within {SHIFTS} span shifts")
    while hi - lo > RESOLUTION:
        if k >= RUNS:
            raise BenchError(f"{tag}: bracket still {(hi - lo) * 1e12:.2f} ps wide after {RUNS} runs")
        xs = [lo + (hi - lo) * j / b.n for j in range(1, b.n)]
        res = capture_run(b, kind, new, xs, delay, f"{tag}_{k}")
        runs.append(res)
        delay = res[0]["delay"]
        k += 1
        trials = [r for rr in runs for r in rr[1:]]
        lo2, hi2 = bracket([r for r in trials if lo <= r["x"] <= hi] + _ends(lo, hi))
        if lo2 is None or hi2 is None:
            raise BenchError(f"{tag}: the bracket ({lo * 1e12:.2f}, {hi * 1e12:.2f}) ps was lost")
        lo, hi = lo2, hi2
    return {"value": hi, "fail": lo, "settled_cq": runs[-1][0]["cq"], "runs": len(runs), "trials": runs,
            "delay": delay}


def _ends(lo: float, hi: float) -> list[dict]:
    return [{"x": lo, "passed": False}, {"x": hi, "passed": True}]


def setup_clkq(b: Bench, new: int, setup: dict, tag: str) -> dict:
    """The least D->Q (s) over the D arrival, capturing `new` (setup runs of ``boundary``), and where."""
    delay = setup["delay"]
    every = [r for rr in setup["trials"] for r in rr[1:]]
    seen = [r for r in every if r["captured"]]
    lost = [r["x"] for r in every if not r["captured"] and r["x"] < setup["value"]]
    if not lost:
        raise BenchError(f"{tag}: no setup trial failed to capture: the least D->Q is not bracketed")
    a = max(lost)
    z = setup["value"] + PUSH * setup["settled_cq"] + 5 * RESOLUTION
    runs = 0
    while True:
        xs = list(np.linspace(a, z, b.n - 1))
        res = capture_run(b, "setup", new, xs, delay, f"{tag}_{runs}")
        runs += 1
        seen += [r for r in res[1:] if r["captured"]]
        inside = sorted((r for r in seen if a - 1e-15 <= r["x"] <= z + 1e-15), key=lambda r: r["x"])
        if not inside:
            raise BenchError(f"{tag}: no trial captured between {a * 1e12:.2f} and {z * 1e12:.2f} ps")
        best = min(inside, key=lambda r: r["dq"])
        step = (z - a) / (b.n - 2)
        if step <= RESOLUTION:
            break
        if runs >= RUNS:
            raise BenchError(f"{tag}: spacing still {step * 1e12:.2f} ps after {RUNS} runs")
        a, z = max(a, best["x"] - step), min(z, best["x"] + step)
    best = min(seen, key=lambda r: r["dq"])
    return {"value": best["dq"], "x": best["x"], "runs": runs}


# the searches of the figures: kind, D edge (rise = D 0 -> 1) and the value captured at edge b
SEARCHES = {("setup", "rise"): 1, ("setup", "fall"): 0, ("hold", "rise"): 0, ("hold", "fall"): 1}


def search(b: Bench, kind: str, edge: str) -> dict:
    """One constraint (s) and, for setup, the least D->Q of that D edge (setup + C-Q)."""
    new = SEARCHES[(kind, edge)]
    r = boundary(b, kind, new, f"{kind}_{edge}")
    out = {f"{kind}_{edge}": r["value"], f"{kind}_{edge}_runs": r["runs"]}
    if kind == "setup":
        s = setup_clkq(b, new, r, f"dq_{edge}")
        out.update({f"setup_clkq_{edge}": s["value"], f"setup_clkq_{edge}_x": s["x"],
                    f"setup_clkq_{edge}_runs": s["runs"]})
    return out
