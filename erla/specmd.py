"""SPEC.md itself, read: the contract's numbers parsed out of its tables and lists.

``../shared/SPEC.md`` is the reference of every number (issue 5). This module parses the parts
that ``spec/erla.toml`` restates (S-3, S-4, S-5, S-6.5, S-7, S-8) into a dict shaped like the
spec file, in the spec file's units, so that :func:`compare` can list every difference.
No number of SPEC.md is typed here: each is found by the words around it. A value that cannot
be found (SPEC.md reworded) raises :class:`SpecMdError` naming it; it is never skipped.

Units are converted explicitly (:data:`TO_SPEC_FILE_UNIT`): fF -> pF, mV -> V, ps -> ns, % -> fraction.
``ERLA_SPEC_MD`` overrides the file's path (tests read damaged copies that way).
"""
from __future__ import annotations

import math
import os
import re
from pathlib import Path

from .spec import ROOT

SPEC_MD = ROOT.parent / "shared" / "SPEC.md"

# The spec file's units: µm, ns, pF, V, °C, MHz; percentages as fractions.
TO_SPEC_FILE_UNIT = {"µm": 1, "ns": 1, "ps": 1e-3, "pF": 1, "fF": 1e-3, "V": 1, "mV": 1e-3,
                     "%": 1e-2, "°C": 1, "MHz": 1}
# SPEC.md's unit words (S-5 "Units") as the Liberty header writes them (the spec file's `units`).
LIBERTY_UNIT = {"ns": "1ns", "pF": "1pf", "V": "1V", "µA": "1uA", "pW": "1pW", "kΩ": "1kohm", "pJ": "1pJ"}
# The spec file's sections this module covers (compare() walks these).
SECTIONS = ("kit", "labs", "template", "corners", "temp_sweep", "conventions", "gates", "power_bench", "block")
# Number words SPEC.md uses in prose.
WORDS = {"one": 1, "two": 2, "three": 3, "four": 4, "five": 5, "six": 6, "seven": 7, "eight": 8,
         "nine": 9, "ten": 10}

NUM = r"[−-]?\d+(?:\.\d+)?"


class SpecMdError(ValueError):
    """SPEC.md does not state a value where it should (reworded, or a section missing)."""


def path() -> Path:
    p = os.environ.get("ERLA_SPEC_MD", "").strip()
    return Path(p) if p else SPEC_MD


# ----------------------------------------------------------------------------- text helpers
def _number(s: str) -> float | int:
    s = s.replace("−", "-")
    return int(s) if re.fullmatch(r"-?\d+", s) else float(s)


def _qty(s: str, unit: str) -> float | int:
    """A SPEC.md number in `unit`, converted to the spec file's unit."""
    v = _number(s)
    f = TO_SPEC_FILE_UNIT[unit]
    if f == 1:
        return v
    return round(v * f, 12)


def _flat(text: str) -> str:
    """Prose with line breaks and runs of blanks made single spaces."""
    return " ".join(text.split())


def sections(text: str) -> dict[str, str]:
    """'S-3' -> that section's text, heading line included."""
    out = {}
    for m in re.finditer(r"^## (S-\d+)\b.*?(?=^## |\Z)", text, re.M | re.S):
        out[m.group(1)] = m.group(0)
    return out


def _section(secs: dict, sid: str) -> str:
    if sid not in secs:
        raise SpecMdError(f"SPEC.md has no section {sid}")
    return secs[sid]


def _find(text: str, pattern: str, what: str, sid: str) -> re.Match:
    m = re.search(pattern, _flat(text))
    if not m:
        raise SpecMdError(f"SPEC.md {sid}: cannot find {what} (looked for /{pattern}/)")
    return m


def table(text: str) -> list[list[str]]:
    """The first Markdown table in `text`: rows of cells (header first, separator dropped)."""
    rows = []
    for line in text.splitlines():
        s = line.strip()
        if not s.startswith("|"):
            if rows:
                break
            continue
        cells = [c.strip() for c in s.strip("|").split("|")]
        if all(re.fullmatch(r":?-+:?", c) for c in cells):
            continue
        rows.append(cells)
    return rows


def _row(rows: list[list[str]], first: str, sid: str) -> list[str]:
    for r in rows:
        if r and r[0].strip("` ").startswith(first):
            return r
    raise SpecMdError(f"SPEC.md {sid}: table has no row {first!r}")


def _col(header: list[str], word: str, sid: str) -> int:
    for i, h in enumerate(header):
        if re.match(rf"{word}\b", h):
            return i
    raise SpecMdError(f"SPEC.md {sid}: table has no column {word!r} (header {header})")


def _list(s: str) -> list:
    return [_number(x.strip()) for x in s.split(",")]


# ----------------------------------------------------------------------------- sections
def _s2(t: str) -> dict:
    """The labs table: each lab's ERLA cells (backticked `erla_…` names of its cells column) and,
    where the table states one, the width limit ("at most N sites")."""
    sid = "S-2"
    labs = {}
    for r in table(t):
        if not r or not r[0].strip().isdigit():
            continue
        lab = {"cells": re.findall(r"`(erla_\w+)`", r[1])}
        if not lab["cells"]:
            raise SpecMdError(f"SPEC.md {sid}: lab {r[0]} names no ERLA cell")
        w = re.search(r"at most (\d+) sites", r[1])
        if w:
            lab["max_sites"] = int(w.group(1))
        labs[f"lab{int(r[0])}"] = lab
    if "lab2" not in labs or "max_sites" not in labs["lab2"]:
        raise SpecMdError(f"SPEC.md {sid}: no lab 2 row with \"at most N sites\"")
    return {"labs": labs}


def _s3(t: str) -> dict:
    sid = "S-3"
    kit_lib = _find(t, r"^## S-3 [^(]*\(abuts (\w+)\)", "the kit library the template abuts", sid).group(1)
    m = _find(t, rf"Row height ({NUM}) µm; site `(\w+)` ({NUM}) × ({NUM})", "row height and site", sid)
    if _number(m.group(4)) != _number(m.group(1)):
        raise SpecMdError(f"SPEC.md {sid}: site height {m.group(4)} is not the row height {m.group(1)}")
    dh = _find(t, rf"Double-height cells: ({NUM}) µm high", "the double-height row height", sid).group(1)
    dh_site = _find(t, rf"own SITE \(({NUM}) × ({NUM})\)", "the double-height SITE", sid)
    if (dh_site.group(1), dh_site.group(2)) != (m.group(3), dh):
        raise SpecMdError(f"SPEC.md {sid}: double-height SITE {dh_site.group(0)} disagrees with the site and height")
    names = _find(t, r"library files named like the kit's: (.*?)\.(?: |$)", "the library file names", sid).group(1)
    files = re.findall(r"`([\w.]+)`", names)
    libs = [f for f in files if f.endswith(".lib")]
    lefs = [f for f in files if f.endswith(".lef")]
    if len(lefs) != 1 or not libs:
        raise SpecMdError(f"SPEC.md {sid}: library names {files} lack .lib files or one .lef")
    lay = _find(t, r"Signal pins on (\w+) \(drawing (\d+)/(\d+) with pin shape (\d+)/(\d+) and text (\d+)/(\d+)\)",
                "the pin layer numbers", sid)
    g = [int(x) for x in lay.groups()[1:]]
    layers = {lay.group(1): {"drawing": (g[0], g[1]), "pin": (g[2], g[3]), "text": (g[4], g[5])}}
    return {
        "kit": {"stdcell_lib": kit_lib},
        "template": {"row_height": _qty(m.group(1), "µm"), "site": m.group(2),
                     "site_width": _qty(m.group(3), "µm"), "dh_row_height": _qty(dh, "µm")},
        "libs": libs, "lef": lefs[0], "layers": layers,
    }


def lib_states(lib: str) -> tuple[float, int]:
    """(VDD in V, temperature in °C) that a Liberty file name states (…_1p20V_27C.lib, m40C = −40)."""
    m = re.search(r"_(\d+)p(\d+)V_(m?\d+)C\.lib$", lib)
    if not m:
        raise SpecMdError(f"library name {lib} states no VDD and temperature")
    return float(f"{m.group(1)}.{m.group(2)}"), int(m.group(3).replace("m", "-"))


def _lib_corner(lib: str, parts: dict, sid: str) -> str:
    """The corner whose kit Liberty part (typ_…, slow_…) starts with the same process word as the
    ERLA library's name after its prefix (erla_stdcell_typ_… -> typ): "named like the kit's"."""
    hits = [c for c, part in parts.items() if re.match(rf"\w+?_{part.split('_')[0]}_", lib)]
    if len(hits) != 1:
        raise SpecMdError(f"SPEC.md {sid}: library {lib} matches corners {hits} by its process word")
    return hits[0]


def _s4(t: str, s3: dict) -> dict:
    sid = "S-4"
    rows = table(t)
    if not rows:
        raise SpecMdError(f"SPEC.md {sid}: no corners table")
    head = rows[0]
    col = {k: _col(head, w, sid) for k, w in (("corner", "corner"), ("models", "models"), ("vdd", "VDD"),
                                               ("temp", "T"), ("magic", "cell RC"), ("rc", "block RC"),
                                               ("kit_lib", "kit Liberty"))}
    corners, parts = {}, {}
    for r in rows[1:]:
        m = re.fullmatch(r"(\w+) \(CI\)", r[col["corner"]])
        if not m:
            continue
        vdd = re.fullmatch(rf"({NUM}) V", r[col["vdd"]])
        temp = re.fullmatch(rf"({NUM}) °C", r[col["temp"]])
        if not vdd or not temp:
            raise SpecMdError(f"SPEC.md {sid}: corner {m.group(1)}: VDD {r[col['vdd']]!r} or "
                              f"T {r[col['temp']]!r} unreadable")
        parts[m.group(1)] = r[col["kit_lib"]].strip("`")
        corners[m.group(1)] = {
            "models": r[col["models"]].strip("`"),
            "vdd": _qty(vdd.group(1), "V"),
            "temp": _qty(temp.group(1), "°C"),
            "magic_style": r[col["magic"]].strip("`"),
            "block_rc": r[col["rc"]].strip("`"),
            # the kit names its Liberty files <library>_<corner part>.lib (S-3 names the library)
            "kit_lib": f"{s3['kit']['stdcell_lib']}_{parts[m.group(1)]}.lib",
        }
    if not corners:
        raise SpecMdError(f"SPEC.md {sid}: no '<corner> (CI)' row in the corners table")
    for lib in s3["libs"]:  # S-3 names the ERLA libraries; each belongs to one corner
        c = _lib_corner(lib, parts, "S-3")
        if "lib" in corners[c]:
            raise SpecMdError(f"SPEC.md S-3: two libraries for corner {c}")
        corners[c]["lib"] = lib
    if [c for c in corners.values() if "lib" not in c]:
        raise SpecMdError(f"SPEC.md S-3: libraries {s3['libs']} do not name one per corner {sorted(corners)}")
    sweep_row = _row(rows, "make temp-sweep", sid)
    sweep = {}
    for name, temps in re.findall(r"(\w+) at ([^;]+)", sweep_row[1]):
        sweep[name] = [_qty(x, "°C") for x in re.findall(rf"({NUM}) °C", temps)]
    if set(sweep) != set(corners) or not all(sweep.values()):
        raise SpecMdError(f"SPEC.md {sid}: temp-sweep row {sweep_row[1]!r} does not name every corner")
    return {"corners": corners, "temp_sweep": sweep}


def _s5(t: str) -> dict:
    sid = "S-5"
    th = _find(t, rf"Delay thresholds ({NUM}) % of VDD; slew thresholds ({NUM}) %–({NUM}) % \(slew_derate ({NUM})\)",
               "the thresholds", sid)
    idx = _find(t, r"delay/power (\d+)×(\d+), slews \{([^}]*)\} ns × loads \{([^}]*)\} pF for drive (\d+) "
                   r"\(drive k: loads × k after the first\)", "the index points and the drive-k rule", sid)
    slews = [_qty(str(x), "ns") for x in _list(idx.group(3))]
    loads = [_qty(str(x), "pF") for x in _list(idx.group(4))]
    if (len(slews), len(loads)) != (int(idx.group(1)), int(idx.group(2))):
        raise SpecMdError(f"SPEC.md {sid}: {len(slews)}x{len(loads)} index points, "
                          f"stated {idx.group(1)}×{idx.group(2)}")
    con = _find(t, r"constraints (\d+)×(\d+) \{([^}]*)\} ns for both pins", "the constraint index", sid)
    cslews = [_qty(str(x), "ns") for x in _list(con.group(3))]
    if len(cslews) != int(con.group(1)):
        raise SpecMdError(f"SPEC.md {sid}: {len(cslews)} constraint points, stated {con.group(1)}")
    fig = _find(t, rf"\*\*Figure point\*\*: input slews ({NUM}) ns, output load ({NUM}) pF \(drive 1\)",
                "the figure point", sid)
    cal = _find(t, rf"within ({NUM}) % at the figure point and at \(({NUM}) ns, ({NUM}) pF\)",
                "the calibration points and tolerance", sid)
    crit = _find(t, rf"Setup and hold: the D-to-CLK offset at which CLK→Q rises ({NUM}) % above its "
                    rf"settled value, or Q fails to capture, found to ({NUM}) ps",
                 "the setup/hold criterion", sid)
    fp = [_qty(fig.group(1), "ns"), _qty(fig.group(2), "pF")]
    units_text = _find(t, r"Units: (.*?)\.(?: |$)", "the units", sid).group(1)
    units = {}
    for q, u in re.findall(r"(time|capacitance|voltage|current|leakage|internal power|resistance) (\S+?)(?=,| |$)",
                           units_text):
        if u not in LIBERTY_UNIT:
            raise SpecMdError(f"SPEC.md {sid}: unit {u!r} of {q} has no Liberty notation here")
        units[q.replace(" ", "_")] = LIBERTY_UNIT[u]
    want = {"time", "capacitance", "voltage", "current", "leakage", "internal_power", "resistance"}
    if set(units) != want:
        raise SpecMdError(f"SPEC.md {sid}: units {sorted(units)} are not {sorted(want)}")
    energy = units.pop("internal_power")
    return {
        "conventions": {
            "delay_threshold": _qty(th.group(1), "%"),
            "slew_lower": _qty(th.group(2), "%"),
            "slew_upper": _qty(th.group(3), "%"),
            "slew_derate": float(_number(th.group(4))),
            "index_slews": slews,
            "index_loads": loads,
            "constraint_slews": cslews,
            "figure_slew": fp[0],
            "figure_load": fp[1],
            "calib_points": [fp, [_qty(cal.group(2), "ns"), _qty(cal.group(3), "pF")]],
            "calib_tolerance": _qty(cal.group(1), "%"),
            "constraint_pushout": _qty(crit.group(1), "%"),
            "constraint_resolution": _qty(crit.group(2), "ps"),
            "units": units,
        },
        "index_drive": int(idx.group(5)),
        "internal_power_unit": energy,
    }


def drive_loads(md: dict, k: int) -> list[float]:
    """SPEC S-5's load index for drive k: the drive-1 loads (of drive `index_drive`), × k after the first."""
    loads = md["conventions"]["index_loads"]
    k = k / md["index_drive"]
    return [loads[0]] + [round(x * k, 12) for x in loads[1:]]


def _s6(t: str) -> dict:
    sid = "S-6"
    views = _find(t, r"\b5\. Views: (.*?)(?= \d+\. [A-Z]|$)", "item 5 (Views)", sid).group(1)
    lib = _find(views, rf"within ({NUM}) % \(or ({NUM}) ps\) of the regenerated", "the Liberty gate", sid)
    res = _find(views, rf"within ({NUM}) % \(or ({NUM}) ps, whichever is larger\) of its table",
                "the re-simulation gate", sid)
    return {"gates": {"lib_rel": _qty(lib.group(1), "%"), "lib_abs": _qty(lib.group(2), "ps"),
                      "resim_rel": _qty(res.group(1), "%"), "resim_abs": _qty(res.group(2), "ps")}}


def _s7(t: str) -> dict:
    sid = "S-7"
    ten = _find(t, r"clock buffer driving the CLK pins of (\w+) identical DUTs", "the DUT count", sid).group(1)
    pw = _find(t, r"Power = mean of VDD × I\(VDD\) of buffer \+ (\d+) DUTs over (\d+) cycles after (\d+) "
                  r"warm-up cycles, ÷ (\d+)\.", "the power formula", sid)
    duts = int(pw.group(1))
    if WORDS.get(ten, -1) != duts or int(pw.group(4)) != duts:
        raise SpecMdError(f"SPEC.md {sid}: DUT counts disagree ({ten}, {pw.group(1)}, ÷ {pw.group(4)})")
    clk = _find(t, rf"Clock ({NUM}) MHz, ideal source slew ({NUM}) ns into the buffer", "the bench clock", sid)
    q = _find(t, rf"each Q loaded with ({NUM}) fF", "the Q load", sid)
    d = _find(t, rf"D from ideal sources, slew ({NUM}) ns", "the D slew", sid)
    pat = _find(t, r"D follows the (\d+)-cycle pattern `([01 ]+)` \((\d+) changes in (\d+) cycles\)",
                "the activity pattern", sid)
    bits = [int(b) for b in pat.group(2).split()]
    changes = sum(a != b for a, b in zip(bits, bits[1:] + bits[:1]))
    if len(bits) != int(pat.group(1)) or len(bits) != int(pat.group(4)) or changes != int(pat.group(3)):
        raise SpecMdError(f"SPEC.md {sid}: pattern {bits} is not {pat.group(1)} cycles with {pat.group(3)} changes")
    vmin = _find(t, rf"in ({NUM}) mV steps down from nominal, .*? at a ({NUM}) MHz clock", "the Vmin search", sid)
    vbits = _find(t, r"captures a fixed (\d+)-bit pattern", "the Vmin pattern length", sid)
    vq = _find(t, rf"\(Q within ({NUM}) % of a rail at mid-cycle\)", "the Vmin Q band", sid)
    vd = _find(t, r"D changes at the clock's (falling|rising) edge", "the Vmin D edge", sid)
    return {"power_bench": {
        "duts": duts,
        "clock_mhz": _qty(clk.group(1), "MHz"),
        "clock_slew": _qty(clk.group(2), "ns"),
        "q_load": _qty(q.group(1), "fF"),
        "d_slew": _qty(d.group(1), "ns"),
        "cycles": int(pw.group(2)),
        "warmup": int(pw.group(3)),
        "activity_pattern": bits,
        "vmin_step": _qty(vmin.group(1), "mV"),
        "vmin_clock_mhz": _qty(vmin.group(2), "MHz"),
        "vmin_bits": int(vbits.group(1)),
        "vmin_q_tol": _qty(vq.group(1), "%"),
        "vmin_d_edge": vd.group(1),
    }}


def _s8(t: str) -> dict:
    sid = "S-8"
    name = _find(t, r"^## S-8 Block `(\w+)`", "the block name", sid).group(1)
    rows = table(t)
    clock = _find(_row(rows, "clock", sid)[1],
                  rf"`(\w+)`, period ({NUM}) ns, clock transition ({NUM}) ns, uncertainty ({NUM}) ns",
                  "the clock row", sid)
    io = _find(_row(rows, "I/O", sid)[1],
               rf"input delay ({NUM}) ns, output delay ({NUM}) ns \(both to `(\w+)`\), input transition "
               rf"({NUM}) ns, output load ({NUM}) pF", "the I/O row", sid)
    if io.group(3) != clock.group(1):
        raise SpecMdError(f"SPEC.md {sid}: I/O delays are to {io.group(3)}, the clock is {clock.group(1)}")
    der = _find(_row(rows, "derates", sid)[1], rf"`set_timing_derate -early ({NUM})`, `-late ({NUM})` "
                                              r"\(cells and nets\)", "the derates row", sid)
    lim = _find(_row(rows, "limits", sid)[1],
                rf"max transition ({NUM}) ns, max capacitance ({NUM}) pF, max fanout (\d+)", "the limits row", sid)
    pairs = dict(re.findall(r"(\w+) Liberty ↔ `(\w+)` RC", _row(rows, "corner", sid)[1]))
    if not pairs:
        raise SpecMdError(f"SPEC.md {sid}: the corner ↔ RC row names no pair")
    return {"block": {
        "name": name,
        "clock_port": clock.group(1),
        "clock_period": _qty(clock.group(2), "ns"),
        "clock_transition": _qty(clock.group(3), "ns"),
        "clock_uncertainty": _qty(clock.group(4), "ns"),
        "input_delay": _qty(io.group(1), "ns"),
        "output_delay": _qty(io.group(2), "ns"),
        "input_transition": _qty(io.group(4), "ns"),
        "output_load": _qty(io.group(5), "pF"),
        "derate_early": float(_number(der.group(1))),      # factors, no unit
        "derate_late": float(_number(der.group(2))),
        "max_transition": _qty(lim.group(1), "ns"),
        "max_capacitance": _qty(lim.group(2), "pF"),
        "max_fanout": int(lim.group(3)),
        "corner_rc": pairs,
    }}


# ----------------------------------------------------------------------------- the whole file
def parse(text: str) -> dict:
    """SPEC.md text -> {kit, labs, template, corners, temp_sweep, conventions, gates, power_bench, block}
    shaped like spec/erla.toml, plus what the spec file does not restate: ``libs``, ``lef`` (S-3
    file names), ``layers`` (S-3 pin layers), ``index_drive`` and ``internal_power_unit`` (S-5)."""
    secs = sections(text)
    s3 = _s3(_section(secs, "S-3"))
    out = dict(s3)
    out.update(_s2(_section(secs, "S-2")))
    out.update(_s4(_section(secs, "S-4"), s3))
    out.update(_s5(_section(secs, "S-5")))
    out.update(_s6(_section(secs, "S-6")))
    out.update(_s7(_section(secs, "S-7")))
    out.update(_s8(_section(secs, "S-8")))
    return out


def read(p: Path | str | None = None) -> dict:
    """SPEC.md (default: :func:`path`) parsed by :func:`parse`."""
    p = Path(p) if p is not None else path()
    if not p.is_file():
        raise SpecMdError(f"SPEC.md not found at {p}")
    return parse(p.read_text(encoding="utf-8"))


# ----------------------------------------------------------------------------- comparison
def _same(a, b) -> bool:
    if isinstance(a, bool) or isinstance(b, bool):
        return a is b
    if isinstance(a, (int, float)) and isinstance(b, (int, float)):
        return math.isclose(a, b, rel_tol=1e-12, abs_tol=1e-15)
    return a == b


def _walk(key: str, ours, theirs, out: list[str]) -> None:
    if isinstance(theirs, dict):
        if not isinstance(ours, dict):
            out.append(f"{key}: spec file {ours!r} != SPEC.md {theirs!r}")
            return
        for k, v in theirs.items():
            if k not in ours:
                out.append(f"{key}.{k}: missing in the spec file (SPEC.md {v!r})")
            else:
                _walk(f"{key}.{k}", ours[k], v, out)
    elif isinstance(theirs, (list, tuple)):
        if not isinstance(ours, (list, tuple)) or len(ours) != len(theirs):
            out.append(f"{key}: spec file {ours!r} != SPEC.md {theirs!r}")
            return
        for i, (a, b) in enumerate(zip(ours, theirs)):
            _walk(f"{key}.{i}", a, b, out)
    elif not _same(ours, theirs):
        out.append(f"{key}: spec file {ours!r} != SPEC.md {theirs!r}")


def compare(spec_toml: dict, md: dict, sections_: tuple[str, ...] = SECTIONS) -> list[str]:
    """Every difference between the spec file (a dict as tomllib reads it) and SPEC.md (as
    :func:`read` gives it), for each value SPEC.md states in the given sections. Each line
    names the key (``block.clock_period``, ``conventions.index_slews.3``) and both values;
    an empty list means they agree. Keys the spec file states beyond SPEC.md are not listed."""
    out: list[str] = []
    for sec in sections_:
        if sec not in md:
            raise SpecMdError(f"SPEC.md values hold no section {sec!r}")
        if sec not in spec_toml:
            out.append(f"{sec}: missing in the spec file")
            continue
        _walk(sec, spec_toml[sec], md[sec], out)
    return out
