"""Independent check of every S-7 bench figure (issue 8 item 4; SPEC S-6.10, S-7).

The S-7 bench (erla.ffbench: one erla_inv_4 clock buffer driving the clock pins of ten DUTs) gives,
per DUT and corner point, a figures dict (SI units). This module checks every figure of such a
dict against simulations written apart from the bench (erla.ffbench is never imported; the runs
are erla.indep.ffbench_runs, its own decks benches/indep/ff_*.cir), each comparison through the
spec's re-simulation gate (gates.resim_rel, 5 %, or gates.resim_abs, 2 ps, for times; 5 % for
powers and leakage), tightly enough to catch a factor of 2, a swapped edge, setup for hold and min
for max. Inputs: the figures dict, the DUT's pins (benches/ffbench/duts.toml and cells/<cell>/
cell.toml, read here), its netlist (Magic extraction of its layout in the corner's style, or a
given netlist), the buffer's extraction, the corner point (corner, temperature, VDD).

    rows = Check("erla_tgff_1", Point("tt", 27, 1.2), run_dir).rows(figures)
    python3 -m erla.indep --ffbench build/ffbench/erla_tgff_1/tt_27C_1200mV/figures.json

What each row compares (bench figure | independent value):

* ``dut``, ``corner``, ``temp``, ``vdd`` | the DUT and point checked; ``sizes.devices``,
  ``sizes.clk_gate_w`` | read from the netlist here (devices; NMOS and PMOS gate width on the clock
  pin; erla.indep.ffbench_lib, which also reads the Liberty tables).
* ``clk_slew_rise``, ``clk_slew_fall``, ``clk_delay`` | the clock edge reproduced (``clock_edge``:
  own deck of the ideal 0.0966 ns source, the extracted buffer and ten DUT clock pins).
* ``clock_power_d0``, ``clock_power_d1``, ``activity_power`` (W per DUT) | one DUT on an ideal clock
  (linear edges of the bench's clk_slew_rise / clk_slew_fall when those agree with the reproduced
  edge within the gate, else of the reproduced ones), D held at 0, at 1, or following the activity
  pattern; energy per cycle = VDD x the DUT's VDD charge + VDD x the clock pin's charging charge
  (the driver's energy: an ideal source hands back on the fall what it gave on the rise) + the
  buffer's own energy / ten, from the committed Liberty of erla_inv_4 (internal rise + fall power
  at input slew power_bench.clock_slew and load ten x the pin charge / VDD, bilinear); P = E / T.
* ``clkq_rise``, ``clkq_fall`` | a Liberty's cell_rise / cell_fall at the bench's clock slew
  (clk_slew_rise, same rule as above) and Q load power_bench.q_load, bilinear over the surrounding
  index points: an ERLA cell on its own layout from the committed lib/ file; a kit cell (or a given
  netlist) from erla.char run on that netlist at the four surrounding index points only.
* ``setup_*``, ``hold_*``, ``setup_clkq_*`` | one DUT on the reproduced clock, D an ideal ramp of
  power_bench.d_slew, Q loaded; own S-5 searches (erla.indep.ffbench_runs: bisection to 1 ps;
  least D->Q).
* ``<key>_worst`` | the larger of the two independent edges; ``worst[<key>]`` | the edge of the
  larger one (either, when the two lie within the gate of each other).
* ``leakage_states[<when>]`` and ``leakage`` (their mean) | a long transient per state (gear, held
  200 µs, checked settled): VDD x I(VDD) + VDD x I(each input held high).
* ``vmin`` | own deck of the whole bench at 1 MHz with the figures' vmin_pattern: every DUT right
  at vmin (pass) and some sample wrong at vmin - power_bench.vmin_step (fail), vmin on the 10 mV
  grid down from VDD; ``vmin_fail`` | equals vmin - vmin_step and fails there. Vmin itself is not
  searched: the two grid points around the figure are what is checked. The deck follows SPEC S-7's
  words (a leading cycle storing the complement of the first bit, D moving at the clock's falling
  edge, Q judged at mid-cycle). ``vmin_limit`` | the first wrong sample of this check's own run at
  vmin - vmin_step: the same pattern edge, the same stored and captured bits, and the same way Q
  fails (reaching the rail later in the cycle: too slow; having been there since the capture
  edge: state lost; never: not captured).

A figure missing, not a number, or whose simulation could not be made gives a failing row named
for that figure (never a pass). Simulations are cached on the ``Check`` (a damaged copy of the
figures re-simulates only what its damage changes) and run in a thread pool of at most
erla.indep.common.workers(jobs) ngspice processes, each group in its own run folder.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import json
import math
import sys
import threading
import time
from pathlib import Path

import numpy as np

from .. import build, extract, kit, liberty, spec, spice
from . import ffbench_runs as R
from .common import IndepError, gates, resim_ok, workers
from .ffbench_lib import (around, bilinear, buffer_energy, lib_path, lib_tables, netlist_sizes,  # noqa: F401
                          state_of, table, when_of)
from .ffbench_runs import FfDut, Point, Sim, ff_dut

TWO_EDGE = ("setup", "hold", "setup_clkq", "clkq")
# the row groups of a check, in order (Check.rows(parts=...): a partial figures dict is checked on
# the groups it has)
PARTS = ("identity", "clock", "power", "clkq", "timing", "worst", "leakage", "vmin")
SEARCHES = {("setup", "rise"): 1, ("setup", "fall"): 0, ("hold", "rise"): 0, ("hold", "fall"): 1}
TIME_KEYS = {"clk_slew_rise", "clk_slew_fall", "clk_delay"} | \
    {f"{k}_{e}" for k in TWO_EDGE for e in ("rise", "fall", "worst")}
POWER_KEYS = ("clock_power_d0", "clock_power_d1", "activity_power")
STATES = [(c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)]


class Missing(ValueError):
    """A figure the check needs is absent or not a number."""


def number(fig: dict, key: str) -> float:
    if key not in fig:
        raise Missing(f"no {key}")
    try:
        v = float(fig[key])
    except (TypeError, ValueError):
        raise Missing(f"{key} = {fig[key]!r} is not a number") from None
    if not math.isfinite(v):
        raise Missing(f"{key} = {v}")
    return v


def within_gate(key: str, bench: float, indep: float) -> bool:
    """The re-simulation gate: times (s) within resim_rel or resim_abs (ns); the rest within resim_rel."""
    rel, _ = gates()
    if key in TIME_KEYS:
        return resim_ok(bench * 1e9, indep * 1e9)
    return liberty.within(bench, indep, rel, 0.0)


def row(key: str, bench, indep, ok: bool, note: str = "", unit: str = "") -> dict:
    r = {"figure": key, "bench": bench, "indep": indep, "ok": bool(ok), "note": note, "unit": unit}
    if isinstance(bench, float) and isinstance(indep, float) and indep:
        r["ratio"], r["diff"] = bench / indep, bench - indep
    return r


def compare(key: str, fig: dict, indep: float, note: str = "", unit: str = "") -> dict:
    try:
        b = number(fig, key)
    except Missing as e:
        return row(key, None, indep, False, str(e), unit)
    return row(key, b, indep, within_gate(key, b, indep), note, unit)


def failed(keys, why: str) -> list[dict]:
    return [row(k, None, None, False, why) for k in keys]


# ---------------------------------------------------------------- the check
class Check:
    """One DUT at one corner point: its simulations (cached, thread-safe) and the rows of any
    figures dict. clkq_from: "lib" (the committed Liberty in lib_dir) or "char" (erla.char on the
    netlist); default "lib" for an ERLA cell on its own layout, "char" otherwise."""

    def __init__(self, dut: str, point: Point, run_dir, jobs: int | None = None, netlist=None,
                 gds=None, buf_netlist=None, clkq_from: str | None = None, lib_dir=None):
        self.dut: FfDut = ff_dut(dut)
        self.point = point
        self.run_dir = Path(run_dir).resolve()
        self.jobs = workers(jobs)
        self.lib_dir = Path(lib_dir) if lib_dir else spec.ROOT / "lib"
        kit.kit_dir()
        # each point's extraction in its own folder: a Check of another point (another corner's
        # style) in the same run_dir must not overwrite the netlist this one simulates
        ex = self.run_dir / point.tag() / "extract"
        if netlist is not None:
            self.netlist, what = Path(netlist).resolve(), f"netlist {Path(netlist).name}"
        else:
            if gds is None:
                gds = extract.kit_cell_gds(dut, ex) if self.dut.layout == "kit" else build.gds_path(dut)
            if not Path(gds).is_file():
                raise IndepError(f"{dut}: no layout {gds} (build it first)")
            self.netlist = extract.extract(gds, dut, point.corner, ex / dut)
            what = f"Magic {spec.corner(point.corner)['magic_style']} extraction of {Path(gds).name}"
        if buf_netlist is None:
            bg = build.gds_path(R.BUFFER)
            if not bg.is_file():
                raise IndepError(f"no layout {bg} of the clock buffer (build it first)")
            buf_netlist = extract.extract(bg, R.BUFFER, point.corner, ex / R.BUFFER)
        self.buf_netlist = Path(buf_netlist).resolve()
        self.what = what
        self.clkq_from = clkq_from or ("lib" if self.dut.layout == "erla" and netlist is None else "char")
        self._cache: dict = {}
        self._locks: dict = {}
        self._lock = threading.Lock()
        self.seconds: dict = {}

    def sim(self, sub: str) -> Sim:
        d = self.run_dir / self.point.tag() / sub
        d.mkdir(parents=True, exist_ok=True)
        return Sim(self.dut, self.point, self.netlist, self.buf_netlist, d, self.what)

    def get(self, key: tuple, fn):
        """fn() once per key (other threads asking wait for it); an error is kept and re-raised."""
        with self._lock:
            lock = self._locks.setdefault(key, threading.Lock())
        with lock:
            if key not in self._cache:
                t0 = time.monotonic()
                try:
                    self._cache[key] = ("ok", fn())
                except (IndepError, spice.SpiceError, extract.ExtractError, liberty.LibertyError) as e:
                    self._cache[key] = ("error", e)
                self.seconds[key] = time.monotonic() - t0
        kind, v = self._cache[key]
        if kind == "error":
            raise v
        return v

    # ---- the simulations
    def clock(self) -> R.Clock:
        return self.get(("clock",), lambda: R.clock_edge(self.sim("clock")))

    def slews(self, fig: dict) -> tuple[float, float, str]:
        """The clock slews the power and C-Q checks use: the bench's when both agree with the
        reproduced edge (within the gate), else the reproduced ones."""
        c = self.clock()
        try:
            b = (number(fig, "clk_slew_rise"), number(fig, "clk_slew_fall"))
        except Missing:
            return c.slew_rise, c.slew_fall, "reproduced clock slews (the bench's missing)"
        if within_gate("clk_slew_rise", b[0], c.slew_rise) and within_gate("clk_slew_fall", b[1], c.slew_fall):
            return b[0], b[1], "the bench's clock slews"
        return c.slew_rise, c.slew_fall, "reproduced clock slews (the bench's off)"

    def power(self, kind: str, sr: float, sf: float) -> dict:
        pat = spec.spec()["power_bench"]["activity_pattern"]
        bits = R.bits(pat) if kind == "activity_power" else R.bits(None, int(kind[-1]))

        def go():
            r = R.power(self.sim(f"power_{kind}_{sr * 1e12:.4f}_{sf * 1e12:.4f}"), sr, sf, bits, kind)
            if r["problems"]:
                raise IndepError(f"{kind}: the DUT did not capture its bits: {'; '.join(r['problems'][:3])}")
            return r
        return self.get(("power", kind, sr, sf), go)

    def leak(self, state: tuple) -> dict:
        return self.get(("leak", state), lambda: R.leakage(self.sim(f"leak_{''.join(map(str, state))}"), state))

    def ref(self, new: int) -> float:
        def go():
            r = R.capture(self.sim(f"ref_{new}"), self.clock(), "setup", new, None, f"ref_{new}")
            if not r["captured"]:
                raise IndepError(f"the settled capture of {new} failed (Q end {r['q_end']:.3f} V)")
            return r["cq"]
        return self.get(("ref", new), go)

    def search(self, kind: str, edge: str) -> dict:
        new = SEARCHES[(kind, edge)]
        return self.get(("search", kind, edge), lambda: R.bisect(
            self.sim(f"{kind}_{edge}"), self.clock(), kind, new, self.ref(new), f"{kind}_{edge}"))

    def least_dq(self, edge: str) -> dict:
        new = SEARCHES[("setup", edge)]
        return self.get(("dq", edge), lambda: R.least_dq(
            self.sim(f"setup_{edge}"), self.clock(), new, self.search("setup", edge), self.ref(new), f"dq_{edge}"))

    def vmin_run(self, vdd: float, pattern: tuple, expect_fail: bool = False) -> dict:
        """The Vmin bench at `vdd` (R.vmin_trial: the wrong samples and the first one's limit);
        expecting a failure, the first R.VMIN_PREFIX bits first (a wrong sample there is one of
        the whole run)."""
        key = ("vmin", round(vdd, 6), pattern)
        pk = key + ("prefix",)
        kind, pre = self._cache.get(pk, ("none", None))
        if kind == "ok" and pre["wrong"]:
            return pre
        if expect_fail and key not in self._cache:
            pre = self.get(pk, lambda: R.vmin_trial(self.sim("vmin"), vdd, list(pattern), upto=R.VMIN_PREFIX))
            if pre["wrong"]:
                return pre
        return self.get(key, lambda: R.vmin_trial(self.sim("vmin"), vdd, list(pattern)))

    def clkq_at(self, slew_ns: float, load_pf: float) -> tuple[float, float, str]:
        """(cell_rise, cell_fall) in s at (slew, load), and where from."""
        if self.clkq_from == "lib":
            p = lib_path(self.point.corner, self.lib_dir)
            f = lib_tables(p, self.dut.name, self.point)
            key = f"{self.dut.name}/{self.dut.q}/timing[{self.dut.clk},rising_edge]"
            out = []
            for g in ("cell_rise", "cell_fall"):
                i1, i2, v = table(f, f"{key}/{g}", "input_net_transition", "total_output_net_capacitance")
                out.append(bilinear(i1, i2, v, slew_ns, load_pf) * 1e-9)
            return out[0], out[1], f"{p.name}, bilinear"
        conv = spec.conventions()
        s = around(conv["index_slews"], slew_ns)
        ld = around(conv["index_loads"], load_pf)
        data = self.get(("char", s, ld), lambda: self._char([(a, b) for a in s for b in ld]))
        cell = data["cells"][self.dut.name]
        tim = next(t for t in cell["pins"][self.dut.q]["timing"] if t["timing_type"] == "rising_edge")
        out = []
        for g in ("cell_rise", "cell_fall"):
            tb = [[np.nan if x is None else x for x in r] for r in tim["tables"][g]]
            out.append(bilinear(data["slews"], data["loads"], tb, slew_ns, load_pf) * 1e-9)
        return out[0], out[1], f"erla.char on {self.netlist.name} at {s} ns x {ld} pF, bilinear"

    def _char(self, points: list) -> dict:
        from .. import char
        from ..char.cells import CharError
        n = self.point.corner
        if abs(spec.corner(n)["vdd"] - self.point.vdd) > 1e-9:
            raise IndepError(f"erla.char runs at the spec VDD of {n}, not {self.point.vdd:g} V")
        opts = char.Options(jobs=1, points=points, temps={n: self.point.temp}, leakage=False,
                            constraint_points=[], mpw_slews=[], power_slews=[])
        try:
            return char.characterize(self.dut.name, None, [n], opts, run_root=self.run_dir / self.point.tag() / "char",
                                     netlists={n: self.netlist})[n]
        except CharError as e:
            raise IndepError(f"erla.char: {e}") from None

    # ---- the rows
    def prefetch(self, fig: dict, parts=PARTS) -> None:
        """Run every simulation `fig` needs for `parts`, in the pool (longest first)."""
        jobs = ([lambda: self._vmin_rows(fig)] if "vmin" in parts else []) + [self.clock]
        if {"timing", "worst"} & set(parts):
            jobs += [lambda k=k, e=e: self.search(k, e) for k, e in SEARCHES]
            jobs += [lambda e=e: self.least_dq(e) for e in ("rise", "fall")]
        if "power" in parts:
            jobs += [lambda k=k: self._power_rows(fig, [k]) for k in POWER_KEYS]
        if {"clkq", "worst"} & set(parts):
            jobs += [lambda: self._clkq_rows(fig)]
        if "leakage" in parts:
            jobs += [lambda s=s: self.leak(s) for s in STATES]
        with cf.ThreadPoolExecutor(self.jobs) as ex:
            futs = [ex.submit(j) for j in jobs]
            for f in futs:
                try:
                    f.result()
                except (IndepError, spice.SpiceError, Missing):
                    pass                        # kept in the cache: the rows report it

    def rows(self, fig: dict, parts=PARTS) -> list[dict]:
        """Every row of `parts` (default: all, PARTS) for the figures dict `fig` (SI units)."""
        if not isinstance(fig, dict):
            return failed(["figures"], f"not a figures dict: {type(fig).__name__}")
        unknown = set(parts) - set(PARTS)
        if unknown:
            raise ValueError(f"unknown parts {sorted(unknown)} (parts: {', '.join(PARTS)})")
        self.prefetch(fig, parts)
        make = {"identity": self._identity_rows, "clock": self._clock_rows,
                "power": lambda f: self._power_rows(f, POWER_KEYS), "clkq": self._clkq_rows,
                "timing": self._timing_rows, "worst": self._worst_rows, "leakage": self._leak_rows,
                "vmin": self._vmin_rows}
        return [r for p in PARTS if p in parts for r in make[p](fig)]

    def _identity_rows(self, fig):
        p = self.point
        out = [row("dut", fig.get("dut"), self.dut.name, fig.get("dut") == self.dut.name),
               row("corner", fig.get("corner"), p.corner, fig.get("corner") == p.corner)]
        for k, v in (("temp", p.temp), ("vdd", p.vdd)):
            try:
                b = number(fig, k)
                out.append(row(k, b, v, abs(b - v) <= 1e-9))
            except Missing as e:
                out.append(row(k, None, v, False, str(e)))
        mine = netlist_sizes(self.netlist, self.dut.clk)
        sz = fig.get("sizes") if isinstance(fig.get("sizes"), dict) else {}
        out.append(row("sizes.devices", sz.get("devices"), mine["devices"], sz.get("devices") == mine["devices"]))
        b = tuple(sz.get("clk_gate_w") or ())
        ok = len(b) == 2 and all(abs(float(x) - y) <= 1e-3 for x, y in zip(b, mine["clk_gate_w"]))
        out.append(row("sizes.clk_gate_w", b or None, mine["clk_gate_w"], ok, "NMOS, PMOS µm on the clock pin"))
        return out

    def _clock_rows(self, fig):
        try:
            c = self.clock()
        except (IndepError, spice.SpiceError) as e:
            return failed(("clk_slew_rise", "clk_slew_fall", "clk_delay"), f"clock edge: {e}")
        note = "own deck: ideal source -> extracted buffer -> ten DUT clock pins"
        return [compare("clk_slew_rise", fig, c.slew_rise, note, "s"),
                compare("clk_slew_fall", fig, c.slew_fall, note, "s"),
                compare("clk_delay", fig, c.delay, note, "s")]

    def _power_rows(self, fig, keys):
        vdd, T = self.point.vdd, R.period()
        pb = R.pb()
        try:
            sr, sf, how = self.slews(fig)
        except (IndepError, spice.SpiceError) as e:
            return failed(keys, f"clock edge: {e}")
        out = []
        for k in keys:
            try:
                r = self.power(k, sr, sf)
                load = int(pb["duts"]) * r["q_pin"] / vdd * 1e12
                e_buf = buffer_energy(lib_path(self.point.corner, self.lib_dir), self.point, pb["clock_slew"], load)
                e_dut, e_pin = vdd * r["q_dut"], vdd * r["q_pin"]
                p = (e_dut + e_pin + e_buf / int(pb["duts"])) / T
            except (IndepError, spice.SpiceError, liberty.LibertyError) as e:
                out.append(row(k, fig.get(k), None, False, f"{type(e).__name__}: {e}", "W"))
                continue
            note = (f"E/cycle: DUT {e_dut * 1e15:.3f} + pin {e_pin * 1e15:.3f} + buffer/{pb['duts']} "
                    f"{e_buf / int(pb['duts']) * 1e15:.3f} fJ (buffer load {load * 1e3:.2f} fF); {how}")
            out.append(compare(k, fig, p, note, "W"))
        return out

    def _clkq_rows(self, fig):
        try:
            sr, _, how = self.slews(fig)
            rise, fall, where = self.clkq_at(sr * 1e9, R.pb()["q_load"])
        except (IndepError, spice.SpiceError, liberty.LibertyError) as e:
            return failed(("clkq_rise", "clkq_fall"), f"C-Q: {e}")
        note = f"{where} at clock slew {sr * 1e12:.2f} ps ({how}), load {R.pb()['q_load']} pF"
        return [compare("clkq_rise", fig, rise, note, "s"), compare("clkq_fall", fig, fall, note, "s")]

    def indep_timing(self) -> dict:
        """The independent setup, hold, setup + C-Q (s) that could be made; errors by key."""
        out, err = {}, {}
        for k, e in SEARCHES:
            try:
                out[f"{k}_{e}"] = self.search(k, e)["value"]
            except (IndepError, spice.SpiceError) as x:
                err[f"{k}_{e}"] = str(x)
        for e in ("rise", "fall"):
            try:
                out[f"setup_clkq_{e}"] = self.least_dq(e)["value"]
            except (IndepError, spice.SpiceError) as x:
                err[f"setup_clkq_{e}"] = str(x)
        return {"values": out, "errors": err}

    def _timing_rows(self, fig):
        t = self.indep_timing()
        out = []
        for k in [f"{a}_{e}" for a in ("setup", "hold", "setup_clkq") for e in ("rise", "fall")]:
            if k in t["errors"]:
                out.append(row(k, fig.get(k), None, False, t["errors"][k], "s"))
                continue
            note = ""
            if k.startswith("setup_clkq"):
                note = f"at x = {self.least_dq(k[-4:])['x'] * 1e12:.2f} ps"
            elif k.split("_")[0] in ("setup", "hold"):
                s = self.search(*k.split("_"))
                note = f"{s['runs']} runs, failing at {s['fail'] * 1e12:.2f} ps"
            out.append(compare(k, fig, t["values"][k], note, "s"))
        return out

    def _worst_rows(self, fig):
        t = self.indep_timing()["values"]
        try:
            cr, cf_, _ = self.clkq_at(self.slews(fig)[0] * 1e9, R.pb()["q_load"])
            t["clkq_rise"], t["clkq_fall"] = cr, cf_
        except (IndepError, spice.SpiceError, liberty.LibertyError):
            pass
        out = []
        named = fig.get("worst") if isinstance(fig.get("worst"), dict) else {}
        for k in TWO_EDGE:
            r, f = t.get(f"{k}_rise"), t.get(f"{k}_fall")
            if r is None or f is None:
                out += failed((f"{k}_worst", f"worst[{k}]"), "an edge's independent value is missing")
                continue
            edge = "rise" if r >= f else "fall"
            out.append(compare(f"{k}_worst", fig, max(r, f), "the larger edge", "s"))
            either = within_gate(f"{k}_rise", r, f)
            out.append(row(f"worst[{k}]", named.get(k), edge, named.get(k) == edge or
                           (either and named.get(k) in ("rise", "fall")),
                           "either edge (the two lie within the gate)" if either else "", ""))
        return out

    def _leak_rows(self, fig):
        pins = (self.dut.clk, self.dut.d, self.dut.q)
        got = fig.get("leakage_states") if isinstance(fig.get("leakage_states"), dict) else {}
        by_state, out = {}, []
        for w, v in got.items():
            st = state_of(w, pins)
            if st is None or st in by_state:
                out.append(row(f"leakage_states[{w}]", v, None, False, "not one (CLK, D, Q) state, or twice"))
                continue
            by_state[st] = w
        mine = {}
        for st in STATES:
            w = by_state.get(st, when_of(st, pins))
            try:
                mine[st] = self.leak(st)["power"]
            except (IndepError, spice.SpiceError) as e:
                out.append(row(f"leakage_states[{w}]", got.get(w), None, False, str(e), "W"))
                continue
            if st not in by_state:
                out.append(row(f"leakage_states[{w}]", None, mine[st], False, "state missing", "W"))
                continue
            try:
                b = float(got[w])
                ok = math.isfinite(b) and within_gate("leakage", b, mine[st])
            except (TypeError, ValueError):
                b, ok = got[w], False
            out.append(row(f"leakage_states[{w}]", b, mine[st], ok, "", "W"))
        if len(mine) == len(STATES):
            out.append(compare("leakage", fig, sum(mine.values()) / len(mine), "mean of the 8 states", "W"))
        else:
            out += failed(["leakage"], "a state's leakage could not be simulated")
        return out

    def _vmin_rows(self, fig):
        step = R.pb()["vmin_step"]
        pat = fig.get("vmin_pattern")
        try:
            vmin = number(fig, "vmin")
            if not isinstance(pat, (list, tuple)) or not pat or any(b not in (0, 1) for b in pat):
                raise Missing(f"vmin_pattern = {pat!r} is not a list of bits")
        except Missing as e:
            return failed(("vmin", "vmin_fail"), str(e))
        pat = tuple(int(b) for b in pat)
        k = (self.point.vdd - vmin) / step
        if not (0 <= round(k) and abs(k - round(k)) < 1e-6):
            return [row("vmin", vmin, None, False, f"not on the {step * 1e3:g} mV grid down from "
                                                    f"{self.point.vdd:g} V", "V")] + \
                failed(["vmin_fail"], "vmin off its grid")
        below = round(vmin - step, 6)
        try:
            wrong = self.vmin_run(vmin, pat)["wrong"]
            run_below = None if wrong else self.vmin_run(below, pat, expect_fail=True)
        except (IndepError, spice.SpiceError) as e:
            return failed(("vmin", "vmin_fail", "vmin_limit"), f"Vmin run: {e}")
        wrong_below = run_below["wrong"] if run_below else None
        ok = not wrong and bool(wrong_below)
        if wrong:
            note = f"fails at vmin {vmin:g} V: {'; '.join(wrong[:2])} ({len(wrong)} wrong)"
        elif not wrong_below:
            note = f"passes at {below:g} V too"
        else:
            note = f"passes at {vmin:g} V, fails at {below:g} V: {wrong_below[0]} ({len(wrong_below)} wrong)"
        out = [row("vmin", vmin, vmin if ok else None, ok, note, "V")]
        try:
            vf = number(fig, "vmin_fail")
            out.append(row("vmin_fail", vf, below, abs(vf - below) < 1e-6 and bool(wrong_below),
                           "vmin - vmin_step, failing" if wrong_below else "not shown to fail", "V"))
        except Missing as e:
            out.append(row("vmin_fail", None, below, False, str(e), "V"))
        out.append(self._limit_row(fig, run_below["first"] if wrong_below else None, below))
        return out

    @staticmethod
    def _limit_row(fig: dict, first: dict | None, below: float) -> dict:
        """``vmin_limit``: the bench's first wrong sample at vmin - step (its pattern edge, the
        stored and captured bits, how Q fails) against this check's own run there."""
        lim = fig.get("vmin_limit")
        keys = ("edge", "from", "to", "kind")
        if not isinstance(lim, dict) or any(k not in lim for k in keys):
            return row("vmin_limit", None, first, False, f"no vmin_limit with {', '.join(keys)}")
        if lim["kind"] not in R.LIMIT_KINDS:
            return row("vmin_limit", lim, first, False, f"kind {lim['kind']!r} is none of {R.LIMIT_KINDS}")
        if first is None:
            return row("vmin_limit", lim, None, False, f"no failing run at {below:g} V to compare with")
        got = {k: lim[k] for k in keys}
        mine = {k: first[k] for k in keys}
        diff = [k for k in keys if got[k] != mine[k]]
        return row("vmin_limit", got, mine, not diff,
                   f"at {below:g} V" + (f": {', '.join(diff)} differ" if diff else ""))


# ---------------------------------------------------------------- text
def fmt(v, key: str = "", unit: str = "") -> str:
    if v is None:
        return "—"
    if isinstance(v, float):
        if unit == "s" or key in TIME_KEYS:
            return f"{v * 1e12:.2f} ps"
        if unit == "W":
            return f"{v * 1e6:.5g} µW" if abs(v) > 1e-8 else f"{v * 1e12:.5g} pW"
        if unit == "V":
            return f"{v:.3f} V"
        return f"{v:g}"
    return str(v)


def rows_text(rows: list, tag: str = "") -> str:
    out = []
    for r in rows:
        ratio = f"{r['ratio']:.4f}" if "ratio" in r else "—"
        diff = ""
        if "diff" in r and r.get("unit") == "s":
            diff = f"{r['diff'] * 1e12:+.2f} ps"
        out.append(f"{tag}{'ok ' if r['ok'] else 'BAD'} {r['figure']:30s} bench {fmt(r['bench'], r['figure'], r['unit']):>14s}"
                   f"  indep {fmt(r['indep'], r['figure'], r['unit']):>14s}  ratio {ratio:>7s} {diff:>10s}  {r['note']}")
    return "\n".join(out)


def point_of(fig: dict) -> Point:
    try:
        return Point(str(fig["corner"]), float(fig["temp"]), float(fig["vdd"]))
    except (KeyError, TypeError, ValueError):
        raise IndepError("the figures name no corner point (corner, temp, vdd)") from None


@kit.cli
def main(argv=None) -> int:
    """python3 -m erla.indep.ffbench FIGURES.json ... [--netlist N] [--run-dir D] [--jobs N]"""
    ap = argparse.ArgumentParser(description="Independent check of S-7 bench figures (figures.json files)")
    ap.add_argument("figures", nargs="+", help="figures.json of erla.ffbench (one DUT at one point each)")
    ap.add_argument("--netlist", default=None, help="the DUT's netlist instead of its extracted layout")
    ap.add_argument("--run-dir", default=str(spec.build_dir() / "indep_ffbench"))
    ap.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    kit.kit_dir()
    bad = 0
    for p in a.figures:
        fig = json.loads(Path(p).read_text())
        t0 = time.monotonic()
        try:
            c = Check(fig.get("dut", ""), point_of(fig), Path(a.run_dir) / str(fig.get("dut")), a.jobs,
                      netlist=a.netlist)
            rows = c.rows(fig)
        except (IndepError, extract.ExtractError, spice.SpiceError) as e:
            print(f"{p}: {e}", file=sys.stderr)
            bad += 1
            continue
        print(f"{fig.get('dut')} at {c.point.tag()} ({c.what}), {time.monotonic() - t0:.1f} s:")
        print(rows_text(rows, "  "))
        bad += sum(not r["ok"] for r in rows)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
