"""erla_inv_1 generator: a 3-site inverter drawn from ERLA's PCells in the ERLA template.

Plan (x in µm from the left cell edge):
  x 0.45  source column of both devices, strapped to its rail
  x 0.705 the straight gate line, shared by NMOS and PMOS
  x 0.96  drain column = pin Y (pin track k = 2)
  A: a Cont on a GatPoly head left of the gate, between the two devices (pin track k = 1)
"""
from __future__ import annotations

import klayout.db as db

from erla import pcells, template
from erla.geom import add_box, box, snap
from erla.pcells import r

NAME = "erla_inv_1"
SITES = 3
NMOS_W, PMOS_W, L = 0.74, 1.12, 0.13
NMOS_Y0, PMOS_Y0 = 0.50, 2.12
X0 = 0.30                 # left edge of both Activ regions
A_Y = 1.68                # centre of the gate contact


def draw(cell: db.Cell, nmos_w: float = NMOS_W, pmos_w: float = PMOS_W, l: float = L) -> db.Cell:
    """Draw the whole cell into `cell`."""
    template.frame(cell, SITES)
    n = pcells.mos(cell, "nmos", X0, NMOS_Y0, nmos_w, l)
    p = pcells.mos(cell, "pmos", X0, PMOS_Y0, pmos_w, l)
    (g0, g1), = n.gates
    # one straight gate line through both devices
    add_box(cell, "GatPoly", box(g0, n.poly[0], g1, p.poly[1]))
    # sources to the rails
    vss0, vss1 = template.rail_y("VSS")
    vdd0, vdd1 = template.rail_y("VDD")
    sx0, _, sx1, _ = n.m1[0]
    add_box(cell, "Metal1", box(sx0, vss0, sx1, n.m1[0][3]))
    add_box(cell, "Metal1", box(sx0, p.m1[0][1], sx1, vdd1))
    # input: a Cont on a GatPoly head reaching left from the gate line, on pin track 1
    xa = template.pin_tracks(SITES)[0]
    pad = pcells.contact(cell, xa, A_Y, on="GatPoly")
    enc = r("Cnt.d")
    add_box(cell, "GatPoly", box(snap(pad[0] + r("M1.c1") - enc), snap(A_Y - r("Cnt.a") / 2 - enc),
                                 g1, snap(A_Y + r("Cnt.a") / 2 + enc)))
    template.pin(cell, "A", pad[0], snap(A_Y - 0.23), pad[2], snap(A_Y + 0.18))
    # output: the drain column from NMOS to PMOS, widened into pin Y on pin track 2
    xy = template.pin_tracks(SITES)[1]
    hw = 0.10
    template.pin(cell, "Y", snap(xy - hw), n.m1[1][1], snap(xy + hw), p.m1[1][3])
    return cell


def build(ly: db.Layout | None = None, name: str = NAME) -> db.Cell:
    """A layout holding the cell (new layout unless one is given)."""
    from erla.geom import new_layout
    ly = ly or new_layout()
    return draw(ly.create_cell(name))
