"""Flip-flops (SPEC S-5, issue 7): every Liberty entry of a rising-edge D flip-flop.

The cell is an FFDef (clock, data, output, tied inputs, the nodeset of its states; from
cells/<cell>/cell.toml ``ff`` and ``nodeset``, or erla.char.cells.KIT_CELLS for the kit's
sg13g2_dfrbpq_1 with RESET_B tied high). Netlist per corner: Magic extraction of the GDS in the
corner's style, or a given SPICE netlist (the kit's CDL schematic in the calibration).

Every input edge is driver-shaped (erla.char.waveform: the kit's buf_1 output stretched to the
edge's 20-80 % slew). The edges that a measurement is about carry the table's index slew; the
others (the capture that sets the stored state, a data change long before the edge) carry the
figure slew. Benches: benches/char/ff.cir (transients), benches/leak1.cir (operating points).
Thresholds: delays at 50 % of VDD, transitions 20-80 % (slew_derate 1). Every run checks that it
reached tstop (erla.spice); the max time step follows the measured edges' slews (``tstep``), Q's own edges included in a
CLK->Q run (``_q_edges_run``).

Definitions (what each number of the Liberty means):

* **CLK->Q** (Q ``timing_type : rising_edge``, ``non_unate``), 7x7 (CLK slew x Q load), one
  transient per point: CLK rises three times (edge 1 captures 0 and so sets the state, edge 2
  captures 1, edge 3 captures 0), every CLK edge of the index slew; D moves in the middle of the
  low phases, its edge ending at least SETUP_MARGIN before the next CLK edge starts. cell_rise =
  CLK 50 % -> Q 50 % at edge 2, cell_fall at edge 3; rise/fall_transition = Q 20 -> 80 %.
  Each phase lasts the edge plus SETTLE_BASE + SETTLE_PER_PF x C_L; Q must end each measured
  phase within SETTLE_TOL of its rail, else the phases are doubled (SETTLE_RETRIES times).
* **Q internal_power** (related_pin CLK): the energy of the window from the start of the CLK
  rising edge that switches Q to the start of the next CLK falling edge,
      E = 1/2 * VDD * (Q_VDD + Q_VSS) - 1/2 * C_L * VDD * |dV_Q|
  (the combinational definition: Q_VDD the charge VDD delivers, Q_VSS the charge returned to VSS);
  rise_power on the edge where Q rises. It holds the clock's own energy of that edge too: the
  CLK pin's groups below are for the states in which Q does not switch.
* **setup_rising** on D, CONSTRAINT_4x4 (index_1 = D slew, index_2 = CLK slew), at the
  ``constraint_load`` (the load index's middle point; see there why): rise_constraint = D rises (0 -> 1) over a stored 0, fall_constraint = D falls over a
  stored 1. The value is t(CLK 50 %) - t(D 50 %) at the smallest such offset for which Q still
  captures with CLK->Q at most (1 + PUSH) x its settled value (D at its new value long before:
  since before the CLK edge ahead of the measured one fell), and Q ends within Q_TOL of its rail (SPEC S-5:
  "CLK->Q pushed out 10 % above its settled value, or Q fails to capture").
* **hold_rising** on D: rise_constraint = D rises (0 -> 1) *after* the CLK edge that captures 0
  over a stored 1, fall_constraint = D falls after the edge that captures 1 over a stored 0. The
  value is t(D 50 %) - t(CLK 50 %) at the smallest offset for which Q still makes its transition
  (the last 50 % crossing of Q in that direction) within (1 + PUSH) x settled (D never moving
  back) and ends at the captured value. Negative: D may move back before the clock's 50 % point.
  Every capture run starts in the static state storing the opposite value (``.ic`` from the
  cell's nodeset) and re-captures it once before the measured sequence (``_capture``).
  Setup and hold are found by bisection to RESOLUTION (1 ps) from a bracket around a warm start
  (``warm_start``: from the values of the row's earlier CLK slews, else the row's first guess), the bracket
  widened by doubling at most EXPANDS times and the bisection bounded by BISECTS steps.
* **min_pulse_width** on CLK (mpw_CONSTRAINT_4x4, per CLK slew; both edges of the pulse carry it):
  rise_constraint = the shortest HIGH pulse (50 % -> 50 %) after which Q has taken the new D (D set
  long before, stored value the opposite) with CLK->Q (from the rising edge) within (1 + PUSH) x
  the value of a long pulse, and kept it; fall_constraint = the shortest LOW pulse between a
  falling and a rising edge for which the rising edge still captures the D that changed while CLK
  was high; each the worse of capturing a 1 and a 0. A pulse narrower than the full-swing one
  is drawn with its two edges cut where they meet (``pulse``: the peak falls as the pulse
  narrows); the narrowest pulse tried is one full edge, slew / 0.6 (``pulse_floor``). Found like
  setup and hold.
* **CLK internal_power** (passive_POWER_7x1ds1, per CLK slew) with ``when`` "!D&!Q" (D = 0)
  and "D&Q" (D = 1): Q does not switch. CLK rises (capturing D: sets the state), falls, rises,
  falls, every edge of the index slew; rise_power = E over the window from the start of the second
  rising edge to the start of the next falling edge, fall_power = from there to the end.
* **D internal_power** (per D slew) with ``when`` "CLK" (CLK held high after capturing 0: the
  master holds, D moves only the input stage) and "!CLK" (CLK held low after a capture pulse:
  the master follows D); rise_power = E over the window of the D rising edge (start of the rise
  to the start of the fall), fall_power = from there to the end.
* **Pin capacitance** of D and CLK (as the combinational cells and the kit, KIT-NOTES): the
  charge the pin's source delivers from the start of its edge to the pin's 50 % point, over
  VDD/2, in the pin power runs above (the pin's own edges, Q not switching);
  rise/fall_capacitance = the mean over those runs, *_range = (min, max), capacitance = mean.
* **Leakage** (erla.char.leakage.ff_leak_job): one ``.op`` per (CLK, D, Q) state with
  ``.nodeset``, Q read back; ``cell_leakage_power`` = the mean over the 8 states.
* Limits: Q max_capacitance = the last load index (x drive), max_transition = the last slew index
  on every pin (the kit's 2.5074).

Everything runs in the package's pool; the setup/hold rows (the most runs) are submitted first.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from .. import extract as ex
from .. import spec, spice
from .cells import CharError, FFDef, cell_area
from .comb import SETTLE_RETRIES, SETTLE_TOL, T_START, energy, settle_window
from .corner import Corner, index_loads, index_slews
from .options import Options
from .pool import Pool, wdir
from .leakage import state_line
from .waveform import Shape, pwl_edges, pwl_text, stretch

# SPEC S-5 (spec/erla.toml conventions): CLK->Q more than PUSH above its settled value is a
# failed capture; constraints and pulse widths are found to RESOLUTION (s)
PUSH = spec.conventions()["constraint_pushout"]
RESOLUTION = round(spec.conventions()["constraint_resolution"] * 1e-9, 15)
BRACKET = 20e-12         # s: first half-width of the bracket around a warm start
EXPANDS = 12             # bracket doublings at most
BISECTS = 40             # bisection steps at most
SETTLE = 0.5e-9          # s: a level is held this long after an edge ends before the next one
SETUP_MARGIN = 1.0e-9    # s: D settled this long before a CLK edge that does not measure setup
T_LEAD = 0.1e-9          # s: a capture run rests this long in its .ic state before its first edge
INIT = 0.3e-9            # s: the re-capture pulse of a capture run is high this long, and the
                         # measured sequence starts this long after it (nothing settles: Q holds)
Q_TOL = 0.1              # Q within 10 % of VDD of its rail at the end of a capture run
# Max time step of a flip-flop transient: the fastest of the run's measured edges (the index
# slews it is about) / TSTEP_DIV, clamped to [TSTEP, TSTEP_SLOW]. Measured on erla_tgff_1 (Magic
# extraction): at CLK slew 0.0186 ns (tt) CLK->Q with a 5 ps max step lies within 0.1 ps of a
# 0.93 ps run (slew / 20, the combinational rule) in half the time, 10 ps within 0.3 ps; at slow
# with D and CLK slews of 0.5-2.5 ns a 20 ps max step moved setup by at most 0.6 ps (of a 1 ps
# search) for 30 % less time. The PWL breakpoints of every edge are time points anyway.
# Q's own edges count among a CLK->Q run's measured edges (``_q_edges_run``, issue 34): at
# (CLK 2.5074 ns, Q 0.001 pF, tt) the 20 ps step of the CLK edge alone gave rise/fall_transition
# 30.7 / 28.1 ps; with Q's ~25 ps edges asking the 5 ps floor, 27.7 / 24.1 ps (the case c-ff-qtran,
# a bench written apart with a 1 ps step: 27.3 / 23.8). The setup, hold and pulse-width runs keep the step of their input
# edges (the 0.6 ps above); their Q edges give no Liberty entry.
TSTEP = 5e-12
TSTEP_SLOW = 20e-12
TSTEP_DIV = 25
STEP_RERUNS = 2          # a CLK->Q run is run again at most this often for Q's edges' step ...
STEP_SLACK = 1.1         # ... when its step is more than this times what they ask (a rerun's own
                         # Q edges read a little differently: 139.8 ps against 139.6 ps at slow)
# First warm start of a row (s), and its growth with the D slew (s per s): the first search of a
# row starts near where such flip-flops put setup and hold (a guess only: the search brackets it)
GUESS = {"setup": 0.1e-9, "hold": 0.0}
GUESS_PER_D_SLEW = {"setup": 0.25, "hold": -0.15}
DEPTH_STEPS = 40         # bisection steps of a narrow pulse's peak (2**-40 of the swing)
BENCH = "char/ff"


# ---------------------------------------------------------------- waveforms
class Pin:
    """One input's PWL: a start level and driver-shaped edges placed by their start times."""

    def __init__(self, level: int):
        self.level = level
        self.edges: list[tuple[float, Shape]] = []

    def edge(self, t_start: float, sh: Shape) -> float:
        """Add an edge starting at t_start; return its end time."""
        if self.edges and t_start < self.edges[-1][0] + float(self.edges[-1][1].t[-1]) - 1e-15:
            raise CharError("edges of one pin overlap")
        self.edges.append((t_start, sh))
        return t_start + float(sh.t[-1])

    def pwl(self, vdd: float) -> str:
        return pwl_text(pwl_edges(self.edges, vdd, v0=float(self.level)))


def coarse(sh: Shape, lo: float, hi: float) -> Shape:
    """The edge at every third of its 1 % levels (2, 5, ... 98 %), its ends (0, 0.5, 99.5,
    100 %), and lo, 50 % and hi exactly (so its slew and 50 % point are unchanged): a third of the
    PWL corners, each of which is a forced time point of every run. Measured on the tt shape:
    the coarse edge lies within 0.32 % of the swing of the full one everywhere."""
    lv = sh.v if sh.v[-1] > sh.v[0] else 1 - sh.v
    pct = np.round(lv * 1000) / 10                       # levels in %, to 0.1 %
    keep = (np.arange(len(lv)) < 2) | (np.arange(len(lv)) >= len(lv) - 2) | \
        ((pct % 3 == 2) & (pct == np.round(pct))) | np.isin(pct, [100 * lo, 50.0, 100 * hi])
    return Shape(sh.t[keep], sh.v[keep])


class Edges:
    """The corner's driver shapes (normalised buf_1 edges, ``coarse``) stretched to a slew (s)."""

    def __init__(self, shape: dict, lo: float, hi: float):
        self.base = {r: coarse(Shape(np.array(shape[k][0]), np.array(shape[k][1])), lo, hi)
                     for r, k in ((True, "rise"), (False, "fall"))}
        self.lo, self.hi = lo, hi

    def __call__(self, rising: bool, slew: float) -> Shape:
        return stretch(self.base[rising], slew, self.lo, self.hi)


def mid(sh: Shape) -> float:
    """Time from an edge's start to its 50 % point."""
    return sh.crossing(0.5)


def _rising(sh: Shape) -> bool:
    return bool(sh.v[-1] > sh.v[0])


def cut(sh: Shape, depth: float, first: bool) -> Shape:
    """The part of an edge that a narrow pulse keeps: the pulse's first edge from its rail up to
    `depth` of the swing (first=True), or its second edge from there back to its rail (times
    from the cut)."""
    level = depth if _rising(sh) == first else 1 - depth
    tc = sh.crossing(level)
    if first:
        keep = sh.t < tc
        return Shape(np.append(sh.t[keep], tc), np.append(sh.v[keep], level))
    keep = sh.t > tc
    return Shape(np.insert(sh.t[keep], 0, tc) - tc, np.insert(sh.v[keep], 0, level))


def pulse_width(e1: Shape, e2: Shape, depth: float) -> float:
    """Width (50 % -> 50 %) of the pulse whose edges e1, e2 meet at `depth` of the swing."""
    up = _rising(e1)
    l1 = depth if up else 1 - depth
    return (e1.crossing(l1) - mid(e1)) + (mid(e2) - e2.crossing(l1))


def pulse(e1: Shape, e2: Shape, w: float) -> tuple[Shape, float, Shape]:
    """A pulse of width w (50 % -> 50 %) from the edges e1 then e2: (first edge, start of the
    second edge after the first's start, second edge). A pulse wider than the full-swing one
    (``pulse_width(.., 1)``) holds the rail in between; a narrower one is drawn with both edges
    cut where they meet, its peak at the depth that gives w (found by bisection, DEPTH_STEPS)."""
    full = pulse_width(e1, e2, 1.0)
    if w >= full:
        return e1, float(e1.t[-1]) + (w - full), e2
    lo, hi = 0.5, 1.0
    for _ in range(DEPTH_STEPS):
        m = 0.5 * (lo + hi)
        lo, hi = (m, hi) if pulse_width(e1, e2, m) < w else (lo, m)
    a, b = cut(e1, hi, True), cut(e2, hi, False)
    return a, float(a.t[-1]), b


def pulse_floor(slew: float, lo: float, hi: float) -> float:
    """The narrowest pulse tried (s): one full edge of that slew, the 0-100 % time of a linear
    ramp of that lo-hi slew, slew / (hi - lo). (The kit's min_pulse_width at slews it cannot
    capture faster reads 1.65 x slew; with our driver shape a pulse whose peak reaches the rail
    would be 2.7-3.3 x the slew, for its long tail: a convention, so the linear edge's.)"""
    return slew / (hi - lo)


# ---------------------------------------------------------------- one transient
def tstep(slews: list[float]) -> float:
    """Max time step of a run whose measured edges have these slews (s)."""
    return min(TSTEP_SLOW, max(TSTEP, min(slews) / TSTEP_DIV))


def _run(job: dict, clk: Pin, data: Pin, tstop: float, measures: list[str], tag: str,
         slews: list[float], optional=()) -> dict:
    """Render benches/char/ff.cir with the two inputs' PWLs and the measures; run it (SI out).
    slews: those of the edges the run measures (its max time step, ``tstep``)."""
    c = job["corner"]
    vdd = c["vdd"]
    params = dict(c["params"], cell=job["cell"], dut_netlist=job["netlist"], xdut=job["xdut"],
                  clk=job["clk"], data=job["data"], out=job["out"],
                  clk_pwl=clk.pwl(vdd), data_pwl=data.pwl(vdd), tstop=tstop,
                  tstep=spice.fmt(tstep(slews)), cload=spice.fmt(job["load"] * 1e-12),
                  measures="\n".join(measures))
    return spice.run_bench(BENCH, params, wdir(job), stem=f"{job['kind']}_{c['name']}_{tag}",
                           optional=optional)


def _f(x: float) -> str:
    return spice.fmt(x)


# ---------------------------------------------------------------- CLK->Q tables
def clkq_job(job: dict) -> dict:
    """One (CLK slew, Q load) point: delays, transitions and Q's internal energy (SI)."""
    vdd, s, load = job["corner"]["vdd"], job["slew"], job["load"]
    E = Edges(job["shape"], job["lo"], job["hi"])
    rise, fall, d_r, d_f = E(True, s), E(False, s), E(True, job["fig"]), E(False, job["fig"])
    o, v = job["out"], vdd
    settle = settle_window(load)
    for _ in range(SETTLE_RETRIES + 1):
        ck, d = Pin(0), Pin(0)
        hi_t = float(rise.t[-1]) + settle                   # a high phase
        lo_t = float(fall.t[-1]) + float(d_r.t[-1]) + settle + SETUP_MARGIN    # a low phase
        t1 = T_START
        t1f = t1 + hi_t
        t2 = t1f + lo_t
        t2f = t2 + hi_t
        t3 = t2f + lo_t
        t3f = t3 + hi_t
        tstop = t3f + float(fall.t[-1]) + settle
        for t0, sh in ((t1, rise), (t1f, fall), (t2, rise), (t2f, fall), (t3, rise), (t3f, fall)):
            ck.edge(t0, sh)
        d.edge(t2 - SETUP_MARGIN - float(d_r.t[-1]), d_r)      # D = 1 before edge 2
        d.edge(t3 - SETUP_MARGIN - float(d_f.t[-1]), d_f)      # D = 0 before edge 3
        c2, c3 = t2 + mid(rise), t3 + mid(rise)
        ms = [f".meas tran tq2 WHEN v({o})={_f(v / 2)} RISE=LAST",
              f".meas tran tq3 WHEN v({o})={_f(v / 2)} FALL=LAST",
              f".meas tran s2 TRIG v({o}) VAL={_f(job['lo'] * v)} RISE=LAST TARG v({o}) VAL={_f(job['hi'] * v)} RISE=LAST",
              f".meas tran s3 TRIG v({o}) VAL={_f(job['hi'] * v)} FALL=LAST TARG v({o}) VAL={_f(job['lo'] * v)} FALL=LAST"]
        for k, (a, b) in enumerate(((t2, t2f), (t3, t3f)), 2):
            ms += [f".meas tran q{k} INTEG i(vvdd) FROM={_f(a)} TO={_f(b)}",
                   f".meas tran qs{k} INTEG i(vvss) FROM={_f(a)} TO={_f(b)}",
                   f".meas tran y{k}a FIND v({o}) AT={_f(a)}",
                   f".meas tran y{k}b FIND v({o}) AT={_f(b)}"]
        m = _q_edges_run(job, ck, d, tstop, ms, s)
        if abs(m["y2b"] - vdd) <= SETTLE_TOL * vdd and abs(m["y3b"]) <= SETTLE_TOL * vdd \
                and m["tq2"] > t2 and m["tq3"] > t3:
            break
        settle *= 2
    else:
        raise CharError(f"clkq {job['tag']}: Q not settled within 1 % after {SETTLE_RETRIES} doublings")
    cl = load * 1e-12
    return {"d_rise": m["tq2"] - c2, "d_fall": m["tq3"] - c3, "s_rise": m["s2"], "s_fall": m["s3"],
            "e_rise": energy(vdd, m["q2"], m["qs2"], cl, m["y2a"], m["y2b"]),
            "e_fall": energy(vdd, m["q3"], m["qs3"], cl, m["y3a"], m["y3b"])}


def _q_edges_run(job: dict, ck: Pin, d: Pin, tstop: float, ms: list[str], clk_slew: float) -> dict:
    """A CLK->Q run whose max time step follows every edge it measures: CLK's (the index slew)
    and Q's two (s2, s3: 20-80 %). Q's slews are known only once it ran, so a run whose measured Q
    edges ask a step (``tstep``) smaller than the one it used by more than STEP_SLACK is run again
    with that step, at most STEP_RERUNS times (Q's edge at the smallest load is the output inverter's own, ~25 ps at tt,
    whatever the CLK slew: with the 20 ps step a 2.5 ns CLK edge alone asks, it read 3-4 ps long)."""
    slews = [clk_slew]
    for _ in range(STEP_RERUNS + 1):
        m = _run(job, ck, d, tstop, ms, job["tag"], slews)
        want = [clk_slew, m["s2"], m["s3"]]
        if tstep(slews) <= STEP_SLACK * tstep(want):
            return m
        slews = want
    raise CharError(f"clkq {job['tag']}: Q's edges still ask a smaller max step after {STEP_RERUNS} reruns")


# ---------------------------------------------------------------- captures: setup, hold, pulse width
def _capture(job: dict, E: Edges, what: str, d_rising: bool, d_slew: float, clk_slew: float,
             x: float | None, tag: str, settled: float | None = None) -> tuple[float | None, float]:
    """One capture trial. what: "setup" (x = t(CLK 50 %) - t(D 50 %)), "hold" (x = t(D 50 %) -
    t(CLK 50 %), D moving back after the edge), "mpw_high" / "mpw_low" (x = pulse width);
    x None = the settled reference (D at its new value long before / never back / a long
    pulse), run until the last edge ends plus the settling window of the load. A trial
    (`settled` = the reference's CLK->Q) stops at the later of twice that CLK->Q after the
    capturing edge's 50 % point and half of it after the last CLK edge ends: by then a passing Q
    has crossed (within 1.1 x) and reached its rail, and a pulse too short has let Q fall back.

    Start: the static state storing `old` (the value opposite to the one captured), CLK low and
    D = old, set by ``.ic`` of every node of the cell's nodeset; then one CLK pulse at the figure
    slew (T_LEAD after the start, high for INIT) captures `old` again, so the flip-flop has
    been clocked, as in use, while Q stays put (nothing has to settle). While that pulse is high
    (the master holding) D moves to `new` where the run needs D there long before the measured
    edge (the references, hold, pulse width); the measured sequence starts INIT after the
    pulse ends (the low pulse: INIT after the rise, D moved, CLK still high).
    Returns (CLK->Q of the capturing edge, or None when Q never makes its transition after that
    edge starts; Q at the end (V))."""
    vdd, o, fig = job["corner"]["vdd"], job["out"], job["fig"]
    cr, cf = E(True, clk_slew), E(False, clk_slew)
    settle = settle_window(job["load"])
    new = (0 if d_rising else 1) if what == "hold" else (1 if d_rising else 0)   # captured
    old = 1 - new                                                                # stored
    ck, d = Pin(0), Pin(old)
    t = ck.edge(T_LEAD, E(True, fig))                 # re-captures old: Q stays
    if not (what == "setup" and x is not None):
        d.edge(t + T_LEAD, E(bool(new), fig))         # D to new while the master holds
    if what == "mpw_low":                             # CLK stays high; then the low pulse
        t0 = t + INIT
        w = float(cf.t[-1]) + settle if x is None else x
        a, gap, b = pulse(cf, cr, w)
        ck.edge(t0, a)
        end = ck.edge(t0 + gap, b)
        edge_start, ref = t0 + gap, t0 + mid(cf) + w
    else:
        t = ck.edge(t + INIT, E(False, fig)) + INIT
        if what == "setup":                           # D moves from old to new before the edge
            de = E(d_rising, d_slew)
            tc = t + mid(cr) if x is None else t + max(mid(cr), x + mid(de))
            end = ck.edge(tc - mid(cr), cr)
            if x is not None:
                end = max(end, d.edge(tc - x - mid(de), de))
            edge_start, ref = tc - mid(cr), tc
        elif what == "hold":                          # D moves back to old after the edge
            de = E(d_rising, d_slew)
            tc = t + mid(cr) if x is None else t + max(mid(cr), mid(de) - x)
            if x is not None:
                d.edge(tc + x - mid(de), de)
            end = ck.edge(tc - mid(cr), cr)
            edge_start, ref = tc - mid(cr), tc
        elif what == "mpw_high":                      # CLK high for w
            w = float(cr.t[-1]) + settle if x is None else x
            a, gap, b = pulse(cr, cf, w)
            ck.edge(t, a)
            end = ck.edge(t + gap, b)
            edge_start, ref = t, t + mid(cr)
        else:
            raise CharError(f"unknown capture {what}")
    tstop = end + settle if settled is None else max(ref + 2 * settled, end + 0.5 * settled)
    start = {job["clk"]: 0, job["data"]: old, "IQ": old}
    dirn = "RISE" if new else "FALL"
    ms = [state_line(".ic", job["nodeset"], start, vdd),
          f".meas tran tq WHEN v({o})={_f(vdd / 2)} {dirn}=LAST",
          f".meas tran qend FIND v({o}) AT={_f(tstop - TSTEP_SLOW)}"]
    m = _run(job, ck, d, tstop, ms, tag, [clk_slew] if what.startswith("mpw") else [clk_slew, d_slew],
             optional=("tq",))
    tq = m["tq"]
    dq = None if tq is None or tq < edge_start else tq - ref
    return dq, m["qend"]


def captures(dq, qend, settled: float, new: int, vdd: float) -> bool:
    """The S-5 criterion: Q made its transition with CLK->Q at most (1 + PUSH) x settled, and
    ended within Q_TOL of the captured value's rail."""
    if dq is None:
        return False
    return dq <= (1 + PUSH) * settled and abs(qend - (vdd if new else 0.0)) <= Q_TOL * vdd


def search(passes, guess: float, floor: float | None = None) -> tuple[float, int]:
    """The smallest x (to RESOLUTION) for which passes(x) holds, passes being monotone (fails
    below, holds above). Bracket around `guess`, widened by doubling; with `floor`, x never goes
    below it and passes(floor) returns floor. Returns (x, trials)."""
    n = 0

    def p(x):
        nonlocal n
        n += 1
        return passes(x)
    if floor is not None:
        guess = max(guess, floor)
    hi, w = guess + BRACKET, BRACKET
    for _ in range(EXPANDS):
        if p(hi):
            break
        w *= 2
        hi += w
    else:
        raise CharError(f"no passing value up to {hi * 1e9:.4f} ns")
    lo, w = hi - 2 * BRACKET, BRACKET
    for _ in range(EXPANDS):
        if floor is not None and lo <= floor:
            if p(floor):
                return floor, n
            lo = floor
            break
        if not p(lo):
            break
        hi = lo
        w *= 2
        lo -= w
    else:
        raise CharError(f"still passing at {lo * 1e9:.4f} ns")
    for _ in range(BISECTS):
        if hi - lo <= RESOLUTION:
            return hi, n
        m = 0.5 * (lo + hi)
        if p(m):
            hi = m
        else:
            lo = m
    raise CharError(f"bisection did not reach {RESOLUTION * 1e12:.0f} ps in {BISECTS} steps")


def warm_start(done: list, x: float, first: float) -> float:
    """The guess at slew x from the values found at the row's earlier slews: the row's first
    guess, then the last value, then the line through the last two."""
    if not done:
        return first
    if len(done) == 1:
        return done[0][1]
    (x0, y0), (x1, y1) = done[-2:]
    return y1 + (y1 - y0) * (x - x1) / (x1 - x0)


def constraint_job(job: dict) -> dict:
    """One row of a setup or hold table (one D slew, one D edge), across the CLK slews in
    order, each search warm-started from the previous value. Returns {clk slew: value (s)}."""
    E = Edges(job["shape"], job["lo"], job["hi"])
    vdd, what, d_rising, ds = job["corner"]["vdd"], job["what"], job["d_rising"], job["d_slew"]
    new = (0 if d_rising else 1) if what == "hold" else (1 if d_rising else 0)
    out, trials, done = {}, 0, []
    for k, cs in enumerate(job["clk_slews"]):
        tag = f"{job['tag']}_{k}"
        settled, qend = _capture(job, E, what, d_rising, ds, cs, None, tag + "_ref")
        if not captures(settled, qend, settled or 1.0, new, vdd):
            raise CharError(f"{tag}: the settled capture failed (CLK->Q {settled}, Q end {qend:.3f} V)")
        first = GUESS[what] + GUESS_PER_D_SLEW[what] * ds
        x, n = search(lambda x: captures(*_capture(job, E, what, d_rising, ds, cs, x, tag, settled),
                                         settled, new, vdd), warm_start(done, cs, first))
        out[cs] = {"value": x, "settled": settled, "trials": n + 1}
        trials += n + 1
        done.append((cs, x))
    return {"values": out, "trials": trials}


def mpw_job(job: dict) -> dict:
    """min_pulse_width of one CLK slew, the high (rise_constraint) or the low pulse (s): the
    worse of capturing a 1 and capturing a 0 (a pulse the Liberty allows must capture either)."""
    E = Edges(job["shape"], job["lo"], job["hi"])
    vdd, what, cs = job["corner"]["vdd"], job["what"], job["slew"]
    floor = pulse_floor(cs, job["lo"], job["hi"])
    out = {"floor": floor, "trials": 0}
    for v in (1, 0):
        tag = f"{job['tag']}_{v}"
        settled, qend = _capture(job, E, what, bool(v), job["fig"], cs, None, tag + "_ref")
        if not captures(settled, qend, settled or 1.0, v, vdd):
            raise CharError(f"{tag}: the long pulse did not capture {v} (CLK->Q {settled}, "
                            f"Q end {qend:.3f} V)")
        x, n = search(lambda x: captures(*_capture(job, E, what, bool(v), job["fig"], cs, x, tag,
                                                   settled), settled, v, vdd), floor, floor=floor)
        out[v] = x
        out["trials"] += n + 1
    out["value"] = max(out[1], out[0])
    return out


# ---------------------------------------------------------------- pin power and capacitance
def pin_power_job(job: dict) -> dict:
    """Internal energy of each edge of one input with Q not switching, and the pin's charge
    to its 50 % point (SI). job: pin ("clk" / "data"), level (D for the clock runs, CLK for the
    data runs), slew."""
    E = Edges(job["shape"], job["lo"], job["hi"])
    vdd, s, fig = job["corner"]["vdd"], job["slew"], job["fig"]
    settle = settle_window(job["load"])
    r, f = E(True, s), E(False, s)
    if job["pin"] == "clk":
        ck, d = Pin(0), Pin(job["level"])
        t = ck.edge(T_START, r)                       # captures D: Q = D from here on
        t = ck.edge(t + settle, f)
        wr = t + settle                               # the measured rising edge starts
        t = ck.edge(wr, r)
        wf = t + settle
        tstop = ck.edge(wf, f) + settle
        pin = job["clk"]
    else:
        ck, d = Pin(0), Pin(0)
        t = ck.edge(T_START, E(True, fig))            # captures D = 0
        if not job["level"]:
            t = ck.edge(t + settle, E(False, fig))    # CLK held low: the master follows D
        wr = t + settle
        t = d.edge(wr, r)
        wf = t + settle
        tstop = d.edge(wf, f) + settle
        pin = job["data"]
    o = job["out"]
    ms = []
    for k, (a, b) in (("r", (wr, wf)), ("f", (wf, tstop - TSTEP_SLOW))):
        ms += [f".meas tran q{k} INTEG i(vvdd) FROM={_f(a)} TO={_f(b)}",
               f".meas tran qs{k} INTEG i(vvss) FROM={_f(a)} TO={_f(b)}",
               f".meas tran y{k}a FIND v({o}) AT={_f(a)}",
               f".meas tran y{k}b FIND v({o}) AT={_f(b)}"]
    hr, hf = wr + mid(r), wf + mid(f)
    ms += [f".meas tran qinr INTEG i(v{pin}) FROM={_f(wr)} TO={_f(hr)}",
           f".meas tran qinf INTEG i(v{pin}) FROM={_f(wf)} TO={_f(hf)}"]
    m = _run(job, ck, d, tstop, ms, job["tag"], [s])
    cl = job["load"] * 1e-12
    for k in ("r", "f"):
        if abs(m[f"y{k}b"] - m[f"y{k}a"]) > Q_TOL * vdd:
            raise CharError(f"pin power {job['tag']}: Q moved by {m[f'y{k}b'] - m[f'y{k}a']:.3f} V "
                            f"in a window where it must hold")
    return {"e_rise": energy(vdd, m["qr"], m["qsr"], cl, m["yra"], m["yrb"]),
            "e_fall": energy(vdd, m["qf"], m["qsf"], cl, m["yfa"], m["yfb"]),
            "cin_rise": -m["qinr"] / (0.5 * vdd), "cin_fall": m["qinf"] / (0.5 * vdd)}


# ---------------------------------------------------------------- the whole cell
CLK_WHEN = {0: "!D&!Q", 1: "D&Q"}          # D level of the CLK power runs -> when (Q = D)
D_WHEN = {1: "CLK", 0: "!CLK"}             # CLK level of the D power runs -> when


def constraint_load(drive: int = 1) -> float:
    """pF: the Q load of the setup, hold and pulse-width runs: the middle point of the cell's load
    index (0.0648 pF for drive 1). SPEC S-5 states the criterion (CLK->Q 10 % above settled) but no
    load; the push-out allowed grows with CLK->Q, so the load matters. At the figure load
    (0.0234 pF) our reading of the kit's sg13g2_dfrbpq_1 came out up to 27 ps more pessimistic
    than the kit's Liberty (hold less negative, setup larger); at this load it lies within 10 ps
    of it at every compared point (erla.char.calib.calibrate_ff, README)."""
    loads = index_loads(drive)
    return loads[len(loads) // 2]


def _when(text: str, cd: FFDef) -> str:
    return text.replace("CLK", "\0").replace("D", cd.data).replace("Q", cd.output).replace("\0", cd.clock)


def characterize_ff(cd: FFDef, gds, corners: list[str], opts: Options | None = None,
                    run_root=None, netlists: dict | None = None) -> dict:
    """Characterize the flip-flop `cd` at the spec corners: {corner: library-data dict}."""
    opts = opts or Options()
    conv = spec.conventions()
    lo, hi = conv["slew_lower"], conv["slew_upper"]
    fig = conv["figure_slew"] * 1e-9
    slews, loads = index_slews(), index_loads(cd.drive)
    cslews = list(conv["constraint_slews"])
    fig_load = index_loads(cd.drive)[index_loads(1).index(conv["figure_load"])]
    con_load = constraint_load(cd.drive)
    points = opts.points if opts.points is not None else [(s, c) for s in slews for c in loads]
    cpoints = opts.constraint_points if opts.constraint_points is not None else \
        [(a, b) for a in cslews for b in cslews]
    mslews = opts.mpw_slews if opts.mpw_slews is not None else cslews
    pslews = opts.power_slews if opts.power_slews is not None else slews
    run_root = Path(run_root) if run_root else spec.build_dir() / "char" / cd.name
    cs = {n: Corner.from_spec(n, (opts.temps or {}).get(n)) for n in corners}
    nets = {cd.clock: NETS["clock"], cd.data: NETS["data"], cd.output: NETS["output"],
            "VDD": "vdd", "VSS": "vss"}
    nets.update({p: "vdd" if v else "vss" for p, v in cd.ties.items()})
    nets.update({p: f"open_{p.lower()}" for p in cd.open})
    netlists = dict(netlists) if netlists else {
        n: ex.extract(gds, cd.name, n, run_root / f"extract_{n}") for n in cs}
    area = cell_area(gds, cd.name) if gds else None
    netlists = {n: Path(p).resolve() for n, p in netlists.items()}
    base = {n: {"root": str(run_root), "cell": cd.name, "netlist": str(netlists[n]),
                "xdut": ex.instance_line("Xdut", netlists[n], cd.name, nets),
                "corner": {"name": n, "vdd": c.vdd, "params": c.sim_params()},
                "clk": NETS["clock"], "data": NETS["data"], "out": NETS["output"],
                "nodeset": bench_nodes(cd), "lo": lo, "hi": hi, "fig": fig}
            for n, c in cs.items()}

    pool = Pool(run_root, opts.jobs)
    try:
        shapes = dict(zip(cs, pool.map([{"kind": "driver", "root": str(run_root),
                                         "corner": base[n]["corner"], "slew": fig,
                                         "load": conv["figure_load"] * 1e-12, "hold": 3e-9,
                                         "lo": lo, "hi": hi} for n in cs])))
        jobs, keys = [], []

        def add(key, **kw):
            n = key[1]
            jobs.append(dict(base[n], shape=shapes[n], **kw))
            keys.append(key)
        for n in cs:                                    # the longest first: setup/hold rows
            for what in opts.constraint_kinds:
                for d_rising in (True, False):
                    for ds in sorted({a for a, _ in cpoints}):
                        row = [b for a, b in cpoints if a == ds]
                        add(("con", n, what, d_rising, ds), kind="constraint", what=what,
                            d_rising=d_rising, d_slew=ds * 1e-9, clk_slews=[b * 1e-9 for b in row],
                            load=con_load, tag=f"{what}_{'r' if d_rising else 'f'}_{ds}")
        for n in cs:
            for what in ("mpw_high", "mpw_low"):
                for s in mslews:
                    add(("mpw", n, what, s), kind="mpw", what=what, slew=s * 1e-9, load=con_load,
                        tag=f"{what}_{s}")
            for s, l in points:
                add(("clkq", n, s, l), kind="clkq", slew=s * 1e-9, load=l, tag=f"{s}_{l}")
            for pin, whens in (("clk", CLK_WHEN), ("data", D_WHEN)):
                for level in whens:
                    for s in pslews:
                        add(("pin", n, pin, level, s), kind="pinpower", pin=pin, level=level,
                            slew=s * 1e-9, load=fig_load, tag=f"{pin}{level}_{s}")
            if opts.leakage:
                for ck in (0, 1):
                    for dv in (0, 1):
                        for iq in (0, 1):
                            add(("leak", n, ck, dv, iq), kind="ff_leak",
                                state={"clk": ck, "d": dv}, iq=iq, ties={}, tag=f"c{ck}d{dv}q{iq}")
        res = dict(zip(keys, pool.map(jobs)))
    finally:
        pool.close()
    out = {}
    for n, c in cs.items():
        out[n] = _assemble(cd, n, c, area, res, slews, loads, cslews, opts)
        # the benchmark's count: every transient and operating point of this corner
        out[n]["stats"] = {"runs": sum(r.get("trials", 1) for k, r in res.items() if k[1] == n)}
    return out


NETS = {"clock": "clk", "data": "d", "output": "q"}     # the bench's nets of the cell's pins


def bench_nodes(cd: FFDef, inst: str = "xdut") -> dict:
    """The cell's nodeset on the bench: node name (an internal node as <inst>.<node>, a pin as its
    bench net) -> its value as a function of the bench's nets clk, d and the state IQ."""
    pins = {cd.clock: NETS["clock"], cd.data: NETS["data"], cd.output: NETS["output"]}

    def func(f: str) -> str:
        return re.sub(r"\b(\w+)\b", lambda m: pins.get(m.group(1), m.group(1)), f)
    return {pins.get(n, f"{inst}.{n.lower()}"): func(f) for n, f in cd.nodeset.items()}


def _grid(rows, cols, have: dict, key) -> list:
    return [[have[(r, c)][key] if (r, c) in have else None for c in cols] for r in rows]


def _assemble(cd: FFDef, n, c, area, res, slews, loads, cslews, opts) -> dict:
    conv = spec.conventions()
    ck = {(k[2], k[3]): r for k, r in res.items() if k[0] == "clkq" and k[1] == n}
    ns, pj = 1e9, 1e12
    t = {"cell_rise": "d_rise", "rise_transition": "s_rise", "cell_fall": "d_fall",
         "fall_transition": "s_fall"}
    tables = {g: [[None if v is None else v * ns for v in row] for row in _grid(slews, loads, ck, k)]
              for g, k in t.items()}
    power = {g: [[None if v is None else v * pj for v in row] for row in _grid(slews, loads, ck, k)]
             for g, k in (("rise_power", "e_rise"), ("fall_power", "e_fall"))}
    q = {"direction": "output", "function": "IQ", "max_transition": max(slews),
         "max_capacitance": loads[-1],
         "timing": [{"related_pin": cd.clock, "timing_sense": "non_unate",
                     "timing_type": "rising_edge", "tables": tables}],
         "internal_power": [{"related_pin": cd.clock, "tables": power}]}

    def pin_entry(pin_key: str, whens: dict) -> dict:
        runs = {(k[3], k[4]): r for k, r in res.items() if k[0] == "pin" and k[1] == n and k[2] == pin_key}
        cr = [r["cin_rise"] * pj for r in runs.values()]
        cf = [r["cin_fall"] * pj for r in runs.values()]
        d = {"direction": "input", "max_transition": max(slews)}
        if cr:
            rc, fc = float(np.mean(cr)), float(np.mean(cf))
            d.update(capacitance=(rc + fc) / 2, rise_capacitance=rc, fall_capacitance=fc,
                     rise_capacitance_range=(min(cr), max(cr)), fall_capacitance_range=(min(cf), max(cf)))
        d["internal_power"] = [
            {"when": _when(w, cd), "tables": {
                "rise_power": [runs[(lv, s)]["e_rise"] * pj if (lv, s) in runs else None for s in slews],
                "fall_power": [runs[(lv, s)]["e_fall"] * pj if (lv, s) in runs else None for s in slews]}}
            for lv, w in sorted(whens.items(), key=lambda kv: kv[1])]
        return d

    clk = dict(pin_entry("clk", CLK_WHEN), clock=True)
    mpw = {what: {k[3]: r for k, r in res.items() if k[0] == "mpw" and k[1] == n and k[2] == what}
           for what in ("mpw_high", "mpw_low")}
    clk["timing"] = [{"related_pin": cd.clock, "timing_type": "min_pulse_width", "tables": {
        "rise_constraint": [mpw["mpw_high"][s]["value"] * ns if s in mpw["mpw_high"] else None for s in cslews],
        "fall_constraint": [mpw["mpw_low"][s]["value"] * ns if s in mpw["mpw_low"] else None for s in cslews]}}]
    dpin = dict(pin_entry("data", D_WHEN), nextstate_type="data")
    dpin["timing"] = []
    for what, ttype in (("hold", "hold_rising"), ("setup", "setup_rising")):
        tabs = {}
        for d_rising, g in ((True, "rise_constraint"), (False, "fall_constraint")):
            vals = {}
            for k, r in res.items():
                if k[0] == "con" and k[1] == n and k[2] == what and k[3] == d_rising:
                    for cs_, v in r["values"].items():
                        vals[(k[4], round(cs_ * 1e9, 9))] = v["value"] * ns
            tabs[g] = [[vals.get((a, b)) for b in cslews] for a in cslews]
        if what in opts.constraint_kinds:
            dpin["timing"].append({"related_pin": cd.clock, "timing_type": ttype, "tables": tabs})
    leak = []
    if opts.leakage:
        for ckv in (0, 1):
            for dv in (0, 1):
                for iq in (0, 1):
                    lits = [cd.clock if ckv else f"!{cd.clock}", cd.data if dv else f"!{cd.data}",
                            cd.output if iq else f"!{cd.output}"]
                    leak.append(("&".join(lits), res[("leak", n, ckv, dv, iq)]["power"] * pj))
    cell = {"area": area, "slews": slews, "loads": loads, "leakage": leak,
            "cell_leakage_power": float(np.mean([p for _, p in leak])) if leak else None,
            "ff": {"iq": "IQ", "iqn": "IQN", "clocked_on": cd.clocked_on, "next_state": cd.next_state},
            "pins": {cd.output: q, cd.clock: clk, cd.data: dpin}}
    return {"name": Path(c.lib).stem, "process": c.process, "voltage": c.vdd,
            "temperature": c.temp, "slews": slews, "loads": index_loads(1),
            "thresholds": {"delay": conv["delay_threshold"], "lower": conv["slew_lower"],
                           "upper": conv["slew_upper"], "derate": conv["slew_derate"]},
            "cells": {cd.name: cell}}
