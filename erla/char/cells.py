"""Cells as data for the characterizer: which pins, which functions, which state (flip-flops).

ERLA cells are read from cells/<cell>/cell.toml; the kit cells measured beside them
(calibration, the figure table) are stated here, functions as the kit's Liberty states them.
"""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass, field

from .. import kit, liberty, spec


class CharError(RuntimeError):
    """A characterization could not be made (bad definition, unsettled output, no crossing)."""


@dataclass(frozen=True)
class CellDef:
    """What the characterizer needs to know of a cell: pins and functions (area from the GDS)."""
    name: str
    inputs: tuple
    functions: dict          # output pin -> Liberty function
    drive: int = 1
    power: tuple = ("VDD", "VSS")

    @property
    def outputs(self) -> tuple:
        return tuple(self.functions)


@dataclass(frozen=True)
class FFDef:
    """A rising-edge D flip-flop as the characterizer sees it (cell.toml ``ff`` and friends).

    clock, data, output: its pins; next_state / clocked_on: the Liberty ``ff`` group; ties: inputs
    held at a level throughout (the kit's RESET_B = 1); nodeset: internal node -> its value as a
    Liberty function of the clock, the data pin and the stored state IQ (the leakage ``.op`` of
    each state starts there); drive: the output's drive (its load index); open: outputs left
    unloaded, each on its own net (the kit's sg13g2_dfrbp_1: Q_N)."""
    name: str
    clock: str
    data: str
    output: str
    next_state: str
    clocked_on: str
    nodeset: dict
    ties: dict = field(default_factory=dict)
    drive: int = 1
    power: tuple = ("VDD", "VSS")
    open: tuple = ()

    @property
    def inputs(self) -> tuple:
        """The pins in the Liberty (ties are not: they are held)."""
        return (self.data, self.clock)

    @property
    def outputs(self) -> tuple:
        return (self.output,)

    @property
    def functions(self) -> dict:
        return {self.output: "IQ"}


def is_ff(cd) -> bool:
    return isinstance(cd, FFDef)


# Kit cells measured beside ours (calibration, the figure table); functions as the kit's Liberty
# states them. sg13g2_dfrbpq_1 (its CDL): Db = !D (RESET_B = 1), master node net6 (= Db while CLK
# is low), net4 = !net6, slave node net5 = net4 while CLK is high, net1 = !net5, Q = !net1,
# net2 = NAND(net5, RESET_B); clkneg = !CLK, clkpos = !clkneg.
_MASTER = "(CLK&IQ | !CLK&D)"      # the master latch's true value: the stored state while CLK is high, D while low
KIT_CELLS = {
    "sg13g2_inv_1": CellDef("sg13g2_inv_1", ("A",), {"Y": "!(A)"}),
    "sg13g2_inv_4": CellDef("sg13g2_inv_4", ("A",), {"Y": "!(A)"}, 4),
    "sg13g2_buf_1": CellDef("sg13g2_buf_1", ("A",), {"X": "A"}),
    "sg13g2_dfrbpq_1": FFDef("sg13g2_dfrbpq_1", "CLK", "D", "Q", "D", "CLK",
                             {"clkneg": "!CLK", "clkpos": "CLK", "Db": "!D", "net6": f"!{_MASTER}",
                              "net4": _MASTER, "net5": "IQ", "net1": "!IQ", "net2": "!IQ", "Q": "IQ"},
                             {"RESET_B": 1}),
    # sg13g2_dfrbp_1 on its Magic-extracted layout (the S-7 bench's kit DUT; erla.indep.ffbench reads
    # its CLK->Q with it): RESET_B tied high, Q_N left open. Its internal nets carry Magic's
    # generated names, so the nodeset holds Q alone: enough for the CLK->Q tables (their runs start
    # by clocking the state in), not for the leakage states.
    "sg13g2_dfrbp_1": FFDef("sg13g2_dfrbp_1", "CLK", "D", "Q", "D", "CLK", {"Q": "IQ"}, {"RESET_B": 1},
                            open=("Q_N",)),
}


def cell_def(name: str):
    """An ERLA cell from cells/<name>/cell.toml (a CellDef; an FFDef when it has an ``ff``
    table), or a kit cell of KIT_CELLS."""
    toml = spec.ROOT / "cells" / name / "cell.toml"
    if toml.is_file():
        with open(toml, "rb") as f:
            d = tomllib.load(f)
        drive = int(d.get("drive") or _drive_from_name(name))
        if "ff" in d:
            return _ff_def(name, d, toml, drive)
        funcs = d.get("functions") or {}
        outs = d.get("outputs") or list(funcs)
        missing = [o for o in outs if o not in funcs]
        if missing:
            raise CharError(f"{toml}: no function for output(s) {missing}")
        return CellDef(name, tuple(d["inputs"]), {o: funcs[o] for o in outs}, drive)
    if name in KIT_CELLS:
        return KIT_CELLS[name]
    raise CharError(f"unknown cell {name}: no cells/{name}/cell.toml and not a known kit cell")


def _ff_def(name: str, d: dict, toml, drive: int) -> FFDef:
    ff = d["ff"]
    clk = ff["clocked_on"].strip()
    if not re.fullmatch(r"\w+", clk):
        raise CharError(f"{toml}: the characterizer handles rising-edge flip-flops (clocked_on = a pin), "
                        f"not clocked_on = {clk!r}")
    data = [p for p in d["inputs"] if p != clk and p not in d.get("ties", {})]
    outs = list(d["outputs"])
    if len(data) != 1 or ff["next_state"].strip() != data[0] or len(outs) != 1:
        raise CharError(f"{toml}: a D flip-flop needs one data input equal to next_state and one "
                        f"output (inputs {d['inputs']}, ff {ff}, outputs {outs})")
    if "nodeset" not in d:
        raise CharError(f"{toml}: no nodeset (each internal node's value as a function of "
                        f"{clk}, {data[0]} and IQ) for the leakage states")
    return FFDef(name, clk, data[0], outs[0], data[0], clk, dict(d["nodeset"]),
                 dict(d.get("ties", {})), drive)


def _drive_from_name(name: str) -> int:
    m = re.search(r"_(\d+)$", name)
    return int(m.group(1)) if m else 1


def evaluate(func: str, values: dict) -> bool:
    """Evaluate a Liberty boolean function (erla.liberty.evaluate) for pin values {name: 0/1}."""
    try:
        return liberty.evaluate(func, values)
    except liberty.LibertyError as e:
        raise CharError(f"{func!r}: {e}") from None


def unateness(cell: CellDef, out: str, pin: str) -> str:
    """Timing sense of a single-input output: positive_unate / negative_unate."""
    lo = evaluate(cell.functions[out], {pin: 0})
    hi = evaluate(cell.functions[out], {pin: 1})
    if lo == hi:
        raise CharError(f"{cell.name}.{out} does not depend on {pin}")
    return "positive_unate" if hi else "negative_unate"


def cell_area(gds, cell: str) -> float:
    """Area (µm²) of the cell's prBoundary box in its GDS."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise CharError(f"{gds} holds no cell {cell}")
    li = ly.find_layer(*kit.layer("prBoundary", "boundary"))
    if li is None:
        raise CharError(f"{cell} in {gds} has no prBoundary")
    box = c.dbbox_per_layer(li)
    if box.empty():
        raise CharError(f"{cell} in {gds} has no prBoundary shape")
    return round(box.width() * box.height(), 6)


