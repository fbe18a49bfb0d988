"""``python3 -m erla.char``: characterize cells into the ERLA Liberty files (lib/), or check the
committed files against a regeneration (--check)."""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from .. import extract as ex
from .. import kit, liberty, spec, spice
from . import CharError, Options, characterize, check_committed, jobs_default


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
            todo = [(c, build.gds_path(c)) for c in build.cell_names()]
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

