"""The simulations of the independent S-7 check (erla.indep.ffbench), written apart from the bench
it checks (erla.ffbench is never imported): its own decks (benches/indep/ff_one.cir: one DUT on
ideal sources; ff_bench.cir: the buffer and its ten DUTs; ff_leak.cir: a state held), its own
stimuli, timelines, searches and measures (waveforms written out and measured here).

* ``clock_edge``: the clock the DUTs see, reproduced: an ideal source (linear edges of the S-7
  clock slew, 500 MHz, two falling edges from CLOCK_T0) into the Magic-extracted erla_inv_4, whose
  output drives the clock pins of the ten DUTs (D held at 0, each Q loaded). The DUT clock's
  20-80 % slews and source-to-clock 50 % delay (see CLOCK_T0), its 50 % times and
  its waveform come back; the waveform, simplified (``simplify``, within PWL_TOL), is the clock of
  the one-DUT capture runs.
* ``power``: one DUT, ideal clock (linear edges of the given 20-80 % slews, 50 % points at
  T0 + k T and T0 + k T + T/2), D held or following the activity pattern (D moves a quarter period
  before the edge that captures it, mid low phase), Q loaded. Over n whole periods after
  ``warmup`` (window [t_w - T/8, t_(w+n) - T/8], which holds n clock edges and n D events of the
  periodic stimulus; n = ``cycles`` for the pattern, HELD_CYCLES with D held): the DUT's VDD
  charge per cycle, and the charge the
  clock source delivers into the clock pin from the start of each rising edge to the start of the
  falling one (mean). Every DUT-clock edge must have captured its bit (Q at the end of each high
  phase within Q_TOL of the rail).
* ``leakage``: one DUT clocked into a (CLK, D, Q) state by ideal sources (Q = q captured, then CLK
  and D moved to the state), held LEAK_HOLD; gear integration, max step LEAK_HOLD / LEAK_STEPS; the currents of
  the supply and of the input sources at the end (and at half the hold: they must agree within
  LEAK_SETTLE, else the hold is doubled, at most LEAK_RETRIES times). Q read back at the end.
* ``capture``: one DUT on the reproduced clock (``clock_edge``'s waveform from A_LEAD before its
  first edge "a", which stores `old` over the operating point; its second edge "b"
  captures `new`), D an ideal linear ramp of the S-7 D slew, Q loaded. Setup:
  D moves old -> new at t_b - x; hold: D moves to new at t_b - LEAD and back to old at t_b + x; the
  reference (settled): D to new at t_b - LEAD, never back. The run stops STOP_AFTER after t_b (the
  clock still high). C-Q = t_b -> Q's last 50 % crossing towards new; captured = such a crossing
  and Q at the end within Q_TOL of new's rail; passed (SPEC S-5) = captured with C-Q at most
  (1 + push-out) x the reference's. D->Q = D's 50 % crossing (measured) -> that Q crossing.
* ``bisect``: the smallest passing x, by plain bisection (one trial per run) to the spec's
  resolution (1 ps), from a bracket checked at both ends (shifted by its width at most SHIFTS times).
* ``least_dq``: setup + C-Q, the least D->Q over x: the setup search's trials and more, each new
  one halving the wider gap beside the best so far, until both gaps are at most DQ_RES.
* ``vmin_trial``: the whole bench (buffer + ten DUTs, one supply, every source swinging 0..V) at the
  Vmin clock (1 MHz), SPEC S-7's stimulus: source falling edges (DUT capture edges) at T/2 + j T, a
  leading one that stores the complement of pattern[0] and is not judged, then one per bit; D
  moving at the clock's falling edge (50 % on the source's rising 50 % point); every DUT's Q
  sampled at mid-cycle (where the source's rising edge starts: the DUT clock still high) against
  the rail of the bit: the wrong samples, and for the first one whether Q reaches the rail later
  in its cycle, had been there since the capture edge, or never. Where a failure is expected, the
  first VMIN_PREFIX bits are run first (a wrong sample there settles it), the whole pattern only
  if they all pass.

Every run's last time point must be tstop (ngspice-45 may stop early): the run is repeated with
tstop nudged +0.1 %, at most NUDGES times, then raises.
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import build, extract, spec, spice
from .common import IndepError, ramp_time

DUTS_FILE = spec.ROOT / "benches" / "ffbench" / "duts.toml"
BUFFER = "erla_inv_4"          # SPEC S-2 / S-7: the clock buffer of the power bench
NUDGES = 3
Q_TOL = 0.10                   # Q within 10 % of VDD of its rail (SPEC S-7 Vmin; captures)
T0 = 0.5e-9                    # s: first clock edge of the power runs (everything at rest before)
CLOCK_T0 = 0.3e-9              # s: the clock-edge run's first source edge; the second one T later.
                               # The run stops half a period after it (the clock still high). The
                               # rising edge measured is the second, the falling one the first (on
                               # erla_tgff_1 at tt the first edge's 50 % comes 0.02 ps off the period)
CLOCK_TSTEP = 5e-12            # s: max step of the clock-edge run (its waveform becomes a PWL).
                               # Measured on erla_tgff_1 at tt: slews within 0.3 ps, delay within
                               # 0.02 ps of a 2 ps run (a 10 ps run reads the slews 0.8-1.0 ps long)
PWL_TOL = 1e-3                 # of VDD: the simplified clock PWL stays this close to the waveform
TSTEP = 5e-12                  # s: max step of the capture runs (KIT-NOTES: within 0.1 ps of 1 ps)
POWER_TSTEP = 10e-12           # s: max step of the power runs (measured on erla_tgff_1 at tt, activity:
                               # DUT and pin charge within 0.04 % of a 2 ps run, in a fifth of its time)
LEAD = 0.75                    # of a period: D moves to new this long before edge b (mid high
                               # phase of edge a, after a has stored old) in references and holds
TRIAL_LEAD = 0.1e-9            # s: a capture run rests this long before its clock waveform starts ...
A_LEAD = 0.25e-9               # s: ... A_LEAD before edge a's 50 % point (on sg13g2_dfrbp_1 at tt the
                               # DUT clock is flat there within 0.001 mV; it dips 1.7 mV 0.15 ns before)
STOP_AFTER = 0.4               # of a period: a capture run stops this long after edge b
LEAK_T1 = 0.5e-9               # s: the state's capturing clock edge (50 %)
LEAK_STEP = 1e-9               # s: between the state's later input events
# The state is held LEAK_HOLD before the currents are read, max step LEAK_HOLD / LEAK_STEPS.
# Measured on erla_tgff_1 at tt: the nodes between two off transistors settle over tens of µs
# (state !CLK&D&Q read 292.6 pW after 2 µs, 302.44 pW after 200 µs and after 2 ms, as the bench's
# operating point), so a hold of a few µs is not enough.
LEAK_HOLD = 200e-6
LEAK_STEPS = 200
LEAK_SETTLE = 0.002            # power at the end and at half the hold agree within this
LEAK_RETRIES = 2               # hold doublings at most
VMIN_PREFIX = 2                # bits of the first, short run where a Vmin failure is expected
VMIN_STEP_DIV = 20             # max step of a Vmin run: the period / VMIN_STEP_DIV (50 ns at 1 MHz).
                               # Measured on both DUTs at tt and slow: the verdicts at vmin and at
                               # vmin - step are those of T / 100 and of T / 10, in 60 % of the time of T / 100


def pb() -> dict:
    """SPEC S-7's numbers (spec/erla.toml [power_bench])."""
    return spec.spec()["power_bench"]


def period() -> float:
    return 1e-6 / pb()["clock_mhz"]


def res() -> float:
    """s: the search resolution (SPEC S-5, spec conventions)."""
    return round(spec.conventions()["constraint_resolution"] * 1e-9, 15)


def push() -> float:
    return spec.conventions()["constraint_pushout"]


# ---------------------------------------------------------------- the DUT and the corner point
@dataclass(frozen=True)
class FfDut:
    """A flip-flop of benches/ffbench/duts.toml: its pins, pins tied to a rail (1 = VDD), open outputs."""
    name: str
    layout: str                 # "erla" (cells/<cell>) or "kit"
    clk: str
    d: str
    q: str
    ties: dict = field(default_factory=dict)
    open: tuple = ()

    def nets(self, clk: str, d: str, q: str, vdd: str, vss: str, tag: str) -> dict:
        n = {self.clk: clk, self.d: d, self.q: q, "VDD": vdd, "VSS": vss}
        n.update({p: vdd if v else vss for p, v in self.ties.items()})
        n.update({p: f"{tag}_{p.lower()}" for p in self.open})
        return n


def ff_dut(name: str) -> FfDut:
    """The DUT `name` as duts.toml and (ERLA cells) cells/<cell>/cell.toml state it."""
    with open(DUTS_FILE, "rb") as f:
        table = tomllib.load(f).get("dut", {})
    if name not in table:
        raise IndepError(f"{name} is not a DUT of {DUTS_FILE.name} ({', '.join(table)})")
    e = table[name]
    rail = {"VDD": 1, "VSS": 0}
    if any(v not in rail for v in e.get("ties", {}).values()):
        raise IndepError(f"{DUTS_FILE.name} {name}: a tie names no rail: {e.get('ties')}")
    ties = {p: rail[v] for p, v in e.get("ties", {}).items()}
    if e.get("layout") == "erla":
        c = build.definition(name)
        if "ff" not in c:
            raise IndepError(f"cells/{name}/cell.toml has no ff table")
        outs = list(c["outputs"])
        return FfDut(name, "erla", c["ff"]["clocked_on"], c["ff"]["next_state"], outs[0], ties,
                     tuple(outs[1:]) + tuple(e.get("open", ())))
    if e.get("layout") != "kit":
        raise IndepError(f"{DUTS_FILE.name} {name}: layout {e.get('layout')!r}")
    return FfDut(name, "kit", e["clock"], e["data"], e["output"], ties, tuple(e.get("open", ())))


@dataclass(frozen=True)
class Point:
    corner: str
    temp: float
    vdd: float

    @property
    def models(self) -> str:
        return spec.corner(self.corner)["models"]

    def text(self) -> str:
        return f"{self.models}, {self.temp:g} °C, {self.vdd:g} V"

    def tag(self) -> str:
        return f"{self.corner}_{self.temp:g}C_{round(self.vdd * 1000)}mV"


@dataclass
class Sim:
    """One DUT at one corner point: netlists, where the runs go."""
    dut: FfDut
    point: Point
    dut_netlist: Path
    buf_netlist: Path
    run_dir: Path
    dut_what: str = ""

    def base(self, vdd: float | None = None) -> dict:
        p = self.point
        return {"models_lib": str(spice.models_lib()), "models": p.models, "temp": spice.fmt(p.temp),
                "vdd": spice.fmt(p.vdd if vdd is None else vdd), "dut_netlist": str(self.dut_netlist),
                "dut": self.dut.name, "dut_what": self.dut_what or self.dut_netlist.name,
                "corner_text": p.text(), "q_load": spice.fmt(pb()["q_load"] * 1e-12)}


# ---------------------------------------------------------------- waveforms
class Wave:
    """ngspice wrdata columns (one time column), by lower-case vector name; SI."""

    def __init__(self, path: Path):
        if not path.is_file():
            raise IndepError(f"ngspice wrote no waveform {path}")
        with open(path) as f:
            names = f.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        if not names or names[0] != "time" or data.shape[1] != len(names) or data.shape[0] < 2:
            raise IndepError(f"{path}: unreadable waveform file")
        self.t = data[:, 0]
        self.cols = {n.lower(): data[:, k] for k, n in enumerate(names) if k}

    def y(self, vec: str) -> np.ndarray:
        if vec.lower() not in self.cols:
            raise IndepError(f"no vector {vec} in the waveform ({', '.join(list(self.cols)[:8])} ...)")
        return self.cols[vec.lower()]

    def cross(self, vec: str, level: float, rising: bool, t0: float = -1.0, t1: float = math.inf) -> list[float]:
        y, t = self.y(vec), self.t
        a, b = y[:-1] - level, y[1:] - level
        idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
        out = [float(t[i] + (t[i + 1] - t[i]) * (-a[i]) / (b[i] - a[i])) for i in idx]
        return [x for x in out if t0 <= x <= t1]

    def at(self, vec: str, time: float) -> float:
        return float(np.interp(time, self.t, self.y(vec)))

    def integ(self, vec: str, t0: float, t1: float) -> float:
        y = self.y(vec)
        k = (self.t > t0) & (self.t < t1)
        tt = np.concatenate(([t0], self.t[k], [t1]))
        yy = np.concatenate(([self.at(vec, t0)], y[k], [self.at(vec, t1)]))
        return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))

    def slew(self, vec: str, vdd: float, rising: bool, t0: float, t1: float) -> float:
        c = spec.conventions()
        lo, hi = c["slew_lower"] * vdd, c["slew_upper"] * vdd
        a = self.cross(vec, lo if rising else hi, rising, t0, t1)
        b = self.cross(vec, hi if rising else lo, rising, a[0] if a else t0, t1)
        if not a or not b:
            raise IndepError(f"{vec}: no complete {'rising' if rising else 'falling'} edge in "
                             f"[{t0 * 1e9:.4f}, {t1 * 1e9:.4f}] ns")
        return b[0] - a[0]


def pwl(pts) -> str:
    return " ".join(f"{spice.fmt(t)} {spice.fmt(v)}" for t, v in pts)


def edges(v0: int, events, r: float, vdd: float) -> list:
    """PWL points of a level starting at v0 and moving at each (t 50 %, level) event along a linear
    edge of 0-100 % time r centred on t (events keeping the level are skipped)."""
    pts, lv = [(0.0, v0 * vdd)], v0
    for t, v in sorted(events):
        if v == lv:
            continue
        if t - r / 2 <= pts[-1][0]:
            raise IndepError(f"input edges overlap (edge at {t * 1e9:.4f} ns)")
        pts += [(t - r / 2, lv * vdd), (t + r / 2, v * vdd)]
        lv = v
    return pts


def clock_events(t_rise: list, half: float) -> list:
    """(t 50 %, level) of a clock rising at each of t_rise and falling `half` later."""
    return [e for t in t_rise for e in ((t, 1), (t + half, 0))]


def clock_pts(t_rise: list, half: float, r_rise: float, r_fall: float, vdd: float) -> list:
    """PWL points of an ideal clock (low at first) with linear rising edges of 0-100 % time r_rise
    (50 % at each of t_rise) and falling ones of r_fall, `half` later."""
    pts = [(0.0, 0.0)]
    for t in t_rise:
        for tc, r, v0, v1 in ((t, r_rise, 0.0, vdd), (t + half, r_fall, vdd, 0.0)):
            if tc - r / 2 <= pts[-1][0]:
                raise IndepError("clock edges overlap")
            pts += [(tc - r / 2, v0), (tc + r / 2, v1)]
    return pts


def simplify(t: np.ndarray, v: np.ndarray, tol: float) -> list:
    """The fewest of the (t, v) points (Ramer-Douglas-Peucker) whose piecewise-linear curve stays
    within tol of every point."""
    keep = np.zeros(len(t), bool)
    keep[0] = keep[-1] = True
    stack = [(0, len(t) - 1)]
    while stack:
        a, b = stack.pop()
        if b - a < 2:
            continue
        k = np.arange(a + 1, b)
        line = v[a] + (v[b] - v[a]) * (t[k] - t[a]) / (t[b] - t[a])
        dev = np.abs(v[k] - line)
        j = int(np.argmax(dev))
        if dev[j] > tol:
            m = a + 1 + j
            keep[m] = True
            stack += [(a, m), (m, b)]
    return list(zip(t[keep].tolist(), v[keep].tolist()))


def run(deck_name: str, params: dict, run_dir: Path, stem: str, tstop: float, vectors: list) -> Wave:
    """Render benches/<deck_name>.cir and run it; the waveform of `vectors` (checked to reach tstop)."""
    why = ""
    for k in range(NUDGES + 1):
        ts = tstop * (1 + 1e-3 * k)
        wave = run_dir / f"{stem}.dat"
        wave.unlink(missing_ok=True)
        p = dict(params, wave=wave.name, vectors=" ".join(vectors))
        p["tran"] = p.get("tran", "{tstep} {tstop}").format(tstep=p.get("tstep", ""), tstop=spice.fmt(ts))
        p["tstop"] = spice.fmt(ts)
        out = spice.run_deck(spice.render(deck_name, p), run_dir, stem=stem)
        if "Timestep too small" in out or not wave.is_file():
            why = "Timestep too small" if "Timestep too small" in out else "no waveform"
            continue
        w = Wave(wave)
        if abs(w.t[-1] - ts) > 1e-6 * ts:
            why = f"last time point {w.t[-1]:.6g} s, not tstop {ts:.6g} s"
            continue
        return w
    raise IndepError(f"{stem} in {run_dir}: {why} after {NUDGES + 1} runs")


def one_deck(sim: Sim, what: str, clk_pts: list, d_pts: list, tstop: float, tstep: float,
             stem: str, extra=()) -> Wave:
    """One DUT (benches/indep/ff_one.cir): v(ck), v(dd), v(qq), i(vdvdd), i(vclk), i(vd)."""
    d = sim.dut
    p = dict(sim.base(), what=what, options="", clk_pwl=pwl(clk_pts), d_pwl=pwl(d_pts),
             xdut=extract.instance_line("Xdut", sim.dut_netlist, d.name,
                                        d.nets("ck", "dd", "qq", "dvdd", "dvss", "x")),
             tstep=spice.fmt(tstep), tran="{tstep} {tstop}")
    vec = ["v(ck)", "v(dd)", "v(qq)", "i(vdvdd)", "i(vclk)", "i(vd)", *extra]
    return run("indep/ff_one", p, sim.run_dir, stem, tstop, vec)


def bench_deck(sim: Sim, what: str, vdd: float, src_pts: list, d_pts: list, tstop: float,
               tstep: float, stem: str) -> Wave:
    """The buffer and its DUTs (benches/indep/ff_bench.cir), every D on one ideal source:
    v(src), v(ck), v(dsrc), v(q<k>), i(vsup)."""
    d, n = sim.dut, int(pb()["duts"])
    lines = []
    for k in range(n):
        lines.append(extract.instance_line(f"Xdut{k}", sim.dut_netlist, d.name,
                                           d.nets("ck", "dsrc", f"q{k}", "sup", "rail0", f"x{k}")))
        lines.append(f"Cq{k} q{k} 0 {spice.fmt(pb()['q_load'] * 1e-12)}")
    lines.append(f"Vdsrc dsrc 0 PWL({pwl(d_pts)})" if len(d_pts) > 1 else f"Vdsrc dsrc 0 {spice.fmt(d_pts[0][1])}")
    xbuf = extract.instance_line("Xbuf", sim.buf_netlist, BUFFER,
                                 {"A": "src", "Y": "ck", "VDD": "sup", "VSS": "rail0"})
    p = dict(sim.base(vdd), what=what, buffer=BUFFER, buf_what=sim.buf_netlist.name, n=n,
             buf_netlist=str(sim.buf_netlist), src_pwl=pwl(src_pts), xbuf=xbuf, duts="\n".join(lines),
             tstep=spice.fmt(tstep))
    vec = ["v(src)", "v(ck)", "v(dsrc)"] + [f"v(q{k})" for k in range(n)] + ["i(vsup)"]
    return run("indep/ff_bench", p, sim.run_dir, stem, tstop, vec)


def source_pts(t_fall: list, half: float, r: float, vdd: float) -> list:
    """The clock source: high at first, a linear falling edge (0-100 % time r) at each of t_fall
    (50 %), rising again `half` later."""
    pts = [(0.0, vdd)]
    for t in t_fall:
        pts += [(t - r / 2, vdd), (t + r / 2, 0.0), (t + half - r / 2, 0.0), (t + half + r / 2, vdd)]
    return pts


# ---------------------------------------------------------------- the clock the DUTs see
@dataclass
class Clock:
    rise: list                  # s: DUT clock rising 50 % times
    fall: list
    slew_rise: float            # s: 20-80 % of the last rising / falling edge
    slew_fall: float
    delay: float                # s: source falling 50 % -> DUT clock rising 50 %, last edge
    pts: list                   # the DUT clock as PWL points (simplified)


def clock_edge(sim: Sim) -> Clock:
    vdd, T = sim.point.vdd, period()
    r = ramp_time(pb()["clock_slew"] * 1e-9)
    t_src = [CLOCK_T0, CLOCK_T0 + T]
    tstop = t_src[-1] + T / 2
    w = bench_deck(sim, "the clock edge (D = 0)", vdd, source_pts(t_src, T / 2, r, vdd),
                   [(0.0, 0.0)], tstop, CLOCK_TSTEP, "clock_edge")
    rise = w.cross("v(ck)", vdd / 2, True)
    fall = w.cross("v(ck)", vdd / 2, False)
    if len(rise) != 2 or len(fall) != 1:
        raise IndepError(f"clock edge run: the DUT clock crosses 50 % {len(rise)} times rising and "
                         f"{len(fall)} falling, not 2 and 1")
    tl = t_src[-1]
    pts = simplify(w.t, w.y("v(ck)"), PWL_TOL * vdd)
    return Clock(rise, fall, w.slew("v(ck)", vdd, True, tl - T / 4, tl + T / 4),
                 w.slew("v(ck)", vdd, False, t_src[0] + T / 4, tl - T / 4), rise[-1] - tl, pts)


# ---------------------------------------------------------------- power
def power(sim: Sim, slew_rise: float, slew_fall: float, bits: list, tag: str) -> dict:
    """One DUT on the ideal clock; `bits` the value each edge captures (warmup + cycles + 1: the
    last is the D event that ends the window's period). Returns the DUT's VDD charge per cycle (C),
    the clock pin's charging charge (C, mean over the window's rising edges) and the Q problems."""
    vdd, T = sim.point.vdd, period()
    w0 = int(pb()["warmup"])
    n = len(bits) - w0 - 1
    if n < 1:
        raise IndepError(f"power {tag}: {len(bits)} bits, not one cycle after {w0} warm-up cycles")
    t_edge = [T0 + k * T for k in range(w0 + n)]
    rr, rf = ramp_time(slew_rise), ramp_time(slew_fall)
    ck = clock_pts(t_edge, T / 2, rr, rf, vdd)
    ev = [(T0 + k * T - T / 4, b) for k, b in enumerate(bits) if k]
    dp = edges(bits[0], ev, ramp_time(pb()["d_slew"] * 1e-9), vdd)
    a, z = t_edge[w0] - T / 8, T0 + (w0 + n) * T - T / 8
    w = one_deck(sim, f"power, {tag}", ck, dp, z + 20e-12, POWER_TSTEP, f"power_{tag}")
    q_dut = -w.integ("i(vdvdd)", a, z) / n
    pins = [-w.integ("i(vclk)", t - rr / 2, t + T / 2 - rf / 2) for t in t_edge[w0:]]
    probs = []
    for k, t in enumerate(t_edge):
        q = w.at("v(qq)", t + T / 2 - rf)
        if abs(q - bits[k] * vdd) > Q_TOL * vdd:
            probs.append(f"edge {k}: Q = {q:.3f} V, captured {bits[k]}")
    return {"q_dut": q_dut, "q_pin": float(np.mean(pins)), "q_pin_range": (min(pins), max(pins)),
            "problems": probs}


HELD_CYCLES = 4                # cycles of the window with D held (every cycle alike: its mean is the
                               # mean over any number of whole cycles)


def bits(pattern: list | None, level: int = 0) -> list:
    """Each edge's bit (warmup + window edges, then the window-closing D event): the pattern
    repeated so that the window (power_bench.cycles) holds it once, or `level` throughout
    (HELD_CYCLES)."""
    w0 = int(pb()["warmup"])
    if pattern is None:
        return [level] * (w0 + HELD_CYCLES + 1)
    n = int(pb()["cycles"])
    if n % len(pattern):
        raise IndepError(f"the window of {n} cycles does not hold the {len(pattern)}-bit pattern whole")
    return [pattern[(k - w0) % len(pattern)] for k in range(w0 + n + 1)]


# ---------------------------------------------------------------- leakage
def leakage(sim: Sim, state: tuple, hold: float = LEAK_HOLD) -> dict:
    """Static power (W) of one (CLK, D, Q) state by a long transient; Q (V) at the end."""
    c, dv, q = state
    d, vdd = sim.dut, sim.point.vdd
    r = ramp_time(pb()["d_slew"] * 1e-9)
    for k in range(LEAK_RETRIES + 1):
        ck = [(LEAK_T1, 1)] + ([] if c else [(LEAK_T1 + LEAK_STEP, 0)])
        dd = [(LEAK_T1 + 1.5 * LEAK_STEP, dv)]
        t_end = LEAK_T1 + 2 * LEAK_STEP + hold
        t_mid = LEAK_T1 + 2 * LEAK_STEP + hold / 2
        tmax = hold / LEAK_STEPS
        ms = []
        for name, vec in (("ivdd", "i(vdvdd)"), ("iclk", "i(vclk)"), ("id", "i(vd)"), ("vq", "v(qq)")):
            ms.append(f".meas tran {name} FIND {vec} AT={spice.fmt(t_end - tmax)}")
            ms.append(f".meas tran {name}_mid FIND {vec} AT={spice.fmt(t_mid)}")
        p = dict(sim.base(), state="".join(map(str, state)), clk_pwl=pwl(edges(0, ck, r, vdd)),
                 d_pwl=pwl(edges(q, dd, r, vdd)), tstep=spice.fmt(TSTEP), tmax=spice.fmt(tmax),
                 xdut=extract.instance_line("Xdut", sim.dut_netlist, d.name,
                                            d.nets("ck", "dd", "qq", "dvdd", "dvss", "x")),
                 tstop=t_end, measures="\n".join(ms))
        m = spice.run_bench("indep/ff_leak", p, sim.run_dir, stem=f"leak_{''.join(map(str, state))}")
        pw = {s: vdd * (-m[f"ivdd{s}"] + c * -m[f"iclk{s}"] + dv * -m[f"id{s}"]) for s in ("", "_mid")}
        if abs(pw[""] - pw["_mid"]) <= LEAK_SETTLE * abs(pw[""]):
            if abs(m["vq"] - q * vdd) > Q_TOL * vdd:
                raise IndepError(f"leakage state {state}: Q = {m['vq']:.4f} V at the end, not {q}")
            return {"power": pw[""], "power_mid": pw["_mid"], "vq": m["vq"], "hold": hold}
        hold *= 2
    raise IndepError(f"leakage state {state}: power still moving ({pw['_mid']:.5g} -> {pw['']:.5g} W) "
                     f"after {LEAK_RETRIES} hold doublings")


# ---------------------------------------------------------------- captures
def capture(sim: Sim, clk: Clock, kind: str, new: int, x: float | None, tag: str) -> dict:
    """One capture trial (kind "setup" / "hold"; x None: the settled reference). Returns C-Q, D->Q,
    Q at the end, captured, and x as measured (D's 50 % crossing against t_b)."""
    vdd, T = sim.point.vdd, period()
    old = 1 - new
    # the clock from A_LEAD before edge a (at rest), moved to start TRIAL_LEAD after t = 0: edge a
    # stores old over the operating point, edge b is the one measured
    shift = clk.rise[0] - A_LEAD - TRIAL_LEAD
    tb = clk.rise[1] - shift
    if x is None:
        ev = [(tb - LEAD * T, new)]
    elif kind == "setup":
        ev = [(tb - x, new)]
    else:
        ev = [(tb - LEAD * T, new), (tb + x, old)]
    tstop = tb + STOP_AFTER * T
    ts, vs = np.array([p[0] for p in clk.pts]) - shift, np.array([p[1] for p in clk.pts])
    keep = (ts > TRIAL_LEAD) & (ts < tstop)
    ck = [(0.0, float(np.interp(0.0, ts, vs)))] + list(zip(ts[keep].tolist(), vs[keep].tolist())) + \
        [(tstop, float(np.interp(tstop, ts, vs)))]
    w = one_deck(sim, f"{kind} capture of {new}, x = {x}", ck, edges(old, ev, ramp_time(pb()["d_slew"] * 1e-9), vdd),
                 tstop, TSTEP, tag)
    tq = w.cross("v(qq)", vdd / 2, bool(new), tb)
    q_end = float(w.y("v(qq)")[-1])
    out = {"x": x, "cq": None, "dq": None, "q_end": q_end, "captured": False}
    if tq:
        out["cq"] = tq[-1] - tb
        out["captured"] = abs(q_end - new * vdd) <= Q_TOL * vdd
    if x is not None:
        # D's last move (towards new for setup, back to old for hold): its only one that way
        td = w.cross("v(dd)", vdd / 2, bool(new) if kind == "setup" else bool(old))
        if len(td) != 1:
            raise IndepError(f"{tag}: D crosses 50 % {len(td)} times where it moves once")
        out["x"] = tb - td[0] if kind == "setup" else td[0] - tb
        if tq:
            out["dq"] = tq[-1] - td[0]
    return out


def passed(r: dict, ref_cq: float) -> bool:
    """SPEC S-5: captured, with C-Q at most (1 + push-out) x the settled C-Q."""
    return bool(r["captured"]) and r["cq"] <= (1 + push()) * ref_cq


SPAN = {"setup": (-0.1e-9, 0.4e-9), "hold": (-0.25e-9, 0.25e-9)}   # s: the first bracket (9 halvings to 1 ps)
SHIFTS = 4
BISECTS = 40
DQ_RES = 4e-12                 # s: setup + C-Q's D arrival found to this (D->Q is flat at its least:
                               # on erla_tgff_1 at tt it moved 0.3 ps over 3.6 ps there)


def bisect(sim: Sim, clk: Clock, kind: str, new: int, ref_cq: float, tag: str) -> dict:
    """The smallest passing x (s) to the resolution, every trial kept."""
    trials = []
    k = [0]

    def trial(x):
        k[0] += 1
        r = capture(sim, clk, kind, new, x, f"{tag}_{k[0]}")
        r["passed"] = passed(r, ref_cq)
        r["x_set"] = x
        trials.append(r)
        return r["passed"]

    lo, hi = SPAN[kind]
    for _ in range(SHIFTS + 1):
        p_lo, p_hi = trial(lo), trial(hi)
        if not p_lo and p_hi:
            break
        step = hi - lo
        lo, hi = (lo - step, hi - step) if p_lo else (lo + step, hi + step)
    else:
        raise IndepError(f"{tag}: no failing-then-passing bracket after {SHIFTS} shifts")
    for _ in range(BISECTS):
        if hi - lo <= res():
            break
        m = 0.5 * (lo + hi)
        if trial(m):
            hi = m
        else:
            lo = m
    else:
        raise IndepError(f"{tag}: bisection not at {res() * 1e12:g} ps after {BISECTS} steps")
    at = next(r for r in trials if r["x_set"] == hi)
    return {"value": at["x"], "scheduled": hi, "fail": lo, "trials": trials, "runs": len(trials)}


def least_dq(sim: Sim, clk: Clock, new: int, setup: dict, ref_cq: float, tag: str) -> dict:
    """Setup + C-Q: the least D->Q (s) over the D arrival x. Every trial so far (the setup search's
    first) is a point of D->Q(x), a trial that did not capture counting as infinite; D->Q falls
    towards the least and rises past it (x + C-Q(x), C-Q falling ever slower as x grows), so the
    least lies between the neighbours of the best point: the wider of its two gaps is halved by a
    new trial until both are at most DQ_RES. Upper end: setup + push-out x settled C-Q + RES (past
    it D->Q >= x + settled C-Q exceeds D->Q at the setup point)."""
    pts = {r["x_set"]: (r["dq"] if r["captured"] else math.inf, r) for r in setup["trials"]}
    if not any(math.isinf(v) for v, _ in pts.values()):
        raise IndepError(f"{tag}: no setup trial failed to capture: the least D->Q is not bracketed")
    top = setup["scheduled"] + push() * ref_cq + res()
    pts = {x: v for x, v in pts.items() if x <= top or math.isinf(v[0])}
    pts.setdefault(top, (math.inf, None))          # an upper end, never the least
    runs = 0
    for _ in range(BISECTS):
        xs = sorted(pts)
        i = min(range(len(xs)), key=lambda k: pts[xs[k]][0])
        if math.isinf(pts[xs[i]][0]) or i in (0, len(xs) - 1):
            raise IndepError(f"{tag}: the least D->Q is not bracketed by the trials")
        gaps = ((xs[i - 1], xs[i]), (xs[i], xs[i + 1]))
        lo, hi = max(gaps, key=lambda g: g[1] - g[0])
        if hi - lo <= DQ_RES:
            best = pts[xs[i]][1]
            return {"value": best["dq"], "x": best["x"], "runs": runs}
        x = 0.5 * (lo + hi)
        runs += 1
        r = capture(sim, clk, "setup", new, x, f"{tag}_{runs}")
        r["x_set"] = x
        pts[x] = (r["dq"] if r["captured"] else math.inf, r)
    raise IndepError(f"{tag}: the least D->Q not within {DQ_RES * 1e12:g} ps after {BISECTS} trials")


# ---------------------------------------------------------------- Vmin
LIMIT_KINDS = ("too slow", "state lost", "not captured")


def vmin_period() -> float:
    return 1e-6 / pb()["vmin_clock_mhz"]


def vmin_trial(sim: Sim, vdd: float, pattern: list, step_div: int = VMIN_STEP_DIV,
               upto: int | None = None) -> dict:
    """The bench at supply `vdd` capturing `pattern` at the Vmin clock (SPEC S-7's words): a leading
    capture of the complement of pattern[0] (not judged), then one capture per bit; D moves at the
    clock's falling edge (its 50 % point on the source's rising 50 % point, half a period before
    the edge that captures it); every DUT's Q judged at mid-cycle (where the source's rising edge
    starts) within Q_TOL of the bit's rail. The run goes on to the next capture edge after the
    last bit judged. Returns {"wrong": [text], "first": the first wrong sample's edge, DUT,
    direction and how Q fails (LIMIT_KINDS: reaching the right rail later in the cycle, having
    been there since the capture edge, or never), or None}. Max step: the period / step_div. With
    `upto`, only the first `upto` bits are run and judged (a wrong sample there is one of the whole
    pattern's run too: nothing later acts back)."""
    if pb()["vmin_d_edge"] != "falling":
        raise IndepError(f"SPEC S-7 Vmin: D at the clock's {pb()['vmin_d_edge']} edge is not built")
    T, tol = vmin_period(), pb()["vmin_q_tol"]
    r = ramp_time(pb()["clock_slew"] * 1e-9)
    n = len(pattern) if upto is None else min(upto, len(pattern))
    cap = [T / 2 + j * T for j in range(n + 2)]          # capture edges (source falling 50 %): lead, bits
    ev = [(cap[k] + T / 2, b) for k, b in enumerate(pattern[:n])]
    sample = [cap[k + 1] + T / 2 - r / 2 for k in range(n)]
    w = bench_deck(sim, f"Vmin trial at {vdd:g} V, leading cycle and {n} bits", vdd,
                   source_pts(cap[:n + 1], T / 2, r, vdd),
                   edges(1 - pattern[0], ev, ramp_time(pb()["d_slew"] * 1e-9), vdd), cap[n + 1],
                   T / step_div, f"vmin_{round(vdd * 1e4)}_{n}")
    wrong, first = [], None
    for k, (t, bit) in enumerate(zip(sample, pattern)):
        for i in range(int(pb()["duts"])):
            q = w.at(f"v(q{i})", t)
            if abs(q - bit * vdd) > tol * vdd:
                wrong.append(f"edge {k}: DUT {i} Q = {q * 1e3:.1f} mV, captured {bit}")
                if first is None:
                    ok = np.abs(w.y(f"v(q{i})") - bit * vdd) <= tol * vdd
                    kind = ("too slow" if ok[(w.t > t) & (w.t <= cap[k + 2])].any() else
                            "state lost" if ok[(w.t >= cap[k + 1]) & (w.t < t)].any() else "not captured")
                    first = {"edge": k, "dut": i, "from": pattern[k - 1] if k else 1 - pattern[0],
                             "to": bit, "kind": kind}
    return {"wrong": wrong, "first": first}
