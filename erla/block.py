"""The block spine ``erla_block`` (SPEC S-2 lab 6, S-6.8, S-8): flow, timing, DRC and LVS.

One call, :func:`run`, takes the block from Verilog to a routed, merged GDS with
OpenROAD-flow-scripts (platform ihp-sg13g2, the ERLA row cells added as extra views), then

* times it at every corner of spec ``[block].corner_rc`` with OpenROAD/OpenSTA on parasitics
  extracted by OpenRCX with the kit's rules of that corner (tt: ``nom``, slow: ``max``),
* runs the kit's KLayout DRC (``run_drc.py --no_density``) on the merged GDS,
* runs the kit's KLayout LVS (``run_lvs.py --run_mode=deep``, strict ports) against a CDL
  written by OpenROAD from the routed database plus the kit's and ERLA's cell CDLs,
* checks the flip-flops: yosys maps every one onto ``erla_tgff_1`` (``DFF_LIB_FILE``), so the
  routed netlist holds no kit sequential cell (those with an ff/latch group in the kit's
  Liberty) and as many ``erla_tgff_1`` as the RTL has flip-flop bits,

and returns the numbers and verdicts, or raises :class:`BlockError` naming what failed.
A missing kit raises :class:`erla.kit.NoKit` (message starts with ``nokit``).

Every number of the SDC comes from ``spec/erla.toml`` ``[block]``: :func:`sdc_text` writes it,
:func:`parse_sdc` reads an SDC back (ours, or the one OpenSTA writes after reading ours) and
:func:`compare_sdc` / :func:`compare_corners` list every difference from the spec.

CLI::

    python3 -m erla.block [--cores N] [--views DIR] [--work DIR] [--keep] [--json FILE]
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import drc, kit, liberty, lvs
from .spec import ROOT, build_dir, spec

BLOCK = "erla_block"
BLOCK_DIR = ROOT / "block" / BLOCK
CONFIG_MK = BLOCK_DIR / "config.mk"
VERILOG = BLOCK_DIR / f"{BLOCK}.v"
STA_TCL = BLOCK_DIR / "sta.tcl"
PLATFORM = "ihp-sg13g2"
FLOW_STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
DEFAULT_CORES = 4
# Ports of erla_block.v as declared, a bus as name[msb:lsb] (checked against the Verilog by the
# tests): clk, rst (synchronous, active high), d (shift-register input), en (counter enable);
# q (shift-register output through the erla_inv_4 pair), count[3:0] (the counter)
INPUTS = ("clk", "rst", "d", "en")
OUTPUTS = ("q", "count[3:0]")
# Comparison tolerance of an SDC value against the spec (ns / pF): tight enough to catch 1 fs.
SDC_TOL = 1e-6


class BlockError(RuntimeError):
    """The block flow, its timing, DRC or LVS failed; the message says which and why."""


def block_spec() -> dict:
    return dict(spec()["block"])


# ----------------------------------------------------------------------------- views
@dataclass(frozen=True)
class Views:
    """The ERLA row-cell views that the block uses (SPEC S-3 names): the library files, and one
    GDS and one hand CDL per ERLA cell."""

    lef: Path
    typ_lib: Path
    slow_lib: Path
    gds: tuple
    cdl: tuple

    def missing(self) -> list[str]:
        files = [self.lef, self.typ_lib, self.slow_lib, *self.gds, *self.cdl]
        return [str(p) for p in files if not Path(p).is_file()] + (["no ERLA cell GDS"] if not self.gds else [])

    def lib(self, corner: str) -> Path:
        return {"tt": self.typ_lib, "slow": self.slow_lib}[corner]


def row_cells() -> list[str]:
    """Every ERLA row cell with its Liberty views: every cell of cells/<cell>/cell.toml, the
    flip-flop erla_tgff_1 included (issue 7). The block uses each of them (SPEC S-2 lab 6)."""
    from . import build
    return build.cell_names()


def default_views() -> Views:
    """The committed ERLA views (lef/, lib/, cells/) and the GDS that ``python3 -m erla.build gds`` makes."""
    c = spec()["corners"]
    cells = row_cells()
    return Views(
        lef=ROOT / "lef" / "erla_stdcell.lef",
        typ_lib=ROOT / "lib" / c["tt"]["lib"],
        slow_lib=ROOT / "lib" / c["slow"]["lib"],
        gds=tuple(build_dir() / "gds" / f"{n}.gds" for n in cells),
        cdl=tuple(ROOT / "cells" / n / f"{n}.cdl" for n in cells),
    )


def views_from_dir(d: Path | str) -> Views:
    """Views laid out like the repository under folder d: lef/, lib/, gds/<cell>.gds, <cell>.cdl."""
    d = Path(d).resolve()
    c = spec()["corners"]
    cells = row_cells()
    return Views(
        lef=d / "lef" / "erla_stdcell.lef",
        typ_lib=d / "lib" / c["tt"]["lib"],
        slow_lib=d / "lib" / c["slow"]["lib"],
        gds=tuple(d / "gds" / f"{n}.gds" for n in cells),
        cdl=tuple(d / f"{n}.cdl" for n in cells),
    )


def liberty_cells(path: Path | str) -> set[str]:
    """The cells a Liberty file defines."""
    return {c.args[0] for c in liberty.read(path).sub("cell")}


def missing_liberty(views: Views) -> list[str]:
    """Row cells without a cell in the views' typ or slow Liberty (e.g. erla_tgff_1 before its
    sequential Liberty is written), as 'cell (file)'."""
    out = []
    for lib in (views.typ_lib, views.slow_lib):
        have = liberty_cells(lib)
        out += [f"{c} ({lib})" for c in row_cells() if c not in have]
    return out


# ----------------------------------------------------------------------------- flip-flops
# Liberty groups that make a cell sequential (a flip-flop, a latch, a clock gate's latch)
SEQUENTIAL_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")


def kit_sequential_cells() -> list[str]:
    """The kit's sequential cells: every cell of its typ and slow Liberty with an ff, latch,
    ff_bank, latch_bank or statetable group (read from the kit, never a typed list)."""
    out = set()
    for key in ("lib_typ", "lib_slow"):
        for c in liberty.read(kit.path(key)).sub("cell"):
            if any(c.sub(g) for g in SEQUENTIAL_GROUPS):
                out.add(c.args[0])
    if not out:
        raise BlockError("the kit's Liberty has no sequential cell: cannot tell kit flip-flops")
    return sorted(out)


_VERILOG_WORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign",
                  "supply0", "supply1", "tri", "parameter", "localparam"}
_INSTANCE = re.compile(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", re.M)


def netlist_instances(verilog: Path | str) -> dict:
    """Instances of a flat gate-level Verilog netlist (yosys's or OpenROAD's): master -> count."""
    out: dict[str, int] = {}
    for master, _name in _INSTANCE.findall(Path(verilog).read_text()):
        if master not in _VERILOG_WORDS:
            out[master] = out.get(master, 0) + 1
    return out


_RTL_FLOPS_YS = "read_verilog {v}; hierarchy -top {top}; proc; write_json {out}"


def rtl_flops(verilog: Path = VERILOG, work: Path | None = None, timeout: float = 120) -> dict:
    """The storage elements of the RTL as yosys elaborates it (read_verilog; proc, nothing
    optimized): cell type -> bits. A plain `always @(posedge clk)` is a `$dff` (a synchronous
    reset or an enable is a mux in front of it); an asynchronous reset gives `$adff`, `$dffsr` or
    `$aldff`, a latch `$dlatch`. The hand-instantiated ERLA cells stay unknown (not counted)."""
    work = (build_dir() / "block" / "rtl") if work is None else Path(work)
    work.mkdir(parents=True, exist_ok=True)
    js = work / "rtl.json"
    log = work / "yosys.log"
    rc, _ = _run(["yosys", "-q", "-p", _RTL_FLOPS_YS.format(v=Path(verilog).resolve(), top=BLOCK, out=js)],
                 log, kit.env(), work, timeout, "yosys (RTL flip-flops)")
    if rc != 0 or not js.is_file():
        raise BlockError(f"yosys could not elaborate {verilog} (exit {rc}):\n{_tail(log)}")
    cells = json.loads(js.read_text())["modules"][BLOCK]["cells"]
    out: dict[str, int] = {}
    for c in cells.values():
        if re.fullmatch(r"\$_*(\w*dff\w*|dlatch\w*|sr\w*)_*", c["type"], re.I):
            out[c["type"]] = out.get(c["type"], 0) + int(c["parameters"].get("WIDTH", "1"), 2)
    return out


def flop_problems(instances: dict, rtl: dict, kit_seq: list[str], flop: str = "erla_tgff_1") -> list[str]:
    """What breaks issue 7's block rule in a netlist's instance counts: a kit sequential cell left,
    an RTL storage element other than a plain $dff (asynchronous reset, latch), or an erla_tgff_1
    count other than the RTL's flip-flop bits."""
    p = []
    left = {m: n for m, n in instances.items() if m in set(kit_seq)}
    if left:
        p.append(f"kit sequential cells in the netlist: {left}")
    other = {k: v for k, v in rtl.items() if k != "$dff"}
    if other:
        p.append(f"RTL storage other than plain posedge flip-flops: {other}")
    bits = sum(rtl.values())
    if bits == 0:
        p.append("no flip-flop in the RTL")
    if instances.get(flop, 0) != bits:
        p.append(f"{instances.get(flop, 0)} {flop} in the netlist != {bits} flip-flop bits in the RTL")
    return p


# ----------------------------------------------------------------------------- SDC
def _num(v: float | int) -> str:
    """A spec number as the SDC states it: integers bare, floats exactly as Python reads them."""
    return str(v) if isinstance(v, int) else repr(float(v))


def sdc_text(b: dict | None = None) -> str:
    """The block SDC, every number read from spec [block] (SPEC S-8)."""
    b = block_spec() if b is None else b
    clk = b["clock_port"]
    data_in = "[all_inputs -no_clocks]"
    lines = [
        f"# {b['name']} SDC, written by erla/block.py from spec/erla.toml [block] (SPEC S-8).",
        "# Do not edit: change the spec file.",
        f"current_design {b['name']}",
        f"create_clock -name {clk} -period {_num(b['clock_period'])} [get_ports {clk}]",
        f"set_clock_transition {_num(b['clock_transition'])} [get_clocks {clk}]",
        f"set_clock_uncertainty {_num(b['clock_uncertainty'])} [get_clocks {clk}]",
        # with a propagated clock the clock port's slew is its input transition
        f"set_input_transition {_num(b['clock_transition'])} [get_ports {clk}]",
        f"set_input_delay {_num(b['input_delay'])} -clock {clk} {data_in}",
        f"set_output_delay {_num(b['output_delay'])} -clock {clk} [all_outputs]",
        f"set_input_transition {_num(b['input_transition'])} {data_in}",
        f"set_load {_num(b['output_load'])} [all_outputs]",
    ]
    for kind in ("cell_delay", "net_delay"):
        lines.append(f"set_timing_derate -early -{kind} {_num(b['derate_early'])}")
        lines.append(f"set_timing_derate -late -{kind} {_num(b['derate_late'])}")
    lines += [
        f"set_max_transition {_num(b['max_transition'])} [current_design]",
        f"set_max_capacitance {_num(b['max_capacitance'])} [current_design]",
        f"set_max_fanout {_num(b['max_fanout'])} [current_design]",
    ]
    return "\n".join(lines) + "\n"


_BUS = re.compile(r"^(\w+)\[(\d+):(\d+)\]$")


def port_bits(ports) -> set[str]:
    """Bit names of ports as declared: "count[3:0]" -> {"count[3]", ..., "count[0]"}, "q" -> {"q"}."""
    out = set()
    for p in ports:
        m = _BUS.match(p)
        if m:
            a, b = int(m.group(2)), int(m.group(3))
            out |= {f"{m.group(1)}[{i}]" for i in range(min(a, b), max(a, b) + 1)}
        else:
            out.add(p)
    return out


def _tokens(text: str) -> list[str]:
    """Tcl words of one SDC line: a word may hold nested [...] and {...} ({...} quotes brackets),
    e.g. `[get_ports {count[0]}]` is one word."""
    out, i, n = [], 0, len(text)
    while i < n:
        if text[i].isspace():
            i += 1
            continue
        j, stack = i, []
        while j < n and (stack or not text[j].isspace()):
            ch = text[j]
            if stack and stack[-1] == "{":
                if ch == "{":
                    stack.append(ch)
                elif ch == "}":
                    stack.pop()
            elif ch in "[{":
                stack.append(ch)
            elif ch == "]" and stack:
                stack.pop()
            j += 1
        out.append(text[i:j])
        i = j
    return out


_FLOAT = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def _targets(tokens: list[str]) -> set[str]:
    """Port/clock names or symbolic sets named by the bracketed arguments of one SDC command."""
    out: set[str] = set()
    for t in tokens:
        if not t.startswith("["):
            continue
        inner = t[1:-1].strip()
        words = _tokens(inner)
        cmd = words[0] if words else ""
        if cmd == "all_inputs":
            out.add("*inputs-no-clocks*" if "-no_clocks" in words else "*inputs*")
        elif cmd == "all_outputs":
            out.add("*outputs*")
        elif cmd == "current_design":
            out.add("*design*")
        elif cmd in ("get_ports", "get_clocks"):
            for w in words[1:]:
                if w.startswith("-"):
                    continue
                out.update(w.strip("{}").split())
    return out


def parse_sdc(text: str) -> dict:
    """Read the S-8 items out of an SDC (ours or OpenSTA's write_sdc).

    Returns ``{key: [(value, {targets}, {flags}), ...]}`` for the keys of spec [block]
    (clock_period, clock_transition, clock_uncertainty, input_delay, output_delay,
    input_transition, output_load, derate_early, derate_late, max_transition,
    max_capacitance, max_fanout) plus ``clock_port``, ``clock_port_transition`` and, for the
    derates, which of cell/net delays each line covers (in the flags)."""
    out: dict[str, list] = {}

    def add(key, value, targets=(), flags=()):
        out.setdefault(key, []).append((value, set(targets), set(flags)))

    # join continuation lines
    text = re.sub(r"\\\n", " ", text)
    for raw in text.splitlines():
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        toks = _tokens(line)
        cmd, args = toks[0], toks[1:]
        nums = [float(a) for a in args if _FLOAT.match(a)]
        flags = {a for a in args if a.startswith("-") and not _FLOAT.match(a)}
        tg = _targets(args)

        def opt(name):
            if name in args:
                i = args.index(name)
                if i + 1 < len(args):
                    return args[i + 1]
            return None

        if cmd == "create_clock":
            per = opt("-period")
            add("clock_period", float(per) if per and _FLOAT.match(per) else None, tg, flags)
            name = opt("-name")
            add("clock_port", None, tg, {f"name={name.strip('{}') if name else ''}"})
        elif cmd == "set_clock_transition" and nums:
            add("clock_transition", nums[0], tg, flags)
        elif cmd == "set_clock_uncertainty" and nums:
            add("clock_uncertainty", nums[0], tg, flags)
        elif cmd in ("set_input_delay", "set_output_delay") and nums:
            clk = opt("-clock")
            tgt = _targets([a for a in args if a != clk])
            key = "input_delay" if cmd == "set_input_delay" else "output_delay"
            names = (_targets([clk]) if clk.startswith("[") else {clk.strip("{}")}) if clk else set()
            add(key, nums[0], tgt, flags | {"clock=" + ",".join(sorted(names))})
        elif cmd == "set_input_transition" and nums:
            add("input_transition", nums[0], tg, flags)
        elif cmd == "set_load" and nums:
            add("output_load", nums[0], tg, flags)
        elif cmd == "set_timing_derate" and nums:
            if "-early" in flags:
                add("derate_early", nums[-1], tg, flags)
            if "-late" in flags:
                add("derate_late", nums[-1], tg, flags)
        elif cmd == "set_max_transition" and nums:
            add("max_transition", nums[0], tg, flags)
        elif cmd == "set_max_capacitance" and nums:
            add("max_capacitance", nums[0], tg, flags)
        elif cmd == "set_max_fanout" and nums:
            add("max_fanout", nums[0], tg, flags)
    return out


def _covers(targets: set[str], wanted: set[str], everything: str) -> set[str]:
    """The bits of `wanted` that `targets` leave out (a bus named bare covers all its bits)."""
    if everything in targets:
        return set()
    return {w for w in wanted if w not in targets and w.split("[", 1)[0] not in targets}


def compare_sdc(parsed: dict, b: dict | None = None, tol: float = SDC_TOL) -> list[str]:
    """Every difference between a parsed SDC and spec [block]; an empty list means it matches.

    Checks the value of each item (all lines of it must hold the spec value), that the clock is
    on the spec's clock port, that I/O delays, input transitions and loads cover every data
    port, and that both derates cover cell and net delays. Limits must apply to the design."""
    b = block_spec() if b is None else b
    errs: list[str] = []
    clk = b["clock_port"]
    data_in = port_bits(INPUTS) - {clk}
    outs = port_bits(OUTPUTS)

    def values(key):
        return parsed.get(key, [])

    def check(key, want, rows=None):
        rows = values(key) if rows is None else rows
        if not rows:
            errs.append(f"{key}: missing (spec {want})")
            return
        for v, tg, fl in rows:
            if v is None or not math.isclose(v, float(want), rel_tol=0, abs_tol=tol):
                errs.append(f"{key}: {v} on {sorted(tg)} {sorted(fl)} != spec {want}")

    # clock
    check("clock_period", b["clock_period"])
    ports = set().union(*(tg for _, tg, _ in values("clock_port"))) if values("clock_port") else set()
    if ports != {clk}:
        errs.append(f"clock_port: clock on {sorted(ports)} != spec {clk!r}")
    check("clock_transition", b["clock_transition"])
    check("clock_uncertainty", b["clock_uncertainty"])
    # I/O: rows on the clock port are the clock port's own transition
    trans = values("input_transition")
    clk_rows = [r for r in trans if clk in r[1]]
    data_rows = [r for r in trans if clk not in r[1]]
    check("clock_port_transition", b["clock_transition"], clk_rows)
    check("input_transition", b["input_transition"], data_rows)
    cov = set().union(*(r[1] for r in data_rows)) if data_rows else set()
    miss = _covers(cov, data_in, "*inputs-no-clocks*") if "*inputs*" not in cov else set()
    if miss:
        errs.append(f"input_transition: ports {sorted(miss)} not covered")
    for key, wanted, allname in (("input_delay", data_in, "*inputs-no-clocks*"),
                                 ("output_delay", outs, "*outputs*"),
                                 ("output_load", outs, "*outputs*")):
        check(key, b[key])
        cov = set().union(*(r[1] for r in values(key))) if values(key) else set()
        if clk in cov:
            errs.append(f"{key}: set on the clock port {clk}")
        miss = _covers(cov, wanted, allname)
        if values(key) and miss:
            errs.append(f"{key}: ports {sorted(miss)} not covered")
        if key.endswith("_delay"):
            for _, _, fl in values(key):
                if f"clock={clk}" not in fl:
                    errs.append(f"{key}: not relative to clock {clk} ({sorted(fl)})")
    # derates: cell and net delays each need an early and a late factor
    for key in ("derate_early", "derate_late"):
        check(key, b[key])
        kinds = set()
        for _, _, fl in values(key):
            if "-cell_delay" in fl or not ({"-cell_delay", "-net_delay", "-cell_check"} & fl):
                kinds.add("cell")
            if "-net_delay" in fl or not ({"-cell_delay", "-net_delay", "-cell_check"} & fl):
                kinds.add("net")
        for k in ("cell", "net"):
            if values(key) and k not in kinds:
                errs.append(f"{key}: no {k}-delay derate")
    # limits
    for key in ("max_transition", "max_capacitance", "max_fanout"):
        check(key, b[key])
    return errs


def corner_setup(views: Views | None = None) -> dict:
    """Per corner of spec [block].corner_rc: the Liberty files and the OpenRCX rules file used."""
    views = default_views() if views is None else views
    lib_dir = kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib"
    rcx = kit.path("openrcx")
    out = {}
    for name, rc in block_spec()["corner_rc"].items():
        c = spec()["corners"][name]
        out[name] = {
            "libs": [lib_dir / c["kit_lib"], views.lib(name)],
            "rc": rc,
            "rc_rules": rcx / f"{kit.KIT_NAME}.{rc}.magic.rules",
        }
    return out


def compare_corners(setup: dict, s: dict | None = None) -> list[str]:
    """Differences between a corner setup (as :func:`corner_setup` gives) and the spec file:
    the corners are those of [block].corner_rc, each with its [corners] Liberty pair, and the
    RC rules named for the spec's RC corner (and consistent with [corners].block_rc)."""
    s = spec() if s is None else s
    errs = []
    pairs = s["block"]["corner_rc"]
    if set(setup) != set(pairs):
        errs.append(f"corners {sorted(setup)} != spec {sorted(pairs)}")
    for name, rc in pairs.items():
        if s["corners"][name]["block_rc"] != rc:
            errs.append(f"spec inconsistent: [block].corner_rc.{name}={rc} but [corners.{name}].block_rc="
                        f"{s['corners'][name]['block_rc']}")
        if name not in setup:
            continue
        got = setup[name]
        if got["rc"] != rc:
            errs.append(f"{name}: RC corner {got['rc']} != spec {rc}")
        rules = Path(got["rc_rules"]).name
        if rules != f"{kit.KIT_NAME}.{rc}.magic.rules":
            errs.append(f"{name}: RC rules {rules} are not the kit's {rc} rules")
        libs = {Path(p).name for p in got["libs"]}
        want = {s["corners"][name]["kit_lib"], s["corners"][name]["lib"]}
        if libs != want:
            errs.append(f"{name}: Liberty {sorted(libs)} != spec {sorted(want)}")
    return errs


# ----------------------------------------------------------------------------- running tools
def _run(cmd: list[str], log: Path, env: dict, cwd: Path, timeout: float, what: str) -> tuple[int, float]:
    t0 = time.monotonic()
    with open(log, "w") as f:
        try:
            p = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env, cwd=cwd, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BlockError(f"{what}: timed out after {timeout:.0f} s (log {log})") from None
        except FileNotFoundError as e:
            raise BlockError(f"{what}: {e.filename} not found on PATH") from None
    return p.returncode, time.monotonic() - t0


def _tail(log: Path, n: int = 25) -> str:
    try:
        return "\n".join(log.read_text(errors="replace").splitlines()[-n:])
    except OSError:
        return ""


def flow_home() -> Path:
    fh = os.environ.get("FLOW_HOME", "").strip()
    if not fh or not (Path(fh) / "Makefile").is_file() or not (Path(fh) / "platforms" / PLATFORM).is_dir():
        raise BlockError(f"noflow: FLOW_HOME={fh!r} holds no OpenROAD-flow-scripts with platform {PLATFORM}")
    return Path(fh)


@dataclass
class FlowResult:
    work: Path
    results: Path
    gds: Path
    odb: Path
    sdc: Path
    stage_seconds: dict = field(default_factory=dict)


def run_flow(work: Path, views: Views, cores: int = DEFAULT_CORES, clean: bool = True,
             timeout: float = 900) -> FlowResult:
    """ORFS from Verilog to 6_final.gds in ``work`` (WORK_HOME), one make target per stage."""
    work = Path(work).resolve()
    if work.is_relative_to(ROOT) and not work.is_relative_to(ROOT / "build"):
        raise BlockError(f"WORK_HOME {work} is inside the source tree: use a folder under build/ or outside")
    env = kit.env()
    fh = flow_home()
    if clean and work.exists():
        if any(work.iterdir()) and not ((work / "make_logs").is_dir() or (work / "results").is_dir()):
            raise BlockError(f"{work} is not empty and holds no earlier flow run: refusing to wipe it")
        shutil.rmtree(work)
    work.mkdir(parents=True, exist_ok=True)
    sdc = work / f"{BLOCK}.sdc"
    sdc.write_text(sdc_text())
    env.update({
        "WORK_HOME": str(work),
        "NUM_CORES": str(cores),
        "SDC_FILE": str(sdc),
        "ERLA_LEF": str(views.lef),
        "ERLA_TYP_LIB": str(views.typ_lib),
        "ERLA_SLOW_LIB": str(views.slow_lib),
        "ERLA_GDS": " ".join(str(p) for p in views.gds),
        "ERLA_CDL": " ".join(str(p) for p in views.cdl),
        "TMPDIR": "/tmp",  # yosys-abc hangs with a long TMPDIR
        "FLOW_HOME": str(fh),
    })
    logs = work / "make_logs"
    logs.mkdir(exist_ok=True)
    times = {}
    for stage in FLOW_STAGES:
        log = logs / f"{stage}.log"
        rc, dt = _run(["make", "-f", str(fh / "Makefile"), f"DESIGN_CONFIG={CONFIG_MK}", stage],
                      log, env, work, timeout, f"flow stage {stage}")
        times[stage] = round(dt, 1)
        if rc != 0:
            raise BlockError(f"flow stage {stage} failed (exit {rc}); log {log}:\n{_tail(log)}")
    res = work / "results" / PLATFORM / BLOCK / "base"
    out = FlowResult(work, res, res / "6_final.gds", res / "6_final.odb", sdc, times)
    for p in (out.gds, out.odb):
        if not p.is_file():
            raise BlockError(f"flow finished without {p}")
    return out


_ERLA_LINE = re.compile(r"^ERLA (\S+) (.*)$", re.M)


def run_sta(odb: Path, sdc: Path, corner: str, setup: dict, out: Path, timeout: float = 600) -> dict:
    """Timing at one corner on OpenRCX parasitics; returns slacks (ns) and limit-violation counts.
    Raises BlockError if the run fails, a figure is missing, or parasitics are not annotated."""
    odb, sdc, out = Path(odb).resolve(), Path(sdc).resolve(), Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    cs = setup[corner]
    env = kit.env()
    env.update({
        "ERLA_ODB": str(odb), "ERLA_SDC": str(sdc), "ERLA_CORNER": corner,
        "ERLA_LIBS": " ".join(str(p) for p in cs["libs"]), "ERLA_RC_RULES": str(cs["rc_rules"]),
        "ERLA_OUT": str(out),
    })
    log = out / f"sta_{corner}.log"
    rc, dt = _run(["openroad", "-no_init", "-no_splash", "-exit", str(STA_TCL)], log, env, out, timeout,
                  f"STA {corner}")
    text = log.read_text(errors="replace")
    vals = dict(_ERLA_LINE.findall(text))
    if rc != 0 or vals.get("done") is None:
        raise BlockError(f"STA {corner} failed (exit {rc}); log {log}:\n{_tail(log)}")
    r = {"corner": corner, "rc": cs["rc"], "rc_rules": str(cs["rc_rules"]),
         "libs": [str(p) for p in cs["libs"]], "seconds": round(dt, 1), "log": str(log),
         "spef": str(out / f"{BLOCK}_{corner}.spef"),
         "read_back_sdc": str(out / f"{BLOCK}_{corner}.read_back.sdc")}
    for k in ("setup_ws", "hold_ws", "setup_tns", "hold_tns"):
        try:
            r[k] = float(vals[k])
        except (KeyError, ValueError):
            raise BlockError(f"STA {corner}: no number for {k} ({vals.get(k)!r}); log {log}") from None
        if not math.isfinite(r[k]):
            raise BlockError(f"STA {corner}: {k} = {r[k]} (no constrained path?)")
    for k in ("endpoints", "max_slew_violations", "max_cap_violations", "max_fanout_violations"):
        r[k] = int(vals[k])
    ann = (out / f"annotation_{corner}.rpt").read_text(errors="replace")
    m = re.search(r"Found\s+(\d+)\s+unannotated drivers", ann)
    r["unannotated_drivers"] = int(m.group(1)) if m else None
    if r["unannotated_drivers"] is None:
        raise BlockError(f"STA {corner}: no parasitic annotation report in {out}")
    if not (out / f"{BLOCK}_{corner}.spef").stat().st_size:
        raise BlockError(f"STA {corner}: empty SPEF")
    return r


def timing_problems(r: dict) -> list[str]:
    """What in one corner's STA result breaks S-8 (setup/hold met, limits kept, RC annotated)."""
    p = []
    c = r["corner"]
    if r["setup_ws"] < 0:
        p.append(f"{c}: setup slack {r['setup_ws']} ns < 0")
    if r["hold_ws"] < 0:
        p.append(f"{c}: hold slack {r['hold_ws']} ns < 0")
    for k in ("max_slew_violations", "max_cap_violations", "max_fanout_violations"):
        if r[k]:
            p.append(f"{c}: {r[k]} {k}")
    if r["unannotated_drivers"]:
        p.append(f"{c}: {r['unannotated_drivers']} drivers without extracted RC")
    if r["endpoints"] < 1:
        p.append(f"{c}: no timing endpoints")
    return p


def run_drc(gds: Path, run_dir: Path, cores: int = DEFAULT_CORES, timeout: float = 1200,
            topcell: str = BLOCK) -> dict:
    """The kit's KLayout DRC (erla.drc: all decks, extra rules included, but density; nothing
    waived) with `cores` processes. Verdict: exit 0, no <item>, a <category> for every rule of the
    kit's decks (erla.drc raises when one did not run)."""
    try:
        r = drc.run(gds, run_dir, topcell, mp=cores, timeout=timeout)
    except (RuntimeError, subprocess.TimeoutExpired) as e:
        raise BlockError(f"DRC: {e}") from None
    return {"exit": r.returncode, "violations": r.violations, "categories": r.categories,
            "families": r.families, "lyrdb": str(r.lyrdb), "rules_hit": sorted(r.rules), "seconds": round(r.seconds, 1),
            "log": str(r.log), "clean": r.clean}


_LVS_CDL_TCL = """read_db {odb}
write_cdl -include_fillers -masters {{{masters}}} {out}
"""


def write_lvs_netlist(odb: Path, views: Views, run_dir: Path, timeout: float = 600) -> tuple[Path, float]:
    """OpenROAD's CDL of the routed database (fillers included), with the kit's and ERLA's cell
    CDLs appended: the reference netlist of the block's LVS."""
    odb, run_dir = Path(odb).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    masters = [kit.path("stdcell_cdl"), *views.cdl]
    top = run_dir / f"{BLOCK}.top.cdl"
    tcl = run_dir / "write_cdl.tcl"
    tcl.write_text(_LVS_CDL_TCL.format(odb=odb, masters=" ".join(str(m) for m in masters), out=top))
    log = run_dir / "write_cdl.log"
    rc, dt = _run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], log, kit.env(), run_dir,
                  timeout, "LVS netlist")
    if rc != 0 or not top.is_file():
        raise BlockError(f"LVS: write_cdl failed (exit {rc}):\n{_tail(log)}")
    ref = run_dir / f"{BLOCK}.cdl"
    ref.write_text(top.read_text() + "\n" + "\n".join(Path(m).read_text() for m in masters) + "\n")
    return ref, dt


def lvs_compare(gds: Path, netlist: Path, run_dir: Path, timeout: float = 900) -> dict:
    """The kit's KLayout LVS (erla.lvs), deep mode, strict ports; the verdict from its log."""
    try:
        # ports=None: the block's reference is written by OpenROAD from the routed database, so its
        # top .SUBCKT order is that tool's and no declared interface; each row cell's .SUBCKT in it
        # is the cell's own hand schematic, whose order erla.lvs checks cell by cell
        r = lvs.run(gds, netlist, Path(run_dir) / "run", BLOCK, deep=True, timeout=timeout, ports=None)
    except (RuntimeError, subprocess.TimeoutExpired) as e:
        raise BlockError(f"LVS: {e}") from None
    return {"match": r.clean, "port_mismatch": r.port_mismatch, "seconds": round(r.seconds, 1),
            "log": str(r.log), "netlist": str(netlist)}


def run_lvs(odb: Path, gds: Path, views: Views, run_dir: Path, timeout: float = 900) -> dict:
    """LVS of the merged GDS against the routed database's netlist (see write_lvs_netlist)."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    ref, dt = write_lvs_netlist(odb, views, run_dir, timeout)
    r = lvs_compare(gds, ref, run_dir, timeout)
    r["seconds"] = round(r["seconds"] + dt, 1)
    return r


_READ_BACK_TCL = """foreach lib {{{libs}}} {{ read_liberty $lib }}
read_verilog {netlist}
link_design {top}
read_sdc {sdc}
write_sdc -no_timestamp {out}
"""


def sta_read_back(sdc: str, netlist: Path, libs: list, out_dir: Path, timeout: float = 120) -> str:
    """OpenSTA reads an SDC text on the given netlist and writes back what it understood."""
    out_dir, netlist = Path(out_dir).resolve(), Path(netlist).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "in.sdc").write_text(sdc)
    tcl = out_dir / "read_back.tcl"
    tcl.write_text(_READ_BACK_TCL.format(libs=" ".join(str(p) for p in libs), netlist=netlist, top=BLOCK,
                                         sdc=out_dir / "in.sdc", out=out_dir / "out.sdc"))
    log = out_dir / "sta.log"
    rc, _ = _run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], log, kit.env(), out_dir, timeout,
                 "OpenSTA read-back")
    if rc != 0 or not (out_dir / "out.sdc").is_file():
        raise BlockError(f"OpenSTA read-back failed (exit {rc}):\n{_tail(log)}")
    return (out_dir / "out.sdc").read_text()


def _lef_sizes(*lefs: Path) -> dict:
    sizes = {}
    for f in lefs:
        for name, w, h in re.findall(r"^MACRO (\S+)\s.*?^\s*SIZE ([\d.]+) BY ([\d.]+)", Path(f).read_text(),
                                     re.M | re.S):
            sizes[name] = (float(w), float(h))
    return sizes


def placement_report(def_path: Path, views: Views) -> dict:
    """Where the ERLA cells sit in the routed block: count per master, orientations, and which
    cells abut each one left and right in its row (kit logic, kit fill, or ERLA)."""
    text = Path(def_path).read_text()
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    sizes = _lef_sizes(kit.path("stdcell_lef"), views.lef)
    comps = []
    sec = text.split("COMPONENTS", 1)[1].split("END COMPONENTS", 1)[0]
    for name, master, x, y, orient in re.findall(
            r"-\s+(\S+)\s+(\S+)\s+.*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)", sec):
        if master in sizes:
            w = round(sizes[master][0] * dbu)
            comps.append((name, master, int(x), int(y), int(x) + w, orient))
    rows: dict[int, list] = {}
    for c in comps:
        rows.setdefault(c[3], []).append(c)
    right = {}
    left = {}
    for row in rows.values():
        row.sort(key=lambda c: c[2])
        for a, b in zip(row, row[1:]):
            if a[4] == b[2]:
                right[a[0]] = b[1]
                left[b[0]] = a[1]

    def kind(m):
        if m is None:
            return "none"
        if m.startswith("erla_"):
            return "erla"
        return "fill" if re.match(r"sg13g2_(fill|decap)", m) else "kit"

    erla = [c for c in comps if c[1].startswith("erla_")]
    out = {"erla_instances": len(erla), "erla_masters": {}, "orientations": {}, "neighbours": {},
           "abut_kit_logic": 0, "abut_erla": 0}
    for name, master, x, y, x1, orient in erla:
        out["erla_masters"][master] = out["erla_masters"].get(master, 0) + 1
        out["orientations"][orient] = out["orientations"].get(orient, 0) + 1
        nb = (left.get(name), right.get(name))
        out["neighbours"][name] = {"orient": orient, "left": nb[0], "right": nb[1]}
        kinds = {kind(m) for m in nb}
        out["abut_kit_logic"] += "kit" in kinds
        out["abut_erla"] += "erla" in kinds
    return out


# ----------------------------------------------------------------------------- the whole run
def default_cores() -> int:
    """NUM_CORES for the flow and DRC: $ERLA_CORES, else 4 (the machine is shared), or fewer
    when this process may use fewer cores (taskset, a 2-core machine)."""
    try:
        return max(1, int(os.environ.get("ERLA_CORES", min(DEFAULT_CORES, len(os.sched_getaffinity(0))))))
    except ValueError:
        raise BlockError(f"ERLA_CORES={os.environ['ERLA_CORES']!r} is not a number") from None


def run(cores: int | None = None, views: Views | None = None, work: Path | None = None,
        clean: bool = True, check: bool = True) -> dict:
    """Flow, STA at both corners, DRC and LVS of erla_block. Returns a dict of numbers and
    verdicts; with ``check`` (default) raises BlockError listing every failed gate.
    cores: NUM_CORES (default: default_cores()); views: the ERLA views (default the repo's);
    work: WORK_HOME (default build/block/work), wiped first unless clean=False."""
    kit.kit_dir()  # nokit first, before anything runs
    cores = default_cores() if cores is None else cores
    views = default_views() if views is None else views
    if views.missing():
        raise BlockError("ERLA views missing (build them first, e.g. python3 -m erla.build gds): "
                         + ", ".join(views.missing()))
    if missing_liberty(views):
        raise BlockError("ERLA row cells without Liberty (lib/ is written by the characterizer): "
                         + ", ".join(missing_liberty(views)))
    work = (build_dir() / "block" / "work") if work is None else Path(work).resolve()
    setup = corner_setup(views)
    t0 = time.monotonic()
    flow = run_flow(work, views, cores, clean)
    result = {"views": {k: str(v) for k, v in asdict(views).items()}, "cores": cores,
              "work": str(work), "gds": str(flow.gds), "odb": str(flow.odb), "sdc": str(flow.sdc),
              "stage_seconds": dict(flow.stage_seconds), "sta": {}}
    problems = []
    result["placement"] = placement_report(flow.results / "6_final.def", views)
    unused = sorted(set(row_cells()) - set(result["placement"]["erla_masters"]))
    if unused:
        problems.append(f"ERLA row cells not in the routed block: {unused}")
    cells = result["cells"] = netlist_instances(flow.results / "6_final.v")
    rtl = result["rtl_flops"] = rtl_flops(work=work / "rtl")
    problems += flop_problems(cells, rtl, kit_sequential_cells())
    for corner in setup:
        r = run_sta(flow.odb, flow.sdc, corner, setup, work / "sta" / corner)
        result["sta"][corner] = r
        result["stage_seconds"][f"sta_{corner}"] = r["seconds"]
        problems += timing_problems(r)
        rb = compare_sdc(parse_sdc(Path(r["read_back_sdc"]).read_text()))
        r["read_back_sdc_mismatches"] = rb
        problems += [f"{corner}: OpenSTA's SDC: {e}" for e in rb]
    problems += [f"SDC: {e}" for e in compare_sdc(parse_sdc(flow.sdc.read_text()))]
    problems += [f"corners: {e}" for e in compare_corners(setup)]
    d = result["drc"] = run_drc(flow.gds, work / "drc", cores)
    result["stage_seconds"]["drc"] = d["seconds"]
    if not d["clean"]:
        problems.append(f"DRC: exit {d['exit']}, {d['violations']} violations ({d['rules_hit']}), "
                        f"{d['categories']} categories ran")
    v = result["lvs"] = run_lvs(flow.odb, flow.gds, views, work / "lvs")
    result["stage_seconds"]["lvs"] = v["seconds"]
    if not v["match"]:
        problems.append(f"LVS: netlists do not match (log {v['log']})")
    result["seconds"] = round(time.monotonic() - t0, 1)
    result["problems"] = problems
    (work / "block_result.json").write_text(json.dumps(result, indent=2, default=str))
    if check and problems:
        raise BlockError("erla_block failed:\n  " + "\n  ".join(problems))
    return result


def summary(r: dict) -> str:
    lines = [f"erla_block: {r['seconds']} s on {r['cores']} cores"]
    for c, s in r["sta"].items():
        lines.append(f"  {c:5s} ({s['rc']} RC): setup WS {s['setup_ws']:+.4f} ns, hold WS {s['hold_ws']:+.4f} ns, "
                     f"limit violations {s['max_slew_violations']}/{s['max_cap_violations']}/"
                     f"{s['max_fanout_violations']}")
    d, l = r["drc"], r["lvs"]
    lines.append(f"  DRC: {d['violations']} violations, {d['categories']} categories, exit {d['exit']}")
    lines.append(f"  LVS: {'match' if l['match'] else 'MISMATCH'}")
    pl = r.get("placement", {})
    if pl:
        lines.append(f"  ERLA cells: {pl['erla_masters']}, orientations {pl['orientations']}, "
                     f"{pl['abut_kit_logic']} abut kit logic cells, {pl['abut_erla']} abut ERLA cells")
    if "cells" in r:
        lines.append(f"  cells: {sum(r['cells'].values())} ({', '.join(f'{k} {v}' for k, v in sorted(r['cells'].items()))}); "
                     f"RTL flip-flop bits {r['rtl_flops']}")
    lines.append("  times: " + ", ".join(f"{k} {v}s" for k, v in r["stage_seconds"].items()))
    for p in r.get("problems", []):
        lines.append(f"  PROBLEM: {p}")
    return "\n".join(lines)


@kit.cli
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m erla.block", description=__doc__.split("\n")[0])
    ap.add_argument("--cores", type=int, default=None, help="NUM_CORES for the flow and DRC (default $ERLA_CORES or 4)")
    ap.add_argument("--views", help="folder with lef/ lib/ gds/<cell>.gds and <cell>.cdl (default: the repository's)")
    ap.add_argument("--work", help="WORK_HOME (default build/block/work)")
    ap.add_argument("--keep", action="store_true", help="do not wipe the work folder first")
    ap.add_argument("--json", help="write the result here too")
    ap.add_argument("--sdc", action="store_true", help="print the SDC generated from the spec and stop")
    a = ap.parse_args(argv)
    if a.sdc:
        kit.kit_dir()          # like every command, this one stops without the kit (nokit)
        print(sdc_text(), end="")
        return 0
    try:
        r = run(a.cores, views_from_dir(a.views) if a.views else None,
                Path(a.work).resolve() if a.work else None, clean=not a.keep, check=False)
    except (kit.NoKit, BlockError) as e:
        print(e, file=sys.stderr)
        return 2
    print(summary(r))
    if a.json:
        Path(a.json).write_text(json.dumps(r, indent=2, default=str))
    return 1 if r["problems"] else 0


if __name__ == "__main__":
    sys.exit(main())
