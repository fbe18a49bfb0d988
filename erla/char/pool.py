"""The process pool of the characterizer: ``jobs`` workers, each owning one run folder
``<root>/w<k>`` (one ngspice at a time per worker, one thread each).

A job is a dict with a ``kind``; ``run`` looks the kind up in ``KINDS`` (module and function of
this package) and calls it in the worker. No randomness: every job is deterministic.
"""
from __future__ import annotations

import concurrent.futures as cf
import importlib
import multiprocessing as mp
import os
from pathlib import Path

# job kind -> (module of erla.char, function)
KINDS = {
    "driver": ("waveform", "driver_job"),
    "arc": ("comb", "arc_job"),
    "leak": ("leakage", "leak_job"),
    "ff_leak": ("leakage", "ff_leak_job"),
    "clkq": ("seq", "clkq_job"),
    "constraint": ("seq", "constraint_job"),
    "mpw": ("seq", "mpw_job"),
    "pinpower": ("seq", "pin_power_job"),
}

_WORKER_DIR: Path | None = None


def _init_worker(root: str, counter, lock):
    global _WORKER_DIR
    with lock:
        k = counter.value
        counter.value += 1
    _WORKER_DIR = Path(root) / f"w{k}"
    _WORKER_DIR.mkdir(parents=True, exist_ok=True)


def wdir(job: dict) -> Path:
    """This worker's run folder (<root>/w0 when a job runs outside the pool)."""
    return _WORKER_DIR if _WORKER_DIR is not None else Path(job["root"]) / "w0"


def run(job: dict) -> dict:
    mod, fn = KINDS[job["kind"]]
    return getattr(importlib.import_module(f"{__package__}.{mod}"), fn)(job)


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
        futs = [self.ex.submit(run, j) for j in jobs]
        return [f.result() for f in futs]

    def close(self):
        self.ex.shutdown()
