"""erla_inv_4 generator: a 6-site, four-finger inverter drawn from ERLA's PCells in the ERLA
template (the kit's sg13g2_inv_4 also takes 6 sites).

Plan (x in µm from the left cell edge), both devices four fingers, five contact columns
(source, drain, source, drain, source) at a gate pitch of 0.51:
  x 0.45, 1.47, 2.49  source columns, each strapped to its rail
  x 0.96              drain column 1 = pin Y (pin track k = 2), NMOS drain to PMOS drain
  x 1.98              drain column 2, NMOS drain to PMOS drain, joined to pin Y by a Metal1
                      strap across the gap between the device rows (no source Metal1 there)
  gates               four straight GatPoly lines through both devices, joined by a GatPoly
                      bar in the gap between the rows, under the strap
  A                   a Cont on the bar's head left of the first gate (pin track k = 1)
"""
from __future__ import annotations

import klayout.db as db

from erla import pcells, template
from erla.geom import add_box, box, snap
from erla.pcells import r

NAME = "erla_inv_4"
SITES = 6
FINGERS = 4
NMOS_W, PMOS_W, L = 0.74, 1.12, 0.13
NMOS_Y0, PMOS_Y0 = 0.50, 2.12
X0 = 0.30                 # left edge of both Activ regions
A_Y = 1.68                # centre of the gate contact and of the GatPoly bar
STRAP_Y = (1.58, 1.78)    # the drain strap (Metal1) across the gap between the device rows


def draw(cell: db.Cell, nmos_w: float = NMOS_W, pmos_w: float = PMOS_W, l: float = L) -> db.Cell:
    """Draw the whole cell into `cell`."""
    template.frame(cell, SITES)
    n = pcells.mos(cell, "nmos", X0, NMOS_Y0, nmos_w, l, FINGERS)
    p = pcells.mos(cell, "pmos", X0, PMOS_Y0, pmos_w, l, FINGERS)
    # straight gate lines through both devices
    for g0, g1 in n.gates:
        add_box(cell, "GatPoly", box(g0, n.poly[0], g1, p.poly[1]))
    # sources (columns 0, 2, 4) to the rails
    vss0, _ = template.rail_y("VSS")
    _, vdd1 = template.rail_y("VDD")
    for k in range(0, FINGERS + 1, 2):
        sx0, _, sx1, _ = n.m1[k]
        add_box(cell, "Metal1", box(sx0, vss0, sx1, n.m1[k][3]))
        add_box(cell, "Metal1", box(sx0, p.m1[k][1], sx1, vdd1))
    # input: a Cont on a GatPoly head on pin track 1, and a bar joining it to every gate
    xa = template.pin_tracks(SITES)[0]
    pad = pcells.contact(cell, xa, A_Y, on="GatPoly")
    enc = r("Cnt.d")
    add_box(cell, "GatPoly", box(snap(pad[0] + r("M1.c1") - enc), snap(A_Y - r("Cnt.a") / 2 - enc),
                                 n.gates[-1][1], snap(A_Y + r("Cnt.a") / 2 + enc)))
    template.pin(cell, "A", pad[0], snap(A_Y - 0.23), pad[2], snap(A_Y + 0.18))
    # output: drain column 1 widened into pin Y on pin track 2; drain column 3 NMOS to PMOS;
    # a strap between them across the gap
    xy = template.pin_tracks(SITES)[1]
    hw = 0.10
    template.pin(cell, "Y", snap(xy - hw), n.m1[1][1], snap(xy + hw), p.m1[1][3])
    d3 = n.m1[3]
    add_box(cell, "Metal1", box(d3[0], d3[1], d3[2], p.m1[3][3]))
    add_box(cell, "Metal1", box(snap(xy - hw), STRAP_Y[0], d3[2], STRAP_Y[1]))
    return cell


def build(ly: db.Layout | None = None, name: str = NAME) -> db.Cell:
    """A layout holding the cell (new layout unless one is given)."""
    from erla.geom import new_layout
    ly = ly or new_layout()
    return draw(ly.create_cell(name))
