"""Verilog models of the ERLA cells (SPEC S-6.5): verilog/erla_stdcell.v.

    python3 -m erla.verilog            write verilog/erla_stdcell.v from cells/*/cell.toml + lib/*.lib
    python3 -m erla.verilog check      committed = regenerated, and every specify number (delay,
                                       setup/hold, width) equals its Liberty value at the figure
                                       point (exit 1 with the problems)

One module per cell in the kit's sg13g2_stdcell.v style: `timescale, `celldefine, the function
as gate primitives (from cell.toml ``functions``, Liberty syntax), and a specify block with one
edge-sensitive path per input edge and output, ``(posedge A => (Y : A)) = (rise, fall);``.

Delays. Each path's (rise, fall) is the Liberty ``cell_rise`` / ``cell_fall`` of that arc
(output pin, related_pin) at the figure point of spec/erla.toml [conventions]: input slew
``figure_slew``, output load ``figure_load`` x drive (drive k from cell.toml ``drive`` or the
name's ``_k``: the load index of drive k is the drive-1 index x k, so this is an index point;
off-grid points are interpolated bilinearly). Every delay is written in min:typ:max form:

    min = typ corner, typ = typ corner (lib/erla_stdcell_typ_1p20V_27C.lib),
    max = slow corner (lib/erla_stdcell_slow_1p08V_125C.lib).

min repeats typ because no fast corner is characterized yet (SPEC S-4 lists fast as a goal).
Simulators pick typ by default (iverilog -T typ); ``-T max`` gives the slow corner. The numbers
are written exactly as read (shortest round-trip text of the Liberty value; an interpolated
value with 6 significant digits, see flip-flops); `timescale 1ns/1ps.

The Liberty files are read with erla/liberty.py's reader (``liberty.parse``).

Flip-flops (cell.toml ``ff = { clocked_on = "CLK", next_state = "D" }``, the Liberty ``ff``
group's two attributes). The module switches on the Liberty by itself (``in_liberty``):

- while lib/*.lib do not hold the cell, it is written from cell.toml alone, the function with no
  delays and no specify block: a state register ``IQ`` that takes next_state at the clock edge
  (``always @(posedge CLK) IQ <= D;``; ``clocked_on = "!CLK"`` gives negedge), each output a
  buffer of ``IQ`` (the single output) or of the cell.toml ``functions`` of IQ / IQN. ``check``
  then reports any specify entry of the module ("has no Liberty arc").
- once both corners' Liberty hold it (their ``ff`` group must equal cell.toml's), the module gets
  a specify block from the Liberty, every number in min:typ:max form as above:

      (posedge CLK => (Q : D)) = (rise, fall);
          cell_rise / cell_fall of the rising_edge arc CLK -> Q at the figure point (CLK slew
          figure_slew, Q load figure_load x drive), as the inverters';
      $setuphold (posedge CLK, posedge D, setup, hold, notifier,,, delayed_CLK, delayed_D);
      $setuphold (posedge CLK, negedge D, ...);
          setup = setup_rising, hold = hold_rising of pin D: rise_constraint for posedge D (D
          rising), fall_constraint for negedge D, at D slew = CLK slew = figure_slew (bilinear in
          the CONSTRAINT_4x4 table: 0.0966 lies between its first two points);
      $width (posedge CLK, high, 0, notifier);  $width (negedge CLK, low, 0, notifier);
          min_pulse_width of pin CLK: rise_constraint (shortest high pulse) and fall_constraint
          (shortest low pulse), linear in mpw_CONSTRAINT_4x4 at figure_slew.

  Why $setuphold, as the kit's sg13g2_stdcell.v writes it for sg13g2_dfrbpq_1: a hold limit is
  usually negative, and Verilog's $hold (and $setup) take no negative limit. $setuphold with the
  delayed reference and data signals is IEEE 1364-2005's negative timing check (15.5.1): the
  simulator delays CLK and D internally so that a negative hold (or setup) holds, and the
  register samples those copies: ``always @(posedge delayed_CLK) IQ <= delayed_D;`` (the same
  function). A failed check toggles ``notifier``, which sets IQ to x. Icarus (iverilog -gspecify,
  as erla.funcsim / erla.seqsim / erla.icarus run it) performs no timing check: it warns,
  makes delayed_CLK / delayed_D plain copies of CLK / D and never moves notifier, so the model
  simulates there as the function with the CLK -> Q delays. The interpolated limits are written
  with SPECIFY_DIGITS (6) significant digits (``specify_value``); index-point values exactly.

The register starts unknown (x) until the first clock edge: the cell has no reset. ``check``
compares every number (path rise/fall, setup, hold, width, each slot) with its Liberty value and
reports a missing or extra path or check by name, e.g. ``erla_tgff_1: $setuphold (posedge CLK,
posedge D) setup typ = ... ns, Liberty tt setup_rising rise_constraint at the figure point = ...``.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from . import build, kit, liberty, spec
from .spec import ROOT

VERILOG_PATH = ROOT / "verilog" / "erla_stdcell.v"
LIB_DIR = ROOT / "lib"
TIMESCALE = "1ns/1ps"
SPECIFY_DIGITS = 6
# min:typ:max slots -> corner (spec corner names)
MTM = ("tt", "tt", "slow")


class VerilogError(RuntimeError):
    pass


# ----------------------------------------------------------------------------- Liberty access
# The Liberty files are read with erla/liberty.py's reader (parse -> Group tree).
read_liberty = liberty.parse


def table_at(table, templates: dict, slew: float, load: float) -> float:
    """Value of an NLDM table (input_net_transition x total_output_net_capacitance) at a point;
    indices from the table or else its template, rows along index_1."""
    return table_point(table, templates, {"input_net_transition": slew,
                                          "total_output_net_capacitance": load})


# the variable_1 / variable_2 a table without a template is taken to have
DEFAULT_VARIABLES = ("input_net_transition", "total_output_net_capacitance")


def table_point(table, templates: dict, point: dict) -> float:
    """Value of a 1-D or 2-D Liberty table at `point` ({template variable: value}): each index_k
    (from the table, else its template) is looked up at the value of the template's variable_k;
    linear along one index, bilinear along two (rows along index_1)."""
    tpl = templates.get(table.args[0] if table.args else "")
    idx, var = {}, {}
    for k in (1, 2):
        src = table.attrs.get(f"index_{k}") or (tpl.attrs.get(f"index_{k}") if tpl is not None else None)
        if src:
            idx[k] = liberty.floats(src[0])
            var[k] = tpl.get(f"variable_{k}", DEFAULT_VARIABLES[k - 1]) if tpl is not None else DEFAULT_VARIABLES[k - 1]
            if var[k] not in point:
                raise VerilogError(f"table {table.kind} ({table.args[0] if table.args else ''}): index_{k} "
                                   f"is {var[k]}, no value given for it")
    if 1 not in idx:
        raise VerilogError(f"table {table.kind} has no index_1")
    rows = liberty.table_values(table).tolist()
    if 2 not in idx:
        if len(rows) != 1:
            raise VerilogError(f"table {table.kind} has {len(rows)} rows and no index_2")
        return _bilinear(idx[1], [0.0], [[v] for v in rows[0]], point[var[1]], 0.0)
    return _bilinear(idx[1], idx[2], rows, point[var[1]], point[var[2]])


def _bracket(xs: list[float], x: float) -> tuple[int, int, float]:
    for i, v in enumerate(xs):
        if abs(v - x) <= 1e-12 * max(1.0, abs(x)):
            return i, i, 0.0
    if not xs[0] < x < xs[-1]:
        raise VerilogError(f"{x} outside the table index {xs[0]}..{xs[-1]}")
    i = max(k for k, v in enumerate(xs) if v < x)
    return i, i + 1, (x - xs[i]) / (xs[i + 1] - xs[i])


def _bilinear(i1, i2, rows, x1, x2) -> float:
    a0, a1, fa = _bracket(i1, x1)
    b0, b1, fb = _bracket(i2, x2)
    if fa == 0 and fb == 0:
        return rows[a0][b0]
    top = rows[a0][b0] * (1 - fb) + rows[a0][b1] * fb
    bot = rows[a1][b0] * (1 - fb) + rows[a1][b1] * fb
    return top * (1 - fa) + bot * fa


def drive(name: str, definition: dict) -> int:
    if "drive" in definition:
        return int(definition["drive"])
    m = re.search(r"_(\d+)$", name)
    return int(m.group(1)) if m else 1


def figure_point(name: str, definition: dict) -> tuple[float, float]:
    c = spec.conventions()
    return c["figure_slew"], round(c["figure_load"] * drive(name, definition), 9)


def lib_path(corner: str) -> Path:
    return LIB_DIR / spec.corner(corner)["lib"]


def _cell(lib, name: str):
    cells = lib.sub("cell", name)
    if len(cells) != 1:
        raise VerilogError(f"the Liberty {lib.args} has {len(cells)} cell groups named {name}")
    return cells[0]


def _templates(lib) -> dict:
    return {g.args[0]: g for g in lib.sub("lu_table_template")}


def figure_delays(lib, name: str, definition: dict) -> dict:
    """{(output, related_pin, timing_type, when): (cell_rise, cell_fall)} at the figure point:
    every timing group of an output pin (combinational arcs, a flip-flop's rising_edge arc)."""
    templates = _templates(lib)
    slew, load = figure_point(name, definition)
    out = {}
    for pin in _cell(lib, name).sub("pin"):
        if pin.get("direction") != "output":
            continue
        for t in pin.sub("timing"):
            key = (pin.args[0], t.get("related_pin", ""), t.get("timing_type", "combinational"),
                   t.get("when", ""))
            if key in out:
                raise VerilogError(f"{name}: two timing groups for {key}")
            try:
                out[key] = (table_at(t.one("cell_rise"), templates, slew, load),
                            table_at(t.one("cell_fall"), templates, slew, load))
            except (VerilogError, liberty.LibertyError) as e:
                raise VerilogError(f"{name} {key}: {e}") from None
    return out


# Liberty constraint arcs as Verilog timing checks: timing_type -> (check, reference edge, part)
CHECK_TYPES = {"setup_rising": ("$setuphold", "posedge", "setup"),
               "hold_rising": ("$setuphold", "posedge", "hold"),
               "setup_falling": ("$setuphold", "negedge", "setup"),
               "hold_falling": ("$setuphold", "negedge", "hold"),
               "min_pulse_width": ("$width", None, "width")}
# constraint table -> the edge of the constrained signal (data pin; for a pulse width the clock
# edge that opens the pulse: rise_constraint = high pulse = $width (posedge CLK))
CONSTRAINT_EDGE = {"rise_constraint": "posedge", "fall_constraint": "negedge"}


def figure_checks(lib, name: str, definition: dict) -> dict:
    """The Liberty constraint arcs of a cell at the figure slew (every pin's transition =
    spec figure_slew: D slew = CLK slew; a CONSTRAINT_4x4 table is interpolated bilinearly,
    a mpw_CONSTRAINT_4x4 table linearly), as Verilog timing checks:

        {("$setuphold", ref edge, related pin, data edge, pin): {"setup": (value, source),
                                                                 "hold": (value, source)},
         ("$width", edge, pin): {"width": (value, source)}}

    setup_rising / hold_rising are (posedge CLK) checks; their rise_constraint is the posedge D
    check, fall_constraint the negedge D one. min_pulse_width's rise_constraint is the shortest
    high pulse ($width posedge), fall_constraint the shortest low one ($width negedge). source
    names the Liberty entry, e.g. "setup_rising rise_constraint"."""
    templates = _templates(lib)
    slew = spec.conventions()["figure_slew"]
    point = {"constrained_pin_transition": slew, "related_pin_transition": slew}
    out: dict = {}
    for pin in _cell(lib, name).sub("pin"):
        if pin.get("direction") == "output":
            continue
        for t in pin.sub("timing"):
            ttype, rel = t.get("timing_type", ""), t.get("related_pin", "")
            if ttype not in CHECK_TYPES:
                raise VerilogError(f"{name}: timing_type {ttype} on input {pin.args[0]} not modelled yet")
            if t.get("when"):
                raise VerilogError(f"{name}: conditional ({t.get('when')}) {ttype} on {pin.args[0]} not modelled yet")
            check, ref_edge, part = CHECK_TYPES[ttype]
            for g in t.groups:
                if g.kind not in CONSTRAINT_EDGE:
                    raise VerilogError(f"{name}: {ttype} on {pin.args[0]} holds a {g.kind} table")
                edge = CONSTRAINT_EDGE[g.kind]
                if check == "$width":
                    if rel != pin.args[0]:
                        raise VerilogError(f"{name}: min_pulse_width on {pin.args[0]} related to {rel}")
                    key = (check, edge, pin.args[0])
                else:
                    key = (check, ref_edge, rel, edge, pin.args[0])
                slot = out.setdefault(key, {})
                if part in slot:
                    raise VerilogError(f"{name}: two {ttype} {g.kind} tables on {pin.args[0]}")
                try:
                    slot[part] = (table_point(g, templates, point), f"{ttype} {g.kind}")
                except (VerilogError, liberty.LibertyError) as e:
                    raise VerilogError(f"{name} {ttype} {g.kind}: {e}") from None
    for key, parts in out.items():
        if key[0] == "$setuphold" and set(parts) != {"setup", "hold"}:
            raise VerilogError(f"{name}: {key} has {sorted(parts)} but not both setup and hold "
                               "($setuphold needs both)")
    return out


def in_liberty(libs: dict, name: str) -> bool:
    """Whether the Liberty of every corner holds cell `name` (False if none does; a cell in
    some corners only is an error)."""
    has = {c: bool(lib.sub("cell", name)) for c, lib in libs.items()}
    if len(set(has.values())) > 1:
        raise VerilogError(f"{name} is in the Liberty of {sorted(c for c in has if has[c])} only")
    return all(has.values())


def read_libs(lib_paths: dict | None = None) -> dict:
    """{corner: parsed library} for the corners the min:typ:max slots use."""
    lib_paths = lib_paths or {c: lib_path(c) for c in dict.fromkeys(MTM)}
    out = {}
    for c in dict.fromkeys(MTM):
        p = Path(lib_paths[c])
        if not p.is_file():
            raise VerilogError(f"no Liberty file {p} for corner {c} (written by python3 -m erla.char)")
        out[c] = read_liberty(p.read_text())
    return out


# ----------------------------------------------------------------------------- functions
def _vars(ast) -> list:
    if ast[0] == "var":
        return [ast[1]]
    if ast[0] == "const":
        return []
    return [v for a in ast[1:] for v in _vars(a)]


def _flatten(ast, op):
    """Operands of a chain of the same associative op: and(and(a,b),c) -> [a, b, c]."""
    if ast[0] == op:
        return _flatten(ast[1], op) + _flatten(ast[2], op)
    return [ast]


def primitives(out: str, ast, wires: list) -> list[str]:
    """Gate-primitive lines driving `out` from an AST (intermediate wires appended to `wires`)."""
    lines: list[str] = []

    def net(a) -> str:
        if a[0] == "var":
            return a[1]
        if a[0] == "const":
            return "1'b1" if a[1] else "1'b0"
        w = f"int_fwire_{len(wires)}"
        wires.append(w)
        emit(w, a)
        return w

    def emit(target, a):
        if a[0] in ("var", "const"):
            lines.append(f"\tbuf ({target}, {net(a)});")
        elif a[0] == "not":
            inner = a[1]
            if inner[0] in ("and", "or", "xor"):
                ops = [net(x) for x in _flatten(inner, inner[0])]
                prim = {"and": "nand", "or": "nor", "xor": "xnor"}[inner[0]]
                lines.append(f"\t{prim} ({target}, {', '.join(ops)});")
            else:
                lines.append(f"\tnot ({target}, {net(inner)});")
        else:
            ops = [net(x) for x in _flatten(a, a[0])]
            lines.append(f"\t{a[0]} ({target}, {', '.join(ops)});")

    emit(out, ast)
    return lines


def _vexpr(ast) -> str:
    """Verilog expression of an AST (for specify conditions)."""
    k = ast[0]
    if k == "var":
        return ast[1]
    if k == "const":
        return "1'b1" if ast[1] else "1'b0"
    if k == "not":
        return f"!{_vexpr(ast[1])}" if ast[1][0] == "var" else f"!({_vexpr(ast[1])})"
    op = {"and": "&&", "or": "||", "xor": "^"}[k]
    return f"({_vexpr(ast[1])} {op} {_vexpr(ast[2])})"


# ----------------------------------------------------------------------------- flip-flops
def clock_edge(name: str, definition: dict) -> tuple[str, str]:
    """(posedge|negedge, clock pin) of a flip-flop from its ``ff.clocked_on`` ("CLK" or "!CLK")."""
    ast = liberty.parse_function(definition["ff"]["clocked_on"])
    if ast[0] == "var":
        edge, pin = "posedge", ast[1]
    elif ast[0] == "not" and ast[1][0] == "var":
        edge, pin = "negedge", ast[1][1]
    else:
        raise VerilogError(f"{name}: clocked_on {definition['ff']['clocked_on']!r} is not a pin "
                           "or its inverse")
    if pin not in definition.get("inputs", []):
        raise VerilogError(f"{name}: clocked_on names {pin}, which is no input")
    return edge, pin


def module_head(name: str, d: dict, inputs: list, outputs: list) -> list[str]:
    """The lines every module starts with, in the kit's sg13g2_stdcell.v style, up to its ports."""
    return [f"// type: {d.get('function', name)}",
            f"`timescale {TIMESCALE}",
            "`celldefine",
            "//*****************************************************************",
            "//   technology       : SG13G2 (ERLA)",
            f"//   module name      : {name}",
            f"//   cell_description : {d.get('function', '')}",
            "//*****************************************************************",
            "",
            f"module {name} ({', '.join(p for p in build.port_order(d) if p not in build.SUPPLIES)});",
            "",
            f"\toutput {', '.join(outputs)};",
            f"\tinput {', '.join(inputs)};"]


def ff_module_text(name: str, definition: dict, libs: dict | None = None) -> str:
    """The module of a flip-flop: from cell.toml alone (no delays, no specify block) when `libs`
    is None; else with the specify block of its Liberty (specify_lines), a notifier, and the
    register clocked by the delayed signals of $setuphold (see the module doc)."""
    d = definition
    inputs, outputs = list(d.get("inputs", [])), list(d.get("outputs", []))
    ff = d["ff"]
    if set(ff) != {"clocked_on", "next_state"}:
        raise VerilogError(f"{name}: ff group {sorted(ff)}; erla/verilog.py models clocked_on and "
                           "next_state alone (no clear/preset yet)")
    edge, clk = clock_edge(name, d)
    nxt = liberty.parse_function(ff["next_state"])
    unknown = [v for v in _vars(nxt) if v not in inputs]
    if unknown:
        raise VerilogError(f"{name}: next_state names {unknown}, which are no inputs")
    funcs = d.get("functions") or ({outputs[0]: "IQ"} if len(outputs) == 1 else {})
    missing = [o for o in outputs if o not in funcs]
    if missing:
        raise VerilogError(f"{name}: a flip-flop with outputs {outputs} needs cell.toml functions "
                           f"of IQ / IQN for {missing}")
    asts = {o: liberty.parse_function(funcs[o]) for o in outputs}
    for o, ast in asts.items():
        unknown = [v for v in _vars(ast) if v not in ("IQ", "IQN")]
        if unknown:
            raise VerilogError(f"{name}: function of {o} names {unknown}; a flip-flop output is "
                               "a function of IQ / IQN")
    specify = []
    if libs is not None:
        bad = ff_problems(name, d, libs)
        if bad:
            raise VerilogError("; ".join(bad))
        specify = specify_lines(name, d, libs)
    # the pins $setuphold delays (negative timing checks): the register samples those
    delayed = [p for p in inputs if any(f"delayed_{p}" in line for line in specify)]
    sig = lambda p: f"delayed_{p}" if p in delayed else p          # noqa: E731
    uses_iqn = any("IQN" in _vars(a) for a in asts.values())
    wires: list = []
    body = [line for o in outputs for line in primitives(o, asts[o], wires)]
    L = module_head(name, d, inputs, outputs) + ["\treg IQ, notifier;" if specify else "\treg IQ;"]
    wires = (["IQN"] if uses_iqn else []) + wires + [sig(p) for p in delayed]
    L += [f"\twire {', '.join(wires)};"] if wires else []
    L += ["",
          f"\t// Function: IQ takes next_state \"{ff['next_state']}\" at the {edge} of {clk} "
          f"(clocked_on \"{ff['clocked_on']}\");"]
    if specify:
        L += ["\t// IQ is x until the first clock edge (no reset) and after a timing check fails",
              "\t// (notifier). The register samples the delayed_ copies of the pins that $setuphold makes.",
              f"\talways @({edge} {sig(clk)})",
              f"\t\tIQ <= {_vexpr(_rename(nxt, sig))};",
              "\talways @(notifier)",
              "\t\tIQ <= 1'bx;"]
    else:
        L += ["\t// IQ is x until the first clock edge (no reset). No delays: no Liberty for this cell yet.",
              f"\talways @({edge} {clk})",
              f"\t\tIQ <= {_vexpr(nxt)};"]
    L += ["\tnot (IQN, IQ);"] if uses_iqn else []
    L += body
    if specify:
        slew, load = figure_point(name, d)
        L += ["",
              f"\t// Timing (Liberty at CLK slew = D slew = {slew} ns, Q load {load} pF; min:typ:max =",
              f"\t// {MTM[0]}:{MTM[1]}:{MTM[2]} corner Liberty): the clock arc's (rise, fall) = cell_rise,",
              "\t// cell_fall; $setuphold (setup, hold) = setup_rising, hold_rising rise_constraint",
              "\t// (posedge D) / fall_constraint (negedge D); $width = min_pulse_width rise_constraint",
              "\t// (high pulse, posedge CLK) / fall_constraint (low pulse, negedge CLK).",
              "",
              "\tspecify"]
        L += [f"\t\t{line}" for line in specify]
        L += ["\tendspecify"]
    L += ["",
          "endmodule",
          "`endcelldefine",
          ""]
    return "\n".join(L)


def _rename(ast, sig):
    """An AST with every pin p replaced by sig(p)."""
    if ast[0] == "var":
        return ("var", sig(ast[1]))
    if ast[0] == "const":
        return ast
    return (ast[0], *(_rename(a, sig) for a in ast[1:]))


def liberty_ff(lib, name: str) -> dict:
    """The Liberty ff group of a cell: {"clocked_on": ..., "next_state": ..., ...} ({} if none)."""
    ffs = _cell(lib, name).sub("ff")
    return {k: ffs[0].get(k) for k in ffs[0].attrs} if ffs else {}


def ff_problems(name: str, definition: dict, libs: dict) -> list[str]:
    """Where a corner's Liberty ff group differs from cell.toml's ff (clocked_on, next_state)."""
    want = dict(definition["ff"])
    return [f"{name}: the {c} Liberty's ff group is {got}, cell.toml's ff is {want}"
            for c in dict.fromkeys(MTM) if (got := liberty_ff(libs[c], name)) != want]


# ----------------------------------------------------------------------------- writing
def specify_value(x: float) -> float:
    """A Liberty value as the specify block holds it: SPECIFY_DIGITS significant digits. A value
    at an index point (5 digits, erla.liberty.VALUE_DIGITS) is unchanged; an interpolated one
    (setup, hold, width at figure_slew) is rounded by at most 5e-7 of itself."""
    return float(f"{float(x):.{SPECIFY_DIGITS}g}")


def vnum(x: float) -> str:
    """A delay as written: the shortest text that reads back as the same float."""
    s = repr(float(x))
    if "e" in s or "E" in s:
        s = f"{x:.12f}".rstrip("0")
    return s if "." in s else s + ".0"


def module_text(name: str, definition: dict, libs: dict) -> str:
    d = definition
    inputs, outputs = list(d.get("inputs", [])), list(d.get("outputs", []))
    funcs = d.get("functions", {})
    missing = [o for o in outputs if o not in funcs]
    if missing:
        raise VerilogError(f"{name}: cell.toml gives no function for output(s) {missing}; "
                           "erla/verilog.py models combinational cells (functions = {{OUT = \"...\"}})")
    slew, load = figure_point(name, d)
    L = module_head(name, d, inputs, outputs) + ["", "\t// Function"]
    wires: list = []
    body = []
    for o in outputs:
        ast = liberty.parse_function(funcs[o])
        unknown = [v for v in _vars(ast) if v not in inputs]
        if unknown:
            raise VerilogError(f"{name}: function of {o} names {unknown}, which are no inputs")
        body += primitives(o, ast, wires)
    if wires:
        L.append(f"\twire {', '.join(wires)};")
        L.append("")
    L += body
    L += ["",
          f"\t// Timing: (rise, fall) = Liberty cell_rise, cell_fall at input slew {slew} ns,",
          f"\t// load {load} pF; min:typ:max = {MTM[0]}:{MTM[1]}:{MTM[2]} corner Liberty.",
          "",
          "\tspecify"]
    L += [f"\t\t{line}" for line in specify_lines(name, d, libs)]
    L += ["\tendspecify",
          "",
          "endmodule",
          "`endcelldefine",
          ""]
    return "\n".join(L)


# the specify path edges of a Liberty delay arc: a combinational arc is one edge-sensitive path
# per input edge, a flip-flop's clock arc one path from its active clock edge
PATH_EDGES = {"combinational": ("posedge", "negedge"), "rising_edge": ("posedge",),
              "falling_edge": ("negedge",)}


def wanted_specify(name: str, definition: dict, libs: dict) -> dict:
    """Every specify entry the Liberty files give a cell, {key: {part: {corner: (value, source)}}}:

        paths  ("path", edge, related_pin, output, data source, condition): parts "rise", "fall"
               (cell_rise, cell_fall of the arc at the figure point);
        checks ("$setuphold", ref edge, related pin, data edge, pin): parts "setup", "hold";
               ("$width", edge, pin): part "width" (figure_checks).

    The data source of a path is its related pin (combinational) or the flip-flop's next_state
    pin (clock arcs: (posedge CLK => (Q : D))). Every corner must give the same entries."""
    d = definition
    inputs, outputs = list(d.get("inputs", [])), list(d.get("outputs", []))
    per_corner = {}
    for c in dict.fromkeys(MTM):
        want: dict = {}
        for (out, rel, ttype, when), (rise, fall) in figure_delays(libs[c], name, d).items():
            if rel not in inputs or out not in outputs:
                raise VerilogError(f"{name}: Liberty arc {rel}->{out} names a pin the cell.toml lacks")
            if ttype not in PATH_EDGES:
                raise VerilogError(f"{name}: timing_type {ttype} ({rel}->{out}) not modelled yet")
            source = rel if ttype == "combinational" else _data_pin(name, d)
            cond = _vexpr(liberty.parse_function(when)) if when else ""
            for edge in PATH_EDGES[ttype]:
                want[("path", edge, rel, out, source, cond)] = {
                    "rise": (rise, f"{ttype} cell_rise"), "fall": (fall, f"{ttype} cell_fall")}
        for key, parts in figure_checks(libs[c], name, d).items():
            if any(p not in inputs for p in key[2::2]):
                raise VerilogError(f"{name}: Liberty check {key} names a pin the cell.toml lacks")
            want[key] = parts
        per_corner[c] = want
    keys = list(per_corner[MTM[1]])
    for c, want in per_corner.items():
        if set(want) != set(keys):
            raise VerilogError(f"{name}: timing arcs differ between corners: {sorted(set(want) ^ set(keys))}")
    return {k: {part: {c: per_corner[c][k][part] for c in per_corner} for part in per_corner[MTM[1]][k]}
            for k in keys}


def _data_pin(name: str, d: dict) -> str:
    """A flip-flop's next_state pin (the data source of its clock arc)."""
    ast = liberty.parse_function(d["ff"]["next_state"])
    if ast[0] != "var":
        raise VerilogError(f"{name}: next_state {d['ff']['next_state']!r} is no single pin: its clock "
                           "arc's data source is not modelled yet")
    return ast[1]


def _mtm(parts: dict, part: str) -> str:
    return ":".join(vnum(specify_value(parts[part][c][0])) for c in MTM)


def _order(d: dict):
    """Sort key of specify entries: paths by output, related pin, condition, then posedge before
    negedge; then $setuphold by pin, reference edge and data edge; then $width by pin and edge."""
    pins = {p: i for i, p in enumerate(list(d.get("outputs", [])) + list(d.get("inputs", [])))}
    e = {"posedge": 0, "negedge": 1}

    def key(k):
        if k[0] == "path":
            _, edge, rel, out, _, cond = k
            return (0, pins[out], pins[rel], cond, e[edge])
        if k[0] == "$setuphold":
            _, ref_edge, ref, edge, pin = k
            return (1, pins[pin], pins[ref], e[ref_edge], e[edge])
        _, edge, pin = k
        return (2, pins[pin], e[edge])
    return key


def specify_lines(name: str, definition: dict, libs: dict) -> list[str]:
    """The specify block's statements of a cell from its Liberty, e.g.

        (posedge A => (Y : A)) = (rise, fall);              a combinational arc, both edges
        (posedge CLK => (Q : D)) = (rise, fall);            a flip-flop's rising_edge arc
        $setuphold (posedge CLK, posedge D, setup, hold, notifier,,, delayed_CLK, delayed_D);
        $width (posedge CLK, high, 0, notifier);

    each number in min:typ:max form (MTM corners)."""
    want = wanted_specify(name, definition, libs)
    lines = []
    for key in sorted(want, key=_order(definition)):
        parts = want[key]
        if key[0] == "path":
            _, edge, rel, out, source, cond = key
            head = f"if ({cond}) " if cond else ""
            lines.append(f"{head}({edge} {rel} => ({out} : {source})) = ({_mtm(parts, 'rise')}, {_mtm(parts, 'fall')});")
        elif key[0] == "$setuphold":
            _, ref_edge, ref, edge, pin = key
            lines.append(f"$setuphold ({ref_edge} {ref}, {edge} {pin}, {_mtm(parts, 'setup')}, "
                         f"{_mtm(parts, 'hold')}, notifier,,, delayed_{ref}, delayed_{pin});")
        else:
            _, edge, pin = key
            lines.append(f"$width ({edge} {pin}, {_mtm(parts, 'width')}, 0, notifier);")
    return lines


HEADER = """\
// ERLA standard cells for IHP SG13G2: functional models with specify delays.
// Generated by erla/verilog.py from cells/<cell>/cell.toml and the Liberty files
// lib/{typ} (min, typ) and lib/{slow} (max); do not edit.
// Flip-flops: the function from cell.toml; CLK->Q delays, $setuphold and $width from the
// Liberty files once they hold the cell (until then no specify block).

"""


def verilog_text(libs: dict | None = None, cells=None) -> str:
    libs = libs or read_libs()
    parts = [HEADER.format(typ=spec.corner("tt")["lib"], slow=spec.corner("slow")["lib"])]
    for name in sorted(cells or build.cell_names()):
        d = build.definition(name)
        if build.sequential(name):
            parts.append(ff_module_text(name, d, libs if in_liberty(libs, name) else None))
        else:
            parts.append(module_text(name, d, libs))
        parts.append("\n")
    return "".join(parts).rstrip("\n") + "\n"


def generate(out: Path = VERILOG_PATH, libs: dict | None = None) -> Path:
    text = verilog_text(libs)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


# ----------------------------------------------------------------------------- checking
_PATH = re.compile(r"^\s*(?:if\s*\((?P<cond>.*)\)\s*)?\(\s*(?P<edge>posedge|negedge)?\s*(?P<rel>\w+)\s*"
                   r"=>\s*\(\s*(?P<out>\w+)\s*:\s*(?P<source>\w+)\s*\)\s*\)\s*=\s*\((?P<rise>[^,]+),(?P<fall>[^)]+)\)\s*$",
                   re.S)
_CHECK = re.compile(r"^\s*(?P<name>\$\w+)\s*\((?P<args>[^()]*)\)\s*$", re.S)
_EVENT = re.compile(r"^\s*(posedge|negedge)\s+(\w+)\s*$")


def _mtm_value(s: str) -> tuple:
    """(min, typ, max) of a specify number: 'a:b:c', or 'a' for all three."""
    v = [float(x) for x in s.strip().split(":")]
    if len(v) not in (1, 3):
        raise VerilogError(f"not a number or min:typ:max: {s!r}")
    return tuple(v * 3) if len(v) == 1 else tuple(v)


def _statement(stmt: str) -> tuple:
    """(key, {part: (min, typ, max)}) of one specify statement, keys as wanted_specify's; a
    statement of another form is ("?", its text) with no parts (check reports it)."""
    m = _PATH.match(stmt)
    if m:
        key = ("path", m["edge"] or "", m["rel"], m["out"], m["source"], (m["cond"] or "").strip())
        return key, {"rise": _mtm_value(m["rise"]), "fall": _mtm_value(m["fall"])}
    m = _CHECK.match(stmt)
    if m:
        args = [a.strip() for a in m["args"].split(",")]
        events = [_EVENT.match(a) for a in args[:2]]
        if m["name"] == "$setuphold" and len(args) >= 4 and all(events):
            (re_, ref), (de, data) = events[0].groups(), events[1].groups()
            return ("$setuphold", re_, ref, de, data), {"setup": _mtm_value(args[2]), "hold": _mtm_value(args[3])}
        if m["name"] == "$width" and len(args) >= 2 and events[0]:
            return ("$width", *events[0].groups()), {"width": _mtm_value(args[1])}
        return (m["name"], m["args"].strip()), {}
    return ("?", " ".join(stmt.split())), {}


def specify_entries(text: str) -> dict:
    """{module: {key: {part: (min, typ, max)}}} of every specify statement of a Verilog text
    (keys and parts as wanted_specify's)."""
    out: dict = {}
    for m in re.finditer(r"(?ms)^module\s+(\w+)\b(.*?)^endmodule", text):
        entries = {}
        spec_m = re.search(r"(?s)\bspecify\b(.*?)\bendspecify\b", m.group(2))
        body = re.sub(r"//[^\n]*", "", spec_m.group(1)) if spec_m else ""
        for stmt in body.split(";"):
            if stmt.strip():
                key, parts = _statement(stmt)
                if key in entries:
                    raise VerilogError(f"{m.group(1)}: two specify statements for {describe(key)}")
                entries[key] = parts
        out[m.group(1)] = entries
    return out


def specify_delays(text: str) -> dict:
    """{module: {(out, rel, edge, cond): ((rise min,typ,max), (fall min,typ,max))}}: the paths."""
    return {mod: {(k[3], k[2], k[1], k[5]): (v["rise"], v["fall"]) for k, v in entries.items() if k[0] == "path"}
            for mod, entries in specify_entries(text).items()}


def describe(key: tuple) -> str:
    """A specify entry as the problems name it: 'path (posedge CLK => (Q : D))',
    '$setuphold (posedge CLK, negedge D)', '$width (posedge CLK)'."""
    if key[0] == "path":
        _, edge, rel, out, source, cond = key
        return f"path ({edge} {rel} => ({out} : {source}))" + (f" if ({cond})" if cond else "")
    if key[0] == "$setuphold":
        return f"$setuphold ({key[1]} {key[2]}, {key[3]} {key[4]})"
    if key[0] == "$width":
        return f"$width ({key[1]} {key[2]})"
    return f"{key[0]} ({key[1]})" if key[0] != "?" else f"statement '{key[1]}'"


def check(text: str, libs: dict, cells=None) -> list[str]:
    """Problems of a Verilog text against the Liberty files ([] = every specify number equals
    its Liberty value in its min:typ:max slot, as specify_value writes it, and every Liberty
    arc and check has its specify entry and no entry is without one). A flip-flop the Liberty
    does not hold yet may have no specify entry at all."""
    P = []
    got = specify_entries(text)
    for name in sorted(cells or build.cell_names()):
        if name not in got:
            P.append(f"{name}: no module in the Verilog")
            continue
        d = build.definition(name)
        want = {}
        if not build.sequential(name) or in_liberty(libs, name):
            if build.sequential(name):
                P += ff_problems(name, d, libs)
            want = wanted_specify(name, d, libs)
        for key in sorted(want):
            if key not in got[name]:
                P.append(f"{name}: no specify {describe(key)}")
                continue
            for part, per_corner in want[key].items():
                for slot, c in enumerate(MTM):
                    lib_v, source = per_corner[c]
                    have = got[name][key][part][slot]
                    if abs(have - specify_value(lib_v)) > 1e-12 * max(1.0, abs(lib_v)):
                        P.append(f"{name}: {describe(key)} {part} {['min', 'typ', 'max'][slot]} = {have} ns, "
                                 f"Liberty {c} {source} at the figure point = {lib_v} ns")
        for key in sorted(set(got[name]) - set(want)):
            P.append(f"{name}: specify {describe(key)} has no Liberty arc")
    return P


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", nargs="?", default="write", choices=["write", "check"])
    ap.add_argument("--out", type=Path, default=VERILOG_PATH)
    a = ap.parse_args(argv)
    try:
        kit.kit_dir()
        libs = read_libs()
        if a.what == "write":
            print(generate(a.out, libs))
            return 0
        fresh = verilog_text(libs)
        P = [] if a.out.is_file() else [f"{a.out} does not exist"]
        if not P:
            text = a.out.read_text()
            if text != fresh:
                P.append(f"{a.out} differs from the regenerated Verilog (python3 -m erla.verilog)")
            P += check(text, libs)
        for p in P:
            print(p)
        print("Verilog check:", "FAIL" if P else "pass")
        return 1 if P else 0
    except kit.NoKit as e:
        print(e, file=sys.stderr)
        return 2
    except (VerilogError, liberty.LibertyError) as e:
        print(f"verilog: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
