"""Liberty writer and reader for the ERLA libraries (SPEC S-3, S-5, S-6.5).

Writer: ``write_library(data) -> str`` from the dict erla.char produces:

    {"name": "erla_stdcell_typ_1p20V_27C", "process": 1.0, "voltage": 1.2, "temperature": 27,
     "slews": [...7 ns], "loads": [...7 pF],
     "thresholds": {"delay": 0.5, "lower": 0.2, "upper": 0.8, "derate": 1.0},
     "cells": {"erla_inv_1": {
         "area": µm², "cell_leakage_power": pW, "leakage": [("A&!Y", pW), ...],
         ["slews": [...7 ns], "loads": [...7 pF]],   (the cell's own table index: drive k has
                                                     the loads x k after the first; default
                                                     the library's, which are drive 1's)
         "pins": {"A": {"direction": "input", "capacitance": pF, "rise_capacitance": pF,
                        "fall_capacitance": pF, "rise_capacitance_range": (lo, hi),
                        "fall_capacitance_range": (lo, hi), "max_transition": ns,
                        ["internal_power": [{"tables": {"rise_power": [7], ...}}]]},
                  "Y": {"direction": "output", "function": "!A", "max_transition": ns,
                        "max_capacitance": pF,
                        "timing": [{"related_pin": "A", "timing_sense": "negative_unate",
                                    "timing_type": "combinational",
                                    "tables": {"cell_rise": 7x7 rows=slews, cols=loads, ...}}],
                        "internal_power": [{"related_pin": "A",
                                            "tables": {"rise_power": 7x7, "fall_power": 7x7}}]}}}}}

A flip-flop cell (e.g. erla_tgff_1, pins D, CLK, Q) is the same dict with these entries more
(the contract of issue 7; written like the kit's sg13g2_dfrbpq_1):

    "ff": {"iq": "IQ", "iqn": "IQN", "clocked_on": "CLK", "next_state": "D"}
          -> ff (IQ,IQN) { clocked_on : "CLK"; next_state : "D"; }  (the cell's last group; any
             further key, e.g. "clear", is written as an attribute too, keys in sorted order)
    output pin: "function": "IQ"; timing [{"related_pin": "CLK", "timing_sense": "non_unate",
          "timing_type": "rising_edge", "tables": 7x7 as above, rows = CLK slew}];
          internal_power [{"related_pin": "CLK", "tables": rise_power/fall_power 7x7}]
    input pins: ["clock": True] -> clock : true;  ["nextstate_type": "data"] -> nextstate_type : "data";
          ["timing": [{"related_pin": "CLK", "timing_type": t, "tables": {"rise_constraint": ...,
                       "fall_constraint": ...}}]]
             t = setup_rising / hold_rising (any type but min_pulse_width): CONSTRAINT_4x4, 4x4
                 rows = index_1 = constrained pin (D) slew, columns = index_2 = related pin
                 (CLK) slew, both the spec's constraint_slews;
             t = min_pulse_width: mpw_CONSTRAINT_4x4, 4 values along index_1 = CLK slew
                 (rise_constraint = shortest high pulse, fall_constraint = shortest low pulse);
          "internal_power": [{["when": "D&Q"], ["related_pin": ...], "tables": {7 values}}]
             (passive_POWER_7x1ds1, index = the pin's own slew; several groups per pin, told
             apart by their `when`).
Constraint values are times (ns): the 0.5 ps absolute gate applies to them as to delays.

Header like the kit's (units ns/pF/V/uA/pW/kohm, thresholds 50 % and 20/80 %, slew_derate 1,
templates TIMING_DELAY_7x7ds1, POWER_7x7ds1, passive_POWER_7x1ds1, CONSTRAINT_4x4,
mpw_CONSTRAINT_4x4; every table states its own index_1/index_2 as the kit's do), plus
voltage_map and pg_pin groups. Values carry VALUE_DIGITS significant digits: byte-stable.

Reader: ``parse(text)`` -> a Group tree for any Liberty file (the kit's too);
``library_data(tree)`` -> the dict above (for our own files, to merge cells);
``flat(tree, cells)`` -> every attribute of the header and the cells keyed by place
("library/time_unit", "erla_inv_1/Y/function", ".../timing[A,combinational]/cell_rise",
".../cell_rise/index_1"; a flip-flop's "erla_tgff_1/ff[IQ,IQN]/clocked_on",
".../D/timing[CLK,setup_rising]/rise_constraint", ".../CLK/internal_power[,D&Q]/rise_power"):
measured numbers as float or array, indices as arrays, the rest as text; ``compare(committed,
regen)`` lists every difference: keys only one side has, text and indices not equal exactly,
measured numbers outside the spec's gates (1 %, or 0.5 ps for times: delays, transitions and
the constraints rise_constraint / fall_constraint).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spec

VALUE_DIGITS = 5
INDENT = "  "
TIME_GROUPS = {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "max_transition", "rise_constraint", "fall_constraint"}
TABLE_GROUPS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_GROUPS = ("rise_power", "fall_power")
CONSTRAINT_GROUPS = ("rise_constraint", "fall_constraint")
# an input pin's timing group: 1-D on mpw_CONSTRAINT_4x4 (index_1 = the pin's slew) for these
# types, 2-D on CONSTRAINT_4x4 (constrained pin slew x related pin slew) for every other type
PULSE_TYPES = ("min_pulse_width",)


class LibertyError(ValueError):
    pass


# ---------------------------------------------------------------- writer
def num(x: float, digits: int = VALUE_DIGITS) -> str:
    """A stable number text: `digits` significant digits, no '-0'."""
    if x is None:
        raise LibertyError("a value is missing (table not fully characterized)")
    s = f"{float(x):.{digits}g}"
    return "0" if s in ("-0", "0", "-0.0") else s


def idx(xs) -> str:
    return ", ".join(num(x, 10) for x in xs)


def _units() -> dict:
    return spec.conventions()["units"]


class _W:
    def __init__(self):
        self.lines: list[str] = []
        self.level = 0

    def line(self, s: str):
        self.lines.append(INDENT * self.level + s)

    def attr(self, k, v, quote=False):
        self.line(f'{k} : "{v}";' if quote else f"{k} : {v};")

    def open(self, head: str):
        self.line(head + " {")
        self.level += 1

    def close(self):
        self.level -= 1
        self.line("}")

    def table(self, group: str, template: str, rows, idx1, idx2=None):
        self.open(f"{group} ({template})")
        self.line(f'index_1 ("{idx(idx1)}");')
        if idx2 is not None:
            self.line(f'index_2 ("{idx(idx2)}");')
        rows = [rows] if idx2 is None else rows
        want = (len(idx1),) if idx2 is None else (len(idx1), len(idx2))
        got = (len(rows[0]),) if idx2 is None else (len(rows), *{len(r) for r in rows})
        if got != want:
            raise LibertyError(f"{group} ({template}): values of shape {got}, its index is {want}")
        self.line("values ( \\")
        body = [f'{INDENT}"' + ", ".join(num(v) for v in r) + '"' for r in rows]
        for i, b in enumerate(body):
            self.line(b + (", \\" if i < len(body) - 1 else " \\"))
        self.line(");")
        self.close()


def write_library(data: dict) -> str:
    """The Liberty text of one corner's library (see the module doc for `data`)."""
    conv = spec.conventions()
    u = _units()
    th = data["thresholds"]
    slews, loads = data["slews"], data["loads"]
    cslews = conv["constraint_slews"]
    name = data["name"]
    w = _W()
    w.open(f"library ({name})")
    w.attr("comment", "ERLA standard cells; characterized by erla.char (Magic extraction, "
                      "kit buf_1-shaped input waveforms, ngspice with the kit models)", quote=True)
    w.attr("delay_model", "table_lookup")
    m = re.fullmatch(r"(\d+)\s*([a-zA-Z]+)", u["capacitance"])
    w.line(f"capacitive_load_unit ({m.group(1)},{m.group(2).lower()});")
    w.attr("current_unit", u["current"], quote=True)
    w.attr("leakage_power_unit", u["leakage"], quote=True)
    w.attr("pulling_resistance_unit", u["resistance"], quote=True)
    w.attr("time_unit", u["time"], quote=True)
    w.attr("voltage_unit", u["voltage"], quote=True)
    w.attr("default_cell_leakage_power", 0)
    w.attr("default_fanout_load", 1)
    w.attr("default_inout_pin_cap", 0)
    w.attr("default_input_pin_cap", 0)
    w.attr("default_leakage_power_density", 0)
    w.attr("default_max_capacitance", num(loads[-1], 10))
    w.attr("default_max_fanout", spec.spec()["block"]["max_fanout"])
    w.attr("default_max_transition", num(slews[-1], 10))
    w.attr("default_output_pin_cap", 0)
    w.attr("in_place_swap_mode", "match_footprint")
    pct = lambda x: num(100 * x, 10)          # noqa: E731
    for edge in ("fall", "rise"):
        w.attr(f"input_threshold_pct_{edge}", pct(th["delay"]))
    w.attr("nom_process", num(data["process"]))
    w.attr("nom_temperature", num(data["temperature"]))
    w.attr("nom_voltage", num(data["voltage"]))
    for edge in ("fall", "rise"):
        w.attr(f"output_threshold_pct_{edge}", pct(th["delay"]))
    w.attr("slew_derate_from_library", num(th["derate"]))
    for edge in ("fall", "rise"):
        w.attr(f"slew_lower_threshold_pct_{edge}", pct(th["lower"]))
    for edge in ("fall", "rise"):
        w.attr(f"slew_upper_threshold_pct_{edge}", pct(th["upper"]))
    w.line(f"voltage_map (VDD, {num(data['voltage'])});")
    w.line("voltage_map (VSS, 0);")
    w.open(f"operating_conditions ({name})")
    w.attr("process", num(data["process"]))
    w.attr("temperature", num(data["temperature"]))
    w.attr("voltage", num(data["voltage"]))
    w.close()
    w.attr("default_operating_conditions", name)
    # table templates, named and ordered like the kit's: (group, name, [(variable, index)])
    con, rel = "constrained_pin_transition", "related_pin_transition"
    tin, cap = "input_transition_time", "total_output_net_capacitance"
    for group, tname, axes in (
            ("lu_table_template", "CONSTRAINT_4x4", [(con, cslews), (rel, cslews)]),
            ("power_lut_template", "POWER_7x7ds1", [(tin, slews), (cap, loads)]),
            ("lu_table_template", "TIMING_DELAY_7x7ds1", [("input_net_transition", slews), (cap, loads)]),
            ("lu_table_template", "mpw_CONSTRAINT_4x4", [(con, cslews)]),
            ("power_lut_template", "passive_POWER_7x1ds1", [(tin, slews)])):
        w.open(f"{group} ({tname})")
        for k, (var, _) in enumerate(axes, 1):
            w.attr(f"variable_{k}", var)
        for k, (_, index) in enumerate(axes, 1):
            w.line(f'index_{k} ("{idx(index)}");')
        w.close()
    for cname in sorted(data["cells"]):
        _write_cell(w, cname, data["cells"][cname], data)
    w.close()
    return "\n".join(w.lines) + "\n"


def _write_cell(w: _W, cname: str, c: dict, lib: dict):
    # a cell's tables carry its own index (drive k: loads x k after the first, SPEC S-5); the
    # library's slews/loads are the templates' (drive 1)
    slews, loads = c.get("slews", lib["slews"]), c.get("loads", lib["loads"])
    cs = spec.conventions()["constraint_slews"]      # constraint tables: the spec's 4 slews
    w.open(f"cell ({cname})")
    w.attr("area", num(c["area"], 8))
    if c.get("cell_leakage_power") is not None:
        w.attr("cell_leakage_power", num(c["cell_leakage_power"]))
    for when, val in c.get("leakage", []):
        w.open("leakage_power ()")
        w.attr("value", num(val))
        w.attr("when", when, quote=True)
        w.attr("related_pg_pin", "VDD", quote=True)
        w.close()
    for pg, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        w.open(f"pg_pin ({pg})")
        w.attr("pg_type", kind)
        w.attr("voltage_name", pg, quote=True)
        w.close()
    pins = c["pins"]
    order = sorted(pins, key=lambda p: (pins[p]["direction"] != "output", p))
    for p in order:
        d = pins[p]
        w.open(f"pin ({p})")
        w.attr("direction", d["direction"], quote=True)
        w.attr("related_power_pin", "VDD", quote=True)
        w.attr("related_ground_pin", "VSS", quote=True)
        if d["direction"] == "output":
            w.attr("function", d["function"], quote=True)
            w.attr("max_capacitance", num(d["max_capacitance"], 10))
            w.attr("max_transition", num(d["max_transition"], 10))
            for t in d.get("timing", []):
                _write_timing(w, t, TABLE_GROUPS, lambda g, v: w.table(g, "TIMING_DELAY_7x7ds1", v, slews, loads))
            for ip in d.get("internal_power", []):
                _write_power(w, ip, lambda g, v: w.table(g, "POWER_7x7ds1", v, slews, loads))
        else:
            if d.get("clock"):
                w.attr("clock", "true")
            if d.get("nextstate_type"):
                w.attr("nextstate_type", d["nextstate_type"], quote=True)
            w.attr("max_transition", num(d["max_transition"], 10))
            w.attr("capacitance", num(d["capacitance"]))
            w.attr("rise_capacitance", num(d["rise_capacitance"]))
            lo, hi = d["rise_capacitance_range"]
            w.line(f"rise_capacitance_range ({num(lo)}, {num(hi)});")
            w.attr("fall_capacitance", num(d["fall_capacitance"]))
            lo, hi = d["fall_capacitance_range"]
            w.line(f"fall_capacitance_range ({num(lo)}, {num(hi)});")
            for t in d.get("timing", []):                # constraints: setup, hold, pulse width
                if t["timing_type"] in PULSE_TYPES:
                    table = lambda g, v: w.table(g, "mpw_CONSTRAINT_4x4", v, cs)         # noqa: E731
                else:
                    table = lambda g, v: w.table(g, "CONSTRAINT_4x4", v, cs, cs)         # noqa: E731
                _write_timing(w, t, CONSTRAINT_GROUPS, table)
            for ip in d.get("internal_power", []):      # passive power (input toggles alone)
                _write_power(w, ip, lambda g, v: w.table(g, "passive_POWER_7x1ds1", v, slews))
        w.close()
    if "ff" in c:
        ff = c["ff"]
        w.open(f"ff ({ff['iq']},{ff['iqn']})")
        for k in sorted(set(ff) - {"iq", "iqn"}):
            w.attr(k, ff[k], quote=True)
        w.close()
    w.close()


def _write_timing(w: _W, t: dict, groups: tuple, table):
    """One timing group: related_pin, [timing_sense], timing_type, then its tables in `groups`
    order, each written by table(group, values)."""
    _known(t["tables"], groups, f"timing {t['related_pin']} {t['timing_type']}")
    w.open("timing ()")
    w.attr("related_pin", t["related_pin"], quote=True)
    if t.get("timing_sense"):
        w.attr("timing_sense", t["timing_sense"])
    w.attr("timing_type", t["timing_type"])
    for g in groups:
        if g in t["tables"]:
            table(g, t["tables"][g])
    w.close()


def _write_power(w: _W, ip: dict, table):
    """One internal_power group: [related_pin], [when], rise_power, fall_power."""
    _known(ip["tables"], POWER_GROUPS, "internal_power")
    w.open("internal_power ()")
    if ip.get("related_pin"):
        w.attr("related_pin", ip["related_pin"], quote=True)
    if ip.get("when"):
        w.attr("when", ip["when"], quote=True)
    for g in POWER_GROUPS:
        if g in ip["tables"]:
            table(g, ip["tables"][g])
    w.close()


def _known(tables: dict, groups: tuple, where: str):
    unknown = sorted(set(tables) - set(groups))
    if unknown:
        raise LibertyError(f"{where}: table(s) {unknown}; this group holds {list(groups)}")


# ---------------------------------------------------------------- reader
@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)     # name -> list of values (simple: str; complex: list)
    groups: list = field(default_factory=list)

    def sub(self, kind: str, *args) -> list:
        return [g for g in self.groups if g.kind == kind and (not args or list(args) == g.args[:len(args)])]

    def one(self, kind: str, *args) -> "Group":
        gs = self.sub(kind, *args)
        if len(gs) != 1:
            raise LibertyError(f"{self.kind}({','.join(self.args)}) has {len(gs)} {kind}{args} groups")
        return gs[0]

    def get(self, name: str, default=None):
        v = self.attrs.get(name)
        return v[0] if v else default


_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|\\\r?\n|[(){}:;,]|[^\s(){}:;,"\\]+|\\', re.S)


def _tokens(text: str):
    for m in _TOKEN.finditer(text):
        t = m.group(0)
        if t.startswith("/*") or t.startswith("\\"):
            continue
        yield t


def _unq(t: str) -> str:
    return t[1:-1] if t.startswith('"') and t.endswith('"') else t


def parse(text: str) -> Group:
    """Parse Liberty text; returns the top `library` Group."""
    toks = list(_tokens(text))
    pos = 0

    def expect(t):
        nonlocal pos
        if pos >= len(toks) or toks[pos] != t:
            got = toks[pos] if pos < len(toks) else "end of file"
            raise LibertyError(f"Liberty: expected {t!r}, got {got!r} (token {pos})")
        pos += 1

    def statements(g: Group):
        nonlocal pos
        while pos < len(toks) and toks[pos] != "}":
            name = toks[pos]
            pos += 1
            if toks[pos] == ":":
                pos += 1
                vals = []
                while toks[pos] != ";":
                    vals.append(_unq(toks[pos]))
                    pos += 1
                pos += 1
                g.attrs.setdefault(name, []).append(" ".join(vals))
            elif toks[pos] == "(":
                pos += 1
                args = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(_unq(toks[pos]))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    sub = Group(name, args)
                    statements(sub)
                    expect("}")
                    g.groups.append(sub)
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g.attrs.setdefault(name, []).append(args)
            else:
                raise LibertyError(f"Liberty: unexpected {toks[pos]!r} after {name!r}")

    root = Group("root", [])
    statements(root)
    if pos != len(toks):
        raise LibertyError(f"Liberty: unbalanced '}}' at token {pos}")
    libs = root.sub("library")
    if len(libs) != 1:
        raise LibertyError("Liberty: no single library group")
    return libs[0]


def _cell_blocks(text: str, cells) -> str:
    """The library header plus only the named cells' blocks (fast path for the kit's big files)."""
    first = re.search(r"(?m)^\s*cell\s*\(", text)
    head = text[:first.start()] if first else text
    parts = [head]
    for c in cells:
        m = re.search(rf"(?m)^\s*cell\s*\(\s*\"?{re.escape(c)}\"?\s*\)\s*{{", text)
        if m is None:
            raise LibertyError(f"Liberty has no cell {c}")
        depth, i = 0, m.end() - 1
        while True:
            ch = text[i]
            depth += ch == "{"
            depth -= ch == "}"
            i += 1
            if depth == 0:
                break
        parts.append(text[m.start():i])
    return "\n".join(parts) + "\n}\n"


def read(path, cells=None) -> Group:
    """Parse a Liberty file; with `cells`, only those cells (and the header) are parsed."""
    text = Path(path).read_text()
    return parse(_cell_blocks(text, cells) if cells else text)


def floats(s) -> list[float]:
    if isinstance(s, list):
        s = ",".join(s)
    return [float(x) for x in re.split(r"[,\s]+", s.strip()) if x]


def table_values(g: Group) -> np.ndarray:
    """A table group's values as a 2-D array (rows = index_1)."""
    vals = g.attrs.get("values")
    if not vals:
        raise LibertyError(f"{g.kind} has no values")
    rows = [floats(r) for r in vals[0]]
    return np.array(rows, dtype=float)


def _table_index(g: Group, n: int):
    v = g.attrs.get(f"index_{n}")
    return floats(v[0]) if v else None


# Numbers a characterization measures: compared within the gates. Every other attribute is spec
# or structure (units, thresholds, templates, indices, functions, senses, pins): compared exactly.
MEASURED = {"area", "cell_leakage_power", "capacitance", "rise_capacitance", "fall_capacitance",
            "rise_capacitance_range", "fall_capacitance_range", "max_transition",
            "max_capacitance"}


def _group_key(g: Group) -> str:
    """A group's part of a flat key: cells and pins by name, arcs by what they relate (timing
    [related_pin,timing_type], internal_power[related_pin], each with ",when" added when the group
    has a when: internal_power[,D&Q] on a flip-flop's CLK), leakage by its when, tables by kind,
    other groups as kind[args] (e.g. pg_pin[VDD], lu_table_template[CONSTRAINT_4x4], ff[IQ,IQN])."""
    if g.kind in ("cell", "pin"):
        return g.args[0]
    when = f",{g.get('when')}" if g.get("when") else ""
    if g.kind == "timing":
        return f"timing[{g.get('related_pin')},{g.get('timing_type', 'combinational')}{when}]"
    if g.kind == "internal_power":
        return f"internal_power[{g.get('related_pin', '')}{when}]"
    if g.kind == "leakage_power":
        return f"leakage_power[{g.get('when', '')}]"
    if "values" in g.attrs:
        return g.kind
    return f"{g.kind}[{','.join(g.args)}]" if g.args else g.kind


def _text(vals: list) -> str:
    """An attribute's text: a complex value's parts joined by ', ', repeats by '; '."""
    return "; ".join(v if isinstance(v, str) else ", ".join(v) for v in vals)


def _flatten(out: dict, key: str, g: Group):
    def put(k, v):
        if k in out:
            raise LibertyError(f"Liberty: two entries share the key {k} (groups not told apart)")
        out[k] = v

    if "values" in g.attrs:                   # a table: its values at the key, its template
        put(key, table_values(g))
        if g.args:
            put(f"{key}/template", g.args[0])
    for name, vals in g.attrs.items():
        if name == "values":
            continue
        if name == "value" and g.kind == "leakage_power":
            put(key, float(vals[0]))
        elif is_index(name):
            put(f"{key}/{name}", np.array(floats(vals[0])))
        elif name in MEASURED:
            v = vals[0]
            put(f"{key}/{name}", float(v) if isinstance(v, str) else np.array(floats(v)))
        else:
            put(f"{key}/{name}", _text(vals))
    for sub in g.groups:
        if sub.kind != "cell":
            _flatten(out, f"{key}/{_group_key(sub)}", sub)


def flat(lib: Group, cells=None) -> dict:
    """Every attribute of the library header and of its cells (all, or those named in `cells`),
    keyed by place: measured numbers (MEASURED, table values, leakage values) as float or array,
    index_N as arrays, everything else as its text. Keys, e.g.:

        library/time_unit, library/input_threshold_pct_rise,
        library/lu_table_template[TIMING_DELAY_7x7ds1]/variable_1 and .../index_1,
        erla_inv_1/area, erla_inv_1/leakage_power[A&!Y] (its value) and .../when,
        erla_inv_1/pg_pin[VDD]/pg_type, erla_inv_1/A/capacitance, erla_inv_1/Y/function,
        erla_inv_1/Y/timing[A,combinational]/timing_sense,
        erla_inv_1/Y/timing[A,combinational]/cell_rise (7x7) with .../index_1, .../template,
        erla_inv_1/Y/internal_power[A]/rise_power.
    """
    out = {"library/name": lib.args[0]}
    _flatten(out, "library", lib)
    for c in lib.sub("cell"):
        if cells is None or c.args[0] in cells:
            _flatten(out, c.args[0], c)
    return out


def is_time(key: str) -> bool:
    return key.rsplit("/", 1)[-1] in TIME_GROUPS


def is_index(key: str) -> bool:
    return re.fullmatch(r"index_\d+", key.rsplit("/", 1)[-1]) is not None


def within(value: float, ref: float, rel: float, abs_: float = 0.0) -> bool:
    """The gate used everywhere: |value - ref| <= max(rel * |ref|, abs_)."""
    return abs(value - ref) <= max(rel * abs(ref), abs_)


def compare(committed: dict, regenerated: dict, rel: float | None = None,
            abs_time: float | None = None) -> list[str]:
    """Every difference of two `flat` dicts, one line each, starting with the key.

    - a key only one side holds is a difference (a renamed pin, arc, when label, pg_pin ...);
    - text (units, thresholds, functions, senses, timing types, related pins, directions,
      template names and variables) must be equal exactly;
    - indices (index_1, index_2 of every table and template) must be equal exactly, as the
      numbers parsed from their text: they are the spec's points, written with 10 significant
      digits, so no tolerance applies;
    - measured numbers pass within the spec [gates]: |committed - regenerated| <= lib_rel *
      |regenerated|, or <= lib_abs (ns) for time values (delays, transitions, max_transition).
    """
    gates = spec.spec()["gates"]
    rel = gates["lib_rel"] if rel is None else rel
    abs_time = gates["lib_abs"] if abs_time is None else abs_time
    bad = []
    for k in sorted(set(committed) | set(regenerated)):
        if k not in committed or k not in regenerated:
            bad.append(f"{k}: only in {'regenerated' if k in regenerated else 'committed'}")
            continue
        if isinstance(committed[k], str) or isinstance(regenerated[k], str):
            if committed[k] != regenerated[k]:
                bad.append(f"{k}: committed {committed[k]!r} vs regenerated {regenerated[k]!r}")
            continue
        a, b = np.atleast_1d(committed[k]), np.atleast_1d(regenerated[k])
        if a.shape != b.shape:
            bad.append(f"{k}: shape {a.shape} vs {b.shape}")
            continue
        if is_index(k):
            if not np.array_equal(a, b):
                bad.append(f"{k}: committed {a.tolist()} vs regenerated {b.tolist()}")
            continue
        ab = abs_time if is_time(k) else 0.0
        for i, (x, y) in enumerate(zip(a.ravel(), b.ravel())):
            if not within(float(x), float(y), rel, ab):
                bad.append(f"{k}[{i}]: committed {x:g} vs regenerated {y:g}")
    return bad


# ---------------------------------------------------------------- back to writer data (merging)
def library_data(lib: Group) -> dict:
    """The write_library dict of one of our own Liberty files (to add or replace cells)."""
    oc = lib.sub("operating_conditions")[0]
    tmpl = lib.one("lu_table_template", "TIMING_DELAY_7x7ds1")
    pct = lambda k: float(lib.get(k)) / 100          # noqa: E731
    data = {"name": lib.args[0], "process": float(oc.get("process")),
            "voltage": float(oc.get("voltage")), "temperature": float(oc.get("temperature")),
            "slews": _table_index(tmpl, 1), "loads": _table_index(tmpl, 2),
            "thresholds": {"delay": pct("input_threshold_pct_rise"),
                           "lower": pct("slew_lower_threshold_pct_rise"),
                           "upper": pct("slew_upper_threshold_pct_rise"),
                           "derate": float(lib.get("slew_derate_from_library"))},
            "cells": {}}
    for c in lib.sub("cell"):
        cell = {"area": float(c.get("area")),
                **_cell_index(c),
                "cell_leakage_power": float(c.get("cell_leakage_power")) if c.get("cell_leakage_power") else None,
                "leakage": [(lp.get("when"), float(lp.get("value"))) for lp in c.sub("leakage_power")],
                "pins": {}}
        for p in c.sub("pin"):
            d = {"direction": p.get("direction")}
            if d["direction"] == "output":
                d.update(function=p.get("function"), max_capacitance=float(p.get("max_capacitance")),
                         max_transition=float(p.get("max_transition")), timing=[], internal_power=[])
            else:
                if p.get("clock") == "true":
                    d["clock"] = True
                if p.get("nextstate_type"):
                    d["nextstate_type"] = p.get("nextstate_type")
                d.update(max_transition=float(p.get("max_transition")),
                         capacitance=float(p.get("capacitance")),
                         rise_capacitance=float(p.get("rise_capacitance")),
                         fall_capacitance=float(p.get("fall_capacitance")),
                         rise_capacitance_range=tuple(floats(p.attrs["rise_capacitance_range"][0])),
                         fall_capacitance_range=tuple(floats(p.attrs["fall_capacitance_range"][0])))
            for t in p.sub("timing"):
                d.setdefault("timing", []).append(
                    {**_present(t, "related_pin", "timing_sense", "timing_type"),
                     "tables": {g.kind: _table_list(g) for g in t.groups}})
            for ip in p.sub("internal_power"):
                d.setdefault("internal_power", []).append(
                    {**_present(ip, "related_pin", "when"),
                     "tables": {g.kind: _table_list(g) for g in ip.groups}})
            cell["pins"][p.args[0]] = d
        for ff in c.sub("ff"):
            cell["ff"] = {"iq": ff.args[0], "iqn": ff.args[1],
                          **{k: ff.get(k) for k in ff.attrs}}
        data["cells"][c.args[0]] = cell
    return data


def _present(g: Group, *names) -> dict:
    """The named simple attributes a group has, as {name: text}."""
    return {n: g.get(n) for n in names if g.get(n) is not None}


def _table_list(g: Group) -> list:
    """A table's values as lists: rows (2-D) when it has index_2, else the one row (1-D)."""
    v = table_values(g)
    return v.tolist() if "index_2" in g.attrs else v[0].tolist()


def _cell_index(c: Group) -> dict:
    """{"slews": index_1, "loads": index_2} of a cell's first delay table (TABLE_GROUPS) ({} if
    it has none): constraint tables carry the constraint_slews, not the cell's index."""
    for p in c.sub("pin"):
        for t in p.sub("timing"):
            for g in t.groups:
                i1, i2 = _table_index(g, 1), _table_index(g, 2)
                if g.kind in TABLE_GROUPS and i1 and i2:
                    return {"slews": i1, "loads": i2}
    return {}


def merge_cells(path, data: dict) -> dict:
    """`data` plus the cells of the existing library file `path` that `data` does not hold."""
    path = Path(path)
    if not path.is_file():
        return data
    old = library_data(read(path))
    merged = dict(data)
    merged["cells"] = {**{k: v for k, v in old["cells"].items() if k not in data["cells"]},
                       **data["cells"]}
    return merged


# ---------------------------------------------------------------- boolean functions
def parse_function(func: str):
    """Liberty boolean function -> AST: ('var', n) | ('const', b) | ('not', x) | (op, a, b)."""
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*|[!&*|+^()']|[01]", func)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def unary():
        t = take()
        if t == "!":
            v = ("not", unary())
        elif t == "(":
            v = expr()
            if take() != ")":
                raise LibertyError(f"unbalanced parentheses in {func!r}")
        elif t in ("0", "1"):
            v = ("const", t == "1")
        elif t is not None and re.match(r"[A-Za-z_]", t):
            v = ("var", t)
        else:
            raise LibertyError(f"cannot parse function {func!r}")
        while peek() == "'":
            take()
            v = ("not", v)
        return v

    def term():
        v = unary()
        while peek() is not None and (peek() in ("&", "*", "!", "(") or re.match(r"[A-Za-z_01]", peek())):
            if peek() in ("&", "*"):
                take()
            v = ("and", v, unary())
        return v

    def xor():
        v = term()
        while peek() == "^":
            take()
            v = ("xor", v, term())
        return v

    def expr():
        v = xor()
        while peek() in ("|", "+"):
            take()
            v = ("or", v, xor())
        return v

    v = expr()
    if pos != len(toks):
        raise LibertyError(f"trailing tokens in function {func!r}")
    return v


def evaluate(func, values: dict) -> bool:
    """Value of a Liberty function (text or parse_function AST) for pin values {name: 0/1}."""
    node = parse_function(func) if isinstance(func, str) else func
    op = node[0]
    if op == "var":
        if node[1] not in values:
            raise LibertyError(f"function names unknown pin {node[1]}")
        return bool(values[node[1]])
    if op == "const":
        return node[1]
    if op == "not":
        return not evaluate(node[1], values)
    a, b = evaluate(node[1], values), evaluate(node[2], values)
    return {"and": a and b, "or": a or b, "xor": a != b}[op]
