"""What the independent S-7 check (erla.indep.ffbench) reads besides simulations: Liberty tables
(checked for units, operating point and template variables, then interpolated bilinearly between
the index points around the point asked for), the clock buffer's energy per cycle from its
Liberty, a netlist's device sizes, and leakage state names (Liberty ``when`` texts over the DUT's
clock, data and output pins)."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from .. import liberty, spec
from .common import IndepError
from .ffbench_runs import BUFFER, Point


def bilinear(xs, ys, table, x: float, y: float) -> float:
    """Bilinear interpolation of table[i][j] (i over xs, j over ys) between the index points
    around (x, y); outside the index raises."""
    xs, ys, tb = np.asarray(xs, float), np.asarray(ys, float), np.asarray(table, float)
    if not (xs[0] <= x <= xs[-1] and ys[0] <= y <= ys[-1]):
        raise IndepError(f"({x:g}, {y:g}) lies outside the table index")
    i = min(int(np.searchsorted(xs, x, side="right")) - 1, len(xs) - 2)
    j = min(int(np.searchsorted(ys, y, side="right")) - 1, len(ys) - 2)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    c = tb[i:i + 2, j:j + 2]
    if not np.all(np.isfinite(c)):
        raise IndepError(f"table values around ({x:g}, {y:g}) are missing")
    return float((1 - u) * (1 - v) * c[0, 0] + (1 - u) * v * c[0, 1] + u * (1 - v) * c[1, 0] + u * v * c[1, 1])


def around(index, x: float) -> tuple[float, float]:
    """The two index points around x."""
    xs = list(index)
    if not (xs[0] <= x <= xs[-1]):
        raise IndepError(f"{x:g} lies outside the index {xs}")
    i = min(int(np.searchsorted(xs, x, side="right")) - 1, len(xs) - 2)
    return xs[i], xs[i + 1]


def lib_tables(path: Path, cell: str, point: Point) -> dict:
    """A Liberty file's flat entries for `cell` (erla.liberty.flat), checked: it exists, holds the
    cell, is in ns / pF, is at the point's VDD and temperature, and its 7x7 templates index
    (input transition, load)."""
    if not Path(path).is_file():
        raise IndepError(f"no Liberty file {path}")
    f = liberty.flat(liberty.read(path, cells=[cell]))
    if not any(k.startswith(f"{cell}/") for k in f):
        raise IndepError(f"{path} holds no cell {cell}")
    oc = f.get("library/default_operating_conditions")
    v = f.get(f"library/operating_conditions[{oc}]/voltage")
    t = f.get(f"library/operating_conditions[{oc}]/temperature")
    if f.get("library/time_unit") != "1ns" or "pf" not in str(f.get("library/capacitive_load_unit")).lower():
        raise IndepError(f"{path}: units are not ns and pF")
    if v is None or t is None or abs(float(v) - point.vdd) > 1e-9 or abs(float(t) - point.temp) > 1e-9:
        raise IndepError(f"{path} is at {v} V, {t} °C, not the point's {point.vdd:g} V, {point.temp:g} °C")
    return f


def table(f: dict, key: str, var1: str, var2: str) -> tuple:
    """(index_1, index_2, values) of a 2-D table entry, its template's variables checked."""
    if key not in f or f"{key}/index_1" not in f or f"{key}/index_2" not in f:
        raise IndepError(f"the Liberty has no table {key} with both indices")
    tmpl = f.get(f"{key}/template")
    kinds = [k for k in f if k.endswith(f"[{tmpl}]/variable_1")]
    if len(kinds) != 1 or f[kinds[0]] != var1 or f[kinds[0].replace("variable_1", "variable_2")] != var2:
        raise IndepError(f"{key}: template {tmpl} does not index ({var1}, {var2})")
    return f[f"{key}/index_1"], f[f"{key}/index_2"], f[key]


def lib_path(corner: str, lib_dir: Path | None = None) -> Path:
    return Path(lib_dir or spec.ROOT / "lib") / spec.corner(corner)["lib"]


def buffer_energy(path: Path, point: Point, slew_ns: float, load_pf: float) -> float:
    """J: the clock buffer's internal energy per clock cycle (rise + fall power, pJ per
    transition, bilinear at the input slew and output load) from its Liberty."""
    f = lib_tables(path, BUFFER, point)
    e = 0.0
    for g in ("rise_power", "fall_power"):
        i1, i2, v = table(f, f"{BUFFER}/Y/internal_power[A]/{g}", "input_transition_time",
                          "total_output_net_capacitance")
        e += bilinear(i1, i2, v, slew_ns, load_pf)
    return e * 1e-12


def netlist_sizes(path: Path, clock: str) -> dict:
    """Device count and the NMOS / PMOS gate width (µm) on the clock pin, from a netlist's X lines."""
    text = Path(path).read_text().replace("\n+", " ")
    devs = re.findall(r"(?im)^X\S*\s+\S+\s+(\S+)\s+\S+\s+\S+\s+(sg13_lv_[np]mos)\b([^\n]*)", text)
    if not devs:
        raise IndepError(f"{path}: no sg13_lv devices")

    def w(params):
        m = re.search(r"\bw=([0-9.eE+-]+)(u|n)?", params)
        if m is None:
            raise IndepError(f"{path}: a device without w")
        return float(m.group(1)) * {"u": 1.0, "n": 1e-3, None: 1e6}[m.group(2)]
    on = [(t, w(p)) for g, t, p in devs if g.lower() == clock.lower()]
    return {"devices": len(devs), "clk_gate_w": (round(sum(x for t, x in on if t.endswith("nmos")), 4),
                                                 round(sum(x for t, x in on if t.endswith("pmos")), 4))}


def when_of(state: tuple, pins: tuple) -> str:
    return "&".join(("" if v else "!") + p for v, p in zip(state, pins))


def state_of(when: str, pins: tuple) -> tuple | None:
    """(CLK, D, Q) of a when text over `pins` (any order), or None if it is not one."""
    lits = {}
    for lit in re.split(r"[&*\s]+", str(when).strip()):
        m = re.fullmatch(r"(!?)(\w+)", lit)
        if m is None or m.group(2) in lits:
            return None
        lits[m.group(2)] = 0 if m.group(1) else 1
    if set(lits) != set(pins):
        return None
    return tuple(lits[p] for p in pins)
