"""What the independent benches share (erla.indep.comb, erla.indep.seq): the re-simulation gate,
the kit driver tuned to a slew, time steps, threshold levels and workers.

**An input edge, driven like a cell** (benches/indep/slew.cir): an ideal linear ramp (20-80 %
time = the target slew) into a kit cell (schematic netlist, own supply) whose output carries a
capacitor Ctune, then a 0 V sense source into the pin. The driver is the first of DRIVERS
(buf_1, buf_2, ... buf_16, then inv_16 fed the opposite ramp), starting at the buffer of the
DUT's drive (buf_k for drive k: ``drivers``), whose output, with Ctune = 0, is not slower than
the target; Ctune is then found by search (``tune``: the same circuit stopped after the edge)
until the pin's own 20-80 % slew is within SLEW_MATCH of the target. Only a target faster than
every driver falls back to an ideal linear ramp on the pin (reported as the stimulus used).
What the driver sees (the DUT with the driven pin on net ``pin_in``, its other pins held and
loaded) is a ``Load``; the tuning run also reports when the pin passes 1 %, 50 % and 99 % of its
swing after the ramp starts, so that a bench can place a pin edge in time.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from .. import extract, kit, liberty, spec, spice

# Kit cells that may drive the pin, in the order tried: (cell, output pin, inverting). The last,
# an inverter driven by a ramp of the opposite sense, is the only one fast enough for the
# 0.0186 ns index at the slow corner (buf_16 alone gives 0.0196 ns on a falling edge there).
DRIVERS = (("sg13g2_buf_1", "X", False), ("sg13g2_buf_2", "X", False), ("sg13g2_buf_4", "X", False),
           ("sg13g2_buf_8", "X", False), ("sg13g2_buf_16", "X", False), ("sg13g2_inv_16", "Y", True))
SLEW_MATCH = 0.003          # the pin's 20-80 % slew within 0.3 % of the target
C_TUNE_MAX = 8e-12          # F: largest Ctune tried
TUNE_STEPS = 40             # at most this many tuning runs per edge
T0 = 0.1e-9                 # s: the ramp starts here (everything at rest before)
STEP_PER_SLEW = 50          # max time step = slew / STEP_PER_SLEW, clamped to [STEP_MIN, STEP_MAX]
STEP_MIN, STEP_MAX = 0.2e-12, 2e-12
SETTLE_TOL = 0.002          # output within 0.2 % of VDD of its rail at the end of a run
SETTLE_TRIES = 4            # run-length doublings before giving up
EDGE_NEAR = 0.01            # the tuning run's edge marks: the pin 1 % and 99 % of its swing along
MAX_WORKERS = 4             # ngspice runs at once, at most (fewer when ERLA_JOBS says so)


class IndepError(RuntimeError):
    pass


def gates() -> tuple[float, float]:
    g = spec.spec()["gates"]
    return g["resim_rel"], g["resim_abs"]


def resim_ok(value: float, ref: float) -> bool:
    """The re-simulation gate (S-6.5): value within resim_rel of ref, or within resim_abs (ns)."""
    rel, ab = gates()
    return liberty.within(value, ref, rel, ab)


def index_pos(index, x) -> int:
    """The position of `x` in a table index (within 1e-9 relative); ValueError if not on it."""
    for k, y in enumerate(index):
        if abs(y - x) <= 1e-9 * max(1.0, abs(x)):
            return k
    raise ValueError(x)


def workers(jobs: int | None = None) -> int:
    """ngspice runs at once: `jobs`, else ERLA_JOBS, at most MAX_WORKERS, at least 1."""
    n = jobs or int(os.environ.get("ERLA_JOBS", str(MAX_WORKERS)) or MAX_WORKERS)
    return max(1, min(MAX_WORKERS, n))


def tstep(slew: float) -> float:
    """Max time step (s) of a run whose fastest edge has 20-80 % time `slew` (s)."""
    return min(STEP_MAX, max(STEP_MIN, slew / STEP_PER_SLEW))


def levels(vdd: float, rising: bool) -> tuple[str, str, str]:
    """(from, to, RISE|FALL) of a 20-80 % slew measure in the edge's direction."""
    conv = spec.conventions()
    lo, hi = conv["slew_lower"] * vdd, conv["slew_upper"] * vdd
    a, b = (lo, hi) if rising else (hi, lo)
    return spice.fmt(a), spice.fmt(b), "RISE" if rising else "FALL"


def ramp_time(slew: float) -> float:
    """0-100 % time (s) of a linear ramp whose 20-80 % time is `slew` (s)."""
    conv = spec.conventions()
    return slew / (conv["slew_upper"] - conv["slew_lower"])


@dataclass
class Load:
    """What an input driver sees: the DUT (its `netlist`) with the driven pin on net ``pin_in``;
    `fixture` is the deck text holding its instance, its other inputs and its output loads."""
    netlist: Path
    models: str
    vdd: float
    temp: float
    fixture: str
    drive: int = 1
    label: str = "DUT"
    kit_spice: Path | None = None      # the driver cells' netlist (default: the kit's whole file)

    def params(self) -> dict:
        return {"models_lib": str(spice.models_lib()), "models": self.models,
                "vdd": spice.fmt(self.vdd), "temp": spice.fmt(self.temp),
                "dut_netlist": str(self.netlist),
                "kit_spice": str(self.kit_spice or kit.path("stdcell_spice"))}


@dataclass
class Tuned:
    """A tuned driver: kit cell (DRIVERS entry, or None = ideal ramp on the pin), Ctune (F), the
    pin's 20-80 % slew (s), and the times (s, from the ramp start) at which the pin has moved
    EDGE_NEAR, half, and 1 - EDGE_NEAR of its swing."""
    driver: tuple | None
    ctune: float
    slew: float
    t_start: float
    t_half: float
    t_end: float

    def describe(self) -> str:
        name = self.driver[0] if self.driver else "ideal ramp"
        return f"{name} Ctune {self.ctune * 1e12:.4g} pF, pin slew {self.slew * 1e9:.5g} ns"


def drivers(drive: int, who: str = "DUT") -> tuple:
    """The DRIVERS tried for a pin of a drive-`drive` cell, strongest last: from the kit buffer of
    that drive (buf_k for drive k) on. A drive-k pin has about k times the gate capacitance of a
    drive-1 pin, so buf_k keeps the driver-to-pin ratio of buf_1 driving a 1x pin (the kit's
    driver). Why it matters: the pin is driven through the driver's finite impedance, so the
    cell's own gate-drain coupling kicks back into the pin as its output moves (a real driver,
    not an ideal source). With buf_1 on erla_inv_4's 12 fF pin (tt, figure point) that kick made
    the output fall transition 8.9 % slower than with buf_4 (1.5 %) and than erla.char's
    stimulus; the kit's own inv_4 Liberty agrees with the latter (tests/test_calibration.py)."""
    names = [n for n, _, _ in DRIVERS]
    first = f"sg13g2_buf_{drive}"
    if first not in names:
        raise IndepError(f"{who}: no kit driver {first} for drive {drive}")
    return DRIVERS[names.index(first):]


def driver_netlist(run_dir) -> Path:
    """run_dir/drivers.spice: the kit's subckts of DRIVERS alone, copied from its stdcell netlist,
    so that a deck can drive a kit cell's own schematic (same name) without a clash."""
    text = kit.path("stdcell_spice").read_text()
    out = []
    for cell, _, _ in DRIVERS:
        m = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", text)
        if m is None:
            raise IndepError(f"the kit's stdcell netlist has no {cell}")
        out.append(m.group(0))
    p = Path(run_dir) / "drivers.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    body = "* kit driver cells, copied from " + str(kit.path("stdcell_spice")) + "\n" + "\n".join(out) + "\n"
    if not p.is_file() or p.read_text() != body:
        p.write_text(body)
    return p


def driver_lines(driver: tuple | None, ramp_pwl: str, ramp_node: str, out_node: str,
                 supply: str = "bvdd") -> str:
    """Deck lines: the PWL source on `ramp_node` and the kit driver from it to `out_node` (or,
    without a driver, the PWL straight on `out_node`)."""
    if driver is None:
        return f"V{out_node} {out_node} 0 {ramp_pwl}"
    cell, out, _ = driver
    x = extract.instance_line(f"X{out_node}", kit.path("stdcell_spice"), cell,
                              {"A": ramp_node, out: out_node, "VDD": supply, "VSS": "0"})
    return f"V{ramp_node} {ramp_node} 0 {ramp_pwl}\n{x}"


def single_ramp(driver: tuple | None, slew: float, rising: bool, vdd: float) -> tuple[str, float]:
    """(PWL text, end time) of one linear input ramp of 20-80 % time `slew` starting at T0, in
    the sense the driver needs for a pin edge `rising` (an inverting driver gets the opposite)."""
    up = rising if driver is None or not driver[2] else not rising
    v0, v1 = (0.0, vdd) if up else (vdd, 0.0)
    ramp = ramp_time(slew)
    return (f"PWL(0 {spice.fmt(v0)} {spice.fmt(T0)} {spice.fmt(v0)} {spice.fmt(T0 + ramp)} "
            f"{spice.fmt(v1)})", T0 + ramp)


def stimulus(driver: tuple | None, slew: float, rising: bool, vdd: float) -> tuple[str, str, float]:
    """(deck lines, description, end time of the ramp) for one pin edge of 20-80 % time `slew`:
    the ramp into the kit driver, whose output is net ``drv`` (or the ramp on ``drv`` itself)."""
    pwl, t_end = single_ramp(driver, slew, rising, vdd)
    if driver is None:
        return (f"Vramp drv 0 {pwl}", f"ideal linear ramp of 20-80 % time {slew:.4g} s on the pin",
                t_end)
    return (driver_lines(driver, pwl, "ramp", "drv"),
            f"linear ramp ({slew:.4g} s 20-80) into kit {driver[0]}, Ctune on its output", t_end)


MARKS = (("in_t_start", EDGE_NEAR), ("in_t_half", 0.5), ("in_t_end", 1 - EDGE_NEAR))


def slew_run(load: Load, driver, ctune: float, slew: float, rising: bool, run_dir, tag: str,
             marks: bool = False) -> dict:
    """One tuning run: the pin's 20-80 % slew (s) with this driver and Ctune ("slew"), and with
    `marks` when (s from the ramp start) it passed EDGE_NEAR, 1/2 and 1 - EDGE_NEAR of its swing
    ("t_start", "t_half", "t_end"). The run stops soon after the edge (made longer if it had not
    passed); max step slew / STEP_PER_SLEW."""
    lines, desc, t_end = stimulus(driver, slew, rising, load.vdd)
    frm, to, dirn = levels(load.vdd, rising)
    meas = "\n".join(f".meas tran {k} WHEN v(pin_in)={spice.fmt((f if rising else 1 - f) * load.vdd)} "
                     f"{dirn}=1" for k, f in MARKS) if marks else ""
    tstop = t_end + (3 if marks else 2) * slew + 0.3e-9
    for _ in range(SETTLE_TRIES):
        p = dict(load.params(), driver=lines, stimulus=desc, label=load.label,
                 ctune=spice.fmt(ctune), fixture=load.fixture, tstop=tstop,
                 tstep=spice.fmt(max(STEP_MIN, slew / STEP_PER_SLEW)),
                 in_from=frm, in_to=to, in_dir=dirn, marks=meas)
        try:
            m = spice.run_bench("indep/slew", p, run_dir, stem=f"slew_{tag}")
        except spice.SpiceError as e:
            if not any(k in str(e) for k in ("in_slew", "in_t_")):
                raise
            tstop *= 2                        # the edge had not passed yet
            continue
        out = {"slew": m["in_slew"]}
        if marks:
            out.update({k[3:]: m[k] - T0 for k, _ in MARKS})
        return out
    raise IndepError(f"{tag}: input edge never completed")


def tune(load: Load, slew: float, rising: bool, run_dir, tag: str, marks: bool = False,
         candidates: tuple | None = None, guess: float | None = None) -> Tuned:
    """The driver and Ctune giving the pin a 20-80 % slew of `slew` (s); with `marks`, every run
    also measures the Tuned's edge times (else they are NaN). The drivers tried are `candidates`
    (default: ``drivers`` of the load's drive), in order; `guess` (F), e.g. the other edge
    direction's Ctune, is the first Ctune tried after the driver alone.

    The pin's slew grows monotonically with Ctune: first bracket the target (extrapolating
    from the last two runs, at least x1.2 and at most x8 a step), then false position with the
    Illinois modification; at most TUNE_STEPS runs.
    """
    def done(drv, c, r):
        nan = float("nan")
        return Tuned(drv, c, r["slew"], r.get("t_start", nan), r.get("t_half", nan), r.get("t_end", nan))

    for drv in candidates or drivers(load.drive, load.label):
        r0 = slew_run(load, drv, 0.0, slew, rising, run_dir, tag, marks)
        if r0["slew"] <= slew * (1 + SLEW_MATCH):
            break
    else:
        return done(None, 0.0, slew_run(load, None, 0.0, slew, rising, run_dir, tag, marks))
    tol = SLEW_MATCH * slew
    if abs(r0["slew"] - slew) <= tol:
        return done(drv, 0.0, r0)
    last = {}

    def run(c):
        last[c] = slew_run(load, drv, c, slew, rising, run_dir, tag, marks)
        return last[c]["slew"] - slew

    lo, flo = 0.0, r0["slew"] - slew
    hi = guess if guess else 2e-15
    steps = 0
    while True:                               # bracket
        fhi = run(hi)
        steps += 1
        if abs(fhi) <= tol:
            return done(drv, hi, last[hi])
        if fhi > 0:
            break
        slope = (fhi - flo) / (hi - lo)
        nxt = hi - fhi / slope * 1.1 if slope > 0 else 8 * hi
        lo, flo = hi, fhi
        hi = min(max(nxt, 1.2 * hi), 8 * hi)
        if hi > C_TUNE_MAX or steps >= TUNE_STEPS:
            raise IndepError(f"{tag}: {drv[0]} with up to {C_TUNE_MAX} F faster than {slew} s")
    side = 0
    while steps < TUNE_STEPS:                 # false position (Illinois)
        c = hi - fhi * (hi - lo) / (fhi - flo)
        f = run(c)
        steps += 1
        if abs(f) <= tol:
            return done(drv, c, last[c])
        if f > 0:
            hi, fhi = c, f
            if side == 1:
                flo /= 2
            side = 1
        else:
            lo, flo = c, f
            if side == -1:
                fhi /= 2
            side = -1
    raise IndepError(f"{tag}: Ctune did not converge to {slew} s in {TUNE_STEPS} runs")
