"""Vmin (SPEC S-7): the lowest VDD, on a 10 mV grid down from nominal, at which every DUT of the
bench captures a fixed 16-bit pattern at a 1 MHz clock, and what limits it.

The stimulus is SPEC S-7's (its numbers from spec/erla.toml [power_bench], read from SPEC.md):
- the bench (buffer and ten DUTs) with every source swinging 0..V;
- the clock source's falling edges (the DUTs' rising clock edges, through the inverting buffer) at
  T0 + j T, T = 1 µs, j = 0 .. 16: edge 0 is a leading capture, edge k + 1 captures PATTERN[k];
- D starts at the complement of PATTERN[0], so the leading edge stores it (the leading cycle is
  not judged: every DUT starts the pattern from a known state, and the pattern's first edge is a
  real change);
- D moves to PATTERN[k] at the clock's falling edge before the edge that captures it: its 50 %
  point is the clock source's rising 50 % point (the DUTs' clock falls a buffer delay later), so
  setup and hold each get half a period, the same for every DUT (S-7's words:
  ``vmin_d_edge = "falling"``);
- every DUT's Q is judged at mid-cycle: one source ramp before the source's rising edge after its
  capture (the DUT clock still high, D not yet moving), within Q_TOL of the rail of the bit that
  edge captured. All 16 pattern edges are judged.

A run of a trial goes on to the end of the cycle of the last edge it judges (the next capture
edge), so that a wrong sample can be followed later in its cycle. A trial first runs the leading
edge and the pattern's first PREFIX edges alone: a sample wrong there fails the supply without the
rest of the pattern (the same bench and sources up to that time); otherwise the whole pattern runs.

What limits Vmin (``limit``): at Vmin - 10 mV, the first wrong sample (the earliest pattern edge,
the lowest DUT number), the capture's direction (the stored bit -> the bit captured), and how Q
fails: ``too slow`` when Q reaches the right rail (within Q_TOL) later in that cycle, after the
sample and before the next capture edge; ``state lost`` when Q was within Q_TOL of the right rail
at some time from the capture edge to the sample but is not at the sample and does not come back
in the cycle; ``not captured`` when Q is never within Q_TOL of the right rail in the cycle.

The search: grid points V_k = nominal - k x 10 mV. Nominal must pass and the grid point nearest
FLOOR must fail (else the search stops: no bracket); the pass/fail boundary between them is
bisected on the grid (pass and fail assumed to lie on either side of one boundary), first on the
short runs of the first PREFIX edges alone; the lowest supply passing those is then run on the
whole pattern (and if it fails there, the grid above it is bisected on whole patterns). Vmin is
the bracket's passing end (a whole-pattern pass); it and the point 10 mV below it (which fails)
are both simulated runs.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .deck import Bench, Stimulus, pb, ramp, run
from .dut import BenchError

# a fixed 16-bit pattern (SPEC S-7's length, pb()["vmin_bits"]): every (stored, next) pair occurs,
# counting the leading cycle's complement before the first bit (00 x3, 01 x5, 11 x3, 10 x5)
PATTERN = [1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0]
LEAD = 1              # leading capture edges before the pattern (not judged)
T0 = 0.5e-6           # s: the leading edge's source falling 50 % point (the bench at rest before)
FLOOR = 0.05          # V: the lowest supply tried (a bench that still passes there stops the search)
BISECTS = 12
PREFIX = 2            # pattern edges of the short first run of a trial (the pattern's first 0 -> 1
                      # and 1 -> 0 captures). Seen 10 mV below Vmin at tt and slow (27, -40, 150 °C):
                      # every first wrong sample at one of these two edges
KINDS = ("too slow", "state lost", "not captured")


def period() -> float:
    return 1e-6 / pb()["vmin_clock_mhz"]


def q_tol() -> float:
    """Q within this fraction of VDD of its rail (SPEC S-7's Vmin)."""
    return pb()["vmin_q_tol"]


def d_phase() -> float:
    """Fraction of a period from a source falling edge (a DUT capture edge) to D's next move: SPEC
    S-7 moves D at the clock's falling edge, half a period after the capture edge."""
    edge = pb()["vmin_d_edge"]
    if edge != "falling":
        raise BenchError(f"SPEC S-7 Vmin: D moving at the clock's {edge!r} edge is not built (only 'falling')")
    return 0.5


def capture_edge(k: int) -> float:
    """Source falling 50 % time of the edge that captures PATTERN[k] (k = -1: the leading edge)."""
    return T0 + (k + LEAD) * period()


def sample_time(k: int) -> float:
    """When PATTERN[k] is judged: mid-cycle, one source ramp before the source's rising edge."""
    return capture_edge(k) + period() / 2 - ramp(pb()["clock_slew"] * 1e-9)


def cycle_end(k: int) -> float:
    """The end of PATTERN[k]'s cycle: the next capture edge's source 50 % point."""
    return capture_edge(k) + period()


def before(k: int) -> int:
    """The bit stored before PATTERN[k] is captured (the leading cycle stores PATTERN[0]'s complement)."""
    return PATTERN[k - 1] if k else 1 - PATTERN[0]


def stimulus() -> Stimulus:
    if len(PATTERN) != pb()["vmin_bits"]:
        raise BenchError(f"the Vmin pattern has {len(PATTERN)} bits, SPEC S-7 says {pb()['vmin_bits']}")
    T = period()
    ev = [(capture_edge(k - 1) + d_phase() * T, b) for k, b in enumerate(PATTERN)]
    return Stimulus(T0, T, LEAD + len(PATTERN), [(before(0), ev)])


def tstep() -> float:
    """Max time step: a fiftieth of the period (20 ns at 1 MHz); the edges are breakpoints and the
    step control shortens it there."""
    return period() / 50


@dataclass
class Trial:
    """One supply's run: the wrong samples ("edge k: DUT i Q = ... mV, captured b"; none: the run
    passes) and, when it fails, what limits it (``limit``)."""
    vdd: float
    wrong: list = field(default_factory=list)
    limit: dict | None = None
    partial: bool = False               # passed the first PREFIX edges, the rest not run

    def __bool__(self) -> bool:          # a trial is true when it fails
        return bool(self.wrong)


def trial(b: Bench, vdd: float, whole: bool = True) -> Trial:
    """Run the pattern at `vdd`; the wrong Q samples and, if any, the limit. The leading edge and
    the first PREFIX pattern edges run first, alone: a sample wrong there fails the supply without
    the rest of the pattern; otherwise (with `whole`) the whole pattern runs and every edge is
    judged. Without `whole` a trial whose first PREFIX edges pass is ``partial``: only they were
    judged."""
    bv = b.at(vdd)
    tag = f"vmin_{round(vdd * 1000)}mV"
    w, _ = run(bv, stimulus(), cycle_end(PREFIX - 1), tstep(), f"{tag}_first{PREFIX}")
    t = judge_trial(w, b.n, vdd, PREFIX)
    if t or not whole:
        t.partial = not t
        return t
    w, _ = run(bv, stimulus(), cycle_end(len(PATTERN) - 1), tstep(), tag)
    return judge_trial(w, b.n, vdd)


def judge_trial(w, n: int, vdd: float, edges: int | None = None) -> Trial:
    wrong = judge(w, n, vdd, edges)
    return Trial(vdd, [s for _, _, s in wrong], limit(w, vdd, *wrong[0][:2]) if wrong else None)


def judge(w, n: int, vdd: float, edges: int | None = None) -> list[tuple[int, int, str]]:
    """The wrong mid-cycle Q samples (edge, DUT, text) of the n DUTs in a pattern run's waveforms
    `w` at `vdd`, at the first `edges` pattern edges (default: all), earliest edge first."""
    wrong = []
    for k, bit in enumerate(PATTERN[:edges]):
        t = sample_time(k)
        for i in range(n):
            q = w.at(f"q{i}", t)
            if abs(q - bit * vdd) > q_tol() * vdd:
                wrong.append((k, i, f"edge {k}: DUT {i} Q = {q * 1e3:.1f} mV, captured {bit}"))
    return wrong


def limit(w, vdd: float, k: int, i: int) -> dict:
    """What makes DUT i's sample of pattern edge k wrong (see the module doc): direction and kind,
    with Q at the sample and at the cycle's end."""
    bit, tol = PATTERN[k], q_tol() * vdd
    t0, ts, t1 = capture_edge(k), sample_time(k), cycle_end(k)
    t, q = np.asarray(w.t), np.asarray(w.v(f"q{i}"))
    if t[-1] < t1 - 1e-12:
        raise BenchError(f"the run ends at {t[-1] * 1e6:.3f} µs, before edge {k}'s cycle ends ({t1 * 1e6:.3f} µs)")
    right = np.abs(q - bit * vdd) <= tol
    later = right[(t > ts) & (t <= t1)]
    earlier = right[(t >= t0) & (t < ts)]
    if later.any():
        kind = "too slow"
    elif earlier.any():
        kind = "state lost"
    else:
        kind = "not captured"
    win = (t > ts) & (t <= t1)
    falls = w.crossings("clk", vdd / 2, False, t0, t1)
    return {"vdd": vdd, "edge": k, "dut": i, "from": before(k), "to": bit, "kind": kind,
            "q_sample": w.at(f"q{i}", ts), "q_end": w.at(f"q{i}", t1),
            "t_rail": float(t[win][later.argmax()] - t0) if later.any() else None,
            "t_clock_fall": falls[0] - t0 if falls else None}


ORDINALS = ["first", "second", "third", "fourth", "fifth", "sixth", "seventh", "eighth", "ninth",
            "tenth", "eleventh", "twelfth", "thirteenth", "fourteenth", "fifteenth", "sixteenth"]


def limit_text(lim: dict) -> str:
    """One line: "290 mV: the second pattern bit (1 → 0), DUT 0: Q 148 mV at mid-cycle; too slow
    (at the 0 rail 565 ns after its capture edge, the clock falling at 535 ns)"."""
    if lim["kind"] not in KINDS:
        raise BenchError(f"unknown Vmin limit kind {lim['kind']!r}")
    k = lim["edge"]
    nth = ORDINALS[k] if k < len(ORDINALS) else f"{k + 1}th"
    fall = "" if lim.get("t_clock_fall") is None else f", the clock falling at {round(lim['t_clock_fall'] * 1e9)} ns"
    if lim["kind"] == "too slow":
        how = f"at the {lim['to']} rail {round(lim['t_rail'] * 1e9)} ns after its capture edge{fall}"
    else:
        how = f"{round(lim['q_end'] * 1e3)} mV at the cycle's end{fall}"
    return (f"{round(lim['vdd'] * 1e3)} mV: the {nth} pattern bit ({lim['from']} → {lim['to']}), DUT {lim['dut']}: "
            f"Q {round(lim['q_sample'] * 1e3)} mV at mid-cycle; {lim['kind']} ({how})")


def grid(b: Bench, k: int) -> float:
    return round(b.point.vdd - k * pb()["vmin_step"], 6)


def measure(b: Bench) -> dict:
    """Vmin (V), the bracket's ends, the number of supplies run, and what limits it (at Vmin -
    10 mV). The grid is bisected on the short runs of the first PREFIX edges (a supply failing
    there fails the whole pattern); the lowest supply that passes them is then run on the whole
    pattern, and if it fails there, the grid between nominal and it is bisected on whole
    patterns. Vmin passes the whole pattern and Vmin - 10 mV fails, both simulated."""
    seen: dict[int, Trial] = {}

    def fails(k: int, whole: bool) -> bool:
        if k not in seen or (whole and seen[k].partial):
            seen[k] = trial(b, grid(b, k), whole)
        return bool(seen[k])

    def bisect(lo: int, hi: int, whole: bool) -> tuple[int, int]:
        for _ in range(BISECTS):
            if hi - lo <= 1:
                return lo, hi
            m = (lo + hi) // 2
            lo, hi = (lo, m) if fails(m, whole) else (m, hi)
        raise BenchError(f"Vmin bisection not done in {BISECTS} steps")

    if fails(0, True):
        raise BenchError(f"the bench does not capture the pattern at nominal {b.point.vdd:g} V: {seen[0].wrong[:3]}")
    kmax = int(round((b.point.vdd - FLOOR) / pb()["vmin_step"]))
    if not fails(kmax, True):
        raise BenchError(f"the bench still captures the pattern at {grid(b, kmax):g} V: Vmin lies below "
                         f"the lowest supply tried ({FLOOR:g} V)")
    lo, hi = bisect(0, kmax, whole=False)     # lo passes the first PREFIX edges, hi fails
    if fails(lo, True):                       # lo fails later in the pattern: Vmin lies above it
        lo, hi = bisect(0, lo, whole=True)
    return {"vmin": grid(b, lo), "vmin_fail": grid(b, hi), "vmin_runs": len(seen),
            "vmin_fail_detail": seen[hi].wrong[:3], "vmin_limit": seen[hi].limit}
