"""erla_tgff_1 generator: the 24T transmission-gate D flip-flop (hand schematic erla_tgff_1.cdl)
in 18 sites, drawn from ERLA's PCells (pcells.chain, pcells.contact) in the ERLA template, wired on
GatPoly and Metal1 only.

Plan (x from the left cell edge, µm; one diffusion height per row: NMOS y 0.71-1.13, PMOS y
2.43-3.07, the output stage NMOS 0.48-1.22 / PMOS 2.18-3.30):

  strip A   R1 CLK ckb                     CLK inverter (M1, M2)
  strip B   cki ckbg R D db X1 m Y1 . mb4 R m5 mb Y2 s X2 . sb8 R s9 sb
            = second CLK inverter (M3, M4), input inverter (M5, M6), master transmission gate X1
              (M7, M8), master tristate Y1 + mb4 (M9-M12), master inverter m5 (M13, M14), slave
              transmission gate Y2 (M15, M16), slave tristate X2 + sb8 (M17-M20), slave inverter s9
              (M21, M22)
  strip C   R sbq Q                        output inverter (M23, M24)

Clocks. A clocked column is split in the channel between the rows: its NMOS gate and its PMOS
gate are separate straight GatPoly lines. In the X columns (X1, X2: NMOS gate ckb, PMOS gate cki)
the NMOS gate runs down to a GatPoly track under the NMOS row (ckb) and the PMOS gate up to a
track over the PMOS row (cki); the tracks pass under every Metal1 wire and rail connection, and
every other gate ends short of them. Each Y column (Y1, Y2: NMOS gate cki, PMOS gate ckb) sits
next to an X column: a GatPoly Z in the channel joins its PMOS gate to the X column's NMOS gate
(ckb), and a Metal1 link across the shared source/drain column joins its NMOS gate to the X
column's PMOS gate (cki), crossing the Z. The clock inverters feed the tracks from the break
between strips A and B: a Cont on the bottom track (ckb) and one on the top track (cki); the
second inverter's gate runs down into the ckb track, which is its input.

Data. db, mb, sb and Q are Metal1 straps from the NMOS to the PMOS contact. The storage nodes m
and s have no strap (the cki link crosses their column): their NMOS side and PMOS side reach the
inverter gate they drive (m5, s9) by a lower and an upper Metal1 wire, and that gate line joins
them. mb and sb reach their tristate gates (mb4, sb8) by a wire through the middle of the channel.
Internal nets are labelled (ckb, cki, db, m, mb, s, sb) for benches and graders.
"""
from __future__ import annotations

import klayout.db as db

from erla import pcells, template
from erla.geom import add_box, add_text, box, snap
from erla.pcells import r

NAME = "erla_tgff_1"
SITES = 18
L = 0.13
NMOS_Y0, NMOS_W = 0.71, 0.42          # raised: the ckb track runs under the NMOS row
PMOS_W, PMOS_Y1 = 0.64, 3.07          # lowered: the cki track runs over the PMOS row
OUT_NMOS = (0.48, 0.74)               # output stage (y0, w): outside the tracks, full height
OUT_PMOS = (2.18, 1.12)
TRACK_LO = (0.22, 0.35)               # GatPoly ckb track (y0, y1)
TRACK_HI = (3.43, 3.56)               # GatPoly cki track
GATE_END_LO, GATE_END_HI = 0.53, 3.25  # ends of gates that stay off the tracks (Gat.c, Gat.b)
PAD_LO, PAD_HI = 1.35, 2.14           # Y gate (cki) pad / X gate (cki) pad centres
INV_PAD_LO, INV_PAD_HI = 1.35, 2.21   # lower / upper pad of the inverter gates m5, s9
MID = 1.74                            # mb / sb wire and the pads of mb4, sb8, sbq
PIN_PAD = 1.80                        # D and CLK pads
Z = (1.68, 1.81)                      # the GatPoly Z of each clock pair
LOWER = (0.88, 1.04)                  # m / s lower wire, under the Y pad
LOWER2 = (1.12, 1.28)                 # ... after it rises, over the rail contacts
UPPER = (2.45, 2.61)                  # m / s upper wire
PIN_Y = (1.30, 2.30)                  # D and CLK pin strips
PIN_HW = 0.10                         # half width of the D, CLK and Q pin strips
HW = r("Cnt.a") / 2                   # half width of a minimum Metal1 wire over a Cont (0.08)
STACK = 0.50                          # bare node: room for the lower wire to rise between its gates
EDGE = 0.11                           # Activ to the cell edge: the kit's own smallest (sg13g2_nand2b_2)


def _x_plan() -> dict:
    """Column x centres (µm): each step is the smallest pitch the kit's rules allow there."""
    a, cont_end = r("Cnt.a"), r("Cnt.a") / 2 + r("Cnt.c")        # Cont centre to Activ end 0.15
    cont_gate = snap(a / 2 + r("Cnt.f") + L / 2)                 # Cont to gate centre 0.255
    strap_gate = snap(r("M1.b") + a)                             # a strap beside a gate pad 0.34
    pin_gate = snap(r("M1.b") + a / 2 + PIN_HW)                  # a pin strap beside a gate pad 0.36
    brk = snap(r("Act.b") + 2 * cont_end)                        # Cont to Cont across a break 0.51
    x = {"R1": snap(EDGE + cont_end)}
    steps = [("CLK", cont_gate), ("ckb", strap_gate), ("cki", brk),
             ("ckbg", cont_gate), ("R2", cont_gate), ("D", cont_gate), ("db", strap_gate),
             ("X1", strap_gate), ("m", cont_gate), ("Y1", cont_gate), ("mb4", STACK),
             ("R4", cont_gate), ("m5", cont_gate), ("mb", strap_gate), ("Y2", strap_gate),
             ("s", cont_gate), ("X2", cont_gate), ("sb8", STACK), ("R8", cont_gate),
             ("s9", cont_gate), ("sb", strap_gate)]
    prev = "R1"
    for name, step in steps:
        if name in x:
            raise ValueError(f"x plan names {name} twice")
        x[name] = snap(x[prev] + step)
        prev = name
    # output stage: Q on a pin track, at least Act.b from strip B
    pitch = template.pin_tracks(SITES)[1] - template.pin_tracks(SITES)[0]
    q_min = x["sb"] + brk + cont_gate + pin_gate
    x["Q"] = snap(-(-q_min // pitch) * pitch)
    x["sbq"] = snap(x["Q"] - pin_gate)
    x["Rq"] = snap(x["sbq"] - cont_gate)
    if x["Q"] + cont_end + EDGE > template.sites_width(SITES) + 1e-9:
        raise ValueError(f"the x plan needs more than {SITES} sites")
    return x


X = _x_plan()
XP = snap(X["ckb"] + 0.20)            # the Cont of each clock track, in the break after strip A
TRACK_CONT = (0.48, 3.30)             # their centres: ckb on the bottom track, cki on the top track
def _m1(cell, x0, y0, x1, y1):
    add_box(cell, "Metal1", box(snap(x0), snap(y0), snap(x1), snap(y1)))


def _poly(cell, x0, y0, x1, y1):
    add_box(cell, "GatPoly", box(snap(x0), snap(y0), snap(x1), snap(y1)))


def _line(cell, x, y0, y1):
    """A straight GatPoly line of the gate length centred on x."""
    _poly(cell, x - L / 2, y0, x + L / 2, y1)


def _pad(cell, x, y, cap="y"):
    """A Cont on a GatPoly pad at (x, y); Metal1 with end caps along `cap` (no area growth)."""
    return pcells.contact(cell, x, y, on="GatPoly", m1_cap=cap, m1_area=False)


def _rows(cell) -> None:
    """The devices: strips A, B, C (24 MOSFETs) from pcells.chain."""
    n0, p0 = NMOS_Y0, snap(PMOS_Y1 - PMOS_W)
    a = [("c", X["R1"], "low"), ("g", X["CLK"]), ("c", X["ckb"], "low")]
    pcells.chain(cell, "nmos", n0, NMOS_W, a, m1=False)
    pcells.chain(cell, "pmos", p0, PMOS_W, [a[0][:2] + ("high",), a[1], ("c", X["ckb"], "all")], m1=False)
    names = ["cki", "ckbg", "R2", "D", "db", "X1", "m", "Y1", "x", "mb4", "R4", "m5", "mb", "Y2",
             "s", "X2", "y", "sb8", "R8", "s9", "sb"]
    gates = {"ckbg", "D", "X1", "Y1", "mb4", "m5", "Y2", "X2", "sb8", "s9"}
    rails = {"R2", "R4", "R8"}

    def col(nm, p):
        if nm in gates:
            return ("g", X[nm])
        if nm == "x":
            return ("b", snap((X["Y1"] + X["mb4"]) / 2))
        if nm == "y":
            return ("b", snap((X["X2"] + X["sb8"]) / 2))
        if p:
            return ("c", X[nm], "high" if nm in rails else "all")
        return ("c", X[nm], "low")
    pcells.chain(cell, "nmos", n0, NMOS_W, [col(nm, False) for nm in names], m1=False)
    pcells.chain(cell, "pmos", p0, PMOS_W, [col(nm, True) for nm in names], m1=False)
    c = [("c", X["Rq"], "all"), ("g", X["sbq"]), ("c", X["Q"], "all")]
    pcells.chain(cell, "nmos", OUT_NMOS[0], OUT_NMOS[1], c, m1=False)
    pcells.chain(cell, "pmos", OUT_PMOS[0], OUT_PMOS[1], c, m1=False)


def _unwired_metal(cell) -> None:
    """Metal1 over every source/drain Cont, legal alone (the student's starting cell)."""
    vdd = template.rail_y("VDD")[0]
    cap = r("M1.c1")
    for nm in ("R1", "R2", "R4", "R8"):
        _m1(cell, X[nm] - HW - cap, 0.0, X[nm] + HW + cap, NMOS_Y0 + 0.23)
        _m1(cell, X[nm] - HW - cap, PMOS_Y1 - 0.23, X[nm] + HW + cap, vdd + 0.1)
    for nm in ("ckb", "cki", "db", "m", "mb", "s", "sb"):
        _m1(cell, X[nm] - HW, NMOS_Y0 + 0.02, X[nm] + HW, NMOS_Y0 + 0.60)
        _m1(cell, X[nm] - HW, PMOS_Y1 - PMOS_W + 0.02, X[nm] + HW, PMOS_Y1 + 0.05)
    _m1(cell, X["Rq"] - HW - cap, 0.0, X["Rq"] + HW + cap, 1.20)
    _m1(cell, X["Rq"] - HW - cap, 2.20, X["Rq"] + HW + cap, vdd + 0.1)
    _m1(cell, X["Q"] - HW, 0.50, X["Q"] + HW, 1.20)
    _m1(cell, X["Q"] - HW, 2.20, X["Q"] + HW, 3.28)


def _wire(cell) -> None:
    """GatPoly and Metal1 wiring of the reference (the plan in the module docstring)."""
    cap = r("M1.c1")
    _, vss1 = template.rail_y("VSS")
    vdd0, _ = template.rail_y("VDD")
    cc, a = r("Cnt.c"), r("Cnt.a")
    n_cont = (snap(NMOS_Y0 + cc), snap(NMOS_Y0 + cc + a))      # the low Cont of the NMOS row
    p_cont_hi = (snap(PMOS_Y1 - cc - a), snap(PMOS_Y1 - cc))   # the high Cont of the PMOS row

    # --- rails: sources to VSS / VDD
    for nm in ("R1", "R2", "R4", "R8"):
        _m1(cell, X[nm] - HW - cap, vss1 - 0.1, X[nm] + HW + cap, n_cont[1])
        _m1(cell, X[nm] - HW - cap, p_cont_hi[0], X[nm] + HW + cap, vdd0 + 0.1)
    _m1(cell, X["Rq"] - HW - cap, vss1 - 0.1, X["Rq"] + HW + cap, 1.15)
    _m1(cell, X["Rq"] - HW - cap, 2.25, X["Rq"] + HW + cap, vdd0 + 0.1)

    # --- straps: NMOS Cont to PMOS Cont
    strap_y = (snap(n_cont[0] - cap), p_cont_hi[1])
    for nm in ("ckb", "cki", "db", "mb", "sb"):
        _m1(cell, X[nm] - HW, strap_y[0], X[nm] + HW, strap_y[1])
        _m1(cell, X[nm] - HW - cap, p_cont_hi[0], X[nm] + HW + cap, p_cont_hi[1])   # top Cont: caps in x

    # --- gates of the data columns: straight lines ending short of the tracks
    for nm in ("CLK", "D", "mb4", "m5", "sb8", "s9"):
        _line(cell, X[nm], GATE_END_LO, GATE_END_HI)
    _line(cell, X["ckbg"], TRACK_LO[0], GATE_END_HI)          # INV_ck2's input: the ckb track
    _line(cell, X["sbq"], OUT_NMOS[0] - 0.18, OUT_PMOS[0] + OUT_PMOS[1] + 0.18)

    # --- clock tracks and their feeds in the break between strips A and B
    xp = XP
    x_end = snap(X["X2"] + L / 2)
    _poly(cell, xp - 0.15, TRACK_LO[0], x_end, TRACK_LO[1])
    _poly(cell, xp - 0.15, TRACK_HI[0], x_end, TRACK_HI[1])
    lo = _pad(cell, xp, TRACK_CONT[0], cap="x")   # ckb: Cont 0.40-0.56 on the bottom track
    _poly(cell, xp - 0.15, TRACK_LO[0], xp + 0.15, lo[3] + 0.07)
    _m1(cell, X["ckb"] - HW, lo[1], X["ckb"] + HW, strap_y[0] + 0.1)
    _m1(cell, X["ckb"] - HW, lo[1], lo[2], lo[3])
    hi = _pad(cell, xp, TRACK_CONT[1], cap="x")   # cki: Cont 3.22-3.38 on the top track
    _poly(cell, xp - 0.15, hi[1] - 0.07, xp + 0.15, TRACK_HI[1])
    _m1(cell, hi[0], hi[1], X["cki"] + HW, hi[3])
    _m1(cell, X["cki"] - HW, strap_y[1] - 0.1, X["cki"] + HW, hi[3])

    # --- clock pairs: X column, shared column, Y column; mirrored for the slave
    for xc, share, yc in (("X1", "m", "Y1"), ("X2", "s", "Y2")):
        xx, xs, xy = X[xc], X[share], X[yc]
        _line(cell, xx, TRACK_LO[0], Z[1])                     # X NMOS gate: ckb track .. Z
        _line(cell, xx, PAD_HI - 0.15, TRACK_HI[1])            # X PMOS gate: pad .. cki track
        _line(cell, xy, GATE_END_LO, PAD_LO + 0.15)            # Y NMOS gate: .. pad
        _line(cell, xy, Z[0], GATE_END_HI)                     # Y PMOS gate: Z ..
        _poly(cell, min(xx, xy) - L / 2, Z[0], max(xx, xy) + L / 2, Z[1])
        ph = _pad(cell, xx, PAD_HI, cap="y")
        pl = _pad(cell, xy, PAD_LO, cap="y")
        # the cki link through the shared column
        _m1(cell, min(ph[0], xs - HW), ph[1], max(ph[2], xs + HW), ph[3])
        _m1(cell, min(xy - HW, xs - HW), pl[1], max(xy + HW, xs + HW), pl[3])
        _m1(cell, xs - HW, pl[1], xs + HW, ph[3])

    # --- storage nodes m, s: lower and upper wires to the inverter gate (m5, s9)
    for share, y_gate, inv, rise in (("m", "Y1", "m5", snap(X["Y1"] + 0.35)),
                                     ("s", "X2", "s9", snap(X["X2"] + 0.30))):
        xs, xi = X[share], X[inv]
        _m1(cell, xs - HW, n_cont[0] - cap, xs + HW, LOWER[1])           # NMOS spur
        _m1(cell, xs - HW, LOWER[0], rise + HW, LOWER[1])
        _m1(cell, rise - HW, LOWER[0], rise + HW, LOWER2[1])
        _m1(cell, rise - HW, LOWER2[0], xi + HW, LOWER2[1])
        _pad(cell, xi, INV_PAD_LO, cap="y")
        _m1(cell, xi - HW, LOWER2[0], xi + HW, INV_PAD_LO + 0.13)
        _m1(cell, xs - HW, UPPER[0], xs + HW, p_cont_hi[1] + cap)        # PMOS spur
        _m1(cell, xs - HW, UPPER[0], xi + HW, UPPER[1])
        _pad(cell, xi, INV_PAD_HI, cap="y")
        _m1(cell, xi - HW, INV_PAD_HI - 0.13, xi + HW, UPPER[1])

    # --- mb to the master tristate gate, sb to the slave tristate gate and the output stage
    for src, gate, dst in (("mb", "mb4", None), ("sb", "sb8", "sbq")):
        _pad(cell, X[gate], MID, cap="y")
        x1 = X[dst] + HW if dst else X[src] + HW
        _m1(cell, X[gate] - HW, MID - 0.08, x1, MID + 0.08)
        if dst:
            _pad(cell, X[dst], MID, cap="y")

    # --- pins D and CLK: a pad on the gate, a strip on the pin track; Q: the output strap
    tracks = template.pin_tracks(SITES)
    for nm in ("CLK", "D"):
        xt = min(tracks, key=lambda t: abs(t - X[nm]) if t <= X[nm] else 9)
        _pad(cell, X[nm], PIN_PAD, cap="y")
        _m1(cell, xt - PIN_HW, PIN_PAD - HW - cap, X[nm] + HW, PIN_PAD + HW + cap)
        template.pin(cell, nm, snap(xt - PIN_HW), PIN_Y[0], snap(xt + PIN_HW), PIN_Y[1])
    q_off = cc - cap                  # the Q strap: the output stage's outer Conts plus end caps
    template.pin(cell, "Q", snap(X["Q"] - PIN_HW), snap(OUT_NMOS[0] + q_off), snap(X["Q"] + PIN_HW),
                 snap(OUT_PMOS[0] + OUT_PMOS[1] - q_off))

    # --- internal net labels (Metal1 text, no pin box)
    for net, x, y in (("ckb", X["ckb"], 1.5), ("cki", X["cki"], 1.5), ("db", X["db"], 1.5),
                      ("m", X["m"], LOWER[0] + 0.08), ("mb", X["mb"], 1.5), ("s", X["s"], LOWER[0] + 0.08),
                      ("sb", X["sb"], 1.5)):
        add_text(cell, "Metal1", net, x, y)


def draw(cell: db.Cell, wired: bool = True) -> db.Cell:
    """Draw the cell into `cell`; wired=False: the template, ties and the 24 devices placed but
    unwired (legal in DRC), the lab-2 starting cell."""
    template.frame(cell, SITES)
    _rows(cell)
    if wired:
        _wire(cell)
    else:
        _unwired_metal(cell)
    return cell


def build(ly: db.Layout | None = None, name: str = NAME) -> db.Cell:
    """A layout holding the cell (new layout unless one is given)."""
    from erla.geom import new_layout
    ly = ly or new_layout()
    return draw(ly.create_cell(name))
