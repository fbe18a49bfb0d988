"""python3 -m erla.indep: the independent bench of one cell against the Liberty files.

    python3 -m erla.indep --cell erla_inv_1 --gds build/gds/erla_inv_1.gds [--lib-dir lib/]
    python3 -m erla.indep --cell erla_tgff_1 --gds build/gds/erla_tgff_1.gds [--lib-dir lib/]
    python3 -m erla.indep --kit-cell sg13g2_dfrbpq_1 [--corners tt]
    python3 -m erla.indep --ffbench build/ffbench/erla_tgff_1/tt_27C_1200mV/figures.json [--netlist N]

A cell with an ``ff`` group (its cell.toml, or the kit cell's Liberty) goes to erla.indep.seq,
every other cell to erla.indep.comb; ``--ffbench`` checks S-7 bench figures (erla.indep.ffbench).
``--kit-cell`` checks the bench itself: the kit flip-flop's
CDL schematic (tied pins held) against the kit's own Liberty (calibration; see erla.indep.seq).
Prints one line per comparison; exit 1 on a miss, 2 without the kit.
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from .. import build, extract, kit, liberty, spec, spice
from . import comb, seq
from .common import IndepError


def _print_rows(rows) -> int:
    bad = 0
    for r in rows:
        lim = f"{r['tol']:.3g}" + (f" or {r['tol_abs'] * 1e3:.3g} ps" if r.get("tol_abs") else "")
        print(f"  {'ok ' if r['ok'] else 'BAD'} {r['what']:58s} lib {r['lib']:<11.5g} "
              f"indep {r['indep']:<11.5g} ratio {r['ratio']:.4f}  limit {lim}")
        bad += not r["ok"]
    return bad


def _is_ff(cell: str) -> bool:
    try:
        return "ff" in build.definition(cell)
    except Exception:                         # not an ERLA cell: the Liberty decides
        return False


@kit.cli
def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["--ffbench"]:                 # the S-7 bench's figures: erla.indep.ffbench
        from . import ffbench
        return ffbench.main(argv[1:])
    ap = argparse.ArgumentParser(prog="python3 -m erla.indep", description=__doc__.split("\n")[0])
    ap.add_argument("--cell")
    ap.add_argument("--gds")
    ap.add_argument("--kit-cell", help="a kit flip-flop: its CDL against the kit's Liberty")
    ap.add_argument("--lib-dir", default="lib/")
    ap.add_argument("--corners", nargs="+", default=None)
    ap.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    if not a.kit_cell and not (a.cell and a.gds):
        ap.error("give --cell and --gds, or --kit-cell")
    try:
        kit.kit_dir()
        bad = 0
        for n in a.corners or spec.corners():
            t0 = time.monotonic()
            root = spec.build_dir() / "indep" / (a.kit_cell or a.cell)
            if a.kit_cell:
                chk = seq.check_kit(a.kit_cell, n, root / n, a.jobs)
                rows = chk.rows
            elif _is_ff(a.cell):
                chk = seq.check(Path(a.lib_dir) / spec.corner(n)["lib"], a.gds, a.cell, n,
                                root / n, a.jobs)
                rows = chk.rows
            else:
                _, res, rows = comb.check(Path(a.lib_dir) / spec.corner(n)["lib"], a.gds, a.cell, n,
                                          root, a.jobs)
            print(f"== {n} ({time.monotonic() - t0:.1f} s)")
            bad += _print_rows(rows)
            if a.kit_cell or _is_ff(a.cell):
                for line in chk.stimuli():
                    print(f"  stimulus {line}")
            else:
                for name, p in res["points"].items():
                    print(f"  stimulus {name}: rise {p['stim_rise']}; fall {p['stim_fall']}")
        return 1 if bad else 0
    except (IndepError, extract.ExtractError, spice.SpiceError, liberty.LibertyError) as e:
        print(f"erla.indep: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
