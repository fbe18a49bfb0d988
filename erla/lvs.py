"""LVS of a cell against its hand schematic: the kit's deck, and ERLA's port-order check beside it.

1. **The kit's deck**: run_lvs.py in strict-port mode. It exits 0 on a match and on a mismatch
   alike, so the verdict is read from its log (`Congratulations! Netlists match.` /
   `Netlists don't match`) and port errors (`Port mismatch`) from the .lvsdb.
2. **Port order** (ERLA's): the deck does not compare the order of the reference's `.SUBCKT`
   ports (KIT-NOTES, LVS: `erla_inv_1` with A and Y exchanged on that line alone still matches),
   yet anyone who instantiates the cell by position wires it by that order. ERLA compares the
   `.SUBCKT` line of the top circuit with the cell's declared interface (cells/<cell>/cell.toml
   `ports`, erla.build.ports; LEF, Liberty and Verilog list the same order, tests/test_lvs.py).
   A difference is an LVS failure that names both orders.
3. **Sizes**: the deck compares W and L of every MOS device. It sets no parameter tolerance for
   the MOS classes (its rule_decks/custom_devices.lvs sets `equal_parameters` for inductors, 5 %,
   and diodes, 1 %, only), so KLayout's default applies to their primary parameters W and L:
   ``SIZE_TOLERANCE``, a relative tolerance of 1e-6 and no absolute one. Two values a and b match
   when |a - b| <= 1e-6 x (|a| + |b|) / 2 (KLayout's device parameter compare,
   `compare_parameters` in dbDeviceClass.cc, default relative tolerance 1e-6; the KLayout API
   reference of `EqualDeviceParameters` names the absolute and relative tolerance it overrides).
   KIT-NOTES measured the same edge with this deck: 740.001n against 740n (1.35e-6) does not
   match, 740.0001n does. AS/AD/PS/PD are not compared. The device pairs the compare left
   unmatched are read from the .lvsdb cross-reference and named with their W and L on both sides.

A check that cannot run raises (LvsError, a RuntimeError): no log, a log without a verdict, no
.lvsdb, a reference without the top circuit's .SUBCKT, a cell without a declared interface.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import build, kit

MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"
SIZE_TOLERANCE = 1e-6     # relative, on W and L (KLayout's default; the kit's deck sets none for MOS)
DECLARED = "declared"     # ports=: the ERLA cell's own interface (erla.build.ports)


class LvsError(RuntimeError):
    pass


@dataclass
class LvsResult:
    gds: Path
    top: str
    match: bool                 # the kit deck's verdict
    port_mismatch: bool         # the deck's strict-port check
    log: Path
    seconds: float = 0.0
    port_order: str = ""        # ERLA's port-order check: "" when the .SUBCKT line lists the declared order
    ports: list | None = None   # the declared interface it was compared with (None: not compared)
    devices: list = field(default_factory=list)   # device pairs the compare did not match

    @property
    def clean(self) -> bool:
        return self.match and not self.port_mismatch and not self.port_order

    @property
    def problems(self) -> list[str]:
        """Every reason this LVS fails, one line each (empty when clean)."""
        out = [] if self.match else [f"kit LVS: {MISMATCH} ({self.log})"]
        if self.port_mismatch:
            out.append("kit LVS: Port mismatch (strict ports)")
        if self.port_order:
            out.append(self.port_order)
        return out + [f"kit LVS: {d}" for d in self.devices]


# ----------------------------------------------------------------------------- port order
def subckt_ports(netlist: Path, top: str) -> list[str]:
    """The ports of `.SUBCKT top` in a CDL/SPICE file, in order (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text(errors="replace"))
    m = [l for l in text.splitlines() if re.match(rf"(?i)\s*\.subckt\s+{re.escape(top)}(\s|$)", l)]
    if len(m) != 1:
        raise LvsError(f"{netlist}: {len(m)} .SUBCKT {top} lines, expected one")
    return [t for t in m[0].split()[2:] if "=" not in t]


def port_order_problem(netlist: Path, top: str, ports: list[str]) -> str:
    """'' when the reference's .SUBCKT line lists `ports` in that order, else the reason naming both."""
    got = subckt_ports(netlist, top)
    if got == list(ports):
        return ""
    return (f"port order: the schematic's .SUBCKT {top} lists {' '.join(got)}; "
            f"the cell declares {' '.join(ports)} (cell.toml ports)")


def _top_cell(gds: Path) -> str:
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    tops = [c.name for c in ly.top_cells()]
    if len(tops) != 1:
        raise LvsError(f"{gds}: {len(tops)} top cells {tops}; name the top cell")
    return tops[0]


# ----------------------------------------------------------------------------- .lvsdb
_TOKEN = re.compile(r"([A-Za-z_]\w*)?\(|\)|'(?:[^'\\]|\\.)*'|[^\s()]+")


def _tree(text: str) -> list:
    """The .lvsdb text as nested lists: a group `Name(a b ...)` is [Name, a, b, ...]; `(...)` is
    ['', ...]. Unbalanced brackets raise."""
    root: list = [""]
    stack = [root]
    text = "\n".join(l for l in text.splitlines() if not l.lstrip().startswith("#"))
    for m in _TOKEN.finditer(text):
        tok = m.group(0)
        if tok.endswith("(") and not tok.startswith("'"):
            g = [m.group(1) or ""]
            stack[-1].append(g)
            stack.append(g)
        elif tok == ")":
            if len(stack) == 1:
                raise LvsError("lvsdb: a ')' closes nothing")
            stack.pop()
        elif tok.startswith("'"):
            stack[-1].append(re.sub(r"\\(.)", r"\1", tok[1:-1]))     # a quoted name, unquoted
        else:
            stack[-1].append(tok)
    if len(stack) != 1:
        raise LvsError("lvsdb: unclosed '('")
    return root


def _groups(node: list, name: str) -> list[list]:
    return [g for g in node[1:] if isinstance(g, list) and g[0] == name]


def _devices(circuit: list) -> dict:
    """{device id: (class, name, {param: value})} of one circuit group."""
    out = {}
    for d in _groups(circuit, "D"):
        params = {e[1]: e[2] for e in _groups(d, "E") if len(e) >= 3}
        names = [i[1] for i in _groups(d, "I") if len(i) >= 2]
        out[d[1]] = (d[2] if len(d) > 2 and isinstance(d[2], str) else "?", names[0] if names else "",
                     params, d[1])
    return out


def _desc(dev: tuple | None, side: str) -> str:
    if dev is None:
        return f"no {side} device"
    cls, name, p, ident = dev
    cls = cls.split("$")[-1]
    label = (f"M{name}" if "mos" in cls.lower() else name) if name else f"device {ident}"
    return f"{side} {label} ({cls}) W {p.get('W', '?')} L {p.get('L', '?')}"


def device_mismatches(lvsdb: Path, top: str) -> list[str]:
    """The device pairs of circuit `top` that the compare did not match (cross-reference status
    other than 1), each with W and L on both sides: 'device MN1 (sg13_lv_nmos): schematic ...'."""
    root = _tree(Path(lvsdb).read_text(errors="replace"))
    lay = {c[1].lower(): c for j in _groups(root, "J") for c in _groups(j, "X")}
    ref = {c[1].lower(): c for h in _groups(root, "H") for c in _groups(h, "X")}
    xref = [x for z in _groups(root, "Z") for x in _groups(z, "X")
            if len(x) > 2 and isinstance(x[1], str) and x[1].lower() == top.lower()]
    if not xref:
        raise LvsError(f"{lvsdb}: no cross-reference of circuit {top}")
    x = xref[0]
    ldev = _devices(lay.get(x[1].lower(), [""]))
    rdev = _devices(ref.get(str(x[2]).lower(), [""]))
    out = []
    for z in _groups(x, "Z"):
        for d in _groups(z, "D"):
            a, b, status = (d[1:4] + ["", "", ""])[:3]
            if status == "1":
                continue
            la = ldev.get(a) if isinstance(a, str) else None
            rb = rdev.get(b) if isinstance(b, str) else None
            name = _desc(rb, "schematic") if rb else _desc(la, "layout")
            out.append(f"device mismatch (status {status}): {name}; {_desc(la, 'layout')}"
                       if rb else f"device mismatch (status {status}): {name}; no schematic device")
    return out


# ----------------------------------------------------------------------------- run
def run(gds: Path, netlist: Path, run_dir: Path, top: str | None = None, deep: bool = False,
        implicit_nets: str | None = None, timeout: float | None = None,
        ports: list | str | None = DECLARED) -> LvsResult:
    """The kit's LVS of `gds` against `netlist`, and the port-order check of the top circuit.

    ports: DECLARED (default): the ERLA cell's interface (erla.build.ports of `top`, or of the
    GDS's one top cell); a list: that order; None: the order is not compared (a circuit ERLA
    declares no interface for; LvsResult.ports is None then)."""
    gds, netlist, run_dir = Path(gds).resolve(), Path(netlist).resolve(), Path(run_dir).resolve()
    kit.kit_dir()                      # no kit: stop (nokit) before wiping run_dir
    name = top or _top_cell(gds)
    if ports == DECLARED:
        if name not in build.cell_names():
            raise LvsError(f"{name} is no ERLA cell: no declared interface to compare the .SUBCKT "
                           "port order with (pass ports=[...] or ports=None)")
        ports = build.ports(name)
    order = port_order_problem(netlist, name, ports) if ports is not None else ""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [kit.python_exe(), str(kit.path("run_lvs")), f"--layout={gds}", f"--netlist={netlist}",
           f"--run_dir={run_dir}"]
    if top:
        cmd.append(f"--topcell={top}")
    if deep:
        cmd.append("--run_mode=deep")
    if implicit_nets:
        cmd.append(f"--implicit_nets={implicit_nets}")
    t0 = time.monotonic()
    p = subprocess.run(cmd, cwd=run_dir, env=kit.env(), capture_output=True, text=True, timeout=timeout)
    (run_dir / "run_lvs.stdout.log").write_text(p.stdout + p.stderr)
    log = run_dir / f"{gds.stem}.log"
    if not log.exists():
        raise LvsError(f"LVS wrote no {log.name} (exit {p.returncode}):\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
    text = log.read_text(errors="replace")
    if MATCH not in text and MISMATCH not in text:
        raise LvsError(f"LVS log {log} has no verdict:\n{text[-2000:]}")
    dbs = list(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise LvsError(f"LVS wrote no .lvsdb in {run_dir}")
    port = any("Port mismatch" in f.read_text(errors="replace") for f in dbs)
    match = MATCH in text and MISMATCH not in text
    devices = [] if match else device_mismatches(dbs[0], name)
    res = LvsResult(gds, top or "", match, port, log, time.monotonic() - t0, order,
                    None if ports is None else list(ports), devices)
    (run_dir / "erla_lvs.txt").write_text("\n".join(res.problems or ["clean"]) + "\n")
    return res


@kit.cli
def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="LVS of one GDS against a hand schematic: the kit's deck "
                                 "(strict ports) and the .SUBCKT port order against the cell's cell.toml")
    ap.add_argument("gds")
    ap.add_argument("netlist")
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--top")
    a = ap.parse_args(argv)
    res = run(Path(a.gds), Path(a.netlist), Path(a.run_dir), a.top)
    print(f"LVS {a.gds}: {'match' if res.clean else 'MISMATCH'}")
    for line in res.problems:
        print("  " + line)
    return 0 if res.clean else 1


if __name__ == "__main__":
    sys.exit(main())
