"""Lab 2 starting cell: the ERLA template (18 sites), its ties and the 24 transistors of the
transmission-gate flip-flop erla_tgff_1, placed but not wired.

The devices come from the cell's own generator, ``draw(cell, wired=False)``
(cells/erla_tgff_1/generator.py): three diffusion strips of ERLA PCells (pcells.chain), each
device's gate a short GatPoly stub over its Activ, and a short Metal1 stub over every
source/drain contact; the source columns already reach their rails (NMOS to VSS, PMOS to VDD).
It is legal (DRC-clean, template kept, abuts the kit's cells) but incomplete: LVS fails and Q
never follows D. The hand schematic cells/erla_tgff_1/erla_tgff_1.cdl names every device
(M1 … M24), its role and every net (ckb, cki, db, m, mb, s, sb). Your tasks, drawing only with
ERLA's PCells (erla.pcells: contact) and the template (erla.template), and wiring on GatPoly
and Metal1 only (Metal2 and above stay free for the router, SPEC S-3):
  1. make every gate a straight GatPoly line; join the NMOS and PMOS gates of each inverter
     (CLK -> ckb, ckb -> cki, D -> db, m -> mb, s -> sb, sb -> Q) and of each keeper's data
     input (mb, sb);
  2. wire the two clock phases: ckb (the drains of M1/M2) to the gate of M3/M4 and to the clock
     gates that take ckb; cki (the drains of M3/M4) to those that take cki. The master
     transmission gate (M7/M8) is on while CLK is low, the slave's (M15/M16) while CLK is high,
     each keeper the other way round (see the .cdl). The clocks must cross the data wiring
     without Metal2: GatPoly runs under Metal1;
  3. strap each data node's NMOS and PMOS contacts (db, mb, sb, Q) and join the storage nodes
     m and s (master and slave transmission-gate outputs) to the inverter gates they drive and
     to their keepers;
  4. give D and CLK a contact on their gate and make each a pin (Metal1 + pin + label,
     template.pin) on a pin track; make the output column pin Q on its pin track.
The cell may grow to at most 22 sites (the rubric's width gate, measured from the prBoundary).
Then grade it: make grade LAB=2 SUB=labs/lab2_tgff/student.py
"""
from __future__ import annotations

import klayout.db as db

from erla import build as _build
from erla.geom import new_layout

NAME = "erla_tgff_1"


def draw(cell: db.Cell) -> db.Cell:
    _build.generator(NAME).draw(cell, wired=False)    # template, ties, 24 devices, contact stubs
    # TODO 1-4 (see above)
    return cell


def build(ly: db.Layout | None = None, name: str = NAME) -> db.Cell:
    ly = ly or new_layout()
    return draw(ly.create_cell(name))
