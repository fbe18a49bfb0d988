"""The bench circuit of SPEC S-7 and one run of it: the deck, ngspice, the waveforms read back.

A ``Bench`` is one DUT at one corner point (spec corner, temperature, VDD): the extracted buffer and
DUT netlists and a run folder. ``Stimulus`` says what the sources do: the ideal clock source (its
falling edges make the DUTs' rising clock edges, through the inverting buffer) and each DUT's
data source (events placed by their 50 % time). ``run`` renders benches/ffbench/bench.cir, runs
ngspice in the bench's run folder and returns the waveforms (``Wave``) and the ``meas`` results.
A run whose last time point is not tstop (ngspice-45 may stop early or abort with "Timestep too
small", KIT-NOTES) is rendered again with tstop nudged by +0.1 % and the max time step halved,
at most NUDGES times, then raises (seen: a 1 MHz Vmin run at slow with a 10 ns max step aborted
at a clock edge; the same run with 5 ns went through).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import extract, spec, spice
from .dut import BenchError, Dut

BENCH = "ffbench/bench"
NUDGES = 3
BUFFER = "erla_inv_4"           # SPEC S-2 / S-7: the clock buffer of the power bench


def pb() -> dict:
    """SPEC S-7's numbers (spec/erla.toml [power_bench])."""
    return spec.spec()["power_bench"]


def ramp(slew: float) -> float:
    """0-100 % time (s) of an ideal linear edge whose 20-80 % slew is `slew` (s)."""
    c = spec.conventions()
    return slew / (c["slew_upper"] - c["slew_lower"])


@dataclass(frozen=True)
class Point:
    """A corner point (SPEC S-4): a spec corner's models and extraction style at a temperature
    and a supply."""
    corner: str
    temp: float
    vdd: float

    @classmethod
    def of(cls, corner: str, temp: float | None = None, vdd: float | None = None) -> "Point":
        c = spec.corner(corner)
        return cls(corner, float(c["temp"] if temp is None else temp), float(c["vdd"] if vdd is None else vdd))

    @property
    def models(self) -> str:
        return spec.corner(self.corner)["models"]

    @property
    def style(self) -> str:
        return spec.corner(self.corner)["magic_style"]

    def label(self) -> str:
        return f"{self.corner} {self.temp:g} °C {self.vdd:g} V"

    def tag(self) -> str:
        return f"{self.corner}_{self.temp:g}C_{round(self.vdd * 1000)}mV"


@dataclass
class Bench:
    dut: Dut
    point: Point
    dut_netlist: Path
    buf_netlist: Path
    run_dir: Path
    n: int = field(default_factory=lambda: int(pb()["duts"]))

    def at(self, vdd: float) -> "Bench":
        """The same bench at another supply (Vmin)."""
        return Bench(self.dut, Point(self.point.corner, self.point.temp, vdd), self.dut_netlist,
                     self.buf_netlist, self.run_dir, self.n)


@dataclass
class Stimulus:
    """What the sources do. Clock: the ideal source's falling edges (50 % points) at t0 + k T,
    k = 0 .. cycles-1, rising edges half a period later, each edge linear with the clock slew
    (spec); the buffer inverts, so each falling source edge is a rising DUT clock edge. Data:
    per DUT (or one list for all) a start level and events (t 50 %, level), linear edges of the
    D slew."""
    t0: float
    period: float
    cycles: int
    d: list                    # [(v0, [(t50, level), ...])] one per DUT, or one for every DUT
    clock_slew: float = field(default_factory=lambda: pb()["clock_slew"] * 1e-9)
    d_slew: float = field(default_factory=lambda: pb()["d_slew"] * 1e-9)

    def clock_edges(self) -> list[float]:
        """50 % times of the source's falling edges (the DUT clock's rising edges follow)."""
        return [self.t0 + k * self.period for k in range(self.cycles)]

    def clock_pwl(self, vdd: float) -> str:
        r = ramp(self.clock_slew)
        pts = [(0.0, vdd)]
        for t in self.clock_edges():
            pts += [(t - r / 2, vdd), (t + r / 2, 0.0),
                    (t + self.period / 2 - r / 2, 0.0), (t + self.period / 2 + r / 2, vdd)]
        return _pwl(pts)

    def data_pwl(self, k: int, vdd: float) -> str:
        v0, events = self.d[k] if len(self.d) > 1 else self.d[0]
        return _pwl(edges_pwl(v0, events, ramp(self.d_slew), vdd))


def edges_pwl(v0: int, events, r: float, vdd: float) -> list[tuple[float, float]]:
    """PWL points of a level starting at v0 and moving at each (t50, level) event with a linear
    edge of 0-100 % time r centred on t50 (events that keep the level are skipped)."""
    pts, lv = [(0.0, v0 * vdd)], v0
    for t, v in sorted(events):
        if v == lv:
            continue
        if t - r / 2 <= pts[-1][0]:
            raise BenchError(f"data edges overlap or start before 0 (edge at {t * 1e9:.4f} ns)")
        pts += [(t - r / 2, lv * vdd), (t + r / 2, v * vdd)]
        lv = v
    return pts


def _pwl(pts) -> str:
    return " ".join(f"{spice.fmt(t)} {spice.fmt(v)}" for t, v in pts)


class Wave:
    """Waveforms written by ngspice's wrdata (one shared time column): t and columns by name."""

    def __init__(self, path: Path):
        with open(path) as f:
            names = f.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        if names[0] != "time" or data.shape[1] != len(names):
            raise BenchError(f"{path}: unreadable waveform file (columns {names})")
        self.t = data[:, 0]
        self.cols = {n.lower(): data[:, k] for k, n in enumerate(names) if k}

    def v(self, node: str) -> np.ndarray:
        for key in (f"v({node.lower()})", node.lower()):      # wrdata v(x) / wrdata all
            if key in self.cols:
                return self.cols[key]
        raise BenchError(f"no waveform of {node} (have {', '.join(list(self.cols)[:12])} ...)")

    def crossings(self, node: str, level: float, rising: bool, t_from: float = 0.0,
                  t_to: float = float("inf")) -> list[float]:
        """Times (linear interpolation) in [t_from, t_to] where `node` crosses `level` upwards
        (rising) or downwards."""
        v, t = self.v(node), self.t
        a, b = v[:-1], v[1:]
        idx = np.nonzero((a < level) & (b >= level) if rising else (a > level) & (b <= level))[0]
        out = []
        for i in idx:
            tc = t[i] + (level - a[i]) * (t[i + 1] - t[i]) / (b[i] - a[i])
            if t_from <= tc <= t_to:
                out.append(float(tc))
        return out

    def at(self, node: str, time: float) -> float:
        return float(np.interp(time, self.t, self.v(node)))

    def slew(self, node: str, vdd: float, rising: bool, t_from: float, t_to: float) -> float:
        """20-80 % time of the first edge of `node` in the direction after t_from."""
        c = spec.conventions()
        lo, hi = c["slew_lower"] * vdd, c["slew_upper"] * vdd
        a = self.crossings(node, lo if rising else hi, rising, t_from, t_to)
        if not a:
            raise BenchError(f"{node} makes no {'rising' if rising else 'falling'} edge after {t_from * 1e9:.4f} ns")
        b = self.crossings(node, hi if rising else lo, rising, a[0], t_to)
        if not b:
            raise BenchError(f"{node}'s edge after {a[0] * 1e9:.4f} ns does not complete")
        return b[0] - a[0]


def deck(b: Bench, st: Stimulus, tstop: float, tstep: float, measures: list[str], vectors: list[str],
         wave: str, what: str) -> str:
    d, p = b.dut, b.point
    lines = []
    for k in range(b.n):
        nets = d.nets("clk", f"d{k}", f"q{k}", f"x{k}")
        lines.append(extract.instance_line(f"Xdut{k}", b.dut_netlist, d.name, nets))
        lines.append(f"Vd{k} d{k} 0 PWL({st.data_pwl(k, p.vdd)})")
        lines.append(f"Cq{k} q{k} 0 {spice.fmt(pb()['q_load'] * 1e-12)}")
    nets = {"A": "ck_src", "Y": "clk", "VDD": "vdd", "VSS": "vss"}
    return spice.render(BENCH, {
        "what": what, "buffer": BUFFER, "n": b.n, "dut": d.name, "style": p.style,
        "q_load": spice.fmt(pb()["q_load"] * 1e-12), "corner_text": f"{p.models}, {p.label()}",
        "vectors": " ".join(vectors), "wave": wave,
        "models_lib": str(spice.models_lib()), "models": p.models, "temp": spice.fmt(p.temp),
        "vdd": spice.fmt(p.vdd), "buf_netlist": str(b.buf_netlist), "dut_netlist": str(b.dut_netlist),
        "clock_pwl": st.clock_pwl(p.vdd), "xbuf": extract.instance_line("Xbuf", b.buf_netlist, BUFFER, nets),
        "duts": "\n".join(lines), "tstep": spice.fmt(tstep), "tstop": spice.fmt(tstop),
        "measures": "\n".join(measures)})


def run(b: Bench, st: Stimulus, tstop: float, tstep: float, tag: str, measures=(), nodes=(),
        what: str = "") -> tuple[Wave, dict]:
    """Simulate; return (Wave of v(clk), v(d<k>), v(q<k>) and any extra `nodes`; measures).
    `measures`: ngspice ``meas tran NAME ...`` commands (read back as floats, SI)."""
    vectors = ["v(clk)"] + [f"v(d{k})" for k in range(b.n)] + [f"v(q{k})" for k in range(b.n)]
    vectors += [f"v({n})" for n in nodes]
    names = [m.split()[2] for m in measures]
    why = ""
    for k in range(NUDGES + 1):
        ts = tstop * (1 + 1e-3 * k)
        wave = f"{tag}.dat"
        (b.run_dir / wave).unlink(missing_ok=True)
        text = deck(b, st, ts, tstep / 2 ** k, list(measures), vectors, wave, what or tag)
        out = spice.run_deck(text, b.run_dir, stem=tag)
        if "Timestep too small" in out or not (b.run_dir / wave).is_file():
            why = "ngspice: Timestep too small" if "Timestep too small" in out else "no waveform written"
            continue
        w = Wave(b.run_dir / wave)
        if abs(w.t[-1] - ts) > 1e-6 * ts:
            why = f"last time point {w.t[-1]} s is not tstop {ts} s"
            continue
        return w, spice.parse(out, names)
    raise BenchError(f"{tag} in {b.run_dir}: {why} after {NUDGES + 1} runs with nudged tstop and step")
