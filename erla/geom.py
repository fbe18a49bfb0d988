"""Units and layout basics: µm at every API, integer database units inside.

dbu is 0.001 µm and the manufacturing grid 0.005 µm (the kit's). klayout turns a box narrower
than 1 dbu into a zero-width box without a word, so every µm value is converted here once,
checked against the grid, and a bad value raises.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from . import kit

DBU_UM = 0.001      # µm per database unit
GRID_DBU = 5        # manufacturing grid, in dbu (0.005 µm)


def dbu(um: float) -> int:
    """µm -> integer dbu, raising if the value is off the manufacturing grid."""
    v = round(um / DBU_UM)
    if abs(v * DBU_UM - um) > 1e-9 or v % GRID_DBU:
        raise ValueError(f"{um} µm is off the {GRID_DBU * DBU_UM} µm manufacturing grid")
    return v


def snap(um: float) -> float:
    """Round a µm value to the manufacturing grid (for derived values such as centres)."""
    return round(um / (GRID_DBU * DBU_UM)) * GRID_DBU * DBU_UM


def box(x0: float, y0: float, x1: float, y1: float) -> db.Box:
    """A Box from µm corners; raises if empty or off grid."""
    b = db.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1))
    if b.width() <= 0 or b.height() <= 0:
        raise ValueError(f"empty box ({x0}, {y0}; {x1}, {y1}) µm")
    return b


def new_layout() -> db.Layout:
    ly = db.Layout()
    ly.dbu = DBU_UM
    return ly


def li(ly: db.Layout, name: str, purpose: str = "drawing") -> int:
    """Layer index of a kit layer by name ('Metal1') and purpose ('drawing', 'pin', 'text', ...)."""
    layer, dtype = kit.layer(name, purpose)
    return ly.layer(db.LayerInfo(layer, dtype))


def add_box(cell: db.Cell, name: str, b: db.Box, purpose: str = "drawing") -> None:
    cell.shapes(li(cell.layout(), name, purpose)).insert(b)


def add_text(cell: db.Cell, name: str, text: str, x: float, y: float, purpose: str = "text") -> None:
    t = db.Text(text, db.Trans(dbu(snap(x)), dbu(snap(y))))
    t.size = 200
    cell.shapes(li(cell.layout(), name, purpose)).insert(t)


def write_gds(ly: db.Layout, path: Path, cell: db.Cell | None = None) -> Path:
    """Write GDS byte-stable: no timestamps, no context info."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    opt.write_context_info = False
    if cell is not None:
        opt.select_cell(cell.cell_index())
    ly.write(str(path), opt)
    return path
