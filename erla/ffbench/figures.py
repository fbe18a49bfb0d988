"""Every S-7 figure of a DUT at a corner point, run as independent tasks in a process pool.

    measure(["erla_tgff_1", "sg13g2_dfrbp_1"], [Point.of("tt"), Point.of("slow")]) -> {(dut, point tag): figures}

Each DUT and the buffer are extracted once per spec corner (Magic, the corner's style: the
temperature sweep's points use their corner's); then every task (three power runs, the C-Q run,
four constraint searches, eight leakage states, the Vmin search) runs in its own run folder
build/ffbench/<dut>/<point>/<task>/, one ngspice at a time per worker, one thread each. No
randomness: results are bit-identical run to run. A task that fails stops the measurement (after
the tasks already running end); the error reported is the first failed task's in task order.
Figures are SI (W, s, V) with the worst of each two-edge figure named (``worst``: the larger
value, setup, hold, setup + C-Q and C-Q alike).
"""
from __future__ import annotations

import concurrent.futures as cf
import json
import multiprocessing as mp
import time
from pathlib import Path

from ..char.pool import jobs_default
from ..spec import build_dir
from . import leakage, power, timing, vmin
from .deck import Bench, Point
from .dut import buffer_netlist, dut, netlist, sizes

EXTRACTOR = "Magic"
TWO_EDGE = ("setup", "hold", "setup_clkq", "clkq")


def tasks() -> list[tuple]:
    """The tasks of one DUT at one point (the longest first)."""
    return ([("vmin",)] + [("search", k, e) for k, e in timing.SEARCHES] +
            [("power", "d0"), ("power", "d1"), ("power", "activity"), ("power", "clkq")] +
            [("leak", s) for s in leakage.STATES])


def run_task(job: dict) -> dict:
    """One task in its own folder (a pool worker's entry point); its wall time in "seconds"."""
    t0 = time.monotonic()
    out = _task(job)
    out.setdefault("seconds", {})[_tag(job["task"])] = time.monotonic() - t0
    return out


def _tag(t: tuple) -> str:
    return "_".join(str(x) if not isinstance(x, tuple) else "".join(map(str, x)) for x in t)


def _task(job: dict) -> dict:
    d = dut(job["dut"])
    p = Point(*job["point"])
    rd = Path(job["run_dir"])
    rd.mkdir(parents=True, exist_ok=True)
    b = Bench(d, p, Path(job["dut_netlist"]), Path(job["buf_netlist"]), rd)
    t = job["task"]
    if t[0] == "vmin":
        return vmin.measure(b)
    if t[0] == "search":
        return timing.search(b, t[1], t[2])
    if t[0] == "leak":
        return {"leakage_state": (leakage.when(b, t[1]), leakage.state_power(b, t[1])["power"])}
    if t[1] == "clkq":
        return power.clkq_run(b)
    if t[1] == "activity":
        return {"activity_power": power.power_run(b, power.bits(True), "activity")[1]}
    _, pw = power.power_run(b, power.bits(False, int(t[1][1])), f"clock_{t[1]}")
    return {f"clock_power_{t[1]}": pw}


def worst(values: dict) -> tuple[str, float]:
    """(edge, value) of the larger of a two-edge figure {edge: value}."""
    edge = max(values, key=lambda k: values[k])
    return edge, values[edge]


def merge(parts: list[dict]) -> dict:
    """The tasks' results in one dict: each leakage state under leakage_states, the tasks' wall
    times under seconds."""
    f = {"leakage_states": {}, "seconds": {}}
    for r in parts:
        for k, v in r.items():
            if k == "leakage_state":
                f["leakage_states"][v[0]] = v[1]
            elif k == "seconds":
                f["seconds"].update(v)
            else:
                f[k] = v
    return f


def assemble(name: str, p: Point, parts: list[dict], sz: dict, buf_sz: dict) -> dict:
    """One DUT's figures at one point from its tasks' results; the mean and the worsts of what
    was measured (a partial set, ``measure(only=...)``, has only those)."""
    f = {"dut": name, "corner": p.corner, "temp": p.temp, "vdd": p.vdd,
         "extractor": f"{EXTRACTOR} {p.style}", "sizes": sz, "buffer_sizes": buf_sz, **merge(parts)}
    if "vmin" in f:
        f["vmin_pattern"] = list(vmin.PATTERN)
    if f["leakage_states"]:
        f["leakage"] = sum(f["leakage_states"].values()) / len(f["leakage_states"])
    f["worst"] = {}
    for key in TWO_EDGE:
        if all(f"{key}_{e}" in f for e in ("rise", "fall")):
            edge, v = worst({e: f[f"{key}_{e}"] for e in ("rise", "fall")})
            f["worst"][key] = edge
            f[f"{key}_worst"] = v
    return f


def measure(names: list[str], points: list[Point], jobs: int | None = None, root: Path | None = None,
            gds: dict | None = None, netlists: dict | None = None, only: list[tuple] | None = None) -> dict:
    """Figures of every DUT at every point: {(dut, point tag): figures}. gds: {dut: layout} to use
    instead of the default (a submission); netlists: {dut: SPICE file holding its .subckt} used
    instead of the extraction at every point (a schematic); only: a subset of ``tasks()``
    (partial figures: what those tasks measure, and the worsts and mean of it)."""
    root = Path(root) if root else build_dir() / "ffbench"
    gds, netlists = gds or {}, netlists or {}
    nets, jobs_list, keys = {}, [], []
    for name in names:
        d = dut(name)
        for p in points:
            if (name, p.corner) not in nets:
                ex = root / name / "extract"
                nl = Path(netlists[name]).resolve() if name in netlists else netlist(d, p.corner, ex, gds.get(name))
                nets[(name, p.corner)] = (nl, buffer_netlist(p.corner, ex))
            nl, buf = nets[(name, p.corner)]
            for t in (only or tasks()):
                tag = _tag(t)
                jobs_list.append({"dut": name, "point": (p.corner, p.temp, p.vdd), "task": t,
                                  "run_dir": str(root / name / p.tag() / tag),
                                  "dut_netlist": str(nl), "buf_netlist": str(buf)})
                keys.append((name, p))
    n = max(1, min(jobs or jobs_default(), len(jobs_list)))
    if n == 1:
        res = [run_task(j) for j in jobs_list]
    else:
        with cf.ProcessPoolExecutor(max_workers=n, mp_context=mp.get_context("spawn")) as ex:
            res = list(ex.map(run_task, jobs_list))
    out = {}
    for name in names:
        for p in points:
            parts = [r for k, r in zip(keys, res) if k == (name, p)]
            nl, buf = nets[(name, p.corner)]
            f = assemble(name, p, parts, sizes(dut(name), nl), sizes_of_buffer(buf))
            if name in netlists:
                f["extractor"] = f"none (netlist {Path(netlists[name]).name})"
            out[(name, p.tag())] = f
            if not only:
                path = root / name / p.tag() / "figures.json"
                path.write_text(json.dumps(f, indent=1, default=float))
    return out


def sizes_of_buffer(buf: Path) -> dict:
    from .dut import Dut
    return sizes(Dut("erla_inv_4", "erla", "A", "A", "Y"), buf)
