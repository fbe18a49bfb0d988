"""Sequential check after extraction (SPEC S-6.4) for flip-flops: ngspice on the cell = Verilog model.

    python3 -m erla.seqsim [--corners tt slow] [--seed N] [--cycles N] [--gds PATH] [--schematic] [cell]
        builds the flip-flop's GDS (or takes --gds), extracts it, simulates both views, prints a
        table; exit 1 on a miss. --schematic simulates the hand schematic (cells/<cell>/<cell>.cdl)
        instead of the extraction (a check of the bench itself). Default cell: every cell whose
        cell.toml has an ``ff`` group.

The combinational cells are erla.funcsim's; this module checks the cells whose cell.toml says
they are flip-flops (``ff = { clocked_on = "CLK", next_state = "D" }``). Per cell and spec corner
(models, VDD, temperature and Magic style from spec/erla.toml):

1. DUT netlist: the GDS built from source (or given) extracted by Magic in the corner's style
   (erla.extract), connected by port name; or the hand schematic, its CDL ``M`` lines rewritten
   as ``X`` calls of the kit's subckt models with W/L in SI (``cdl_to_spice``).
2. Capture test (benches/seqsim/capture.cir), every corner. Clock 500 MHz (``PERIOD`` 2 ns):
   CLK starts low and rises at t_k = T0 + k * PERIOD (T0 = PERIOD / 2; k = 0 .. N-1, default
   ``N_CYCLES`` = 32), falls half a period later. D: ``N`` bits from ``random.Random(seed)``
   (default ``SEED``); bit 0 is D from t = 0, bit k (k >= 1) is applied ``D_OFFSET`` (0.5 ns)
   after rising edge k-1, so D is stable from 1.5 ns before edge k to 0.5 ns after it. Edge k
   captures bit k. Every edge (CLK and D) is a linear ramp that starts at its stated time and
   whose 20-80 % time is the spec figure slew (0-100 % = slew / 0.6), as erla.funcsim's; Q is
   loaded by the figure load x drive. Q is sampled ``SAMPLE_LEAD`` (50 ps) before rising edge
   k+1 starts (for the last cycle: before where edge N would start, which is tstop); a sample
   instant that does not lie inside its own cycle (after rising edge k starts, before edge k+1
   starts; ``check_samples``, on the CLK events of the stimulus itself) raises
   ``SampleTimeError`` before anything is simulated. A sample reads 1 at or above 90 % of VDD,
   0 at or below 10 %, else X (erla.funcsim.bit); an X is a miss whatever the model says
   (``capture_problems``).
   The first state: before edge 0 the flip-flop holds an unknown value in both views (Verilog
   ``IQ`` is x; ngspice starts from its operating point, which may be a latch's metastable
   point). That interval is never sampled: cycle 0 is the one that edge 0 opens, so edge 0 is
   the initialising capture and every cycle from 0 on is compared.
   A stimulus is refused (a problem, as funcsim refuses a constant input) unless every D value
   is captured at least ``MIN_EACH`` (4) times with the flip-flop holding 0 and at least
   ``MIN_EACH`` times holding 1: the four (stored, D) pairs over edges 1 .. N-1 (0->0 and 1->1
   keep the state, 0->1 and 1->0 change it).
3. Verilog: a testbench (benches/seqsim/tb.v) drives the cell's module of
   verilog/erla_stdcell.v (a flip-flop: ``always @(posedge CLK) IQ <= D``, no delays) with the
   same events at the same times (each at the start of its SPICE ramp) and prints Q at the same
   sample times; compiled by Icarus (``iverilog -gspecify`` with the corner's delay slot, as
   funcsim) and run by ``vvp``. The expected values come only from that simulation.
4. Hold tests (benches/seqsim/hold.cir), at the corners of ``HOLD_CORNERS`` (slow: 125 °C,
   where leakage is worst). One transient from t = 0 (CLK low, D = 1):
     rising edge at T0 = 1 ns captures 1;
     **clk_high_1**  CLK stopped high for HOLD_TIME (2 µs): the master latch stores 1 (node m = 0,
         its keeper on, its input transmission gate off), the slave is transparent, Q = 1.
         D moves to 0 at T0 + 2 ns and back to 1 1 ns before CLK falls;
     **clk_low_1**   CLK falls at T0 + 2 µs and stays low for 2 µs: the slave latch stores 1
         (node s = 1, its keeper on, its transmission gate off), the master is transparent and
         follows D, which moves to 0 1 ns after CLK falls: the master's output (mb = 0) then
         stands opposite to the slave across the off slave gate for the whole window, Q = 1;
     the rising edge at T0 + 4 µs captures 0 (D = 0), and the same two windows follow with every
     value inverted: **clk_high_0**, **clk_low_0** (Q = 0, D moved to 1).
   Each window is measured from its start (CLK-high windows: ``HOLD_SETTLE`` = 1 ns after the
   capturing edge starts; CLK-low windows: the start of the falling CLK edge, so its feed-through
   counts) to its end (the start of the next CLK edge), with ``.meas MIN / MAX`` of v(Q) and their
   times: Q must stay within 10 % of VDD of its rail throughout (|v(Q) - rail| <= 0.1 VDD). The
   expected rail comes from the Verilog model driven by the same events (sampled 50 ps inside each
   window's start and end; both samples must agree). Max time step ``HOLD_TMAX`` (200 ps; see there).
5. Result: ``SeqResult``; ``problems`` lists every miss as text naming the cycle, the time, the
   measured and the expected value, e.g.
   ``cycle 7 (t = 16.95 ns): Q extracted = 0.6100 V (x), Verilog model = 1``, and
   ``hold clk_low_1 (CLK low, slave stores 1; 2001.0 .. 4001.0 ns): Q min = 0.5120 V at t = 3003.2 ns,
   must stay within 0.108 V of VDD 1.08 V (Verilog model = 1)``; [] is a pass. A failed
   extraction, simulation or model is a problem too (``<Error>: ...``), never a pass.

Run folders: build/seqsim/<cell>/<corner>/ (GDS, extraction, decks, testbenches, logs).
"""
from __future__ import annotations

import argparse
import random
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import build, icarus, kit, spec, spice
from . import extract as ex
from . import funcsim
from . import verilog as vmod

SEED = 20250417            # the fixed seed of the D sequence
N_CYCLES = 32              # rising CLK edges (captures) per capture test
PERIOD = 2e-9              # s: clock 500 MHz
T0 = PERIOD / 2            # s: first rising CLK edge (CLK low before it)
D_OFFSET = 0.5e-9          # s: D moves this long after each rising CLK edge starts
SAMPLE_LEAD = 0.05e-9      # s: Q sampled this long before the next rising CLK edge starts
MIN_EACH = 4               # captures of each (stored, D) pair a stimulus must hold
TSTEP = 5e-12              # s: max time step of the capture test (KIT-NOTES: 5 ps)
HOLD_CORNERS = ("slow",)   # corners that also run the hold tests
HOLD_TIME = 2e-6           # s: CLK stopped high, then low, this long per window
HOLD_SETTLE = 1e-9         # s: a CLK-high window starts this long after its capturing edge
HOLD_DMOVE = 1e-9          # s: D moves this long into a window (and this long before CLK falls)
HOLD_VALUES = (1, 0)       # stored values, in the order the hold transient stores them
HOLD_TOL = 0.1             # Q within this fraction of VDD of its rail
# Max time step of the hold transient (8 µs long). Every input edge is a PWL corner, where ngspice
# cuts its step anyway. Measured on the reference's ngspice(hrhc) extraction at slow: the eight
# min/max of v(Q) with a 200 ps max step lie within 2.6 mV of a 5 ps run (2.4 % of the 108 mV
# tolerance; 100 ps: 1.1 mV; 1 ns: 2.6 mV), in 8.6 s instead of 360 s.
HOLD_TMAX = 200e-12
TB_TEMPLATE = spice.BENCHES / "seqsim" / "tb.v"
CAPTURE_BENCH = "seqsim/capture"
HOLD_BENCH = "seqsim/hold"


class SeqsimError(RuntimeError):
    pass


class SampleTimeError(SeqsimError):
    """A sample instant outside its cycle (or a hold sample outside its window)."""


@dataclass
class Stimulus:
    """Input waveforms as events: pin -> (value from t = 0, [(t s, new value)]), sample times (s)."""
    inputs: dict
    samples: list
    tstop: float


@dataclass
class Hold:
    """One hold window of the hold test."""
    name: str                  # e.g. "clk_low_1"
    clk: int                   # the level CLK is stopped at
    stored: int                # the value the flip-flop stores (Q's designed value)
    what: str                  # which latch holds it
    t0: float                  # s, window start
    t1: float                  # s, window end
    expected: str = ""         # Q from the Verilog model in the window ('0'/'1'/'x'...)
    qmin: float = float("nan")  # V
    qmax: float = float("nan")
    tmin: float = float("nan")  # s
    tmax: float = float("nan")


@dataclass
class SeqResult:
    cell: str
    corner: str
    dut: str = ""                                    # what was simulated (extraction style / schematic / file)
    d: list = field(default_factory=list)            # D bit captured at each rising edge
    volts: list = field(default_factory=list)        # Q (V) at each sample
    spice: list = field(default_factory=list)        # '0'/'1'/'x' per sample
    verilog: list = field(default_factory=list)      # '0'/'1'/'x'/'z' per sample
    holds: list = field(default_factory=list)        # [Hold] (hold corners only)
    problems: list = field(default_factory=list)     # why the check fails ([] = pass)
    seconds: float = 0.0
    seconds_capture: float = 0.0                     # ngspice + Icarus, capture test
    seconds_hold: float = 0.0                        # ngspice + Icarus, hold test

    @property
    def ok(self) -> bool:
        return not self.problems


# ----------------------------------------------------------------------------- cells
def pins(cell: str, d: dict) -> tuple[str, str, str]:
    """(clock pin, data pin, output) of a D flip-flop definition; raises on anything else."""
    edge, clk = vmod.clock_edge(cell, d)
    nxt = d["ff"]["next_state"].strip()
    data = [p for p in d["inputs"] if p != clk]
    outs = list(d["outputs"])
    if edge != "posedge" or len(data) != 1 or nxt != data[0] or len(outs) != 1 \
            or (d.get("functions") or {}).get(outs[0], "IQ") != "IQ":
        raise SeqsimError(f"{cell}: seqsim checks a rising-edge D flip-flop (next_state = the data "
                          f"input, one output = IQ); cell.toml has ff = {d['ff']}, inputs "
                          f"{d['inputs']}, outputs {outs}")
    return clk, data[0], outs[0]


# ----------------------------------------------------------------------------- netlists
_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
       "f": 1e-15, "a": 1e-18}


def si(value: str) -> float:
    """A SPICE/CDL number with an optional scale suffix ('420n', '1.12u', '2') in SI."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                     value.strip().lower())
    if m is None:
        raise SeqsimError(f"not a number: {value!r}")
    return float(m.group(1)) * _SI.get(m.group(2) or "", 1.0)


def cdl_to_spice(text: str) -> str:
    """A CDL netlist for ngspice: every ``M`` line ``Mname d g s b model k=v ...`` becomes
    ``XMname d g s b model k=v ...`` (the kit's devices are subckts) with every parameter value
    written in SI (``w=420n`` -> ``w=4.2e-07``; a bare CDL value is already metres). Comment,
    ``.SUBCKT`` and ``.ENDS`` lines pass unchanged; any other element line raises."""
    text = re.sub(r"\n\+", " ", text)
    out = []
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*") or s.lower().startswith((".subckt", ".ends", ".end")):
            out.append(line)
            continue
        if s[0] in "Mm":
            t = s.split()
            if len(t) < 6 or any("=" in x for x in t[1:6]):
                raise SeqsimError(f"CDL device line without d g s b model: {line!r}")
            params = []
            for kv in t[6:]:
                k, _, v = kv.partition("=")
                if not v:
                    raise SeqsimError(f"CDL device parameter without a value: {kv!r} in {line!r}")
                params.append(f"{k.lower()}={spice.fmt(si(v))}")
            out.append(" ".join(["X" + t[0], *t[1:6], *params]))
            continue
        raise SeqsimError(f"CDL line seqsim does not convert: {line!r}")
    return "\n".join(out) + "\n"


def schematic_netlist(cell: str, run_dir: Path, cdl: Path | None = None) -> Path:
    """The hand schematic (or `cdl`) converted for ngspice into run_dir/<cell>.schematic.spice."""
    cdl = Path(cdl) if cdl else build.schematic(cell)
    if not cdl.is_file():
        raise SeqsimError(f"no schematic {cdl}")
    out = Path(run_dir) / f"{cell}.schematic.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(cdl_to_spice(cdl.read_text()))
    return out


# ----------------------------------------------------------------------------- stimulus
def d_bits(seed: int = SEED, n: int = N_CYCLES) -> list[int]:
    rng = random.Random(seed)
    return [rng.randint(0, 1) for _ in range(n)]


def pair_counts(bits: list[int]) -> dict:
    """{(stored, D): captures} over edges 1 .. N-1 (edge 0 meets an unknown state)."""
    c = {(a, b): 0 for a in (0, 1) for b in (0, 1)}
    for k in range(1, len(bits)):
        c[(bits[k - 1], bits[k])] += 1
    return c


def stimulus_problems(bits: list[int], seed: int) -> list[str]:
    c = pair_counts(bits)
    return [f"stimulus (seed {seed}, {len(bits)} cycles) captures D = {b} with the flip-flop "
            f"holding {a} only {c[(a, b)]} times (at least {MIN_EACH} needed)"
            for (a, b) in sorted(c) if c[(a, b)] < MIN_EACH]


def edge_time(k: int) -> float:
    """Start of rising CLK edge k (s)."""
    return T0 + k * PERIOD


def capture_stimulus(clk: str, data: str, bits: list[int]) -> Stimulus:
    n = len(bits)
    ck = []
    for k in range(n):
        ck += [(edge_time(k), 1), (edge_time(k) + PERIOD / 2, 0)]
    dv = [(edge_time(k - 1) + D_OFFSET, bits[k]) for k in range(1, n) if bits[k] != bits[k - 1]]
    samples = [edge_time(k + 1) - SAMPLE_LEAD for k in range(n)]
    check_samples([t for t, v in ck if v == 1], samples, edge_time(n))
    return Stimulus({clk: (0, ck), data: (bits[0], dv)}, samples, edge_time(n))


def check_samples(rises: list[float], samples: list[float], tstop: float) -> None:
    """Sample k must lie inside cycle k: after rising CLK edge k starts (rises[k]) and before the
    next rising edge starts (rises[k + 1]; for the last cycle tstop, where edge N would start).
    One sample per rising edge. Raises SampleTimeError naming the first sample that does not."""
    if len(samples) != len(rises):
        raise SampleTimeError(f"{len(samples)} sample instants for {len(rises)} rising CLK edges")
    for k, s in enumerate(samples):
        nxt = rises[k + 1] if k + 1 < len(rises) else tstop
        if not s > rises[k]:
            raise SampleTimeError(f"cycle {k}: Q sampled at t = {s * 1e9:.4f} ns, not after its own rising "
                                  f"CLK edge at {rises[k] * 1e9:.4f} ns")
        if not s < nxt:
            raise SampleTimeError(f"cycle {k}: Q sampled at t = {s * 1e9:.4f} ns, not before the next rising "
                                  f"CLK edge at {nxt * 1e9:.4f} ns")


def hold_windows() -> tuple[list, list, list[Hold]]:
    """CLK events, D events (from D = HOLD_VALUES[0]) and the windows of the hold transient."""
    ck, dv, wins = [], [], []
    t = T0
    for v in HOLD_VALUES:
        tr, tf = t, t + HOLD_TIME
        ck += [(tr, 1), (tf, 0)]
        dv += [(tr + HOLD_SETTLE + HOLD_DMOVE, 1 - v), (tf - HOLD_DMOVE, v), (tf + HOLD_DMOVE, 1 - v)]
        wins.append(Hold(f"clk_high_{v}", 1, v, f"CLK high, master stores {v}", tr + HOLD_SETTLE, tf))
        wins.append(Hold(f"clk_low_{v}", 0, v, f"CLK low, slave stores {v}", tf, tf + HOLD_TIME))
        t = tf + HOLD_TIME
    return ck, dv, wins


def hold_stimulus(clk: str, data: str) -> tuple[Stimulus, list[Hold]]:
    ck, dv, wins = hold_windows()
    samples = [t for w in wins for t in (w.t0 + SAMPLE_LEAD, w.t1 - SAMPLE_LEAD)]
    for w in wins:
        if not w.t0 < w.t0 + SAMPLE_LEAD < w.t1 - SAMPLE_LEAD < w.t1:
            raise SampleTimeError(f"hold {w.name}: samples {SAMPLE_LEAD * 1e9:g} ns inside a window of "
                                  f"{(w.t1 - w.t0) * 1e9:g} ns do not lie inside it")
    return Stimulus({clk: (0, ck), data: (HOLD_VALUES[0], dv)}, samples, wins[-1].t1), wins


def pwl(v0: int, events: list, vdd: float, tedge: float) -> str:
    """PWL text: value v0 (logic) from t = 0, each (t, v) a linear ramp from t to t + tedge."""
    pts, last, cur = [(0.0, v0 * vdd)], v0, 0.0
    for t, v in sorted(events):
        if t < cur + tedge:
            raise SeqsimError(f"input events {tedge * 1e9:g} ns apart or less at t = {t * 1e9:g} ns")
        pts += [(t, last * vdd), (t + tedge, v * vdd)]
        last, cur = v, t
    rows = [" ".join(f"{spice.fmt(t)} {spice.fmt(v)}" for t, v in pts[i:i + 6]) for i in range(0, len(pts), 6)]
    return "PWL(" + "\n+ ".join(rows) + ")"


# ----------------------------------------------------------------------------- SPICE side
def _deck_params(cell: str, netlist: Path, corner: str, stim: Stimulus, out: str, d: dict) -> dict:
    c = spec.corner(corner)
    vdd = float(c["vdd"])
    conv = spec.conventions()
    tedge = conv["figure_slew"] * 1e-9 / (conv["slew_upper"] - conv["slew_lower"])   # s
    _, load = vmod.figure_point(cell, d)
    nets = {p: p for p in list(d["inputs"]) + [out]}
    nets.update({"VDD": "vdd", "VSS": "vss"})
    sources = "\n".join(f"V{p} {p} 0 " + pwl(v0, ev, vdd, tedge) for p, (v0, ev) in stim.inputs.items())
    return {"models_lib": str(spice.models_lib()), "models": c["models"],
            "dut_netlist": str(Path(netlist).resolve()), "temp": spice.fmt(c["temp"]),
            "vdd": spice.fmt(vdd), "sources": sources, "out": out,
            "xdut": ex.instance_line("Xdut", netlist, cell, nets),
            "tstop": stim.tstop, "tedge": spice.fmt(tedge), "cload": spice.fmt(load * 1e-12)}


def spice_capture(cell: str, netlist: Path, corner: str, stim: Stimulus, out: str, run_dir: Path,
                  d: dict) -> list[float]:
    """v(out) at every sample time of the capture stimulus (V)."""
    p = _deck_params(cell, netlist, corner, stim, out, d)
    p.update(tstep=spice.fmt(TSTEP), period=spice.fmt(PERIOD),
             measures="\n".join(f".meas tran s_{k} FIND v({out}) AT={spice.fmt(t)}"
                                for k, t in enumerate(stim.samples)))
    res = spice.run_bench(CAPTURE_BENCH, p, run_dir, stem="capture")
    return [res[f"s_{k}"] for k in range(len(stim.samples))]


def hold_params(cell: str, netlist: Path, corner: str, stim: Stimulus, wins: list[Hold], out: str,
                d: dict, tmax: float = HOLD_TMAX) -> dict:
    """The fields of the hold bench (benches/seqsim/hold.cir): sources, per-window measures."""
    p = _deck_params(cell, netlist, corner, stim, out, d)
    meas = []
    for w in wins:
        span = f"FROM={spice.fmt(w.t0)} TO={spice.fmt(w.t1)}"
        meas += [f".meas tran {w.name}_min MIN v({out}) {span}",
                 f".meas tran {w.name}_max MAX v({out}) {span}",
                 f".meas tran {w.name}_tmin MIN_AT v({out}) {span}",
                 f".meas tran {w.name}_tmax MAX_AT v({out}) {span}"]
    p.update(tstep=spice.fmt(TSTEP), tmax=spice.fmt(tmax), hold=spice.fmt(HOLD_TIME),
             measures="\n".join(meas))
    return p


def spice_hold(cell: str, netlist: Path, corner: str, stim: Stimulus, wins: list[Hold], out: str,
               run_dir: Path, d: dict, tmax: float = HOLD_TMAX) -> None:
    """Fill qmin/qmax (V) and tmin/tmax (s) of every window from one hold transient."""
    p = hold_params(cell, netlist, corner, stim, wins, out, d, tmax)
    res = spice.run_bench(HOLD_BENCH, p, run_dir, stem="hold")
    for w in wins:
        w.qmin, w.qmax = res[f"{w.name}_min"], res[f"{w.name}_max"]
        w.tmin, w.tmax = res[f"{w.name}_tmin"], res[f"{w.name}_tmax"]


# ----------------------------------------------------------------------------- Verilog side
def _ns(t: float) -> str:
    """A time in ns for the testbench (`timescale 1ns/1ps: whole ps)."""
    return f"{round(t * 1e12) / 1000:.3f}"


def testbench(cell: str, stim: Stimulus, out: str, model: Path, d: dict) -> str:
    inputs = list(d["inputs"])
    ev = [(round(t * 1e12), 0, f"{p} = 1'b{v};") for p, (_, es) in stim.inputs.items() for t, v in es]
    ev += [(round(t * 1e12), 1, f'$display("S {k} %b", {out});') for k, t in enumerate(stim.samples)]
    times = {}
    for t, kind, _ in ev:
        times.setdefault(t, set()).add(kind)
    clash = sorted(t for t, kinds in times.items() if len(kinds) > 1)
    if clash:
        raise SeqsimError(f"a sample falls on an input event at t = {clash[0] / 1000:g} ns")
    steps = ["\t\t" + " ".join(f"{p} = 1'b{v0};" for p, (v0, _) in stim.inputs.items())]
    now = 0
    for t, _, stmt in sorted(ev):
        steps.append(f"\t\t#{(t - now) / 1000:.3f} {stmt}" if t != now else f"\t\t{stmt}")
        now = t
    return Template(TB_TEMPLATE.read_text()).substitute(
        cell=cell, model=str(model), regs=", ".join(inputs), out=out,
        conns=", ".join(f".{p}({p})" for p in [out] + inputs), steps="\n".join(steps))


def verilog_samples(cell: str, stim: Stimulus, out: str, corner: str, run_dir: Path,
                    model: Path, d: dict) -> list[str]:
    """`out` from Icarus on the model at every sample time ('0'/'1'/'x'/'z')."""
    text = icarus.run(testbench(cell, stim, out, Path(model).resolve(), d), model, "erla_seqsim_tb", corner, run_dir)
    got = {int(k): v.lower() for k, v in re.findall(r"(?m)^S (\d+) (\S+)$", text)}
    if sorted(got) != list(range(len(stim.samples))):
        raise SeqsimError(f"vvp printed samples {sorted(got)}, expected 0..{len(stim.samples) - 1}")
    return [got[k] for k in range(len(stim.samples))]


# ----------------------------------------------------------------------------- the check
def run_dir_for(cell: str, corner: str) -> Path:
    return spec.build_dir() / "seqsim" / cell / corner


def dut_netlist(cell: str, corner: str, run_dir: Path, gds=None, netlist=None,
                schematic: bool = False) -> tuple[Path, str]:
    """(netlist path, what it is) of the DUT: a given netlist, the hand schematic, or the Magic
    extraction (corner style) of `gds` or of the cell built from source."""
    if netlist is not None:
        return Path(netlist), f"netlist {netlist}"
    if schematic:
        return schematic_netlist(cell, run_dir / "schematic"), f"hand schematic {build.schematic(cell).name}"
    style = spec.corner(corner)["magic_style"]
    if gds is None:
        if not (build.CELLS_DIR / cell / "generator.py").is_file():
            raise SeqsimError(f"{cell} has no generator (cells/{cell}/generator.py): give --gds, "
                              "or --schematic to check the bench on the hand schematic")
        gds = build.build_gds(cell, run_dir / f"{cell}.gds")
    return ex.extract(gds, cell, corner, run_dir / "extract"), f"Magic {style} extraction of {Path(gds).name}"


def run(cell: str, corner: str, gds=None, netlist=None, run_dir=None, seed: int = SEED,
        n: int = N_CYCLES, model: Path = vmod.VERILOG_PATH, schematic: bool = False,
        hold: bool | None = None) -> SeqResult:
    """The sequential check of flip-flop `cell` at spec corner `corner`.

    gds: the layout to extract (default: the cell built from source into the run folder);
    netlist: a netlist to use instead (e.g. a damaged one); schematic: the hand schematic.
    hold: run the hold tests (default: at the corners of HOLD_CORNERS).
    A failed extraction or simulation is a failed check (its reason in ``problems``)."""
    t0 = time.monotonic()
    run_dir = Path(run_dir) if run_dir else run_dir_for(cell, corner)
    run_dir.mkdir(parents=True, exist_ok=True)
    d = build.definition(cell)
    hold = corner in HOLD_CORNERS if hold is None else hold
    r = SeqResult(cell, corner, d=d_bits(seed, n))
    vdd = float(spec.corner(corner)["vdd"])
    try:
        clk, data, out = pins(cell, d)
        r.problems += stimulus_problems(r.d, seed)
        netlist, r.dut = dut_netlist(cell, corner, run_dir, gds, netlist, schematic)
        ports = ex.subckt_ports(netlist, cell)
        extra = sorted({q.upper() for q in ports} - {q.upper() for q in list(d["inputs"]) + [out, "VDD", "VSS"]})
        if extra:
            raise SeqsimError(f"{cell} netlist has ports {extra} the cell does not declare")
        t1 = time.monotonic()
        stim = capture_stimulus(clk, data, r.d)
        r.volts = spice_capture(cell, netlist, corner, stim, out, run_dir / "capture", d)
        r.verilog = verilog_samples(cell, stim, out, corner, run_dir / "capture" / "verilog", model, d)
        r.seconds_capture = time.monotonic() - t1
        r.spice, probs = capture_problems(stim.samples, r.volts, r.verilog, out, vdd)
        r.problems += probs
        if hold:
            t1 = time.monotonic()
            hstim, r.holds = hold_stimulus(clk, data)
            spice_hold(cell, netlist, corner, hstim, r.holds, out, run_dir / "hold", d)
            vs = verilog_samples(cell, hstim, out, corner, run_dir / "hold" / "verilog", model, d)
            r.seconds_hold = time.monotonic() - t1
            for i, w in enumerate(r.holds):
                r.problems += hold_problems(w, vs[2 * i], vs[2 * i + 1], out, vdd)
    except (ex.ExtractError, spice.SpiceError, SeqsimError, vmod.VerilogError, icarus.IcarusError) as e:
        r.problems.append(f"{type(e).__name__}: {e}")
    r.seconds = time.monotonic() - t0
    return r


def capture_problems(samples: list[float], volts: list[float], verilog: list[str], out: str,
                     vdd: float) -> tuple[list[str], list[str]]:
    """(the SPICE bits '0'/'1'/'x' of the sampled voltages, the misses): sample k is a miss
    unless the model gives 0 or 1 and the voltage reads that same bit; a mid-rail voltage (x)
    is a miss whatever the model says."""
    bits = [funcsim.bit(v, vdd) for v in volts]
    P = []
    for k, t in enumerate(samples):
        s, v = bits[k], verilog[k]
        if v not in ("0", "1"):
            P.append(f"cycle {k} (t = {t * 1e9:.2f} ns): Verilog {out} = {v}")
        elif s != v:
            P.append(f"cycle {k} (t = {t * 1e9:.2f} ns): {out} extracted = {volts[k]:.4f} V "
                     f"({s}), Verilog model = {v}")
    return bits, P


def hold_problems(w: Hold, v_start: str, v_end: str, out: str, vdd: float) -> list[str]:
    """The misses of one hold window: the model must give the designed value at both ends, and
    v(out) must stay within HOLD_TOL x VDD of that rail over the whole window."""
    head = f"hold {w.name} ({w.what}; {w.t0 * 1e9:.1f} .. {w.t1 * 1e9:.1f} ns)"
    if v_start != v_end or v_start not in ("0", "1") or int(v_start) != w.stored:
        return [f"{head}: Verilog model {out} = {v_start} at the start, {v_end} at the end, "
                f"the test stores {w.stored}"]
    w.expected = v_start
    rail = vdd * w.stored
    tol = HOLD_TOL * vdd
    P = []
    for what, v, t in (("min", w.qmin, w.tmin), ("max", w.qmax, w.tmax)):
        if abs(v - rail) > tol:
            P.append(f"{head}: {out} {what} = {v:.4f} V at t = {t * 1e9:.1f} ns, must stay within "
                     f"{tol:.4g} V of {'VDD' if w.stored else 'VSS'} {rail:.4g} V (Verilog model = {v_start})")
    return P


# ----------------------------------------------------------------------------- CLI
def report(r: SeqResult) -> str:
    L = [f"{r.cell} {r.corner}: {'pass' if r.ok else 'FAIL'} ({len(r.d)} cycles, {r.dut}; "
         f"capture {r.seconds_capture:.1f} s, hold {r.seconds_hold:.1f} s, total {r.seconds:.1f} s)"]
    if r.volts:
        L.append("  cycle  D  Q (V)   spice  model")
        for k, v in enumerate(r.volts):
            L.append(f"  {k:5d}  {r.d[k]}  {v:6.3f}  {r.spice[k]:>5}  {r.verilog[k]:>5}")
    for w in r.holds:
        L.append(f"  hold {w.name:11s} {w.what:28s} Q min {w.qmin:.4f} V, max {w.qmax:.4f} V "
                 f"(model {w.expected or '?'})")
    L += [f"  ! {p}" for p in r.problems]
    return "\n".join(L)


@kit.cli
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*", help="flip-flops (default: every cell with an ff group)")
    ap.add_argument("--corners", nargs="*", default=["tt", "slow"])
    ap.add_argument("--seed", type=int, default=SEED)
    ap.add_argument("--cycles", type=int, default=N_CYCLES)
    ap.add_argument("--gds", help="the layout to extract (one cell)")
    ap.add_argument("--schematic", action="store_true", help="simulate the hand schematic, not the layout")
    a = ap.parse_args(argv)
    kit.kit_dir()
    cells = a.cells or build.sequential_cells()
    if a.gds and len(cells) != 1:
        ap.error("--gds needs exactly one cell")
    bad = 0
    for name in cells:
        for c in a.corners:
            r = run(name, c, gds=a.gds, seed=a.seed, n=a.cycles, schematic=a.schematic)
            print(report(r))
            bad += not r.ok
    print("seqsim:", "FAIL" if bad else "pass")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
