"""Characterize single-input combinational cells into NLDM Liberty data (SPEC S-5).

    python3 -m erla.char --cell erla_inv_1 --gds build/gds/erla_inv_1.gds --corners tt slow --out lib/
    python3 -m erla.char --all --out lib/          (every cell, from build/gds/<cell>.gds)

Flow, per spec corner (models, VDD, temperature, Magic style from spec/erla.toml):
1. The cell is extracted from its GDS with Magic in the corner's style (erla.extract) and
   connected by port name.
2. **Input waveform** (driver-shaped, as the kit's active buf_1 driver): the kit's sg13g2_buf_1
   (its schematic netlist from libs.ref/sg13g2_stdcell/spice) is simulated at the corner, driven
   by an ideal linear ramp of the figure slew and loaded by the figure load (spec conventions).
   Its output rising and falling edges are captured, normalised to 0..1, clipped to the rails and
   made monotonic, and sampled at fixed voltage levels (0.5 %, 1 %, 2 %, ... 98 %, 99 %, 99.5 %);
   the 0 % and 100 % points continue the first and last segments' slopes (so the PWL does not
   carry the buffer's slow start and exponential tail below 0.5 % of VDD).
   For a requested slew S the edge is stretched linearly in time by S / (its 20-80 % time), so
   the PWL's 20-80 % slew is S (20 % and 80 % are breakpoints: exact). One shape per corner.
3. One transient per (slew, load) point: input rises (edge 1), then falls (edge 2), each followed
   by a settling window that grows with the load (checked: the output must end within 1 % of
   its rail, else the window is doubled, at most SETTLE_RETRIES times). Max time step
   = slew / TSTEP_DIV clamped to [TSTEP_MIN, TSTEP_MAX] (KIT-NOTES: scale it with slew).
   - delay: input 50 % to output 50 %; transition: output 20 % to 80 % (slew_derate 1);
   - **internal energy** per output transition (pJ), over the edge's window W (edge 1: from the
     first input edge's start to the second's; edge 2: from there to the end of the run; the two
     windows tile one full input cycle):
         Q_VDD = charge delivered by the VDD source over W,  Q_VSS = charge returned to VSS over W,
         E_int = 1/2 * VDD * (Q_VDD + Q_VSS)  -  1/2 * C_L * VDD * |dV_out|,
     dV_out the output's change over W (|dV_out| = VDD for a full-swing edge, so the last term is
     1/2 * C_L * VDD^2 on *both* the rising and the falling output edge). Why this form:
     * The first term books each supply's charge at VDD (E_VDD = VDD*Q_VDD, E_VSS = VDD*Q_VSS) and
       averages the two. By charge conservation over a whole cycle (input and output back where
       they started) Q_VSS,cycle = Q_VDD,cycle, so the first terms of the two edges add up to
       VDD*Q_VDD,cycle, the total supply energy per cycle.
     * The load's charge C_L*VDD passes through exactly one supply per edge (VDD when the output
       rises, VSS when it falls), so the average holds half of it, 1/2*C_L*VDD^2, on each edge;
       subtracting it on each edge leaves rise + fall = total supply energy per cycle - C_L*VDD^2,
       i.e. everything but the load's CV^2 (the part a tool adds from the net capacitance).
     * What is left per edge is the short-circuit charge (through both supplies) plus the cell's
       own capacitances (output node and internal nodes, gate coupling to the rails) averaged
       over the two supplies. Booking only VDD (the former definition) put the whole CV^2 of the
       output on the rising edge and the gate coupling of the input into VDD on the falling one
       (+5.2 / -0.9 fJ at the figure point); with both supplies each edge of an inverter comes out
       non-negative (checked over the full tables at both corners, tests/test_char.py).
     rise_power is the edge on which the output rises. The input source's charge is not counted
     (it belongs to whatever drives the pin); over a cycle it nets to zero anyway.
   - **pin capacitance** (as the kit, KIT-NOTES): the charge the input source delivers from the
     start of its edge to the input's 50 % point, over VDD/2. Measured in every table run;
     rise/fall_capacitance = mean over the table, *_capacitance_range = (min, max),
     capacitance = mean of rise and fall.
4. **Leakage** per input state (pW): DC operating point with the inputs held at the rails;
   P = VDD * (current from VDD) + VDD * (current from each input held high) (the kit counts
   the gate leakage of inputs held high). ``leakage_power`` groups with ``when`` naming
   inputs and outputs (kit style "A&!Y"); cell_leakage_power = mean over input states.
5. Limits: output max_capacitance = the last load index (x drive), max_transition = the largest
   slew index (the kit puts max_transition 2.5074 on its pins; we also put it on inputs).

All simulations run in a process pool (``jobs`` workers, env ERLA_JOBS, default cpu count),
one run folder per worker under build/char/<cell>/. No randomness: results are bit-identical
run to run (ngspice is deterministic); retries are bounded by count, never by time.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import multiprocessing as mp
import os
import re
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import extract as ex
from . import kit, liberty, spec
from . import spice

# ---------------------------------------------------------------- constants (no spec numbers)
DRIVER_CELL = "sg13g2_buf_1"       # the kit's characterization driver (ReleaseNotes Rev0.1.0)
SHAPE_LEVELS = np.array([0.0, 0.005] + [k / 100 for k in range(1, 100)] + [0.995, 1.0])
TSTEP_DIV = 20                     # max time step = slew / TSTEP_DIV ...
TSTEP_MIN = 0.5e-12                # ... clamped to [TSTEP_MIN, TSTEP_MAX] (s)
TSTEP_MAX = 5e-12
T_START = 0.05e-9                  # first input edge starts here (s)
SETTLE_BASE = 0.3e-9               # settling window after an edge (s): SETTLE_BASE + ...
SETTLE_PER_PF = 30e-9              # ... SETTLE_PER_PF * C_L (pF)
SETTLE_TOL = 0.01                  # output must end within 1 % of VDD of its rail
SETTLE_RETRIES = 3                 # window doublings before giving up


class CharError(RuntimeError):
    pass


# ---------------------------------------------------------------- cells as data
@dataclass(frozen=True)
class CellDef:
    """What the characterizer needs to know of a cell: pins and functions (area from the GDS)."""
    name: str
    inputs: tuple
    functions: dict          # output pin -> Liberty function
    drive: int = 1
    power: tuple = ("VDD", "VSS")

    @property
    def outputs(self) -> tuple:
        return tuple(self.functions)


# Kit cells measured beside ours (calibration, the figure table); functions as the kit's Liberty states them.
KIT_CELLS = {
    "sg13g2_inv_1": CellDef("sg13g2_inv_1", ("A",), {"Y": "!(A)"}),
    "sg13g2_inv_4": CellDef("sg13g2_inv_4", ("A",), {"Y": "!(A)"}, 4),
    "sg13g2_buf_1": CellDef("sg13g2_buf_1", ("A",), {"X": "A"}),
}


def cell_def(name: str) -> CellDef:
    """An ERLA cell from cells/<name>/cell.toml (inputs, functions, drive), or a kit cell."""
    toml = spec.ROOT / "cells" / name / "cell.toml"
    if toml.is_file():
        with open(toml, "rb") as f:
            d = tomllib.load(f)
        funcs = d.get("functions") or {}
        outs = d.get("outputs") or list(funcs)
        missing = [o for o in outs if o not in funcs]
        if missing:
            raise CharError(f"{toml}: no function for output(s) {missing}")
        drive = int(d.get("drive") or _drive_from_name(name))
        return CellDef(name, tuple(d["inputs"]), {o: funcs[o] for o in outs}, drive)
    if name in KIT_CELLS:
        return KIT_CELLS[name]
    raise CharError(f"unknown cell {name}: no cells/{name}/cell.toml and not a known kit cell")


def _drive_from_name(name: str) -> int:
    m = re.search(r"_(\d+)$", name)
    return int(m.group(1)) if m else 1


def evaluate(func: str, values: dict) -> bool:
    """Evaluate a Liberty boolean function (erla.liberty.evaluate) for pin values {name: 0/1}."""
    try:
        return liberty.evaluate(func, values)
    except liberty.LibertyError as e:
        raise CharError(f"{func!r}: {e}") from None


def unateness(cell: CellDef, out: str, pin: str) -> str:
    """Timing sense of a single-input output: positive_unate / negative_unate."""
    lo = evaluate(cell.functions[out], {pin: 0})
    hi = evaluate(cell.functions[out], {pin: 1})
    if lo == hi:
        raise CharError(f"{cell.name}.{out} does not depend on {pin}")
    return "positive_unate" if hi else "negative_unate"


def cell_area(gds, cell: str) -> float:
    """Area (µm²) of the cell's prBoundary box in its GDS."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise CharError(f"{gds} holds no cell {cell}")
    li = ly.find_layer(*kit.layer("prBoundary", "boundary"))
    if li is None:
        raise CharError(f"{cell} in {gds} has no prBoundary")
    box = c.dbbox_per_layer(li)
    if box.empty():
        raise CharError(f"{cell} in {gds} has no prBoundary shape")
    return round(box.width() * box.height(), 6)


# ---------------------------------------------------------------- corner set-up
@dataclass
class Corner:
    name: str
    models: str
    vdd: float
    temp: float
    magic_style: str
    lib: str
    process: float = 1.0

    @classmethod
    def from_spec(cls, name: str, temp: float | None = None) -> "Corner":
        """The spec corner; `temp` overrides its temperature (°C)."""
        c = spec.corner(name)
        return cls(name, c["models"], float(c["vdd"]), float(c["temp"] if temp is None else temp),
                   c["magic_style"], c["lib"])

    def sim_params(self) -> dict:
        return {"models_lib": str(spice.models_lib()), "models": self.models,
                "vdd": spice.fmt(self.vdd), "temp": spice.fmt(self.temp)}


def index_slews() -> list[float]:
    return list(spec.conventions()["index_slews"])


def index_loads(drive: int = 1) -> list[float]:
    """Load index (pF) for a drive strength: drive k multiplies every load after the first."""
    loads = list(spec.conventions()["index_loads"])
    return [loads[0]] + [round(x * drive, 9) for x in loads[1:]]


def figure_point(cell: str) -> tuple[float, float]:
    """(slew ns, load pF) of the figure point for the cell's drive: the figure slew, and the
    figure load's place in the drive-1 load index read in the cell's own index (SPEC S-5:
    0.0234 pF for drive 1, 0.0936 pF for drive 4). ERLA cells and the kit cells of KIT_CELLS."""
    conv = spec.conventions()
    k = index_loads(1).index(conv["figure_load"])
    return conv["figure_slew"], index_loads(cell_def(cell).drive)[k]


# ---------------------------------------------------------------- driver waveform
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


# ---------------------------------------------------------------- worker jobs
_WORKER_DIR: Path | None = None


def _init_worker(root: str, counter, lock):
    global _WORKER_DIR
    with lock:
        k = counter.value
        counter.value += 1
    _WORKER_DIR = Path(root) / f"w{k}"
    _WORKER_DIR.mkdir(parents=True, exist_ok=True)


def _wdir(job: dict) -> Path:
    return _WORKER_DIR if _WORKER_DIR is not None else Path(job["root"]) / "w0"


def tstep_for(slew: float) -> float:
    return min(TSTEP_MAX, max(TSTEP_MIN, slew / TSTEP_DIV))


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
    wdir = _wdir(job)
    wave = wdir / f"driver_{c['name']}.txt"
    nets = {"A": "a", "X": "x", "VDD": "vdd", "VSS": "vss"}
    params = dict(c["params"], buf_netlist=str(kit.path("stdcell_spice")),
                  xbuf=ex.instance_line("Xdrv", kit.path("stdcell_spice"), DRIVER_CELL, nets),
                  t1=spice.fmt(t1), t2=spice.fmt(t2), t3=spice.fmt(t3), t4=spice.fmt(t4),
                  tstop=tstop, tstep=spice.fmt(0.2e-12), cload=spice.fmt(job["load"]),
                  wave=wave.name)
    spice.run_bench("driver", params, wdir, stem=f"driver_{c['name']}")
    data = np.loadtxt(wave, skiprows=1)
    t, v = data[:, 0], data[:, 1]
    r = (t >= t1) & (t <= t3)
    f = t >= t3
    rise = shape_from_wave(t[r], v[r], vdd, True)
    fall = shape_from_wave(t[f], v[f], vdd, False)
    return {"rise": (rise.t.tolist(), rise.v.tolist()), "fall": (fall.t.tolist(), fall.v.tolist())}


def arc_job(job: dict) -> dict:
    """One (slew, load) point of a single-input arc: both input edges, all measures (SI)."""
    c = job["corner"]
    vdd = c["vdd"]
    lo, hi = job["lo"], job["hi"]
    rise = stretch(Shape(np.array(job["shape"]["rise"][0]), np.array(job["shape"]["rise"][1])),
                   job["slew"], lo, hi)
    fall = stretch(Shape(np.array(job["shape"]["fall"][0]), np.array(job["shape"]["fall"][1])),
                   job["slew"], lo, hi)
    cl = job["load"]
    settle = SETTLE_BASE + SETTLE_PER_PF * cl
    e1, e2 = job["out_edges"]            # output edge on input rise / fall: "RISE" / "FALL"
    wdir = _wdir(job)
    stem = f"arc_{c['name']}_{job['tag']}"
    for attempt in range(SETTLE_RETRIES + 1):
        w1a = T_START
        w2a = w1a + float(rise.t[-1]) + settle
        tstop = w2a + float(fall.t[-1]) + settle
        pts = pwl_edges([(w1a, rise), (w2a, fall)], vdd)
        h1 = pwl_crossing(pts, job["mid"] * vdd, True)
        h2 = pwl_crossing(pts, job["mid"] * vdd, False, after=w2a)

        def ends(edge):
            return (lo * vdd, hi * vdd) if edge == "RISE" else (hi * vdd, lo * vdd)
        params = dict(c["params"], dut_netlist=job["netlist"], xdut=job["xdut"], pin=job["pin"],
                      out=job["out"], pwl=pwl_text(pts), tstop=tstop,
                      tstep=spice.fmt(tstep_for(job["slew"])), cload=spice.fmt(cl * 1e-12),
                      vmid=spice.fmt(job["mid"] * vdd), e1=e1, e2=e2,
                      v1a=spice.fmt(ends(e1)[0]), v1b=spice.fmt(ends(e1)[1]),
                      v2a=spice.fmt(ends(e2)[0]), v2b=spice.fmt(ends(e2)[1]),
                      w1a=spice.fmt(w1a), w1b=spice.fmt(w2a), w2a=spice.fmt(w2a),
                      w2b=spice.fmt(tstop - tstep_for(job["slew"])),  # AT=tstop may miss
                      h1=spice.fmt(h1), h2=spice.fmt(h2))
        m = spice.run_bench("arc1", params, wdir, stem=stem)
        final1 = vdd if e1 == "RISE" else 0.0
        final2 = vdd if e2 == "RISE" else 0.0
        if abs(m["y1b"] - final1) <= SETTLE_TOL * vdd and abs(m["y2b"] - final2) <= SETTLE_TOL * vdd:
            break
        settle *= 2
    else:
        raise CharError(f"{stem}: output not settled within 1 % after {SETTLE_RETRIES} doublings")
    cf_ = cl * 1e-12

    def e_int(q_vdd_meas, q_vss_meas, ya, yb):
        """J: 1/2*VDD*(Q_VDD + Q_VSS) - 1/2*C_L*VDD*|dV_out| (module doc, step 3)."""
        q_vdd = -q_vdd_meas          # i(vvdd) is negative while VDD delivers charge
        q_vss = q_vss_meas           # i(vvss) is positive while charge returns to VSS
        return 0.5 * vdd * (q_vdd + q_vss) - 0.5 * cf_ * vdd * abs(yb - ya)
    return {
        "d1": m["d1"], "s1": m["s1"], "d2": m["d2"], "s2": m["s2"],
        "e1": e_int(m["q1"], m["qs1"], m["y1a"], m["y1b"]),
        "e2": e_int(m["q2"], m["qs2"], m["y2a"], m["y2b"]),
        "e_vdd1": -vdd * m["q1"], "e_vdd2": -vdd * m["q2"],    # J: VDD energy of each window
        "cin_rise": -m["qin1"] / (job["mid"] * vdd), "cin_fall": m["qin2"] / (job["mid"] * vdd),
    }


def leak_job(job: dict) -> dict:
    """Static power (W) with inputs held at the levels of job['state'] (pin -> 0/1)."""
    c = job["corner"]
    vdd = c["vdd"]
    srcs, meas = [], []
    for pin, val in job["state"].items():
        srcs.append(f"Vin_{pin} {pin.lower()} 0 {spice.fmt(vdd if val else 0.0)}")
        meas.append(f".meas dc i_{pin} FIND i(vin_{pin}) AT=0")
    params = dict(c["params"], dut_netlist=job["netlist"], xdut=job["xdut"],
                  state=" ".join(f"{p}={v}" for p, v in job["state"].items()),
                  sources="\n".join(srcs), meas="\n".join(meas))
    m = spice.run_bench("leak1", params, _wdir(job), stem=f"leak_{c['name']}_{job['tag']}")
    p = vdd * -m["ivdd"]
    for pin, val in job["state"].items():
        if val:
            p += vdd * -m[f"i_{pin}"]
    return {"power": p}


def _run(job: dict) -> dict:
    return {"driver": driver_job, "arc": arc_job, "leak": leak_job}[job["kind"]](job)


# ---------------------------------------------------------------- pool
def jobs_default() -> int:
    v = os.environ.get("ERLA_JOBS", "").strip()
    return int(v) if v else len(os.sched_getaffinity(0))      # the cores this process may use (taskset)


class Pool:
    """A process pool whose workers each own one run folder root/w<k>."""

    def __init__(self, root: Path, jobs: int):
        root.mkdir(parents=True, exist_ok=True)
        ctx = mp.get_context("spawn")
        self.ex = cf.ProcessPoolExecutor(max_workers=max(1, jobs), mp_context=ctx,
                                         initializer=_init_worker,
                                         initargs=(str(root), ctx.Value("i", 0), ctx.Lock()))

    def map(self, jobs: list[dict]) -> list[dict]:
        futs = [self.ex.submit(_run, j) for j in jobs]
        return [f.result() for f in futs]

    def close(self):
        self.ex.shutdown()


# ---------------------------------------------------------------- characterization
@dataclass
class Options:
    jobs: int = field(default_factory=jobs_default)
    points: list | None = None        # [(slew ns, load pF)] subset; None = full index grid
    temps: dict | None = None         # {corner: °C} overrides (calibration at the kit's 25 °C)
    leakage: bool = True


def characterize(cell: str, gds, corners: list[str], opts: Options | None = None,
                 run_root=None) -> dict:
    """Characterize `cell` from `gds` at the named spec corners.

    Returns {corner: library-data dict} as liberty.write_library takes it (units ns, pF, pJ, pW).
    """
    opts = opts or Options()
    cd = cell_def(cell)
    if len(cd.inputs) != 1:
        raise CharError(f"{cell}: only single-input combinational cells are characterized so far")
    pin = cd.inputs[0]
    conv = spec.conventions()
    lo, hi, mid = conv["slew_lower"], conv["slew_upper"], conv["delay_threshold"]
    slews, loads = index_slews(), index_loads(cd.drive)
    points = opts.points or [(s, c) for s in slews for c in loads]
    run_root = Path(run_root) if run_root else spec.build_dir() / "char" / cell
    area = cell_area(gds, cell)
    cs = {n: Corner.from_spec(n, (opts.temps or {}).get(n)) for n in corners}
    nets = {pin: pin.lower(), "VDD": "vdd", "VSS": "vss"}
    nets.update({o: o.lower() for o in cd.outputs})

    netlists, xdut = {}, {}
    for n, c in cs.items():
        netlists[n] = ex.extract(gds, cell, n, run_root / f"extract_{n}")
        xdut[n] = ex.instance_line("Xdut", netlists[n], cell, nets)
    cdict = {n: {"name": n, "vdd": c.vdd, "params": c.sim_params()} for n, c in cs.items()}

    pool = Pool(run_root, opts.jobs)
    try:
        drv = pool.map([{"kind": "driver", "root": str(run_root), "corner": cdict[n],
                         "slew": conv["figure_slew"] * 1e-9, "load": conv["figure_load"] * 1e-12,
                         "hold": 3e-9, "lo": lo, "hi": hi} for n in cs])
        shapes = dict(zip(cs, drv))
        jobs, keys = [], []
        for n in cs:
            for out in cd.outputs:
                sense = unateness(cd, out, pin)
                edges = ("RISE", "FALL") if sense == "positive_unate" else ("FALL", "RISE")
                for s, l in points:
                    jobs.append({"kind": "arc", "root": str(run_root), "corner": cdict[n],
                                 "shape": shapes[n], "slew": s * 1e-9, "load": l,
                                 "lo": lo, "hi": hi, "mid": mid, "out_edges": edges,
                                 "netlist": str(netlists[n]), "xdut": xdut[n], "pin": pin.lower(),
                                 "out": out.lower(),
                                 "tag": f"{out}_{slews.index(s) if s in slews else s}_"
                                        f"{loads.index(l) if l in loads else l}"})
                    keys.append(("arc", n, out, s, l))
            if opts.leakage:
                for v in (0, 1):
                    jobs.append({"kind": "leak", "root": str(run_root), "corner": cdict[n],
                                 "state": {pin: v}, "netlist": str(netlists[n]), "xdut": xdut[n],
                                 "tag": f"{pin}{v}"})
                    keys.append(("leak", n, v))
        res = dict(zip(keys, pool.map(jobs)))
    finally:
        pool.close()

    out = {}
    for n, c in cs.items():
        out[n] = _assemble(cd, n, c, area, pin, points, slews, loads, res, opts)
    return out


def _table(points, slews, loads, get):
    """7x7 list (rows = slews, columns = loads) from per-point values; None where not run."""
    have = {(s, l): get(s, l) for s, l in points}
    return [[have.get((s, l)) for l in loads] for s in slews]


def _assemble(cd, n, c, area, pin, points, slews, loads, res, opts) -> dict:
    conv = spec.conventions()
    pins = {}
    cin_r = [res[("arc", n, o, s, l)]["cin_rise"] for o in cd.outputs for s, l in points]
    cin_f = [res[("arc", n, o, s, l)]["cin_fall"] for o in cd.outputs for s, l in points]
    rc, fc = float(np.mean(cin_r)) * 1e12, float(np.mean(cin_f)) * 1e12
    pins[pin] = {"direction": "input", "capacitance": (rc + fc) / 2,
                 "rise_capacitance": rc, "fall_capacitance": fc,
                 "rise_capacitance_range": (min(cin_r) * 1e12, max(cin_r) * 1e12),
                 "fall_capacitance_range": (min(cin_f) * 1e12, max(cin_f) * 1e12),
                 "max_transition": max(slews)}
    for o in cd.outputs:
        sense = unateness(cd, o, pin)
        # edge 1 = input rise: output falls if negative unate
        ir, if_ = ("1", "2") if sense == "positive_unate" else ("2", "1")   # which edge is output rise

        def g(key):
            return lambda s, l: res[("arc", n, o, s, l)][key]
        tables = {
            "cell_rise": _table(points, slews, loads, lambda s, l: g("d" + ir)(s, l) * 1e9),
            "rise_transition": _table(points, slews, loads, lambda s, l: g("s" + ir)(s, l) * 1e9),
            "cell_fall": _table(points, slews, loads, lambda s, l: g("d" + if_)(s, l) * 1e9),
            "fall_transition": _table(points, slews, loads, lambda s, l: g("s" + if_)(s, l) * 1e9),
        }
        power = {
            "rise_power": _table(points, slews, loads, lambda s, l: g("e" + ir)(s, l) * 1e12),
            "fall_power": _table(points, slews, loads, lambda s, l: g("e" + if_)(s, l) * 1e12),
        }
        pins[o] = {"direction": "output", "function": cd.functions[o],
                   "max_transition": max(slews), "max_capacitance": loads[-1],
                   "timing": [{"related_pin": pin, "timing_sense": sense,
                               "timing_type": "combinational", "tables": tables}],
                   "internal_power": [{"related_pin": pin, "tables": power}]}
    leak = []
    if opts.leakage:
        for v in (0, 1):
            lits = [pin if v else f"!{pin}"]
            for o in cd.outputs:
                lits.append(o if evaluate(cd.functions[o], {pin: v}) else f"!{o}")
            leak.append(("&".join(lits), res[("leak", n, v)]["power"] * 1e12))
    cell = {"area": area, "slews": slews, "loads": loads, "pins": pins, "leakage": leak,
            "cell_leakage_power": float(np.mean([p for _, p in leak])) if leak else None}
    return {"name": Path(c.lib).stem, "process": c.process, "voltage": c.vdd,
            "temperature": c.temp, "slews": slews, "loads": index_loads(1),
            "thresholds": {"delay": conv["delay_threshold"], "lower": conv["slew_lower"],
                           "upper": conv["slew_upper"], "derate": conv["slew_derate"]},
            "cells": {cd.name: cell}}


# ---------------------------------------------------------------- calibration against the kit
CALIB_CELL = "sg13g2_inv_1"
CALIB_GROUPS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# Internal power of the kit's inv_1 is not gated: with our Magic extraction it reads 1.20-1.41x
# the kit's tables at the calibration points (tt and slow). The gap is ~0.3-0.5 fJ per edge, the
# size of 1/2*C*VDD^2 of the output wiring capacitance Magic adds (~0.4 fF); on the kit's own
# schematic netlist the same definition gives 0.98-1.06x at the figure point (1.00-1.16x at
# (0.6408, 0.108)).
CALIB_POWER_GROUPS = ("rise_power", "fall_power")


def calib_points(drive: int = 1) -> list[tuple]:
    """The spec's calib_points for a drive-k cell: the loads x k (SPEC S-5 drive rule), so each
    stays an index point of that cell's tables."""
    loads1, loads = index_loads(1), index_loads(drive)
    return [(s, loads[loads1.index(l)]) for s, l in spec.conventions()["calib_points"]]


def calibrate(corners=None, jobs: int | None = None, run_root=None,
              groups=CALIB_GROUPS, cell: str = CALIB_CELL) -> list[dict]:
    """Characterize a kit cell (default sg13g2_inv_1; also sg13g2_inv_4) from its GDS read from
    the kit now, Magic-extracted like ours, at the spec's calib_points (loads x drive), each
    corner at its kit Liberty's own temperature, and return one row per (corner, group, point):
    ours, kit, ratio = ours / kit.
    `groups`: timing groups (CALIB_GROUPS) and/or internal power groups (CALIB_POWER_GROUPS).
    """
    corners = corners or spec.corners()
    run_root = Path(run_root) if run_root else spec.build_dir() / "char" / "calib" / cell
    gds = ex.kit_cell_gds(cell, run_root)
    cd = cell_def(cell)
    points = calib_points(cd.drive)
    kits, temps = {}, {}
    for n in corners:
        klib = liberty.read(kit.kit_dir() / "libs.ref" / spec.spec()["kit"]["stdcell_lib"] / "lib"
                            / spec.corner(n)["kit_lib"], cells=[cell])
        oc = klib.sub("operating_conditions")[0]
        if abs(float(oc.get("voltage")) - spec.corner(n)["vdd"]) > 1e-9:
            raise CharError(f"kit Liberty {spec.corner(n)['kit_lib']} is at {oc.get('voltage')} V, "
                            f"corner {n} at {spec.corner(n)['vdd']} V")
        temps[n] = float(oc.get("temperature"))
        kits[n] = liberty.flat(klib)
    data = characterize(cell, gds, corners,
                        Options(jobs=jobs or jobs_default(), points=points, temps=temps,
                                leakage=False), run_root=run_root)
    rows = []
    slews, loads = index_slews(), index_loads(cd.drive)
    for n in corners:
        y = data[n]["cells"][cell]["pins"]["Y"]
        for g in groups:
            if g in CALIB_POWER_GROUPS:
                t = y["internal_power"][0]["tables"]
                ref = kits[n][f"{cell}/Y/internal_power[A]/{g}"]
            else:
                t = y["timing"][0]["tables"]
                ref = kits[n][f"{cell}/Y/timing[A,combinational]/{g}"]
            for s, l in points:
                i, j = slews.index(s), loads.index(l)
                ours, k = t[g][i][j], float(ref[i, j])
                rows.append({"cell": cell, "corner": n, "temp": temps[n], "group": g, "slew": s,
                             "load": l, "ours": ours, "kit": k, "ratio": ours / k})
    return rows


# ---------------------------------------------------------------- committed vs regenerated
def check_committed(cell: str, gds, lib_dir="lib", corners=None, opts: Options | None = None,
                    run_root=None) -> dict:
    """Regenerate `cell` and compare it with the committed Liberty files in lib_dir (S-6.5).

    Returns {corner: [mismatch, ...]}: liberty.compare of the library header and this cell
    (empty when text and indices are equal and every measured value lies within spec gates
    lib_rel, or lib_abs for times). A missing file or cell is a mismatch.
    """
    corners = corners or spec.corners()
    data = characterize(cell, gds, corners, opts, run_root=run_root)
    out = {}
    for n in corners:
        p = Path(lib_dir) / spec.corner(n)["lib"]
        if not p.is_file():
            out[n] = [f"{p}: no committed Liberty file"]
            continue
        committed = liberty.read(p)
        if not committed.sub("cell", cell):
            out[n] = [f"{p}: holds no cell {cell}"]
            continue
        mine = liberty.flat(committed, cells=[cell])          # the header and this cell
        regen = liberty.flat(liberty.parse(liberty.write_library(data[n])))
        out[n] = liberty.compare(mine, regen)
    return out


# ---------------------------------------------------------------- CLI
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m erla.char",
                                 description="Characterize a cell into the ERLA Liberty files.")
    which = ap.add_mutually_exclusive_group(required=True)
    which.add_argument("--cell")
    which.add_argument("--all", action="store_true",
                       help="every cell of cells/, each from build/gds/<cell>.gds (make gds)")
    ap.add_argument("--gds", help="the cell's GDS (with --cell)")
    ap.add_argument("--corners", nargs="+", default=None, help="spec corner names (default: all)")
    ap.add_argument("--out", default="lib/", help="folder of the Liberty files")
    ap.add_argument("--jobs", type=int, default=None, help="workers (default env ERLA_JOBS or cpu count)")
    ap.add_argument("--check", action="store_true",
                    help="do not write: compare the committed files in --out with a regeneration")
    a = ap.parse_args(argv)
    if a.cell and not a.gds:
        ap.error("--cell needs --gds")
    try:
        kit.kit_dir()
        corners = a.corners or spec.corners()
        opts = Options(jobs=a.jobs or jobs_default())
        outdir = Path(a.out)
        if a.all:
            from . import build
            todo = [(c, build.gds_path(c)) for c in build.combinational_cells()]
        else:
            todo = [(a.cell, a.gds)]
        bad_any = False
        for cell, gds in todo:
            t0 = time.monotonic()
            if a.check:
                bad = check_committed(cell, gds, outdir, corners, opts)
                for n, rows in bad.items():
                    print(f"{n}: {spec.corner(n)['lib']}: {cell}: {len(rows)} value(s) outside the gates")
                    for r in rows[:20]:
                        print(f"  {r}")
                bad_any |= any(bad.values())
                continue
            data = characterize(cell, gds, corners, opts)
            outdir.mkdir(parents=True, exist_ok=True)
            for n in corners:
                p = outdir / spec.corner(n)["lib"]
                p.write_text(liberty.write_library(liberty.merge_cells(p, data[n])))
                print(p)
            print(f"characterized {cell} at {', '.join(corners)} with {opts.jobs} workers "
                  f"in {time.monotonic() - t0:.1f} s")
        if bad_any:
            return 1
    except kit.NoKit as e:
        print(f"erla.char: {e}", file=sys.stderr)
        return 2
    except (CharError, ex.ExtractError, spice.SpiceError, FileNotFoundError) as e:
        print(f"erla.char: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
