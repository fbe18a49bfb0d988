"""Build ERLA cells: `python3 -m erla.build gds [cell ...]` writes build/gds/<cell>.gds."""
from __future__ import annotations

import argparse
import importlib.util
import sys
import tomllib
from pathlib import Path

from . import kit
from .geom import new_layout, write_gds
from .spec import ROOT, build_dir

CELLS_DIR = ROOT / "cells"


def cell_names() -> list[str]:
    return sorted(p.parent.name for p in CELLS_DIR.glob("*/cell.toml"))


def definition(name: str) -> dict:
    with open(CELLS_DIR / name / "cell.toml", "rb") as f:
        return tomllib.load(f)


def generator(name: str):
    """The cell's generator module (cells/<cell>/generator.py)."""
    path = CELLS_DIR / name / "generator.py"
    spec = importlib.util.spec_from_file_location(f"erla_cells.{name}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def schematic(name: str) -> Path:
    return CELLS_DIR / name / f"{name}.cdl"


def gds_path(name: str) -> Path:
    return build_dir() / "gds" / f"{name}.gds"


def build_gds(name: str, out: Path | None = None) -> Path:
    kit.kit_dir()
    ly = new_layout()
    cell = generator(name).build(ly, name)
    return write_gds(ly, out or gds_path(name), cell)


@kit.cli
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("what", choices=["gds"])
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    for name in a.cells or cell_names():
        print(build_gds(name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
