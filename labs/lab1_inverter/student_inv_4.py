"""Lab 1 starting cell for erla_inv_4: the ERLA template (6 sites) and the two four-finger
transistors of the 4x inverter, not yet wired.

It is legal (DRC-clean) but incomplete. Each device has five contact columns (source, drain,
source, drain, source from the left) and four gates. Your tasks, drawing only with ERLA's PCells
(erla.pcells: mos, contact, via) and the template (erla.template):
  1. make the four gates straight GatPoly lines through both devices, and join them with one
     GatPoly bar in the gap between the device rows;
  2. strap the three source columns of each device to its rail (NMOS to VSS, PMOS to VDD);
  3. give the gate bar one contact and make it pin A (Metal1 + pin + label) on pin track 1;
  4. join each NMOS drain column to the PMOS drain column above it, join the two drain columns
     to each other, and make the first one pin Y on pin track 2.
Then grade it: make grade LAB=1 CELL=erla_inv_4 SUB=labs/lab1_inverter/student_inv_4.py
"""
from __future__ import annotations

import klayout.db as db

from erla import pcells, template
from erla.geom import new_layout

SITES = 6
FINGERS = 4


def draw(cell: db.Cell) -> db.Cell:
    template.frame(cell, SITES)
    pcells.mos(cell, "nmos", 0.30, 0.50, 0.74, 0.13, FINGERS)
    pcells.mos(cell, "pmos", 0.30, 2.12, 1.12, 0.13, FINGERS)
    # TODO 1-4 (see above)
    return cell


def build(ly: db.Layout | None = None, name: str = "erla_inv_4") -> db.Cell:
    ly = ly or new_layout()
    return draw(ly.create_cell(name))
