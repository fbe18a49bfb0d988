"""A flip-flop under test as data (benches/ffbench/duts.toml), its layout and its extraction.

An ERLA cell's pins come from its cell.toml (``ff.clocked_on`` the clock, ``ff.next_state`` the
data pin, ``outputs``); a kit cell's are stated in duts.toml with the pins it ties to a rail
(sg13g2_dfrbp_1: RESET_B to VDD) and the outputs it leaves open (Q_N). Every port of the
extracted netlist must be one of these or a supply: any other port stops the bench.
"""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .. import build, extract, kit
from ..spec import ROOT, build_dir

DUTS_FILE = ROOT / "benches" / "ffbench" / "duts.toml"
RAILS = {"VDD": "vdd", "VSS": "vss"}


class BenchError(RuntimeError):
    """The bench could not measure a figure (a run that failed, a capture that never settled)."""


@dataclass(frozen=True)
class Dut:
    name: str
    layout: str                 # "erla" (build/gds/<cell>.gds) or "kit" (the kit's stdcell GDS)
    clock: str
    data: str
    output: str
    ties: dict = field(default_factory=dict)     # pin -> "VDD" / "VSS"
    open: tuple = ()                             # outputs left open

    def nets(self, clk: str, d: str, q: str, tag: str) -> dict:
        """Port -> bench net: clock, data and output on the given nets, ties on the rails, each
        open output on its own net <tag>_<pin>."""
        n = {self.clock: clk, self.data: d, self.output: q, **RAILS}
        n.update({p: RAILS[v] for p, v in self.ties.items()})
        n.update({p: f"{tag}_{p.lower()}" for p in self.open})
        return n


def names() -> list[str]:
    with open(DUTS_FILE, "rb") as f:
        return list(tomllib.load(f)["dut"])


def dut(name: str) -> Dut:
    """The DUT `name` of duts.toml (unknown names raise)."""
    with open(DUTS_FILE, "rb") as f:
        table = tomllib.load(f)["dut"]
    if name not in table:
        raise BenchError(f"{name} is not a DUT of {DUTS_FILE.name} (it has {', '.join(table)})")
    e = table[name]
    ties = dict(e.get("ties", {}))
    bad = {p: v for p, v in ties.items() if v not in RAILS}
    if bad:
        raise BenchError(f"{DUTS_FILE.name} {name}: ties must name VDD or VSS, not {bad}")
    if e["layout"] == "erla":
        d = build.definition(name)
        ff = d.get("ff")
        if not ff:
            raise BenchError(f"cells/{name}/cell.toml has no ff table: not a flip-flop")
        outs = list(d["outputs"])
        return Dut(name, "erla", ff["clocked_on"], ff["next_state"], outs[0], ties,
                   tuple(outs[1:]) + tuple(e.get("open", ())))
    if e["layout"] != "kit":
        raise BenchError(f"{DUTS_FILE.name} {name}: layout is 'erla' or 'kit', not {e['layout']!r}")
    return Dut(name, "kit", e["clock"], e["data"], e["output"], ties, tuple(e.get("open", ())))


def gds(d: Dut, gds_path=None) -> Path:
    """The DUT's layout: `gds_path` if given, else build/gds/<cell>.gds (ERLA) or the cell alone
    from the kit's stdcell GDS (read at run time)."""
    if gds_path is not None:
        return Path(gds_path)
    if d.layout == "kit":
        return extract.kit_cell_gds(d.name, build_dir() / "kitcells")
    p = build.gds_path(d.name)
    if not p.is_file():
        build.build_gds(d.name)
    return p


def netlist(d: Dut, corner: str, run_root: Path, gds_path=None) -> Path:
    """Magic extraction of the DUT in the style of spec corner `corner`."""
    kit.kit_dir()
    return extract.extract(gds(d, gds_path), d.name, corner, Path(run_root) / f"extract_{d.name}_{corner}")


def buffer_netlist(corner: str, run_root: Path, cell: str = "erla_inv_4") -> Path:
    """The clock buffer (SPEC S-2: erla_inv_4), built from source and Magic-extracted like the DUTs."""
    p = build.gds_path(cell)
    if not p.is_file():
        build.build_gds(cell)
    return extract.extract(p, cell, corner, Path(run_root) / f"extract_{cell}_{corner}")


_DEV = re.compile(r"(?im)^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b(.*)$")


def _um(params: str, key: str) -> float:
    m = re.search(rf"\b{key}=([0-9.eE+-]+)(u|n|p|f)?", params)
    if m is None:
        raise BenchError(f"device without {key}: {params}")
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "f": 1e-9, None: 1e6}[m.group(2)]
    return float(m.group(1)) * scale


def sizes(d: Dut, netlist_path: Path) -> dict:
    """What the figures are made with (read from the extracted netlist): device count, the W range
    of each type, the gate width on the clock pin (the load the buffer sees) and L."""
    text = Path(netlist_path).read_text().replace("\n+", " ")
    devs = [(m.group(2), m.group(5), _um(m.group(6), "w"), _um(m.group(6), "l")) for m in _DEV.finditer(text)]
    if not devs:
        raise BenchError(f"{netlist_path}: no sg13_lv devices")
    n = [w for _, t, w, _ in devs if t.endswith("nmos")]
    p = [w for _, t, w, _ in devs if t.endswith("pmos")]
    clk_n = sum(w for g, t, w, _ in devs if g == d.clock and t.endswith("nmos"))
    clk_p = sum(w for g, t, w, _ in devs if g == d.clock and t.endswith("pmos"))
    return {"devices": len(devs), "nmos_w": (min(n), max(n)), "pmos_w": (min(p), max(p)),
            "clk_gate_w": (round(clk_n, 4), round(clk_p, 4)), "l": sorted({round(x, 4) for *_, x in devs})}


def sizes_text(s: dict) -> str:
    return (f"{s['devices']} devices, L {'/'.join(f'{x:g}' for x in s['l'])} µm, NMOS W {s['nmos_w'][0]:g}–"
            f"{s['nmos_w'][1]:g}, PMOS W {s['pmos_w'][0]:g}–{s['pmos_w'][1]:g} µm; gates on CLK: "
            f"NMOS {s['clk_gate_w'][0]:g} + PMOS {s['clk_gate_w'][1]:g} µm")
