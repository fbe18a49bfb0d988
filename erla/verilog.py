"""Verilog models of the ERLA cells (SPEC S-6.5): verilog/erla_stdcell.v.

    python3 -m erla.verilog            write verilog/erla_stdcell.v from cells/*/cell.toml + lib/*.lib
    python3 -m erla.verilog check      committed = regenerated, and every specify delay equals its
                                       Liberty value at the figure point (exit 1 with the problems)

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
are written exactly as read (shortest round-trip text of the Liberty value); `timescale 1ns/1ps.

The Liberty files are read with erla/liberty.py's reader (``liberty.parse``).

Flip-flops (cell.toml ``ff = { clocked_on = "CLK", next_state = "D" }``, the Liberty ``ff``
group's two attributes) have no Liberty yet: their module is written from cell.toml alone, the
function with no delays and no specify block (``ff_module_text``): a state register ``IQ``
that takes next_state at the clock edge (``always @(posedge CLK) IQ <= D;``; ``clocked_on =
"!CLK"`` gives negedge), and each output a buffer of ``IQ`` (the single output) or of the
cell.toml ``functions`` of IQ / IQN. The register starts unknown (x) until the first clock
edge: the cell has no reset. ``check`` compares no delay of a flip-flop; it reports a missing
module and a specify path that has no Liberty arc.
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
    tpl = templates.get(table.args[0] if table.args else "")
    idx = {}
    for k in (1, 2):
        src = table.attrs.get(f"index_{k}") or (tpl.attrs.get(f"index_{k}") if tpl is not None else None)
        if not src:
            raise VerilogError(f"table {table.kind} has no index_{k}")
        idx[k] = liberty.floats(src[0])
    rows = liberty.table_values(table).tolist()
    var1 = tpl.get("variable_1", "input_net_transition") if tpl is not None else "input_net_transition"
    if var1 != "input_net_transition":
        # template ordered load first: transpose
        idx[1], idx[2] = idx[2], idx[1]
        rows = [list(c) for c in zip(*rows)]
    return _bilinear(idx[1], idx[2], rows, slew, load)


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


def figure_delays(lib, name: str, definition: dict) -> dict:
    """{(output, related_pin, timing_type, when): (cell_rise, cell_fall)} at the figure point."""
    templates = {g.args[0]: g for g in lib.sub("lu_table_template")}
    cells = lib.sub("cell", name)
    if len(cells) != 1:
        raise VerilogError(f"the Liberty {lib.args} has {len(cells)} cell groups named {name}")
    slew, load = figure_point(name, definition)
    out = {}
    for pin in cells[0].sub("pin"):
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
            f"module {name} ({', '.join(outputs + inputs)});",
            "",
            f"\toutput {', '.join(outputs)};",
            f"\tinput {', '.join(inputs)};"]


def ff_module_text(name: str, definition: dict) -> str:
    """The module of a flip-flop from cell.toml alone: no delays, no specify block."""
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
    uses_iqn = any("IQN" in _vars(a) for a in asts.values())
    wires: list = []
    body = [line for o in outputs for line in primitives(o, asts[o], wires)]
    L = module_head(name, d, inputs, outputs) + ["\treg IQ;"]
    L += [f"\twire {', '.join((['IQN'] if uses_iqn else []) + wires)};"] if uses_iqn or wires else []
    L += ["",
          f"\t// Function: IQ takes next_state \"{ff['next_state']}\" at the {edge} of {clk} "
          f"(clocked_on \"{ff['clocked_on']}\");",
          "\t// IQ is x until the first clock edge (no reset). No delays: no Liberty for this cell yet.",
          f"\talways @({edge} {clk})",
          f"\t\tIQ <= {_vexpr(nxt)};"]
    L += ["\tnot (IQN, IQ);"] if uses_iqn else []
    L += body
    L += ["",
          "endmodule",
          "`endcelldefine",
          ""]
    return "\n".join(L)


# ----------------------------------------------------------------------------- writing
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
    delays = {c: figure_delays(libs[c], name, d) for c in libs}
    keys = list(delays[MTM[1]])
    for c in libs:
        if set(delays[c]) != set(keys):
            raise VerilogError(f"{name}: timing arcs differ between corners: "
                               f"{sorted(set(delays[c]) ^ set(keys))}")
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
    order = {p: i for i, p in enumerate(outputs)}
    iorder = {p: i for i, p in enumerate(inputs)}
    for key in sorted(keys, key=lambda k: (order.get(k[0], 99), iorder.get(k[1], 99), k[2], k[3])):
        out, rel, ttype, when = key
        if rel not in inputs or out not in outputs:
            raise VerilogError(f"{name}: Liberty arc {rel}->{out} names a pin the cell.toml lacks")
        if ttype != "combinational":
            raise VerilogError(f"{name}: timing_type {ttype} ({rel}->{out}) not modelled yet")
        rise = ":".join(vnum(delays[c][key][0]) for c in MTM)
        fall = ":".join(vnum(delays[c][key][1]) for c in MTM)
        cond = f"if ({_vexpr(liberty.parse_function(when))}) " if when else ""
        for edge in ("posedge", "negedge"):
            L.append(f"\t\t{cond}({edge} {rel} => ({out} : {rel})) = ({rise}, {fall});")
    L += ["\tendspecify",
          "",
          "endmodule",
          "`endcelldefine",
          ""]
    return "\n".join(L)


HEADER = """\
// ERLA standard cells for IHP SG13G2: functional models with specify delays.
// Generated by erla/verilog.py from cells/<cell>/cell.toml and the Liberty files
// lib/{typ} (min, typ) and lib/{slow} (max); do not edit.
// Flip-flops: the function from cell.toml alone (no Liberty yet: no delays, no specify block).

"""


def verilog_text(libs: dict | None = None, cells=None) -> str:
    libs = libs or read_libs()
    parts = [HEADER.format(typ=spec.corner("tt")["lib"], slow=spec.corner("slow")["lib"])]
    for name in sorted(cells or build.cell_names()):
        d = build.definition(name)
        parts.append(ff_module_text(name, d) if build.sequential(name) else module_text(name, d, libs))
        parts.append("\n")
    return "".join(parts).rstrip("\n") + "\n"


def generate(out: Path = VERILOG_PATH, libs: dict | None = None) -> Path:
    text = verilog_text(libs)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


# ----------------------------------------------------------------------------- checking
def scaled_liberty(text: str, cell: str, table: str, factor: float, related_pin: str | None = None) -> str:
    """A damaged copy of a Liberty text: every value of the `table` groups (e.g. cell_rise) in
    cell `cell` (only the timing groups of `related_pin` if given) multiplied by `factor`."""
    m = re.search(rf'(?m)^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{', text)
    if m is None:
        raise VerilogError(f"no cell {cell} in the Liberty text")
    # the cell group ends where its braces balance
    depth, i = 0, m.end() - 1
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            break
        i += 1
    body = text[m.start():i + 1]
    hits = 0

    def scale_values(g: re.Match) -> str:
        nonlocal hits
        hits += 1
        vals = re.sub(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?",
                      lambda n: repr(float(n.group(0)) * factor), g.group(2))
        return g.group(1) + vals + g.group(3)

    def in_timing(t: re.Match) -> str:
        if related_pin is not None and not re.search(rf'related_pin\s*:\s*"?{re.escape(related_pin)}"?\s*;',
                                                     t.group(0)):
            return t.group(0)
        return re.sub(rf"({table}\s*\([^)]*\)\s*{{[^}}]*?values\s*\()([^)]*)(\))",
                      scale_values, t.group(0), flags=re.S)

    new = re.sub(r"timing\s*\(\s*\)\s*{(?:[^{}]|{[^{}]*})*}", in_timing, body, flags=re.S)
    if not hits:
        raise VerilogError(f"no {table} table in cell {cell}")
    return text[:m.start()] + new + text[i + 1:]


_PATH = re.compile(r"^\s*(?:if\s*\((?P<cond>.*)\)\s*)?\(\s*(?P<edge>posedge|negedge)?\s*(?P<rel>\w+)\s*"
                   r"=>\s*\(\s*(?P<out>\w+)\s*:\s*\w+\s*\)\s*\)\s*=\s*\((?P<rise>[^,]+),(?P<fall>[^)]+)\)\s*;",
                   re.M)


def specify_delays(text: str) -> dict:
    """{module: {(out, rel, edge, cond): ((rise min,typ,max), (fall min,typ,max))}} of a Verilog text."""
    out: dict = {}
    for m in re.finditer(r"(?ms)^module\s+(\w+)\b(.*?)^endmodule", text):
        paths = {}
        spec_m = re.search(r"(?s)specify(.*?)endspecify", m.group(2))
        for p in _PATH.finditer(spec_m.group(1) if spec_m else ""):
            def mtm(s):
                v = [float(x) for x in s.strip().split(":")]
                return tuple(v * 3) if len(v) == 1 else tuple(v)
            key = (p["out"], p["rel"], p["edge"] or "", (p["cond"] or "").strip())
            paths[key] = (mtm(p["rise"]), mtm(p["fall"]))
        out[m.group(1)] = paths
    return out


def check(text: str, libs: dict, cells=None) -> list[str]:
    """Problems of a Verilog text against the Liberty files ([] = every delay equals its Liberty
    value at the figure point, in its min:typ:max slot, and every Liberty arc has its paths)."""
    P = []
    got = specify_delays(text)
    for name in sorted(cells or build.cell_names()):
        if name not in got:
            P.append(f"{name}: no module in the Verilog")
            continue
        d = build.definition(name)
        if build.sequential(name):
            # no Liberty for flip-flops yet: no delay to compare, and no path may claim one
            P += [f"{name}: specify path {k} has no Liberty arc" for k in sorted(got[name])]
            continue
        want = {c: figure_delays(libs[c], name, d) for c in libs}
        seen = set()
        for key in want[MTM[1]]:
            out, rel, ttype, when = key
            cond = _vexpr(liberty.parse_function(when)) if when else ""
            for edge in ("posedge", "negedge"):
                k = (out, rel, edge, cond)
                seen.add(k)
                if k not in got[name]:
                    P.append(f"{name}: no specify path ({edge} {rel} => {out}) {cond}")
                    continue
                (r, f) = got[name][k]
                for slot, c in enumerate(MTM):
                    for what, have, lib_v in (("rise", r[slot], want[c][key][0]),
                                              ("fall", f[slot], want[c][key][1])):
                        if abs(have - lib_v) > 1e-12 * max(1.0, abs(lib_v)):
                            P.append(f"{name}: ({edge} {rel} => {out}) {what} "
                                     f"{['min', 'typ', 'max'][slot]} = {have} ns, Liberty {c} cell_{what} "
                                     f"at the figure point = {lib_v} ns")
        for k in sorted(set(got[name]) - seen):
            P.append(f"{name}: specify path {k} has no Liberty arc")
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
