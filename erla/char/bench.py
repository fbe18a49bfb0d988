"""Printed benchmark (issue 7; never a test assertion): the wall time of one flip-flop's full
Liberty at both spec corners with N workers, and the number of simulator runs it took.

    python3 -m erla.char.bench [--cell erla_tgff_1] [--jobs 8 2]

Each worker count characterizes the cell afresh (its own run folder under build/char/bench/),
on the GDS that ``make gds`` wrote. A count above the cores this process may use (taskset) is run
all the same and marked oversubscribed.
"""
from __future__ import annotations

import argparse
import os
import sys
import time

from .. import build, kit, spec
from . import Options, characterize


@kit.cli
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m erla.char.bench", description=__doc__)
    ap.add_argument("--cell", default="erla_tgff_1")
    ap.add_argument("--jobs", type=int, nargs="+", default=[8, 2])
    a = ap.parse_args(argv)
    kit.kit_dir()
    gds = build.gds_path(a.cell)
    if not gds.is_file():
        gds = build.build_gds(a.cell)
    cores = len(os.sched_getaffinity(0))
    for j in a.jobs:
        t0 = time.monotonic()
        data = characterize(a.cell, gds, spec.corners(), Options(jobs=j),
                            run_root=spec.build_dir() / "char" / "bench" / f"{a.cell}_j{j}")
        dt = time.monotonic() - t0
        runs = {n: d.get("stats", {}).get("runs") for n, d in data.items()}
        note = " (oversubscribed: more workers than the %d cores here)" % cores if j > cores else ""
        print(f"benchmark: {a.cell} full Liberty at {', '.join(data)} with {j} workers: "
              f"{dt:.0f} s wall, {sum(v or 0 for v in runs.values())} simulator runs "
              f"({', '.join(f'{n} {v}' for n, v in runs.items())}){note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
