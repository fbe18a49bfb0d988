"""Calibration against the kit (SPEC S-5, issue 7): the characterizer run on kit cells, compared
with the kit's own Liberty.

* ``calibrate``: a combinational kit cell (sg13g2_inv_1, sg13g2_inv_4) from its GDS read from the
  kit now, Magic-extracted like ours, at the spec's calib_points.
* ``calibrate_ff``: the kit's sg13g2_dfrbpq_1 from its CDL schematic (RESET_B tied high), see there.
"""
from __future__ import annotations

from pathlib import Path

from .. import extract as ex
from .. import kit, liberty, spec
from .cells import CharError, cell_def
from .comb import characterize as characterize_comb
from .corner import index_loads, index_slews
from .options import Options
from .pool import jobs_default

CALIB_CELL = "sg13g2_inv_1"
CALIB_GROUPS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# Internal power of the kit's inv_1 is not gated: with our Magic extraction it reads 1.20-1.41x
# the kit's tables at the calibration points (tt and slow). The gap is ~0.3-0.5 fJ per edge, the
# size of 1/2*C*VDD^2 of the output wiring capacitance Magic adds (~0.4 fF); on the kit's own
# schematic netlist the same definition gives 0.98-1.06x at the figure point (1.00-1.16x at
# (0.6408, 0.108)).
CALIB_POWER_GROUPS = ("rise_power", "fall_power")


def calib_points(drive: int = 1) -> list[tuple]:
    """The spec's calib_points for a drive-k cell: the loads x k (SPEC S-5 drive rule), so each
    stays an index point of that cell's tables."""
    loads1, loads = index_loads(1), index_loads(drive)
    return [(s, loads[loads1.index(l)]) for s, l in spec.conventions()["calib_points"]]


def calibrate(corners=None, jobs: int | None = None, run_root=None,
              groups=CALIB_GROUPS, cell: str = CALIB_CELL) -> list[dict]:
    """Characterize a kit cell (default sg13g2_inv_1; also sg13g2_inv_4) from its GDS read from
    the kit now, Magic-extracted like ours, at the spec's calib_points (loads x drive), each
    corner at its kit Liberty's own temperature, and return one row per (corner, group, point):
    ours, kit, ratio = ours / kit.
    `groups`: timing groups (CALIB_GROUPS) and/or internal power groups (CALIB_POWER_GROUPS).
    """
    corners = corners or spec.corners()
    run_root = Path(run_root) if run_root else spec.build_dir() / "char" / "calib" / cell
    gds = ex.kit_cell_gds(cell, run_root)
    cd = cell_def(cell)
    points = calib_points(cd.drive)
    kits, temps = kit_libs(cell, corners)
    data = characterize_comb(cell, gds, corners,
                        Options(jobs=jobs or jobs_default(), points=points, temps=temps,
                                leakage=False), run_root=run_root)
    rows = []
    slews, loads = index_slews(), index_loads(cd.drive)
    for n in corners:
        y = data[n]["cells"][cell]["pins"]["Y"]
        for g in groups:
            if g in CALIB_POWER_GROUPS:
                t = y["internal_power"][0]["tables"]
                ref = kits[n][f"{cell}/Y/internal_power[A]/{g}"]
            else:
                t = y["timing"][0]["tables"]
                ref = kits[n][f"{cell}/Y/timing[A,combinational]/{g}"]
            for s, l in points:
                i, j = slews.index(s), loads.index(l)
                ours, k = t[g][i][j], float(ref[i, j])
                rows.append({"cell": cell, "corner": n, "temp": temps[n], "group": g, "slew": s,
                             "load": l, "ours": ours, "kit": k, "ratio": ours / k})
    return rows


def kit_libs(cell: str, corners) -> tuple[dict, dict]:
    """({corner: flat kit Liberty of `cell`}, {corner: the kit Liberty's temperature}); raises when
    a kit Liberty's voltage is not the corner's."""
    kits, temps = {}, {}
    for n in corners:
        klib = liberty.read(kit.kit_dir() / "libs.ref" / spec.spec()["kit"]["stdcell_lib"] / "lib"
                            / spec.corner(n)["kit_lib"], cells=[cell])
        oc = klib.sub("operating_conditions")[0]
        if abs(float(oc.get("voltage")) - spec.corner(n)["vdd"]) > 1e-9:
            raise CharError(f"kit Liberty {spec.corner(n)['kit_lib']} is at {oc.get('voltage')} V, "
                            f"corner {n} at {spec.corner(n)['vdd']} V")
        temps[n] = float(oc.get("temperature"))
        kits[n] = liberty.flat(klib)
    return kits, temps


# ---------------------------------------------------------------- the kit's flip-flop (issue 7)
CALIB_FF_CELL = "sg13g2_dfrbpq_1"
# Gates of the flip-flop calibration (issue 7; never widened): CLK->Q delay and transition at the
# spec's calib_points within 5 % (the inverters' gate, conventions.calib_tolerance); setup and hold
# at the constraint slews below within 10 ps; the CLK pin capacitance within 10 %; the leakage of
# each RESET_B = 1 state within 10 %.
CALIB_FF_TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# ns: D and CLK slews of the setup/hold points, the constraint index's first two (issue 7: 0.0186
# and 0.51636)
CALIB_FF_CONSTRAINT_SLEWS = tuple(spec.conventions()["constraint_slews"][:2])
CALIB_FF_CONSTRAINT_ABS = 0.010                    # ns
CALIB_FF_CAP_REL = 0.10
CALIB_FF_LEAK_REL = 0.10
CALIB_FF_NETLIST = "the kit's CDL schematic (libs.ref/sg13g2_stdcell/cdl), RESET_B tied to VDD"


def kit_schematic(cell: str, run_dir) -> Path:
    """The kit's CDL schematic of `cell`, converted for ngspice (M lines as X calls of the kit's
    subckt models, values in SI), written under run_dir: read from the kit now, never committed."""
    import re

    from ..seqsim import cdl_to_spice
    text = kit.path("stdcell_cdl").read_text()
    m = re.search(rf"(?ims)^\.SUBCKT\s+{re.escape(cell)}\b.*?^\.ENDS\b[^\n]*", text)
    if m is None:
        raise CharError(f"the kit's CDL has no subckt {cell}")
    out = Path(run_dir) / f"{cell}.schematic.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(cdl_to_spice(m.group(0)))
    return out


def calibrate_ff(corners=None, jobs: int | None = None, run_root=None) -> list[dict]:
    """The kit's sg13g2_dfrbpq_1, characterized by erla.char.seq on its CDL schematic with
    RESET_B tied high, each corner at its kit Liberty's temperature, against the kit's Liberty.

    One row per compared figure: {cell, corner, temp, group, point, ours, kit, ratio, diff,
    gate (text), ok, netlist, criterion}. Groups: the four CLK->Q tables at the calib_points;
    setup/hold rise/fall_constraint at (D slew, CLK slew) in CALIB_FF_CONSTRAINT_SLEWS^2; the CLK
    pin's capacitance; leakage_power of every RESET_B = 1 state (the kit's `when` without
    RESET_B is ours)."""
    from .seq import PUSH, RESOLUTION
    corners = corners or spec.corners()
    cell = CALIB_FF_CELL
    run_root = Path(run_root) if run_root else spec.build_dir() / "char" / "calib" / cell
    cd = cell_def(cell)
    net = kit_schematic(cell, run_root)
    kits, temps = kit_libs(cell, corners)
    points = calib_points(cd.drive)
    cpts = [(a, b) for a in CALIB_FF_CONSTRAINT_SLEWS for b in CALIB_FF_CONSTRAINT_SLEWS]
    data = characterize_ff_opts(cd, corners, run_root, net, Options(
        jobs=jobs or jobs_default(), points=points, temps=temps, constraint_points=cpts,
        mpw_slews=[], leakage=True))
    crit = (f"CLK->Q pushed out {PUSH:.0%} above settled, or Q fails to capture; bisection to "
            f"{RESOLUTION * 1e12:g} ps")
    rows = []
    slews, loads = index_slews(), index_loads(cd.drive)
    cs = list(spec.conventions()["constraint_slews"])

    def row(n, group, point, ours, k, gate, ok):
        rows.append({"cell": cell, "corner": n, "temp": temps[n], "group": group, "point": point,
                     "ours": ours, "kit": k, "ratio": ours / k if k else float("nan"),
                     "diff": ours - k, "gate": gate, "ok": ok, "netlist": CALIB_FF_NETLIST,
                     "criterion": crit if ("constraint" in group) else ""})
    tol = spec.conventions()["calib_tolerance"]
    for n in corners:
        c = data[n]["cells"][cell]
        k = kits[n]
        q = c["pins"]["Q"]["timing"][0]["tables"]
        for g in CALIB_FF_TIMING:
            ref = k[f"{cell}/Q/timing[CLK,rising_edge]/{g}"]
            for s, l in points:
                i, j = slews.index(s), loads.index(l)
                row(n, g, (s, l), q[g][i][j], float(ref[i, j]), f"{tol:.0%}",
                    liberty.within(q[g][i][j], float(ref[i, j]), tol))
        for t in c["pins"]["D"]["timing"]:
            for g in ("rise_constraint", "fall_constraint"):
                ref = k[f"{cell}/D/timing[CLK,{t['timing_type']}]/{g}"]
                for a, b in cpts:
                    i, j = cs.index(a), cs.index(b)
                    ours = t["tables"][g][i][j]
                    row(n, f"{t['timing_type']} {g}", (a, b), ours, float(ref[i, j]),
                        f"{CALIB_FF_CONSTRAINT_ABS * 1e3:.0f} ps",
                        abs(ours - float(ref[i, j])) <= CALIB_FF_CONSTRAINT_ABS)
        ours, kc = c["pins"]["CLK"]["capacitance"], float(k[f"{cell}/CLK/capacitance"])
        row(n, "CLK capacitance", None, ours, kc, f"{CALIB_FF_CAP_REL:.0%}",
            liberty.within(ours, kc, CALIB_FF_CAP_REL))
        mine = dict(c["leakage"])
        for key, v in k.items():
            if key.startswith(f"{cell}/leakage_power[") and key.endswith("]"):
                when = key[len(cell) + 15:-1]
                lits = when.split("&")
                if "RESET_B" not in lits:
                    continue
                ours = mine["&".join(x for x in lits if x != "RESET_B")]
                row(n, f"leakage {when}", None, ours, float(v), f"{CALIB_FF_LEAK_REL:.0%}",
                    liberty.within(ours, float(v), CALIB_FF_LEAK_REL))
    return rows


def characterize_ff_opts(cd, corners, run_root, netlist: Path, opts: Options) -> dict:
    from .seq import characterize_ff
    return characterize_ff(cd, None, corners, opts, run_root=run_root,
                           netlists={n: netlist for n in corners})
