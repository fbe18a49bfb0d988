"""Independent bench of a flip-flop's sequential Liberty entries (SPEC S-5, S-6.5, S-6.10;
issue 7 item 4), for a rising-edge D flip-flop (pins D, CLK, Q; tied pins held).

Written apart from the characterizer (erla.char is never imported): its own decks
(benches/indep/seq_tran.cir, seq_settle.cir, seq_op.cir), its own stimulus, timeline, searches and
measures (the waveforms are written out and measured here, not by ngspice ``.meas``). From erla it
uses the ngspice runner (erla.spice), Magic extraction and port-by-name instance lines
(erla.extract), the Liberty reader (erla.liberty), the spec file, the kit paths, and
erla.seqsim.cdl_to_spice for schematics; the kit driver and its tuning are erla.indep.common's.

    python3 -m erla.indep --cell erla_tgff_1 --gds build/gds/erla_tgff_1.gds [--lib-dir lib/]
    python3 -m erla.indep --kit-cell sg13g2_dfrbpq_1 [--corners tt]     (the bench's calibration)

**Inputs.** Every switching input (CLK, D) is driven like a cell: a linear ramp into a kit driver
tuned on the pin by erla.indep.common.tune (the flip-flop in the tuning run, its other input
held low, Q loaded by the figure load), one tuned capacitor per edge direction: in the transient
(seq_tran.cir) the capacitor of the coming edge's direction is switched onto the driver output
midway between the two edges' 50 % crossings (the other one parked at the rail the pin will
leave, so that it joins without a charge step), so every edge of a run has the index slew
whatever its direction (buf_1 alone gives a rising edge 30 % slower than a falling one on one
capacitor). Both pins of a run share one slew (the point's); an edge is placed by its 50 %
crossing at the pin (its ramp starts the tuned ramp-to-50 % time earlier), and every ramp starts
after the previous edge of any pin has come to rest (``Plan.after``), so that a window from one
ramp start to the next holds one whole edge. The crossings, slews and offsets used in the results
are the ones measured in the run (every slew checked within SLEW_CHECK).

**Points** (``points``; the spec's indices, nothing retyped): CLK->Q and Q power at the figure
point (figure_slew, figure_load), at the far corner (last slew, last load), and at the table's
two corners off its diagonal, (last slew, first load) = (2.5074 ns, 0.001 pF) and (first slew,
last load) = (0.0186 ns, 0.3 pF), where a table with its CLK-slew and load axes exchanged reads
otherwise; setup and hold at the constraint index point nearest the figure slew for both D and
CLK (0.0186, 0.0186: index points only, never interpolated), at the far corner (last, last) and
at one point off the diagonal (D 1.263 ns, CLK 0.51636 ns); min pulse width at the same two CLK
slews as the first two; CLK and D internal power at the figure slew and the last slew; leakage
in all 8 states of (CLK, D, Q); pin capacitance of D and CLK over the edges of the power runs.
Setup, hold and pulse-width runs load Q by ``constraint_load`` (0.0648 pF), the others by the
point's load.

**Time step** (``Plan.tstep``, ``Bench.run``): a run's max step follows every edge in it, Q's
included: TSTEP_MIN, or the slowest driven edge's slew / TSTEP_PER_SLEW if longer, and no more
than Q's fastest complete 20-80 % edge in the run / Q_STEP_PER_SLEW: a run whose step was longer
than its own Q edges ask for is run again with Q_STEP_RERUN x the step asked. On erla_tgff_1
two runs per corner at most ask for it: the CLK->Q run at (2.5074 ns, 0.001 pF), where Q's edge
is about 25 ps (tt) / 40 ps (slow) whatever the CLK slew, against a 25 ps step from the CLK edge
(rerun at 3.7 / 5.3 ps); and at tt the CLK power run at 2.5074 ns (its first CLK edge stores
D = 1: a 109 ps Q edge at the figure load asks for 22 ps, rerun at 13 ps). At the constraint load (0.0648 pF) Q's edges (200 ps
and more) ask for 40 ps or more, more than any of those runs' steps: no setup, hold or
pulse-width trial is rerun (tests/test_indep_seq.py).

**Definitions** (the contract's, re-derived):
* CLK->Q (``run_clkq``): D (same slew) set long before each of three CLK rising edges capturing
  0, 1, 0: cell_rise = CLK 50 % -> Q 50 % at the second, rise_transition = Q 20-80 %; cell_fall and
  fall_transition at the third. Q internal energy of those edges: the window from the start of the
  CLK rising edge (its ramp start) to the start of the CLK falling edge, E = 1/2 VDD (Q_VDD +
  Q_VSS) - 1/2 C_L VDD |dV_Q| (Q_VDD charge delivered by the DUT's VDD source, Q_VSS returned to
  its VSS source; the inputs' charge not counted). Q must be within SETTLE_TOL of its rail when
  the window ends.
* Setup (D edge before the measured CLK edge; value = t(CLK 50 %) - t(D 50 %)) and hold (D edge
  after the CLK edge that captures the opposite value; value = t(D 50 %) - t(CLK 50 %)):
  rise_constraint = D rising, fall_constraint = D falling (``constraint_plan``). A trial passes
  when Q crosses 50 % the way the captured value says with CLK->Q <= (1 + PUSH_OUT) x settled,
  never crosses back, and ends within CAPTURE_TOL of its rail; settled (``settled``) = the same
  capture with D long before the edge, which is also what a hold with D never moving back is.
  ``boundary`` finds the smallest passing offset to RESOLUTION: it brackets it (widening
  geometrically from a guess scaled with the slews), then, while both ends of the bracket
  captured, takes the secant root of ln(push-out / PUSH_OUT) (the push-out grows about
  exponentially near the boundary) aimed just past the root, else halves; the value is the
  offset measured in the passing run at the bracket's end.
* Min pulse width (``run_mpw``): high (rise_constraint): a first CLK edge stores the opposite
  value, D moves to v long before, a CLK pulse high of width W (50 % -> 50 %) must capture v;
  low (fall_constraint): a first edge stores the opposite and CLK stays high, D moves to v, CLK
  low for W, the rising edge ending it must capture v; both with the trial test above (CLK->Q
  from the capturing rising edge, settled = ``settled`` of v). The table's value is the worse of
  v = 0 and v = 1 (a pulse the Liberty allows must capture either). A pulse counts only when
  its measured width (50 % -> 50 %) is at least one full edge of the index slew, the 0-100 %
  time of a linear ramp of that slew (slew / 0.6): the same floor as the characterizer's
  (a convention, as the kit's 1.65 x slew at slews it cannot capture faster).
* CLK internal power (when "D&Q" / "!D&!Q"): D held, a first CLK edge stores Q = D, then the
  measured rising edge (Q does not switch): rise_power = window from its start to the start of the
  falling edge, fall_power = from the falling edge's start to the end of the run (settled).
* D internal power (when "CLK" / "!CLK"): a first CLK edge stores 0, CLK then held high (or brought
  low); D rises, then falls: rise_power = window of the D rising edge (its start to the start of
  the falling one), fall_power = the falling edge's window to the end of the run.
* Pin capacitance: the charge through the pin's sense source from its edge's ramp start (the pin
  at rest) to the pin's 50 % point, over VDD/2, for the measured D and CLK edges of the power
  runs; the rise and fall means over those edges are compared.
* Leakage per state (CLK, D, Q): a short transient (seq_settle.cir) clocks the state in with ideal
  sources and holds it; every node of the cell's netlist at the end of the hold becomes a
  .nodeset of an .op (seq_op.cir) with the inputs held: P = VDD x I(VDD) + VDD x I(each input held
  high), Q read back and checked against the state. cell_leakage_power = the mean of the 8.

**Views** (``view``): what a Liberty says, from the library-data dict of /tmp/erla_seq_format.md
(erla.liberty.library_data of a file, or the dict erla.char returns), entries not characterized
(None) kept as NaN and never compared; ``kit_data`` makes that dict from the kit's own Liberty
for calibration (tied pins' ``when`` literals dropped, states with a tied pin at the other level
left out). ``rows`` compares, each row naming the Liberty entry types it checks; tolerances and
why: the TOL_* constants. That Liberty side (``view``, ``kit_data``, ``points``, ``rows``, the
tolerances) is erla.indep.seqview; this module runs the simulations.
"""
from __future__ import annotations

import concurrent.futures as cf
import math
import re
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import build, extract, kit, liberty, spec, spice
from ..seqsim import cdl_to_spice
from .common import (DRIVERS, SETTLE_TOL, T0, IndepError, Load, Tuned, driver_netlist, ramp_time,
                     tune, workers)
from .seqview import ROLES, STATES, SeqView, _get, kit_data, points, rows, view

# ---------------------------------------------------------------- constants
PUSH_OUT = spec.conventions()["constraint_pushout"]     # SPEC S-5: CLK->Q at most this above settled
CAPTURE_TOL = 0.10          # Q ends within 10 % of VDD of the captured rail (as erla.seqsim)
RESOLUTION = round(spec.conventions()["constraint_resolution"] * 1e-9, 15)   # s: searches stop when the
                                                                  # pass/fail bracket is this narrow (S-5)
PUSH_MIN = 0.002            # push-outs above this are in the exponential regime ``boundary`` uses
SEARCH_STEPS = 30           # at most this many trials per search (bracketing included)
TSTEP_MIN = 5e-12           # s: max time step of a transient (KIT-NOTES: 5 ps is within 0.1 ps of 1 ps) ...
TSTEP_PER_SLEW = 100        # ... or its slowest driven edge's slew / TSTEP_PER_SLEW if longer, ...
# ... but never more than Q's fastest complete 20-80 % edge in the run / Q_STEP_PER_SLEW: a run
# whose step was longer is run again (``Bench.run``). The input edges alone do not bound Q's edge:
# at CLK slew 2.5074 ns the input rule gives 25 ps, while Q at 0.001 pF has a 24-28 ps edge (tt)
# whatever the CLK slew. Measured there on erla_tgff_1 (Magic extraction, the CLK->Q run, CLK and
# D driven), Q's rise / fall transition against the max step: tt 36.0 / 32.1 ps at 25 ps,
# 29.09 / 25.06 at 10 ps, 27.84 / 24.10 at 5 ps, 27.62 / 24.06 at 4 ps, 27.51 / 23.85 at 1 ps,
# 27.50 / 23.84 at 0.5 ps; slow 49.6 / 45.0 at 25 ps, 43.96 / 39.69 at 10 ps, 43.86 / 39.04 at
# 8 ps, 43.61 / 38.99 at 6 ps, 43.31 / 38.73 at 1 ps; CLK->Q within 0.5 ps of the 1 ps run at
# every step. A step of the edge / 5 (tt 5 ps, slow 8 ps) reads it within 1.3 % (0.55 ps) of the
# 1 ps run. The cost is the rerun's: one run of that point took 3.7 s at 25 ps, 16 s at 5 ps,
# 66 s at 1 ps (tt).
Q_STEP_PER_SLEW = 5
# The rerun takes Q_STEP_RERUN x the step asked: a run with too long a step reads Q's edge long
# (at 25 ps: 30.9 ps for 23.85 ps above; the kit's sg13g2_dfrbpq_1 at tt, 21.4 ps for 14.0 ps),
# so its ask is too long; 0.6 of it lets the rerun's own, shorter edge accept the rerun (one
# rerun in each of those four; 0.7 took two for the kit cell at tt). At most Q_STEP_TRIES.
Q_STEP_RERUN, Q_STEP_TRIES = 0.6, 3
SETTLE_STATE = 3e-9         # s: a static state is held this long before its nodes are read
SWITCH_TIME = 1e-12         # s: the capacitor switch-over's control edge
# Each measured pin slew within 5 % of its target, else the deck is wrong (a swapped or missing
# tuning capacitor moves it by 15-40 %). Not tighter, because the run's own time points are what
# is measured: with the 5 ps max step an 18.6 ps edge reads up to 2.5 % long (0.3 % at 2 ps, the
# CLK->Q it gives within 0.06 ps of a 0.5 ps run); and a pin's load moves a little with the cell's
# state, while the drivers are tuned with the other input low (sg13g2_dfrbpq_1's D at 0.0966 ns:
# Ctune 1.6 % lower with CLK high, about 0.5 % in slew; CLK: 0.3 %).
SLEW_CHECK = 0.05
NUDGES = 3                  # reruns with tstop nudged +0.1 % when ngspice stops early
REST = 0.3e-9               # s: margin after an edge has come within EDGE_NEAR of its rail
FAR = 0.5e-9                # s: "long before": D rested this long before the CLK ramp starts
Q_SETTLE, Q_SETTLE_PER_PF = 0.5e-9, 40e-9   # s, s/pF: ``qtime``
SEQ_BENCH, SETTLE_BENCH, OP_BENCH = "indep/seq_tran", "indep/seq_settle", "indep/seq_op"

# ---------------------------------------------------------------- the DUT
@dataclass
class SeqDut:
    cell: str
    clk: str
    d: str
    q: str
    netlist: Path
    models: str
    vdd: float
    temp: float
    ties: dict = field(default_factory=dict)      # pin -> 0/1, held by the DUT's own rails
    what: str = ""

    def xdut(self, clk_net: str, d_net: str, q_net: str = "p_out") -> str:
        nets = {self.clk: clk_net, self.d: d_net, self.q: q_net, "VDD": "dvdd", "VSS": "dvss"}
        nets.update({p: "dvdd" if lv else "dvss" for p, lv in self.ties.items()})
        return extract.instance_line("Xdut", self.netlist, self.cell, nets)

    def params(self) -> dict:
        return {"models_lib": str(spice.models_lib()), "models": self.models,
                "vdd": spice.fmt(self.vdd), "temp": spice.fmt(self.temp),
                "dut_netlist": str(self.netlist), "dut_what": self.what}


def dut(cell: str, corner: str, run_dir, gds=None, netlist=None, vdd=None, temp=None,
        pins: tuple | None = None, ties: dict | None = None, what: str = "") -> SeqDut:
    """The flip-flop at spec `corner`: the Magic extraction (corner style) of `gds`, or a given
    SPICE `netlist` (.subckt `cell`). Pins (clk, d, q) default to the cell.toml's ff group; VDD and
    temperature to the spec corner's (a Liberty's operating conditions may be passed)."""
    c = spec.corner(corner)
    if pins is None:
        df = build.definition(cell)
        clk, d = df["ff"]["clocked_on"], df["ff"]["next_state"]
        pins = (clk, d, df["outputs"][0])
    if netlist is None:
        if gds is None:
            raise IndepError(f"{cell}: give a GDS to extract or a netlist")
        netlist = extract.extract(gds, cell, corner, Path(run_dir) / "extract")
        what = what or f"Magic {c['magic_style']} extraction of {Path(gds).name}"
    return SeqDut(cell, *pins, Path(netlist).resolve(), c["models"], float(vdd if vdd is not None else c["vdd"]),
                  float(temp if temp is not None else c["temp"]), dict(ties or {}),
                  what or f"netlist {Path(netlist).name}")


def schematic(cdl, cell: str, run_dir) -> Path:
    """A CDL schematic (file or text) converted for ngspice (erla.seqsim.cdl_to_spice) into run_dir."""
    text = Path(cdl).read_text() if isinstance(cdl, Path) or "\n" not in str(cdl) else str(cdl)
    out = Path(run_dir) / f"{cell}.cdl.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    if re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\b", text) is None:
        raise IndepError(f"the schematic holds no .SUBCKT {cell}")
    m = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b[^\n]*", text)
    out.write_text(cdl_to_spice(m.group(0)))
    return out


def kit_dut(cell: str, corner: str, run_dir, ties: dict) -> SeqDut:
    """A kit flip-flop from its CDL schematic (read from the kit now), tied pins held."""
    net = schematic(kit.path("stdcell_cdl"), cell, run_dir)
    data = kit_data(cell, corner, ties)
    c = data["cells"][cell]
    outs = [p for p, x in c["pins"].items() if x["direction"] == "output"]
    return dut(cell, corner, run_dir, netlist=net, vdd=data["voltage"], temp=data["temperature"],
               pins=(c["ff"]["clocked_on"], c["ff"]["next_state"], outs[0]), ties=ties,
               what=f"kit CDL schematic of {cell}, " + ", ".join(f"{p}={v}" for p, v in ties.items()))


# ---------------------------------------------------------------- drivers per pin
@dataclass
class PinDrive:
    """A pin's driver at one slew: the kit cell and its tuned capacitor per edge direction."""
    pin: str
    slew: float                 # s
    rise: Tuned
    fall: Tuned

    @property
    def driver(self) -> tuple:
        return self.rise.driver

    def tuned(self, rising: bool) -> Tuned:
        return self.rise if rising else self.fall


class Bench:
    """One DUT's runs, in a run folder; tuned drivers are cached (thread-safe)."""

    def __init__(self, d: SeqDut, run_dir, jobs: int | None = None):
        self.d = d
        self.run_dir = Path(run_dir).resolve()
        self.jobs = workers(jobs)
        self.kit_spice = driver_netlist(self.run_dir)
        self._drives: dict = {}
        self._key_locks: dict = {}
        self._lock = threading.Lock()
        self.runs = 0
        self.stats: dict = {}             # run kind -> (transients, seconds)
        self.reruns: list = []            # (tag, step used, Q's fastest edge, step of the rerun), s
        self.cache: dict = {}             # simulate()'s results, kept for other views of one DUT

    # ---- drivers
    def load(self, pin: str) -> Load:
        o = self.d.d if pin == self.d.clk else self.d.clk
        nets = {pin: "pin_in", o: "p_other"}
        fx = (f"Vhold_other p_other 0 0\n{self.d.xdut(nets[self.d.clk], nets[self.d.d])}\n"
              f"Cload p_out 0 {spice.fmt(spec.conventions()['figure_load'] * 1e-12)}")
        return Load(self.d.netlist, self.d.models, self.d.vdd, self.d.temp, fx, 1,
                    f"{self.d.cell} pin {pin} ({o} held low, {self.d.q} at the figure load)",
                    self.kit_spice)

    def drive(self, pin: str, slew_ns: float) -> PinDrive:
        """The pin's driver at `slew_ns` (tuned with the other input held low), both directions
        on the same kit cell (the stronger of the two found alone; the other direction tuned
        again on it)."""
        key = (pin, round(slew_ns, 9))
        with self._lock:
            lock = self._key_locks.setdefault(key, threading.Lock())
        with lock:                            # one tuning per key, whichever thread asks first
            if key not in self._drives:
                self._drives[key] = self._tune(pin, slew_ns)
        return self._drives[key]

    def _tune(self, pin: str, slew_ns: float) -> PinDrive:
        s = slew_ns * 1e-9
        ld = self.load(pin)
        rd = self.run_dir / "tune" / f"{pin}_{slew_ns:g}"
        r = tune(ld, s, True, rd, "r", marks=True)
        f = tune(ld, s, False, rd, "f", marks=True, guess=r.ctune or None)
        names = [x for x, _, _ in DRIVERS]
        if r.driver != f.driver:
            if r.driver is None or f.driver is None:
                raise IndepError(f"{pin} at {slew_ns} ns: no kit driver for both edges")
            first = max(names.index(r.driver[0]), names.index(f.driver[0]))
            cand = DRIVERS[first:]
            if names.index(r.driver[0]) < first:
                r = tune(ld, s, True, rd, "r2", marks=True, candidates=cand, guess=f.ctune or None)
            else:
                f = tune(ld, s, False, rd, "f2", marks=True, candidates=cand, guess=r.ctune or None)
            if r.driver != f.driver:
                raise IndepError(f"{pin} at {slew_ns} ns: rise {r.driver} and fall {f.driver} differ")
        return PinDrive(pin, s, r, f)

    # ---- transients
    def run(self, plan: "Plan", tag: str, check: bool = True) -> "Wave":
        """Simulate `plan`; the waveforms of the pins, Q and the supply and sense currents. With
        `check`, every driven edge's slew is checked (Plan.check_slews). The max time step is
        ``Plan.tstep``; when Q's fastest complete edge in the run asks for a shorter one
        (``Wave.q_step``), the run is repeated with Q_STEP_RERUN x that step (``Plan.q_step``).
        Each run asks for itself (no step is carried from run to run, so that a result does not
        depend on the order the pool ran them in)."""
        d = self.d
        inputs, vec = plan.deck_inputs(d)
        wave_file = f"{tag}.dat"
        rd = self.run_dir / "runs"
        why = ""
        nudge = q_tries = 0
        while nudge <= NUDGES:
            (rd / wave_file).unlink(missing_ok=True)      # never read a stale run's waveform
            tstop = plan.tstop * (1 + 1e-3 * nudge)
            step = plan.tstep()
            p = dict(d.params(), what=plan.what, kit_spice=str(self.kit_spice),
                     inputs=inputs, xdut=d.xdut("p_clk", "p_d"), cload=spice.fmt(plan.load),
                     wave=wave_file, tstep=spice.fmt(step), tstop=spice.fmt(tstop),
                     vectors=" ".join(vec))
            deck = spice.render(SEQ_BENCH, p)
            t0 = time.monotonic()
            out = spice.run_deck(deck, rd, stem=tag)
            with self._lock:
                self.runs += 1
                n, sec = self.stats.get(tag.split("_")[0], (0, 0.0))
                self.stats[tag.split("_")[0]] = (n + 1, sec + time.monotonic() - t0)
            w = Wave.read(rd / wave_file)
            if "Timestep too small" in out or abs(w.t[-1] - tstop) > 1e-6 * tstop:
                why = f"stopped at {w.t[-1]:.6g} s of {tstop:.6g} s"
                nudge += 1
                continue
            w.plan, w.tstep = plan, step
            ask, edge = w.q_step(d.vdd)
            if ask is not None and step > ask * (1 + 1e-9):
                q_tries += 1
                if q_tries > Q_STEP_TRIES:
                    raise IndepError(f"{tag}: Q's {edge * 1e12:.4g} ps edge still asks for a max "
                                     f"step under {step * 1e12:.4g} ps after {Q_STEP_TRIES} reruns")
                plan.q_step = Q_STEP_RERUN * ask
                with self._lock:
                    self.reruns.append((tag, step, edge, plan.q_step))
                continue
            bad = plan.slew_problems(w) if check else []
            if bad:
                raise IndepError(f"{tag}: " + "; ".join(bad))
            return w
        raise IndepError(f"{tag}: ngspice {why} after {NUDGES + 1} runs")


@dataclass
class Edge:
    pin: str
    t50: float          # s: wanted 50 % crossing at the pin
    rising: bool


class Plan:
    """A transient's stimulus: each driven pin's slew and edges (by their 50 % time at the pin),
    held pins' levels, the Q load; ``deck_inputs`` turns it into source, driver and switch lines."""

    def __init__(self, what: str, bench: Bench, slews: dict, init: dict, load_pf: float):
        self.what = what
        self.vdd = bench.d.vdd
        self.drv = {p: bench.drive(p, s) for p, s in slews.items()}
        self.init = dict(init)              # pin -> 0/1 at t = 0 (every input)
        self.load = load_pf * 1e-12
        self.edges: list[Edge] = []
        self.tstop = 0.0
        self.d = bench.d
        self.kit_spice = bench.kit_spice
        self.q_step: float | None = None     # s: the max step Q's edges asked for (Bench.run)

    def tstep(self) -> float:
        """Max time step: TSTEP_MIN, or the slowest driven slew / TSTEP_PER_SLEW if longer; but
        no more than ``q_step`` when Q's edges asked for one."""
        s = max(TSTEP_MIN, max((x.slew for x in self.drv.values()), default=0.0) / TSTEP_PER_SLEW)
        return s if self.q_step is None else min(s, self.q_step)

    def lead(self) -> float:
        """The earliest 50 % time an edge may have (its ramp then starts at T0)."""
        return T0 + max((max(x.rise.t_half, x.fall.t_half) for x in self.drv.values()), default=0.0)

    def edge(self, pin: str, t50: float, rising: bool) -> Edge:
        e = Edge(pin, t50, rising)
        self.edges.append(e)
        return e

    def rest(self, e: Edge) -> float:
        """Time (s) from edge `e`'s 50 % point until its pin rests (within EDGE_NEAR of the rail,
        by the tuning run, plus REST)."""
        t = self.drv[e.pin].tuned(e.rising)
        return t.t_end - t.t_half + REST

    def after(self, e: Edge, pin: str, rising: bool, extra: float = 0.0) -> float:
        """The 50 % time of an edge of `pin` whose driver ramp starts `extra` s after edge `e`
        rests: every input is then quiet when a ramp starts, so a window from one ramp start to
        the next holds one whole edge."""
        return e.t50 + self.rest(e) + extra + self.drv[pin].tuned(rising).t_half

    def ramp_start(self, e: Edge) -> float:
        return e.t50 - self.drv[e.pin].tuned(e.rising).t_half

    def pin_edges(self, pin: str) -> list[Edge]:
        return sorted((e for e in self.edges if e.pin == pin), key=lambda e: e.t50)

    def deck_inputs(self, d: SeqDut) -> tuple[str, list[str]]:
        net = {d.clk: "p_clk", d.d: "p_d"}
        lines, vec = [], ["v(p_clk)", "v(p_d)", "v(p_out)", "i(Vdut_vdd)", "i(Vdut_vss)"]
        for pin in (d.clk, d.d):
            es = self.pin_edges(pin)
            lv = self.init[pin]
            if pin not in self.drv or not es:
                if es:
                    raise IndepError(f"{self.what}: {pin} has edges but no driver")
                lines.append(f"Vhold_{pin} {net[pin]} 0 {spice.fmt(lv * self.vdd)}")
                continue
            pd = self.drv[pin]
            inv = pd.driver is not None and pd.driver[2]
            pts = [(0.0, (1 - lv if inv else lv) * self.vdd)]
            switch = []
            prev, ramp_end = None, 0.0
            for e in es:
                if e.rising == bool(lv):
                    raise IndepError(f"{self.what}: {pin} edge at {e.t50:.4g} s does not change its level")
                t0 = self.ramp_start(e)
                if t0 < T0 * 0.999 or t0 <= ramp_end:
                    raise IndepError(f"{self.what}: {pin} edge at {e.t50 * 1e9:.4f} ns: its ramp "
                                     "would start before the previous one ended")
                if prev is not None:                 # switch the capacitors between the edges
                    switch.append((0.5 * (prev.t50 + e.t50), e.rising))
                up = (not e.rising) if inv else e.rising
                ramp_end = t0 + ramp_time(pd.slew)
                pts += [(t0, (0 if up else 1) * self.vdd), (ramp_end, (1 if up else 0) * self.vdd)]
                lv = int(e.rising)
                prev = e
            pwl = "PWL(" + " ".join(f"{spice.fmt(t)} {spice.fmt(v)}" for t, v in pts) + ")"
            cr, cf = pd.rise.ctune, pd.fall.ctune
            on0 = 1 if es[0].rising else 0
            ctl = [(0.0, on0)]
            for t, r in switch:
                ctl += [(t, 1 - int(r)), (t + SWITCH_TIME, int(r))]
            ctl_pwl = "PWL(" + " ".join(f"{spice.fmt(t)} {v}" for t, v in ctl) + ")"
            drv = pd.driver
            if drv is None:
                src = f"Vramp_{pin} drv_{pin} 0 {pwl}"
            else:
                src = (f"Vramp_{pin} ramp_{pin} 0 {pwl}\n" + extract.instance_line(
                    f"Xdrv_{pin}", self.kit_spice, drv[0],
                    {"A": f"ramp_{pin}", drv[1]: f"drv_{pin}", "VDD": "bvdd", "VSS": "0"}))
            lines += [f"* {pin}: {drv[0] if drv else 'ideal ramp'}, Cr {cr:.5g} F (rising edges), "
                      f"Cf {cf:.5g} F (falling edges), slew {pd.slew:.5g} s", src,
                      f"Von_r_{pin} on_r_{pin} 0 {ctl_pwl}",
                      f"Bon_f_{pin} on_f_{pin} 0 V=1-v(on_r_{pin})",
                      f"Cr_{pin} cr_{pin} 0 {spice.fmt(cr)}",
                      f"Sr_{pin} drv_{pin} cr_{pin} on_r_{pin} 0 indep_sw",
                      f"Srp_{pin} cr_{pin} 0 on_f_{pin} 0 indep_sw",
                      f"Cf_{pin} cf_{pin} 0 {spice.fmt(cf)}",
                      f"Sf_{pin} drv_{pin} cf_{pin} on_f_{pin} 0 indep_sw",
                      f"Sfp_{pin} cf_{pin} bpark on_r_{pin} 0 indep_sw",
                      f"Vsense_{pin} drv_{pin} {net[pin]} 0"]
            vec.append(f"i(Vsense_{pin})")
        return "\n".join(lines), vec

    def slew_problems(self, w: "Wave") -> list[str]:
        """Every driven edge whose measured 20-80 % slew is not within SLEW_CHECK of its target."""
        bad = []
        for pin, pd in self.drv.items():
            for e in self.pin_edges(pin):
                got = w.slew(w.pin(pin, self.d), e.rising, self.ramp_start(e))
                if got is None or abs(got - pd.slew) > SLEW_CHECK * pd.slew:
                    bad.append(f"{pin} edge at {e.t50 * 1e9:.4f} ns has slew {got} s, target {pd.slew} s")
        return bad


# ---------------------------------------------------------------- waveforms
class Wave:
    """One run's waveforms (SI units) and the measures taken on them."""

    def __init__(self, t, cols: dict):
        self.t = t
        self.cols = cols
        self.plan: Plan | None = None
        self.tstep: float | None = None     # s: the run's max time step

    @classmethod
    def read(cls, path) -> "Wave":
        path = Path(path)
        if not path.is_file():
            raise IndepError(f"ngspice wrote no waveform {path}")
        with open(path) as f:
            head = f.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        if data.shape[0] < 2:
            raise IndepError(f"{path}: no data")
        cols = {}
        for k, name in enumerate(head):
            cols.setdefault(name.lower(), data[:, k])
        return cls(cols["time"], cols)

    def v(self, node: str) -> np.ndarray:
        return self.cols[f"v({node})"] if f"v({node})" in self.cols else self.cols[node]

    def i(self, src: str) -> np.ndarray:
        return self.cols[f"i({src.lower()})"]

    def pin(self, pin: str, d: SeqDut) -> np.ndarray:
        return self.v({d.clk: "p_clk", d.d: "p_d"}[pin])

    def cross(self, y, level: float, rising: bool, after: float = 0.0) -> float | None:
        """First time after `after` that y crosses `level` in the given direction (linear)."""
        k0 = np.searchsorted(self.t, after)
        a = y[k0:] - level
        if not rising:
            a = -a
        idx = np.nonzero((a[:-1] < 0) & (a[1:] >= 0))[0]
        if not len(idx):
            return None
        k = k0 + idx[0]
        t0, t1, y0, y1 = self.t[k], self.t[k + 1], y[k], y[k + 1]
        return float(t0 + (level - y0) * (t1 - t0) / (y1 - y0))

    def slew(self, y, rising: bool, after: float) -> float | None:
        conv = spec.conventions()
        vdd = self.plan.vdd if self.plan else None
        vdd = vdd or float(np.max(y))
        lo, hi = conv["slew_lower"] * vdd, conv["slew_upper"] * vdd
        a = self.cross(y, lo if rising else hi, rising, after)
        if a is None:
            return None
        b = self.cross(y, hi if rising else lo, rising, a)
        return None if b is None else b - a

    def _crossings(self, y, level: float) -> list[tuple[float, bool]]:
        """Every crossing of `level` by y: (time, rising), as ``cross`` finds them."""
        a = y - level
        up = np.nonzero((a[:-1] < 0) & (a[1:] >= 0))[0]
        dn = np.nonzero((a[:-1] > 0) & (a[1:] <= 0))[0]
        out = []
        for idx, rising in ((up, True), (dn, False)):
            t0, t1, y0, y1 = self.t[idx], self.t[idx + 1], y[idx], y[idx + 1]
            out += [(float(t), rising) for t in t0 + (level - y0) * (t1 - t0) / (y1 - y0)]
        return sorted(out)

    def edges(self, y, vdd: float) -> list[tuple[bool, float, float]]:
        """Every complete 20-80 % edge of y: (rising, its start, its 20-80 % time), s. An edge
        counts from its last crossing of the first threshold to the crossing of the second; a
        move that turns back before the second threshold is no edge."""
        conv = spec.conventions()
        lo, hi = conv["slew_lower"] * vdd, conv["slew_upper"] * vdd
        ev = sorted([(t, r, "lo") for t, r in self._crossings(y, lo)]
                    + [(t, r, "hi") for t, r in self._crossings(y, hi)])
        out, start = [], {True: None, False: None}
        for t, r, lv in ev:
            start[not r] = None                 # a move the other way has turned back
            if (lv == "lo") == r:               # the threshold an edge of this direction meets first
                start[r] = t
            else:
                if start[r] is not None:
                    out.append((r, start[r], t - start[r]))
                start[r] = None
        return out

    def q_step(self, vdd: float) -> tuple[float | None, float | None]:
        """(the max step Q's fastest complete 20-80 % edge asks for, that edge), s; (None, None)
        when Q made no complete edge."""
        e = [x for _, _, x in self.edges(self.v("p_out"), vdd)]
        return (None, None) if not e else (min(e) / Q_STEP_PER_SLEW, min(e))

    def at(self, y, t: float) -> float:
        return float(np.interp(t, self.t, y))

    def integ(self, y, t0: float, t1: float) -> float:
        """Trapezoid integral of y over [t0, t1] (the solver's own points, ends interpolated)."""
        k = (self.t > t0) & (self.t < t1)
        tt = np.concatenate(([t0], self.t[k], [t1]))
        yy = np.concatenate(([self.at(y, t0)], y[k], [self.at(y, t1)]))
        return float(np.trapezoid(yy, tt))

    def energy(self, t0: float, t1: float, vdd: float, load: float) -> float:
        """Internal energy (J) over [t0, t1]: 1/2 VDD (Q_VDD + Q_VSS) - 1/2 C_L VDD |dV_Q|."""
        q_vdd = -self.integ(self.i("Vdut_vdd"), t0, t1)
        q_vss = self.integ(self.i("Vdut_vss"), t0, t1)
        q = self.v("p_out")
        dv = self.at(q, t1) - self.at(q, t0)
        return 0.5 * vdd * (q_vdd + q_vss) - 0.5 * load * vdd * abs(dv)


# ---------------------------------------------------------------- timeline helpers
def constraint_load() -> float:
    """pF: Q's load in the setup, hold and min-pulse-width runs: the middle point of the spec's
    load index (0.0648 pF). SPEC S-5 names no load for them, yet the push-out allowed (10 % of
    CLK->Q) grows with it; the characterizer states this one (its docstring), so the numbers
    compared mean the same thing. The runs' settled CLK->Q is reported with every value."""
    loads = spec.conventions()["index_loads"]
    return loads[len(loads) // 2]


def qtime(load_pf: float) -> float:
    """Time (s) given to Q (and the inner nodes) after a CLK edge rests before the next input
    edge (checked in every run: Q within SETTLE_TOL / CAPTURE_TOL of its rail)."""
    return Q_SETTLE + Q_SETTLE_PER_PF * load_pf


def _half(vdd: float) -> float:
    return spec.conventions()["delay_threshold"] * vdd


def capture(w: Wave, d: SeqDut, clk_edge: Edge, value: int, t_end: float) -> dict:
    """How Q answered the CLK rising edge that should capture `value`: ok (Q crossed 50 % that
    way after the CLK 50 % point, never crossed back, ended within CAPTURE_TOL of the rail),
    clkq (s) or None, t_clk50."""
    vdd, q = d.vdd, w.v("p_out")
    t_clk = w.cross(w.pin(d.clk, d), _half(vdd), True, w.plan.ramp_start(clk_edge))
    if t_clk is None:
        raise IndepError(f"{w.plan.what}: CLK never rose near {clk_edge.t50:.4g} s")
    rising = bool(value)
    t_q = w.cross(q, _half(vdd), rising, t_clk)
    back = None if t_q is None else w.cross(q, _half(vdd), not rising, t_q)
    end_ok = abs(w.at(q, t_end) - value * vdd) <= CAPTURE_TOL * vdd
    ok = t_q is not None and t_q <= t_end and (back is None or back > t_end) and end_ok
    return {"ok": ok, "clkq": (t_q - t_clk) if t_q is not None and t_q <= t_end else None,
            "t_clk": t_clk, "t_q": t_q}




# ---------------------------------------------------------------- the runs
def run_clkq(b: Bench, slew_ns: float, load_pf: float) -> dict:
    """cell_rise/fall, rise/fall_transition (ns) and Q.rise/fall_power (pJ) at (CLK slew ns,
    load pF): D (same slew) set long before each of three CLK rising edges capturing 0, 1, 0;
    and max_step (ns), the max time step of the run measured (Q's edges included: Bench.run)."""
    d = b.d
    p = Plan(f"CLK->Q at CLK slew {slew_ns} ns, load {load_pf} pF", b, {d.clk: slew_ns, d.d: slew_ns},
             {d.clk: 0, d.d: 0}, load_pf)
    qt = qtime(load_pf)
    r0 = p.edge(d.clk, p.lead(), True)
    prev = p.edge(d.clk, p.after(r0, d.clk, False, qt), False)
    caps = []
    for val in (1, 0):
        de = p.edge(d.d, p.after(prev, d.d, bool(val)), bool(val))
        rise = p.edge(d.clk, p.after(de, d.clk, True, FAR), True)
        prev = p.edge(d.clk, p.after(rise, d.clk, False, qt), False)
        caps.append((rise, prev, val))
    p.tstop = prev.t50 + p.rest(prev)
    w = b.run(p, f"clkq_s{slew_ns:g}_l{load_pf:g}")
    out = {}
    for rise, fall, val in caps:
        t0, t1 = p.ramp_start(rise), p.ramp_start(fall)
        c = capture(w, d, rise, val, t1)
        if not c["ok"]:
            raise IndepError(f"{p.what}: Q did not capture {val} ({c})")
        if abs(w.at(w.v("p_out"), t1) - val * d.vdd) > SETTLE_TOL * d.vdd:
            raise IndepError(f"{p.what}: Q not within {SETTLE_TOL:.1%} of its rail before CLK falls")
        kind = "rise" if val else "fall"
        out[f"cell_{kind}"] = c["clkq"] * 1e9
        out[f"{kind}_transition"] = w.slew(w.v("p_out"), bool(val), c["t_clk"]) * 1e9
        out[f"Q.{kind}_power"] = w.energy(t0, t1, d.vdd, p.load) * 1e12
    out["max_step"] = w.tstep * 1e9               # ns: the run's max time step (Bench.run)
    return out


def constraint_plan(b: Bench, kind: str, d_rising: bool, dslew: float, cslew: float,
                    offset: float | None) -> tuple[Plan, Edge, int, float, Edge | None]:
    """One setup or hold trial: (plan, the measured CLK edge, the value it must capture, the end
    of the check window, the D edge of the entry). CLK starts low; a first rising edge stores a
    value, CLK falls, then:
    setup: the stored value is D's level before its edge; D moves `offset` s (50 % to 50 %) before
    the measured CLK edge (None: long before, FAR), which must capture D's new level.
    hold: the stored value is D's level after its edge; D moves to the opposite level long before
    the measured edge, which must capture that, and moves back `offset` s after it (None: never)."""
    d = b.d
    fig_load = constraint_load()
    qt = qtime(fig_load)
    before = 0 if d_rising else 1                    # D's level before the edge of the entry
    stored = before if kind == "setup" else 1 - before
    p = Plan(f"{kind} D {'rise' if d_rising else 'fall'} at D slew {dslew} ns, CLK slew {cslew} ns, "
             f"offset {'none' if offset is None else f'{offset * 1e12:.3f} ps'}", b,
             {d.clk: cslew, d.d: dslew}, {d.clk: 0, d.d: stored}, fig_load)
    r0 = p.edge(d.clk, p.lead(), True)
    f0 = p.edge(d.clk, p.after(r0, d.clk, False, qt), False)
    de = None
    if kind == "setup":
        value = 1 - before
        if offset is None:
            de = p.edge(d.d, p.after(f0, d.d, d_rising), d_rising)
            t_c = p.after(de, d.clk, True, FAR)
        else:
            t_c = max(p.after(f0, d.clk, True), p.after(f0, d.d, d_rising) + offset)
            de = p.edge(d.d, t_c - offset, d_rising)
    else:
        value = before
        d0 = p.edge(d.d, p.after(f0, d.d, not d_rising), not d_rising)
        t_c = p.after(d0, d.clk, True, FAR)
        if offset is not None:
            t_c = max(t_c, p.after(d0, d.d, d_rising) - offset)
            de = p.edge(d.d, t_c + offset, d_rising)
    ce = p.edge(d.clk, t_c, True)
    last = max((ce, de) if de is not None else (ce,), key=lambda e: e.t50 + p.rest(e))
    t_end = last.t50 + p.rest(last) + qt
    p.tstop = t_end + REST
    return p, ce, value, t_end, de


def settled(b: Bench, value: int, dslew: float, cslew: float) -> dict:
    """The settled capture of `value` at (D slew, CLK slew) ns: stored the opposite, D at `value`
    long before the CLK edge (FAR), Q at the constraint load; the reference of every setup, hold
    and min-pulse-width search there (a hold's D never moving back, and a long pulse, are this
    same run). Cached on the bench, one run per key whichever search asks first."""
    key = ("settled", value, round(dslew, 9), round(cslew, 9))
    with b._lock:
        lock = b._key_locks.setdefault(key, threading.Lock())
    with lock:
        if key not in b.cache:
            p, ce, val, t_end, _ = constraint_plan(b, "setup", bool(value), dslew, cslew, None)
            ref = trial(b, p, ce, val, t_end, f"settled_{value}_d{dslew:g}_c{cslew:g}")
            if not ref["ok"]:
                raise IndepError(f"{p.what}: the settled run does not capture {val} ({ref})")
            b.cache[key] = ref
    return b.cache[key]


def trial(b: Bench, plan: Plan, ce: Edge, value: int, t_end: float, tag: str, d_edge: Edge | None = None) -> dict:
    """Run a trial; capture() of the measured CLK edge, plus the 50 % time of `d_edge` (t_d)."""
    w = b.run(plan, tag)
    c = capture(w, b.d, ce, value, t_end)
    c["t_d"] = None
    if d_edge is not None:
        c["t_d"] = w.cross(w.pin(b.d.d, b.d), _half(b.d.vdd), d_edge.rising, plan.ramp_start(d_edge))
    return c


def boundary(run, guess_fail: float, guess_pass: float, ref: float, tag: str,
             step: float = 10e-12) -> dict:
    """The smallest x at which run(x) passes, to RESOLUTION (run: x -> a capture() dict, with
    "rail": False when the trial's pulse did not reach the rail; passing, the S-5 criterion, is
    monotone: fail below, pass above).

    1. Bracket: the pass guess is moved up by `step`, then twice that, and so on, until it
       passes; the fail guess down likewise until it fails.
    2. Narrow: near the boundary the push-out p(x) = CLK->Q(x) / ref - 1 grows about
       exponentially as x shrinks, so while both ends of the bracket captured with a push-out
       above PUSH_MIN, the next x is the secant root of ln(p / PUSH_OUT), aimed 0.45 RESOLUTION
       past it (to the other side than the last trial), so that the bracket closes from both
       sides; otherwise halving.
    Returns {"x", "run" (the passing end's run), "fail" (the failing end's run), "trials", "log"}."""
    lim = 1 + PUSH_OUT
    n = [0]
    log = []

    def g(x):
        n[0] += 1
        if n[0] > SEARCH_STEPS:
            raise IndepError(f"{tag}: no boundary within {SEARCH_STEPS} trials: {log}")
        r = run(x)
        r["x"] = x
        good = r["ok"] and r.get("rail", True)
        r["pass"] = bool(good and r["clkq"] <= lim * ref)
        p = r["clkq"] / ref - 1 if good else None
        r["h"] = math.log(p / PUSH_OUT) if p is not None and p > PUSH_MIN else None
        log.append((round(x * 1e12, 3), bool(r["ok"]), r.get("rail"),
                    None if r["clkq"] is None else round(r["clkq"] / ref, 4)))
        return r

    lo, hi = guess_fail, guess_pass
    rhi = g(hi)
    rlo = None
    while not rhi["pass"]:
        lo, rlo = hi, rhi
        hi += step
        step *= 2
        rhi = g(hi)
    if rlo is None:
        rlo = g(lo)
        while rlo["pass"]:
            hi, rhi = lo, rlo
            lo -= step
            step *= 2
            rlo = g(lo)
    last_pass = True
    while hi - lo > RESOLUTION:
        hl, hh = rlo["h"], rhi["h"]
        if hl is not None and hh is not None and hl > 0 > hh:
            x = hi - hh * (hi - lo) / (hh - hl) + (-0.45 if last_pass else 0.45) * RESOLUTION
            x = min(max(x, lo + 0.1 * RESOLUTION), hi - 0.1 * RESOLUTION)
        else:
            x = 0.5 * (lo + hi)
        r = g(x)
        last_pass = r["pass"]
        if r["pass"]:
            hi, rhi = x, r
        else:
            lo, rlo = x, r
    return {"x": hi, "run": rhi, "fail": rlo, "trials": n[0], "log": log}


def run_constraint(b: Bench, kind: str, d_rising: bool, dslew: float, cslew: float) -> dict:
    """setup or hold (ns) for D rising (rise_constraint) or falling (fall_constraint) at
    (D slew, CLK slew) ns, by ``boundary`` on the scheduled offset; the value is the offset
    measured in the passing run at the bracket's end."""
    tag = f"{kind}_{'r' if d_rising else 'f'}_d{dslew:g}_c{cslew:g}"
    ref = settled(b, int(d_rising) if kind == "setup" else int(not d_rising), dslew, cslew)
    k = [0]

    def run(x):
        k[0] += 1
        pl, e, v, te, de = constraint_plan(b, kind, d_rising, dslew, cslew, x)
        r = trial(b, pl, e, v, te, f"{tag}_{k[0]}", de)
        r["offset"] = r["t_clk"] - r["t_d"] if kind == "setup" else r["t_d"] - r["t_clk"]
        return r

    rc, rd = ramp_time(cslew * 1e-9), ramp_time(dslew * 1e-9)
    res = boundary(run, -0.05 * (rc + rd) - 50e-12, 0.05 * (rc + rd) + 150e-12, ref["clkq"], tag,
                   step=0.05 * (rc + rd) + 50e-12)
    return {"value": res["run"]["offset"] * 1e9, "scheduled": res["x"] * 1e9,
            "settled_clkq": ref["clkq"] * 1e9, "clkq": res["run"]["clkq"] * 1e9,
            "trials": res["trials"], "log": res["log"]}


def mpw_plan(b: Bench, high: bool, slew_ns: float, width: float,
             value: int) -> tuple[Plan, Edge, int, float]:
    """One min-pulse-width trial (width s, 50 % -> 50 %) that must capture `value`.
    CLK starts low, D at the same slew. high: a first CLK edge stores the opposite value, D moves
    to `value` long before the pulse, the CLK pulse high must capture it (measured edge: its
    rising edge). low: a first edge stores the opposite and CLK stays high, D moves to `value`
    long before CLK falls, the CLK low pulse's closing rising edge must capture it."""
    d = b.d
    load = constraint_load()
    qt = qtime(load)
    p = Plan(f"min pulse width {'high' if high else 'low'} capturing {value} at CLK slew {slew_ns} ns, "
             f"width {width * 1e12:.3f} ps", b,
             {d.clk: slew_ns, d.d: slew_ns}, {d.clk: 0, d.d: 1 - value}, load)
    r0 = p.edge(d.clk, p.lead(), True)
    if high:
        f0 = p.edge(d.clk, p.after(r0, d.clk, False, qt), False)
        de = p.edge(d.d, p.after(f0, d.d, bool(value)), bool(value))
        first = ce = p.edge(d.clk, p.after(de, d.clk, True, FAR), True)
    else:
        de = p.edge(d.d, p.after(r0, d.d, bool(value), qt), bool(value))
        first = p.edge(d.clk, p.after(de, d.clk, False, FAR), False)
    second = p.edge(d.clk, first.t50 + width, not high)
    if not high:
        ce = second
    t_end = second.t50 + p.rest(second) + qt
    p.tstop = t_end + REST
    return p, ce, value, t_end


def run_mpw(b: Bench, high: bool, slew_ns: float, value: int = 1) -> dict:
    """Min pulse width high (rise_constraint) or low (fall_constraint), ns, at CLK slew (ns), by
    ``boundary`` on the scheduled width; the value is the width (50 % -> 50 %) measured in the
    passing run. A trial passes only if the pulse is wide enough ("rail"): its measured width is
    at least one full linear edge of the slew (``ramp_time``); "floor" says whether that, not
    the capture, set the value (the failing end of the final bracket was too narrow). The first
    guess is the width at which the driver's input ramps abut."""
    d = b.d
    tag = f"mpw_{'high' if high else 'low'}{value}_s{slew_ns:g}"
    pd = b.drive(d.clk, slew_ns)
    first, second = (pd.rise, pd.fall) if high else (pd.fall, pd.rise)
    guess = ramp_time(pd.slew) + second.t_half - first.t_half      # the driver's ramps abut
    ref = settled(b, value, slew_ns, slew_ns)
    k = [0]

    def run(x):
        k[0] += 1
        if x < guess:                                     # the driver's ramps would overlap:
            return {"ok": False, "rail": False, "clkq": None, "width": x}   # the pin cannot reach the rail
        pl, e, v, te = mpw_plan(b, high, slew_ns, x, value)
        w = b.run(pl, f"{tag}_{k[0]}", check=False)      # a pulse short of the rail has no slew
        ck = w.pin(d.clk, d)
        e1, e2 = pl.pin_edges(d.clk)[-2:]
        t1 = w.cross(ck, _half(d.vdd), e1.rising, pl.ramp_start(e1))
        t2 = None if t1 is None else w.cross(ck, _half(d.vdd), e2.rising, max(t1, pl.ramp_start(e2)))
        if t2 is None:                                    # the pulse never crossed 50 %
            return {"ok": False, "rail": False, "clkq": None, "width": x}
        r = capture(w, d, e, v, te)
        r["width"] = t2 - t1
        r["rail"] = r["width"] >= ramp_time(pd.slew)          # at least one full edge wide
        return r

    res = boundary(run, guess - RESOLUTION, guess + 4e-12, ref["clkq"], tag, step=50e-12)
    floor = not res["fail"]["rail"]
    return {"value": res["run"]["width"] * 1e9, "scheduled": res["x"] * 1e9, "floor": floor,
            "settled_clkq": ref["clkq"] * 1e9, "clkq": res["run"]["clkq"] * 1e9,
            "trials": res["trials"], "log": res["log"], "guess": guess * 1e9}


def _cap(w: Wave, b: Bench, plan: Plan, e: Edge) -> float:
    """Pin capacitance (pF) of one edge: charge through the pin's sense source from the ramp
    start to the pin's 50 % point, over VDD/2."""
    d = b.d
    t0 = plan.ramp_start(e)
    t50 = w.cross(w.pin(e.pin, d), _half(d.vdd), e.rising, t0)
    q = w.integ(w.i(f"Vsense_{e.pin}"), t0, t50)
    return abs(q) / (0.5 * d.vdd) * 1e12


def _pin_edges(b: Bench, p: Plan, r: Edge, f: Edge, q_level: int, tag: str) -> dict:
    """Run a pin-power plan whose measured edges are `r` (rising) then `f` (falling) of one pin:
    rise/fall_power (pJ) over the windows [ramp start of r, ramp start of f], [ramp start of f,
    end of the run], and the pin's rise/fall_capacitance (pF); Q must stay at `q_level`."""
    d = b.d
    w = b.run(p, tag)
    t_r, t_f = p.ramp_start(r), p.ramp_start(f)
    q = w.v("p_out")
    k = (w.t >= t_r) & (w.t <= p.tstop)
    dev = float(np.max(np.abs(q[k] - q_level * d.vdd)))
    if dev > CAPTURE_TOL * d.vdd:
        raise IndepError(f"{p.what}: Q moved {dev:.3f} V off {q_level} in a window where it must not switch")
    return {"rise_power": w.energy(t_r, t_f, d.vdd, p.load) * 1e12,
            "fall_power": w.energy(t_f, p.tstop, d.vdd, p.load) * 1e12,
            "rise_capacitance": _cap(w, b, p, r), "fall_capacitance": _cap(w, b, p, f)}


def run_clk_power(b: Bench, level: int, slew_ns: float) -> dict:
    """CLK internal power (pJ) with D = Q = `level` (when "D&Q" / "!D&!Q") at CLK slew (ns):
    D held; a first CLK edge stores D; the second rising edge and its falling edge are measured.
    Also the CLK pin capacitance of those two edges."""
    d = b.d
    fig_load = spec.conventions()["figure_load"]
    qt = qtime(fig_load)
    p = Plan(f"CLK power, D = Q = {level}, CLK slew {slew_ns} ns", b, {d.clk: slew_ns},
             {d.clk: 0, d.d: level}, fig_load)
    r0 = p.edge(d.clk, p.lead(), True)
    f0 = p.edge(d.clk, p.after(r0, d.clk, False, qt), False)
    r = p.edge(d.clk, p.after(f0, d.clk, True, qt), True)
    f = p.edge(d.clk, p.after(r, d.clk, False, qt), False)
    p.tstop = f.t50 + p.rest(f) + qt
    return _pin_edges(b, p, r, f, level, f"clkpow_{level}_s{slew_ns:g}")


def run_d_power(b: Bench, clk_level: int, slew_ns: float) -> dict:
    """D internal power (pJ) with CLK held at `clk_level` (when "CLK" / "!CLK") at D slew (ns):
    a first CLK edge (same slew) stores 0 (CLK then stays high, or falls); D rises, then falls;
    both measured. Also the D pin capacitance of those two edges."""
    d = b.d
    fig_load = spec.conventions()["figure_load"]
    qt = qtime(fig_load)
    p = Plan(f"D power, CLK = {clk_level}, D slew {slew_ns} ns", b, {d.clk: slew_ns, d.d: slew_ns},
             {d.clk: 0, d.d: 0}, fig_load)
    last = p.edge(d.clk, p.lead(), True)
    if not clk_level:
        last = p.edge(d.clk, p.after(last, d.clk, False, qt), False)
    r = p.edge(d.d, p.after(last, d.d, True, qt), True)
    f = p.edge(d.d, p.after(r, d.d, False, qt), False)
    p.tstop = f.t50 + p.rest(f) + qt
    return _pin_edges(b, p, r, f, 0, f"dpow_{clk_level}_s{slew_ns:g}")


# ---------------------------------------------------------------- leakage
STATE_EDGE = 50e-12         # s: 0-100 % time of the ideal ramps that clock a state in


def _ideal_pwl(v0: int, events, vdd: float) -> str:
    pts, lv = [(0.0, v0 * vdd)], v0
    for t, v in events:
        pts += [(t, lv * vdd), (t + STATE_EDGE, v * vdd)]
        lv = v
    return "PWL(" + " ".join(f"{spice.fmt(t)} {spice.fmt(v)}" for t, v in pts) + ")"


def leakage_state(b: Bench, state: tuple) -> dict:
    """Leakage (pW) of one (CLK, D, Q) state: settle transient -> .nodeset -> .op."""
    d = b.d
    c, dv, q = state
    name = f"{'' if c else '!'}{d.clk}&{'' if dv else '!'}{d.d}&{'' if q else '!'}{d.q}"
    rd = b.run_dir / "leak"
    # clock Q = q in (D = q, CLK rises at 0.5 ns), then move CLK and D to the state and hold
    ck, dd = [(0.5e-9, 1)], []
    if c:
        dd.append((1.5e-9, dv)) if dv != q else None
    else:
        ck.append((1.5e-9, 0))
        dd.append((2.0e-9, dv)) if dv != q else None
    tstop = 2.5e-9 + SETTLE_STATE
    src = (f"Vhold_clk p_clk 0 {_ideal_pwl(0, ck, d.vdd)}\n"
           f"Vhold_d p_d 0 {_ideal_pwl(q, dd, d.vdd)}")
    tag = "state_" + "".join(map(str, state))
    p = dict(d.params(), sources=src, xdut=d.xdut("p_clk", "p_d"), wave=f"{tag}.dat",
             tstep=spice.fmt(TSTEP_MIN),        # tstop, then tstart (only the end is saved) and tmax
             tstop=f"{spice.fmt(tstop)} {spice.fmt(tstop - 20e-12)} {spice.fmt(TSTEP_MIN)}",
             vectors="all")
    p["xdut"] += "\nCload p_out 0 1e-15"
    (rd / f"{tag}.dat").unlink(missing_ok=True)
    spice.run_deck(spice.render(SETTLE_BENCH, p), rd, stem=tag)
    w = Wave.read(rd / f"{tag}.dat")
    if abs(w.t[-1] - tstop) > 1e-6 * tstop:
        raise IndepError(f"{tag}: the settle transient stopped at {w.t[-1]} s")
    nodes = {k[len("xdut."):]: float(v[-1]) for k, v in w.cols.items()
             if k.startswith("xdut.") and k.count(".") == 1}
    nodes = {k: v for k, v in nodes.items() if "#branch" not in k}
    if not nodes:
        raise IndepError(f"{tag}: no internal node of the cell in the settle transient")
    nodeset = ".nodeset " + " ".join(f"v(xdut.{k})={spice.fmt(v)}" for k, v in sorted(nodes.items()))
    nodeset += f" v(p_out)={spice.fmt(float(w.v('p_out')[-1]))}"
    prints = "\n".join(f"let {k} = {e}\nprint {k}" for k, e in
                       (("i_vdd", "i(Vdut_vdd)"), ("i_clk", "i(Vhold_clk)"), ("i_d", "i(Vhold_d)"),
                        ("v_out", "v(p_out)")))
    vc, vd = c * d.vdd, dv * d.vdd
    op = dict(d.params(), state=name, sources=f"Vhold_clk p_clk 0 {spice.fmt(vc)}\n"
                                               f"Vhold_d p_d 0 {spice.fmt(vd)}",
              xdut=d.xdut("p_clk", "p_d"), nodeset=nodeset, prints=prints)
    out = spice.run_deck(spice.render(OP_BENCH, op), rd, stem=f"op_{tag}")
    m = spice.parse(out, ["i_vdd", "i_clk", "i_d", "v_out"])
    power = d.vdd * -m["i_vdd"] + vc * -m["i_clk"] + vd * -m["i_d"]
    return {"state": state, "when": name, "power": power * 1e12, "q": int(m["v_out"] > d.vdd / 2),
            "v_q": m["v_out"], "q_settle": float(w.v("p_out")[-1])}


# ---------------------------------------------------------------- everything
KINDS = ("clkq", "setup", "hold", "mpw", "clk_power", "d_power", "leakage")


def _needs(b: Bench, parts: set, roles) -> list:
    """(pin, slew ns) of every driver the parts use."""
    pts, d = points(roles), b.d
    needs = []
    if "clkq" in parts:
        needs += [(p, s) for s, _ in pts["clkq"].values() for p in (d.clk, d.d)]
    if parts & {"setup", "hold"}:
        needs += [(p, s) for ds, cs in pts["constraint"].values() for p, s in ((d.d, ds), (d.clk, cs))]
    if "mpw" in parts:
        needs += [(p, s) for s in pts["mpw"].values() for p in (d.clk, d.d)]
    if "clk_power" in parts:
        needs += [(d.clk, s) for s in pts["passive"].values()]
    if "d_power" in parts:
        needs += [(p, s) for s in pts["passive"].values() for p in (d.clk, d.d)]
    return sorted(set(needs))


def _jobs(b: Bench, parts: set, roles) -> list:
    """(result path, function, args) of every run the parts need, not yet in b.cache."""
    pts = points(roles)
    jobs = []
    if "clkq" in parts:
        for role, (s, ld) in pts["clkq"].items():
            jobs.append((("clkq", role), run_clkq, (b, s, ld)))
    for kind in ("setup", "hold"):
        if kind in parts:
            for role, (ds, cs) in pts["constraint"].items():
                for g, rising in (("rise_constraint", True), ("fall_constraint", False)):
                    jobs.append(((kind, role, g), run_constraint, (b, kind, rising, ds, cs)))
    if "mpw" in parts:
        for role, s in pts["mpw"].items():
            for g, high in (("rise_constraint", True), ("fall_constraint", False)):
                for v in (0, 1):
                    jobs.append((("mpw_by", role, g, v), run_mpw, (b, high, s, v)))
    for role, s in pts["passive"].items():
        for lv in (1, 0):
            if "clk_power" in parts:
                jobs.append((("clk_power", role, lv), run_clk_power, (b, lv, s)))
            if "d_power" in parts:
                jobs.append((("d_power", role, lv), run_d_power, (b, lv, s)))
    if "leakage" in parts:
        for st in STATES:
            jobs.append((("leakage", st), leakage_state, (b, st)))
    return [j for j in jobs if _get(b.cache, j[0]) is None]


def simulate_all(benches: list, parts=None, jobs: int | None = None, roles=ROLES) -> list[dict]:
    """``simulate`` for several benches (e.g. one flip-flop at both corners) in one pool of
    `jobs` workers (default: the first bench's), so that no worker idles while another bench's
    searches finish. Returns one result per bench."""
    parts = set(parts or KINDS)
    n = workers(jobs or benches[0].jobs)
    t0 = time.monotonic()
    with cf.ThreadPoolExecutor(n) as ex:
        list(ex.map(lambda bk: bk[0].drive(*bk[1]), [(b, k) for b in benches for k in _needs(b, parts, roles)]))
        for b in benches:
            b.stats["tuning (wall)"] = (len(b._drives), time.monotonic() - t0)
        todo = [(b, j) for b in benches for j in _jobs(b, parts, roles)]
        # the long searches first, so that the pool ends together
        order = {"setup": 0, "hold": 0, "mpw_by": 1, "clkq": 2, "clk_power": 3, "d_power": 3, "leakage": 4}
        todo.sort(key=lambda bj: (order[bj[1][0][0]], bj[1][0][1] != "far"))
        futs = [(b, path, ex.submit(fn, *args)) for b, (path, fn, args) in todo]
        for b, path, f in futs:
            _put(b.cache, path, f.result())
    out = []
    for b in benches:
        res = b.cache
        for role, gs in (res.get("mpw_by") or {}).items():       # the worse of the two captures
            for g, by in gs.items():
                worst = max(by, key=lambda v: by[v]["value"])
                _put(res, ("mpw", role, g), dict(by[worst], captures=worst,
                                                 by={v: r["value"] for v, r in by.items()}))
        r = {k: v for k, v in res.items() if k in parts}
        r["at"] = points(roles)
        out.append(r)
    return out


def simulate(b: Bench, parts=None, roles=ROLES) -> dict:
    """Every run at the ``points``: {"clkq": {role: {...}}, "setup"/"hold": {role: {"rise_constraint":
    {...}, "fall_constraint": {...}}}, "mpw": {role: {g: {...} of the worse capture, with "by":
    {captured value: ns}}}, "clk_power"/"d_power": {role: {level: {...}}}, "leakage": {state:
    {...}}, "at": points(roles)}. `parts` limits the kinds run (default KINDS), `roles` the points
    ("figure", "far"). Independent runs go to b.jobs workers; results are cached on the bench
    (other views of one DUT simulate nothing)."""
    return simulate_all([b], parts, roles=roles)[0]


def _put(tree: dict, path: tuple, value) -> None:
    for k in path[:-1]:
        tree = tree.setdefault(k, {})
    tree[path[-1]] = value


@dataclass
class Check:
    """One DUT simulated and compared with one view."""
    view: SeqView
    bench: Bench
    res: dict
    rows: list

    def stimuli(self) -> list[str]:
        """Each tuned driver, and each search's trials."""
        out = [f"{pin} at {s:g} ns: rise {pd.rise.describe()}; fall {pd.fall.describe()}"
               for (pin, s), pd in sorted(self.bench._drives.items())]
        for kind in ("setup", "hold", "mpw"):
            for role, gs in (self.res.get(kind) or {}).items():
                for g, r in gs.items():
                    out.append(f"{kind} {role} {g}: {r['value']:.5f} ns in {r['trials']} runs"
                               + (" (set by the pulse reaching the rail)" if r.get("floor") else ""))
        return out


def check(lib_path, gds, cell: str, corner: str, run_dir, jobs: int | None = None) -> Check:
    """Flip-flop `cell` from `gds` (Magic extraction, spec corner style) against Liberty `lib_path`."""
    data = liberty.library_data(liberty.read(lib_path))
    v = view(data, cell)
    b = Bench(dut(cell, corner, run_dir, gds=gds, vdd=v.vdd, temp=v.temp), run_dir, jobs)
    res = simulate(b)
    return Check(v, b, res, rows(v, res))


KIT_TIES = {"sg13g2_dfrbpq_1": {"RESET_B": 1}}


def check_kit(cell: str, corner: str, run_dir, jobs: int | None = None) -> Check:
    """The bench's calibration: a kit flip-flop's CDL schematic (tied pins KIT_TIES) against the
    kit's own Liberty at `corner`."""
    ties = KIT_TIES.get(cell)
    if ties is None:
        raise IndepError(f"{cell}: no tied pins known for a kit flip-flop (KIT_TIES)")
    b = Bench(kit_dut(cell, corner, run_dir, ties), run_dir, jobs)
    v = view(kit_data(cell, corner, ties), cell)
    res = simulate(b)
    return Check(v, b, res, rows(v, res))
