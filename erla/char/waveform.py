"""The input waveform (SPEC S-5): the kit's buf_1 output edge, normalised and stretched in time
to a requested 20-80 % slew (see the package doc, step 2)."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .. import extract as ex
from .. import kit, spice
from .cells import CharError
from .pool import wdir

DRIVER_CELL = "sg13g2_buf_1"       # the kit's characterization driver (ReleaseNotes Rev0.1.0)
SHAPE_LEVELS = np.array([0.0, 0.005] + [k / 100 for k in range(1, 100)] + [0.995, 1.0])


@dataclass
class Shape:
    """A normalised edge: times t (s, from 0) at voltage fractions v (0..1, monotonic)."""
    t: np.ndarray
    v: np.ndarray          # rising: 0 -> 1; falling: 1 -> 0

    def crossing(self, level: float) -> float:
        rising = self.v[-1] > self.v[0]
        v = self.v if rising else 1 - self.v
        lv = level if rising else 1 - level
        return float(np.interp(lv, v, self.t))

    def slew(self, lo: float, hi: float) -> float:
        return abs(self.crossing(hi) - self.crossing(lo))


def shape_from_wave(t: np.ndarray, v: np.ndarray, vdd: float, rising: bool) -> Shape:
    """Normalise one captured edge into a Shape sampled at SHAPE_LEVELS."""
    u = np.clip(v / vdd, 0.0, 1.0)
    if not rising:
        u = 1.0 - u
    u = np.maximum.accumulate(u)
    if u[-1] < SHAPE_LEVELS[-2] or u[0] > SHAPE_LEVELS[1]:
        raise CharError(f"driver edge does not span the rails (from {u[0]:.4f} to {u[-1]:.4f})")
    keep = np.concatenate(([True], np.diff(u) > 0))
    tk, uk = t[keep], u[keep]
    levels = SHAPE_LEVELS
    times = np.interp(levels, uk, tk)
    # 0 % and 100 %: extend the first/last segment's slope (no slow start, no long tail)
    times[0] = times[1] - (times[2] - times[1]) * (levels[1] - levels[0]) / (levels[2] - levels[1])
    times[-1] = times[-2] + (times[-2] - times[-3]) * (levels[-1] - levels[-2]) / (levels[-2] - levels[-3])
    times = times - times[0]
    if np.any(np.diff(times) <= 0):
        raise CharError("driver edge sampled to non-increasing times")
    return Shape(times, levels if rising else 1 - levels)


def stretch(shape: Shape, slew: float, lo: float, hi: float) -> Shape:
    """The shape scaled in time so that its lo-hi (e.g. 20-80 %) slew equals `slew` (s)."""
    k = slew / shape.slew(lo, hi)
    return Shape(shape.t * k, shape.v.copy())


def pwl_edges(shapes: list[tuple[float, Shape]], vdd: float, v0: float = 0.0) -> list[tuple[float, float]]:
    """PWL points (t, V) for edges starting at given times, starting from level v0 (0/1)."""
    pts = [(0.0, v0 * vdd)]
    for t0, sh in shapes:
        for t, v in zip(sh.t, sh.v):
            pts.append((t0 + float(t), float(v) * vdd))
    return pts


def pwl_text(pts) -> str:
    return " ".join(f"{spice.fmt(t)} {spice.fmt(v)}" for t, v in pts)


def pwl_crossing(pts, level_v: float, rising: bool, after: float = 0.0) -> float:
    """First time after `after` the PWL crosses level_v in the given direction (linear)."""
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if t1 < after:
            continue
        if (rising and v0 < level_v <= v1) or (not rising and v0 > level_v >= v1):
            return t0 + (level_v - v0) * (t1 - t0) / (v1 - v0)
    raise CharError(f"PWL never crosses {level_v} V")



def driver_job(job: dict) -> dict:
    """Simulate the kit's buf_1 at a corner; return its normalised rising and falling shapes."""
    c = job["corner"]
    vdd = c["vdd"]
    ramp = job["slew"] / (job["hi"] - job["lo"])        # 0-100 % time of a linear ramp
    t1 = 0.1e-9
    t2 = t1 + ramp
    t3 = t2 + job["hold"]
    t4 = t3 + ramp
    tstop = t4 + job["hold"]
    rdir = wdir(job)
    wave = rdir / f"driver_{c['name']}.txt"
    nets = {"A": "a", "X": "x", "VDD": "vdd", "VSS": "vss"}
    params = dict(c["params"], buf_netlist=str(kit.path("stdcell_spice")),
                  xbuf=ex.instance_line("Xdrv", kit.path("stdcell_spice"), DRIVER_CELL, nets),
                  t1=spice.fmt(t1), t2=spice.fmt(t2), t3=spice.fmt(t3), t4=spice.fmt(t4),
                  tstop=tstop, tstep=spice.fmt(0.2e-12), cload=spice.fmt(job["load"]),
                  wave=wave.name)
    spice.run_bench("driver", params, rdir, stem=f"driver_{c['name']}")
    data = np.loadtxt(wave, skiprows=1)
    t, v = data[:, 0], data[:, 1]
    r = (t >= t1) & (t <= t3)
    f = t >= t3
    rise = shape_from_wave(t[r], v[r], vdd, True)
    fall = shape_from_wave(t[f], v[f], vdd, False)
    return {"rise": (rise.t.tolist(), rise.v.tolist()), "fall": (fall.t.tolist(), fall.v.tolist())}


