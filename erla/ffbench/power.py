"""Power and C-Q in the running bench (SPEC S-7): clock power at D = 0 and D = 1, total power at
20 % activity, C-Q rise and fall, and the clock edge the DUTs see.

Timeline (one run each, SPEC S-7 numbers from spec/erla.toml): the source's falling edges at
T0 + k T (k = 0 .. warmup + cycles - 1, T = 1 / 500 MHz), each making a rising DUT clock edge
through the buffer. The edge k captures bit(k) = pattern[(k - warmup) mod 20] (the pattern
repeated, so the warm-up edges capture its last bits and the window holds exactly one pattern:
4 D changes); D moves to bit(k) D_PHASE after the source edge k - 1 (half way through the clock's
high phase, 1.5 ns before the edge that captures it). Clock power: D held at 0 (and at 1) from the
start.

Power = VDD x (charge delivered by the one VDD source of buffer + DUTs over the window) / window
/ number of DUTs; the window is `cycles` whole periods starting a quarter period before the first
measured source edge (T0 + warmup T - T/4), so every clock edge and data event of those cycles
lies inside it. Every run checks every DUT's Q at the end of each measured cycle's high phase
against the captured bit (within Q_TOL of its rail): a bench whose flip-flops do not work gives
no power figure. A clock-power run (D held) can only show that Q holds D's level; that the
flip-flops capture is shown by the activity run, so a figure set needs both (a flip-flop that
is never clocked passes the D = 0 run alone).

C-Q (``clkq_run``): a short run of the same bench and timeline with a finer max time step
(TSTEP_CLKQ): three source edges capturing 0, 1, 0 (every DUT alike, D moving as in the activity
run). DUT 0: its CLK pin at 50 % (rising) to its Q at 50 %, at the edge that captures the 1 (rise)
and the one that captures the 0 after it (fall). The clock slews at the DUT pins (20-80 %) of the
rising edge and of the falling edge after it, and the source-to-pin delay, come from that run.
"""
from __future__ import annotations

from .deck import Bench, Stimulus, Wave, pb, ramp, run
from .dut import BenchError

T0 = 0.5e-9              # s: the first source edge (the operating point before it is at rest)
D_PHASE = 0.25           # D moves this fraction of a period after a source falling edge
TSTEP = 10e-12           # s: max time step of the power runs. Measured on erla_tgff_1 at tt
                         # (ten DUTs, 22 cycles): the window's charge within 0.05 % of a 5 ps run
                         # in half the time (20 ps: 0.17 %, 50 ps: 2.3 %)
TSTEP_CLKQ = 2e-12       # s: max time step of the C-Q run. Measured on erla_tgff_1 at tt: C-Q within
                         # 0.02 ps and the clock slews within 0.03 ps of a 0.5 ps run (10 ps: C-Q +0.3 ps,
                         # slews +0.8 ps, 2 %; 5 ps: +0.1 ps, +0.2 ps)
CLKQ_BITS = [0, 1, 0]    # the C-Q run's captures
Q_TOL = 0.1              # Q within 10 % of VDD of its rail when it is checked


def period() -> float:
    return 1e-6 / pb()["clock_mhz"]


def window() -> tuple[float, float]:
    T, w, n = period(), pb()["warmup"], pb()["cycles"]
    return T0 + w * T - T / 4, T0 + (w + n) * T - T / 4


def bits(activity: bool, level: int = 0) -> list[int]:
    """The bit each source edge k captures (k = 0 .. warmup + cycles - 1)."""
    p, w, n = pb()["activity_pattern"], pb()["warmup"], pb()["cycles"]
    if not activity:
        return [level] * (w + n)
    return [p[(k - w) % len(p)] for k in range(w + n)]


def stimulus(bs: list[int]) -> Stimulus:
    T = period()
    ev = [(T0 + (k - 1) * T + D_PHASE * T, b) for k, b in enumerate(bs) if k]
    return Stimulus(T0, T, len(bs), [(bs[0], ev)])


def clock_edge(w: Wave, vdd: float, t_src: float, rising: bool = True) -> float:
    """The DUT clock's 50 % crossing that follows the source edge at t_src (within a quarter period)."""
    T = period()
    c = w.crossings("clk", vdd / 2, rising, t_src - ramp(pb()["clock_slew"] * 1e-9), t_src + T / 4)
    if len(c) != 1:
        raise BenchError(f"the DUT clock crosses 50 % {len(c)} times after the source edge at {t_src * 1e9:.4f} ns")
    return c[0]


def check_q(b: Bench, w: Wave, bs: list[int], first: int | None = None) -> list[str]:
    """Every DUT's Q at the end of the high phase of each edge from `first` (default: the first
    measured cycle) against the captured bit."""
    T, vdd = period(), b.point.vdd
    probs = []
    w0 = pb()["warmup"] if first is None else first
    for k in range(w0, len(bs)):
        t = T0 + k * T + T / 2 - ramp(pb()["clock_slew"] * 1e-9)
        for i in range(b.n):
            q = w.at(f"q{i}", t)
            if abs(q - bs[k] * vdd) > Q_TOL * vdd:
                probs.append(f"edge {k}: DUT {i} Q = {q:.3f} V, captured {bs[k]}")
    return probs


def power_run(b: Bench, bs: list[int], tag: str) -> tuple[Wave, float]:
    """One run with the bits `bs`; returns (waveforms, power per DUT in W)."""
    a, z = window()
    st = stimulus(bs)
    w, m = run(b, st, z + 20e-12, TSTEP, tag,
               measures=[f"meas tran qvdd INTEG i(vvdd) FROM={a:.12g} TO={z:.12g}"])
    probs = check_q(b, w, bs)
    if probs:
        raise BenchError(f"{tag}: the flip-flops did not capture the pattern ({len(probs)} wrong): "
                         + "; ".join(probs[:4]))
    return w, b.point.vdd * -m["qvdd"] / (z - a) / b.n


def clkq_run(b: Bench) -> dict:
    """C-Q rise and fall of DUT 0 and the clock edge at the DUT pins, from the C-Q run (s)."""
    T, vdd, bs = period(), b.point.vdd, CLKQ_BITS
    w, _ = run(b, stimulus(bs), T0 + (len(bs) - 1) * T + T / 2 + 20e-12, TSTEP_CLKQ, "clkq")
    probs = check_q(b, w, bs, first=1)
    if probs:
        raise BenchError(f"clkq: the flip-flops did not capture the pattern ({len(probs)} wrong): "
                         + "; ".join(probs[:4]))
    out = {}
    for k, key in ((1, "rise"), (2, "fall")):
        t_src = T0 + k * T
        tc = clock_edge(w, vdd, t_src)
        tq = w.crossings("q0", vdd / 2, bool(bs[k]), tc, t_src + T / 2)
        if len(tq) != 1:
            raise BenchError(f"DUT 0 Q crosses 50 % {len(tq)} times after clock edge {k}")
        out[f"clkq_{key}"] = tq[0] - tc
    t_src = T0 + T
    out["clk_slew_rise"] = w.slew("clk", vdd, True, t_src - T / 4, t_src + T / 4)
    out["clk_slew_fall"] = w.slew("clk", vdd, False, t_src + T / 4, t_src + 3 * T / 4)
    out["clk_delay"] = clock_edge(w, vdd, t_src) - t_src         # source 50 % -> DUT clock 50 %
    return out

