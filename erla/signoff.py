"""Sign-off of every ERLA cell from the command line (the tests run the same functions):
`python3 -m erla.signoff drc|lvs|pictures [cell ...]`."""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from . import arrays, build, drc, kit, lvs, picture
from .spec import ROOT, build_dir


def abutment_drc(gds: Path, run_dir: Path, top: str, erla_cells: list[str] | None = None) -> drc.DrcResult:
    """The abutment gate (SPEC S-6.2), called as erla.drc.run is: the array GDS `gds` (top cell
    `top`) read back and compared with what it must hold (erla.arrays.problems: three rows
    sharing VDD and VSS; each ERLA cell of `erla_cells` (default: every cell) upright and
    mirrored about y, each of its edges beside each kit neighbour of arrays.KIT_NEIGHBOURS;
    every ordered pair of ERLA cells in the four edge pairings), then the kit's DRC on that same
    file. An array that lacks anything raises arrays.ArrayError naming it, and no DRC runs."""
    arrays.check(gds, top, erla_cells or build.cell_names(), arrays.KIT_NEIGHBOURS)
    return drc.run(gds, run_dir, top)


def run_drc(cells: list[str]) -> bool:
    ok = True
    jobs = [(build.gds_path(c), c, drc.run) for c in cells]
    jobs.append((*arrays.build_array(), abutment_drc))
    jobs.append((*arrays.build_pcell_grid(), drc.run))
    for gds, top, gate in jobs:
        t0 = time.monotonic()
        try:
            res = gate(gds, build_dir() / "drc" / top, top)
        except arrays.ArrayError as e:
            print(f"DRC {top:<22} NOT RUN: {e}")
            ok = False
            continue
        ok &= res.clean
        print(f"DRC {top:<22} {res.violations:>4} violations {res.rules or ''} "
              f"({res.ran_text()}; {time.monotonic() - t0:.0f} s)")
    return ok


def run_lvs(cells: list[str]) -> bool:
    ok = True
    for c in cells:
        res = lvs.run(build.gds_path(c), build.schematic(c), build_dir() / "lvs" / c, c)
        ok &= res.clean
        print(f"LVS {c:<22} {'match' if res.clean else 'MISMATCH'} (kit deck, strict ports; .SUBCKT port "
              f"order {' '.join(res.ports)})")
        for line in res.problems:
            print(f"    {line}")
    return ok


def pictures(cells: list[str]) -> bool:
    for c in cells:
        print(picture.png(build.gds_path(c), ROOT / "reports" / f"{c}.png", c))
    gds, top = arrays.build_array()
    print(picture.png(gds, ROOT / "reports" / f"{top}.png", top, 1000, 900))
    return True


@kit.cli
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("what", choices=["drc", "lvs", "pictures"])
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    cells = a.cells or build.cell_names()
    for c in cells:
        build.build_gds(c)
    ok = {"drc": run_drc, "lvs": run_lvs, "pictures": pictures}[a.what](cells)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
