"""Vmin (SPEC S-7): the lowest VDD, on a 10 mV grid down from nominal, at which every DUT of the
bench captures a fixed 16-bit pattern at a 1 MHz clock.

One run at a supply V: the bench (buffer and ten DUTs) with every source swinging 0..V; the
source's falling edges at T0 + k T (T = 1 µs), edge k capturing PATTERN[k]; D moves to
PATTERN[k] D_PHASE after edge k - 1 (a quarter period before edge k: setup 250 ns, hold 750 ns).
The run passes when every DUT's Q, at mid-cycle after each edge (T/2 after the source edge, just
before the clock falls), lies within Q_TOL of the rail of the bit that edge captured; all 16 edges
are judged (a supply that fails in the pattern's first PREFIX edges is found failing by a short
run of those edges alone, ``trial``).

The search: grid points V_k = nominal - k x 10 mV. Nominal must pass and the grid point nearest
FLOOR must fail (else the search stops: no bracket); the pass/fail boundary between them is
bisected on the grid (pass and fail assumed to lie on either side of one boundary). Vmin is the
bracket's passing end; it and the point 10 mV below it (which fails) are both simulated runs.
"""
from __future__ import annotations

from .deck import Bench, Stimulus, pb, ramp, run
from .dut import BenchError
from .power import Q_TOL

# a fixed 16-bit pattern: every (stored, next) pair occurs (00 x3, 01 x4, 11 x3, 10 x5; the first
# edge captures 1 over whatever the operating point stored)
PATTERN = [1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0]
T0 = 0.5e-6
D_PHASE = 0.75
FLOOR = 0.05          # V: the lowest supply tried (a bench that still passes there stops the search)
BISECTS = 12
PREFIX = 4            # edges of the short first run of a trial (the pattern's first 1 -> 0 and 0 -> 1
                      # captures). Seen 10 mV below Vmin at tt and slow: erla_tgff_1 fails at edge 1,
                      # sg13g2_dfrbp_1 at edge 3; at 0.05 V both at edge 0


def period() -> float:
    return 1e-6 / pb()["vmin_clock_mhz"]


def stimulus() -> Stimulus:
    T = period()
    ev = [(T0 + (k - 1) * T + D_PHASE * T, b) for k, b in enumerate(PATTERN) if k]
    return Stimulus(T0, T, len(PATTERN), [(PATTERN[0], ev)])


def tstep() -> float:
    """Max time step: a fiftieth of the period (20 ns at 1 MHz); the edges are breakpoints and the
    step control shortens it there. Measured: Vmin passes and Vmin - 10 mV fails alike with T/50
    and T/500 for both DUTs at tt and slow, T/50 in a quarter of the time."""
    return period() / 50


def trial(b: Bench, vdd: float) -> list[str]:
    """Run the pattern at `vdd`; return the wrong Q samples (none: the run passes). The first
    PREFIX edges run first, alone: a sample wrong there fails the supply without the rest of the
    pattern (the same bench and sources up to that time); otherwise the whole pattern runs and
    every edge is judged."""
    bv = b.at(vdd)
    T = period()
    tag = f"vmin_{round(vdd * 1000)}mV"
    w, _ = run(bv, stimulus(), T0 + (PREFIX - 1) * T + T / 2, tstep(), f"{tag}_first{PREFIX}")
    wrong = judge(w, b.n, vdd, PREFIX)
    if wrong:
        return wrong
    w, _ = run(bv, stimulus(), T0 + (len(PATTERN) - 1) * T + T / 2, tstep(), tag)
    return judge(w, b.n, vdd)


def judge(w, n: int, vdd: float, edges: int | None = None) -> list[str]:
    """The wrong mid-cycle Q samples of the n DUTs in a pattern run's waveforms `w` at `vdd`, at
    the first `edges` edges (default: all)."""
    T = period()
    wrong = []
    r = ramp(pb()["clock_slew"] * 1e-9)
    for k, bit in enumerate(PATTERN[:edges]):
        t = T0 + k * T + T / 2 - r
        for i in range(n):
            q = w.at(f"q{i}", t)
            if abs(q - bit * vdd) > Q_TOL * vdd:
                wrong.append(f"edge {k}: DUT {i} Q = {q * 1e3:.1f} mV, captured {bit}")
    return wrong


def grid(b: Bench, k: int) -> float:
    return round(b.point.vdd - k * pb()["vmin_step"], 6)


def measure(b: Bench) -> dict:
    """Vmin (V), the bracket's runs and the number of runs."""
    seen: dict[int, list[str]] = {}

    def fails(k: int) -> bool:
        if k not in seen:
            seen[k] = trial(b, grid(b, k))
        return bool(seen[k])

    if fails(0):
        raise BenchError(f"the bench does not capture the pattern at nominal {b.point.vdd:g} V: {seen[0][:3]}")
    kmax = int(round((b.point.vdd - FLOOR) / pb()["vmin_step"]))
    if not fails(kmax):
        raise BenchError(f"the bench still captures the pattern at {grid(b, kmax):g} V: Vmin lies below "
                         f"the lowest supply tried ({FLOOR:g} V)")
    lo, hi = 0, kmax                  # lo passes, hi fails
    for _ in range(BISECTS):
        if hi - lo <= 1:
            break
        m = (lo + hi) // 2
        if fails(m):
            hi = m
        else:
            lo = m
    else:
        raise BenchError(f"Vmin bisection not done in {BISECTS} steps")
    return {"vmin": grid(b, lo), "vmin_fail": grid(b, hi), "vmin_runs": len(seen),
            "vmin_fail_detail": seen[hi][:3]}
