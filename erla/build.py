"""Build ERLA cells: `python3 -m erla.build gds [cell ...]` writes build/gds/<cell>.gds;
`python3 -m erla.build time [cell ...]` prints how long each cell's GDS takes to generate from
source on one core (a printed benchmark, never a test assertion)."""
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


SUPPLIES = ("VDD", "VSS")


def port_order(d: dict) -> list[str]:
    """A cell definition's interface, in the order every view lists it (`ports` of its cell.toml:
    the hand schematic's .SUBCKT line, LEF PINs, Liberty pins, Verilog ports). It must name each
    input, output and supply once: anything else raises."""
    name = d.get("name", "?")
    ports = d.get("ports")
    if not isinstance(ports, list) or not all(isinstance(p, str) for p in ports):
        raise ValueError(f"{name}: cell.toml has no ports list (the interface in view order)")
    want = list(d.get("inputs", [])) + list(d.get("outputs", [])) + list(SUPPLIES)
    if sorted(ports) != sorted(want) or len(set(ports)) != len(ports):
        raise ValueError(f"{name}: cell.toml ports {ports} are not its inputs, outputs and "
                         f"supplies {want}, each once")
    return list(ports)


def ports(name: str) -> list[str]:
    """The declared interface of cell `name`, in view order (port_order of its cell.toml)."""
    return port_order(definition(name))


def sequential(name: str) -> bool:
    """A flip-flop: its cell.toml has an `ff` table (clocked_on, next_state)."""
    return "ff" in definition(name)


def combinational_cells() -> list[str]:
    """The cells the combinational flows handle (erla.funcsim, the combinational characterizer and
    independent bench, the inverter figure table)."""
    return [n for n in cell_names() if not sequential(n)]


def sequential_cells() -> list[str]:
    """The flip-flops (erla.seqsim; erla.char.seq makes their Liberty, erla.indep.seq re-simulates it)."""
    return [n for n in cell_names() if sequential(n)]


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
    ap.add_argument("what", choices=["gds", "time"])
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    if a.what == "time":
        import os
        import time
        if hasattr(os, "sched_setaffinity"):
            os.sched_setaffinity(0, {min(os.sched_getaffinity(0))})      # one core
        kit.kit_dir()
        for name in a.cells or cell_names():
            t0 = time.perf_counter()
            build_gds(name)
            print(f"benchmark: {name} GDS generated from source in {time.perf_counter() - t0:.2f} s (one core)")
        return 0
    for name in a.cells or cell_names():
        print(build_gds(name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
