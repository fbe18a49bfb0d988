"""python3 -m erla.ffbench --dut erla_tgff_1 [--corners tt slow] [--temps -40 150] [--jobs N]
python3 -m erla.ffbench --benchmark 8 2      (one DUT at one corner, timed on each number of workers)

Runs the S-7 bench on the DUTs at the corner points (each spec corner at its own temperature, or
at each of --temps) and prints every figure (``make bench DUT=<cell>``). The benchmark
(``make bench-time``) is printed, never a test: the first DUT (or --dut) at the first corner, in a
fresh run folder for each number of workers."""
from __future__ import annotations

import argparse
import shutil
import sys
import time

from .. import kit, spec
from ..spec import build_dir
from .deck import Point
from .dut import names
from .figures import measure
from .report import figures_text


@kit.cli
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--dut", nargs="+", default=None, help=f"DUTs (default: all of duts.toml: {', '.join(names())})")
    ap.add_argument("--corners", nargs="+", default=spec.corners())
    ap.add_argument("--temps", nargs="+", type=float, default=None, help="°C (default: each corner's own)")
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--benchmark", nargs="+", type=int, default=None, metavar="WORKERS")
    a = ap.parse_args(argv)
    kit.kit_dir()
    if a.benchmark:
        d, c = (a.dut or names())[0], a.corners[0]
        for n in a.benchmark:
            t0 = time.monotonic()
            root = build_dir() / "ffbench_benchmark" / f"w{n}"
            shutil.rmtree(root, ignore_errors=True)
            f = measure([d], [Point.of(c)], jobs=n, root=root)[(d, Point.of(c).tag())]
            busy = sum(f["seconds"].values())
            print(f"benchmark: S-7 bench of {d} at {c} on {n} workers: {time.monotonic() - t0:.1f} s wall, "
                  f"{busy:.1f} s in its {len(f['seconds'])} tasks (longest: "
                  + ", ".join(f"{k} {v:.1f} s" for k, v in sorted(f["seconds"].items(), key=lambda kv: -kv[1])[:3]) + ")")
        return 0
    pts = [Point.of(c, t) for c in a.corners for t in (a.temps or [None])]
    t0 = time.monotonic()
    res = measure(a.dut or names(), pts, jobs=a.jobs)
    for (d, _), f in res.items():
        print(figures_text(f))
    print(f"benchmark: {len(res)} DUT x point in {time.monotonic() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
