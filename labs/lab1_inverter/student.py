"""Lab 1 starting cell: the ERLA template and the two transistors of erla_inv_1, not yet wired.

It is legal (DRC-clean) but incomplete. Your tasks, drawing only with ERLA's PCells
(erla.pcells: mos, contact, via) and the template (erla.template):
  1. join the two gates into one straight GatPoly line;
  2. strap both sources to their rails (NMOS to VSS, PMOS to VDD) on Metal1;
  3. give the gate a contact and make it pin A (Metal1 + pin + label) on pin track 1;
  4. join the two drains on Metal1 and make it pin Y on pin track 2.
Then grade it: make grade LAB=1 SUB=labs/lab1_inverter/student.py
"""
from __future__ import annotations

import klayout.db as db

from erla import pcells, template
from erla.geom import new_layout

SITES = 3


def draw(cell: db.Cell) -> db.Cell:
    template.frame(cell, SITES)
    pcells.mos(cell, "nmos", 0.30, 0.50, 0.74, 0.13)
    pcells.mos(cell, "pmos", 0.30, 2.12, 1.12, 0.13)
    # TODO 1-4 (see above)
    return cell


def build(ly: db.Layout | None = None, name: str = "erla_inv_1") -> db.Cell:
    ly = ly or new_layout()
    return draw(ly.create_cell(name))
