"""Lab graders as data: a rubric (labs/<lab>/rubric.toml) names the lab's cells and lists checks
as (metric, comparison, limit, points); one generic checker scores a submission against it. A
check with ``relative_to = "reference"`` compares against limit x the value of the same metric on
the lab's reference solution, plus its ``margin`` if it has one (in the metric's unit).

A submission is a GDS file holding the graded cell, or a Python generator module with
``build(layout, name)``. Each metric is a function of the submission that returns its value and
a detail naming what it found (the DRC rules hit, the LVS verdict, the wrong logic values).
Every row of the report says whether its value was measured or its metric raised: a metric
that raises is an error row (``Row.error``), which scores 0 and is never a pass. The report is
a printed table and a JSON file.

A check with ``gate = true`` (0 points) is a gate on the whole lab: the gate rows are scored
first, and when one does not pass (or cannot be measured: a gate that cannot run fails) the
lab's total is 0 and every other row is **not graded**: it is not run, scores 0 and says why in
``Row.not_graded`` (the printed table and the JSON name the gate and what it found). Every lab has
the originality gate (SPEC S-1, S-6.6; metric ``kit_copies``, erla.original): a submission that is
a kit cell, or a near copy of one, scores 0 and its report names the kit cell.
"""
from __future__ import annotations

import hashlib
import importlib.util
import json
import operator
import os
import re
import threading
import tomllib
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import klayout.db as db

from . import arrays, build, drc, kit, lvs, template
from .geom import new_layout, write_gds
from .spec import ROOT, build_dir

COMPARE = {"==": operator.eq, "<=": operator.le, ">=": operator.ge, "<": operator.lt, ">": operator.gt}
LAST_REPORTS: list = []     # filled by grade(); the labs' conftest prints them


def passes(value: float, compare: str, limit: float) -> bool:
    """The one generic comparison every check uses."""
    return bool(COMPARE[compare](value, limit))


def rubric(lab_dir: Path) -> dict:
    with open(Path(lab_dir) / "rubric.toml", "rb") as f:
        r = tomllib.load(f)
    total = sum(c["points"] for c in r["check"])
    if total != 100:
        raise ValueError(f"{lab_dir}/rubric.toml: points add up to {total}, not 100")
    if not r.get("cells"):
        raise ValueError(f"{lab_dir}/rubric.toml names no cells")
    gates = [c for c in r["check"] if c.get("gate")]
    if not any(c["metric"] == "kit_copies" for c in gates):
        raise ValueError(f"{lab_dir}/rubric.toml: no originality gate (a check with metric \"kit_copies\" and "
                         "gate = true; SPEC S-1: every grader runs S-6.6's originality check)")
    for c in r["check"]:
        if "gate" in c and (not isinstance(c["gate"], bool) or (c["gate"] and c["points"] != 0)):
            raise ValueError(f"{lab_dir}/rubric.toml: check {c['name']}: gate must be true or false, and a gate "
                             "has 0 points (its weight is the whole lab)")
        if c.get("relative_to", "reference") != "reference":
            raise ValueError(f"{lab_dir}/rubric.toml: check {c['name']}: relative_to must be \"reference\"")
        if "margin" in c and (not c.get("relative_to") or isinstance(c["margin"], bool)
                              or not isinstance(c["margin"], (int, float))):
            raise ValueError(f"{lab_dir}/rubric.toml: check {c['name']}: margin must be a number on a check "
                             "relative_to the reference")
    return r


def limit_of(c: dict, reference: float | None = None) -> float:
    """The value a check compares against: its `limit` as it stands, or, on a check relative to
    the reference, limit x reference + margin (margin in the metric's unit, 0 when not given)."""
    if not c.get("relative_to"):
        return float(c["limit"])
    if reference is None:
        raise ValueError(f"check {c['name']}: no reference value for a limit relative to the reference")
    return float(c["limit"]) * reference + float(c.get("margin", 0.0))


def lab_cell(rb: dict, cell: str | None) -> str:
    """The graded cell: `cell` if the lab has it, else the lab's first (default) cell."""
    if not cell:
        return rb["cells"][0]
    if cell not in rb["cells"]:
        raise ValueError(f"lab {rb['lab']} has no cell {cell}; its cells: {', '.join(rb['cells'])}")
    return cell


# ---------------------------------------------------------------- submissions
def as_gds(sub: Path, cell: str, run_dir: Path) -> Path:
    """The submission as a GDS file: a .gds as it is, a .py generator run into run_dir."""
    sub = Path(sub)
    if sub.suffix == ".py":
        spec = importlib.util.spec_from_file_location(f"erla_submission_{sub.stem}", sub)
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)
        ly = new_layout()
        c = mod.build(ly, cell)
        return write_gds(ly, run_dir / f"{cell}.gds", c)
    if not sub.exists():
        raise FileNotFoundError(sub)
    return sub


def _sha(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


# ---------------------------------------------------------------- metrics
@dataclass
class Ctx:
    cell: str
    gds: Path
    run_dir: Path


def m_cell_present(ctx: Ctx) -> tuple[float, str]:
    ly = db.Layout()
    ly.read(str(ctx.gds))
    found = ly.cell(ctx.cell) is not None
    return (1.0, f"cell {ctx.cell} found") if found else (0.0, f"no cell {ctx.cell} in {ctx.gds.name}")


def m_kit_copies(ctx: Ctx) -> tuple[float, str]:
    """SPEC S-6.6 originality, as a near copy (erla.original): the number of kit cells of the
    kit's sg13g2_stdcell.gds (read now) that the submission is a copy of: equal, or with every
    one of Activ, GatPoly and Metal1 differing by at most original.THRESHOLD of the kit cell's
    area on that layer, in some orientation and alignment. The detail names each such kit cell
    (nearest first), or the nearest kit cell when there is none."""
    from . import original
    near, best = original.near_copies(ctx.gds, ctx.cell)
    rule = f"each layer at most {100 * original.THRESHOLD:g} % (erla.original THRESHOLD)"
    if near:
        lines = [f"copy of {original.describe(r)}" + (" (equal)" if r["equal"] else "") + f"; {rule}"
                 for r in near]
    else:
        lines = [f"original: no kit cell within {100 * original.THRESHOLD:g} % on all three layers; nearest: "
                 + original.describe(best)]
    return float(len(near)), "\n".join(lines)


def m_template_problems(ctx: Ctx) -> tuple[float, str]:
    ly = db.Layout()
    ly.read(str(ctx.gds))
    c = ly.cell(ctx.cell)
    if c is None:
        raise ValueError(f"no cell {ctx.cell} in the submission")
    probs = template.check(c)
    return float(len(probs)), "\n".join(probs) or "every template number kept"


def _drc_detail(res: drc.DrcResult) -> str:
    if not res.rules:
        return f"clean ({res.ran_text()})"
    return ", ".join(f"{rule}: {n}" for rule, n in sorted(res.rules.items()))


def m_drc_violations(ctx: Ctx) -> tuple[float, str]:
    res = drc.run(ctx.gds, ctx.run_dir / "drc", ctx.cell)
    return float(res.violations), _drc_detail(res)


def m_abut_drc_violations(ctx: Ctx) -> tuple[float, str]:
    """The kit's DRC on the abutment array of the submission (erla.arrays.build_array with the
    lab's cell alone: three rows sharing VDD and VSS, the cell upright and mirrored, beside
    itself in the four edge pairings and beside each kit neighbour), through the sign-off's gate
    (erla.signoff.abutment_drc): the array is read back and checked first; one that lacks
    anything raises (an error row, 0 points)."""
    from . import signoff
    gds, top = arrays.build_array([ctx.cell], out=ctx.run_dir / "abut.gds", top=f"{ctx.cell}_abut",
                                  sources={ctx.cell: ctx.gds})
    res = signoff.abutment_drc(gds, ctx.run_dir / "drc_abut", top, [ctx.cell])
    return float(res.violations), _drc_detail(res)


def lvs_verdict(res: lvs.LvsResult) -> str:
    """The verdict line of the kit's LVS log (erla.lvs.run has made sure there is one), the
    strict port check's, ERLA's .SUBCKT port-order check's and the unmatched devices."""
    text = res.log.read_text(errors="replace")
    verdict = lvs.MISMATCH if lvs.MISMATCH in text else lvs.MATCH
    return "; ".join([verdict] + (["Port mismatch (strict ports)"] if res.port_mismatch else [])
                     + ([res.port_order] if res.port_order else []) + res.devices)


def m_lvs_match(ctx: Ctx) -> tuple[float, str]:
    res = lvs.run(ctx.gds, build.schematic(ctx.cell), ctx.run_dir / "lvs", ctx.cell)
    return (1.0 if res.clean else 0.0), lvs_verdict(res)


def m_function_errors(ctx: Ctx) -> tuple[float, str]:
    """Wrong output samples of the extracted cell in ngspice against the Verilog model, all
    corners. A check that did not simulate every vector on both sides is an error, not a count."""
    from . import funcsim
    from .spec import corners
    n, summary, wrong = 0, [], []
    for c in corners():
        r = funcsim.run(ctx.cell, c, gds=ctx.gds, run_dir=ctx.run_dir / f"func_{c}")
        if len(r.spice) != len(r.vectors) or len(r.verilog) != len(r.vectors) or \
                any(not p.startswith("vector ") for p in r.problems):
            raise RuntimeError(f"not compared at {c}: " + "; ".join(r.problems))
        n += len(r.problems)
        summary.append(f"{c} {len(r.problems)} of {len(r.vectors) * len(r.spice[0])}")
        wrong += [f"{c} {p}" for p in r.problems]
    return float(n), "\n".join(["wrong samples: " + ", ".join(summary)] + wrong)


_CAPTURE = re.compile(r"^cycle \d+ \(t = [^)]*\): \w+ extracted = ")
_HOLD = re.compile(r"^hold \w+ \(.*\): \w+ (min|max) = .* must stay within ")


def _seq_errors(ctx: Ctx, corner: str) -> tuple[float, str]:
    """Wrong Q samples of the extracted flip-flop in ngspice against the Verilog model at one
    corner (erla.seqsim capture test: 500 MHz, fixed-seed D sequence). Any other problem (no
    extraction, a simulation or model that failed, a refused stimulus) or a sample missing on
    either side is an error, not a count."""
    from . import seqsim
    r = seqsim.run(ctx.cell, corner, gds=ctx.gds, run_dir=ctx.run_dir, hold=False)
    other = [p for p in r.problems if not _CAPTURE.match(p)]
    if other or not r.d or len(r.spice) != len(r.d) or len(r.verilog) != len(r.d):
        raise RuntimeError(f"not compared at {corner}: " + "; ".join(other or [
            f"{len(r.spice)} SPICE and {len(r.verilog)} Verilog samples of {len(r.d)} cycles"]))
    head = f"{corner}: {len(r.problems)} wrong of {len(r.d)} Q samples ({r.dut})"
    return float(len(r.problems)), "\n".join([head] + [f"{corner} {p}" for p in r.problems])


def m_seq_errors_tt(ctx: Ctx) -> tuple[float, str]:
    return _seq_errors(ctx, "tt")


def m_seq_errors_slow(ctx: Ctx) -> tuple[float, str]:
    return _seq_errors(ctx, "slow")


def m_hold_errors_slow(ctx: Ctx) -> tuple[float, str]:
    """Hold-test misses at slow (erla.seqsim: CLK stopped high, then low, 2 µs each, storing 1
    and then 0): each window where Q leaves its rail by more than the tolerance counts (its min
    and its max apart). The capture test runs too (seqsim runs it first); its wrong samples are
    the function rows' and are not counted here. A window not measured, or any problem that is
    neither a capture miss nor a hold miss, is an error."""
    from . import seqsim
    r = seqsim.run(ctx.cell, "slow", gds=ctx.gds, run_dir=ctx.run_dir, hold=True)
    other = [p for p in r.problems if not (_CAPTURE.match(p) or _HOLD.match(p))]
    wins = [w for w in r.holds if w.qmin == w.qmin and w.qmax == w.qmax]     # NaN: not measured
    if other or not r.holds or len(wins) != len(r.holds):
        raise RuntimeError("hold not tested at slow: " + "; ".join(other or [
            f"{len(wins)} of {len(r.holds)} windows measured"]))
    bad = [p for p in r.problems if _HOLD.match(p)]
    lines = [f"slow: {len(bad)} hold misses in {len(r.holds)} windows of {seqsim.HOLD_TIME * 1e6:g} µs"] + bad
    lines += [f"{w.name} ({w.what}): Q min {w.qmin:.4f} V, max {w.qmax:.4f} V (model {w.expected or '?'})"
              for w in r.holds]
    return float(len(bad)), "\n".join(lines)


def m_delay_tt(ctx: Ctx) -> tuple[float, str]:
    """Worst of cell_rise and cell_fall (ns) at the cell's figure point, tt, Magic ngspice()
    extraction."""
    from . import char
    pt = char.figure_point(ctx.cell)
    data = char.characterize(ctx.cell, ctx.gds, ["tt"], char.Options(jobs=1, points=[pt], leakage=False),
                             run_root=ctx.run_dir / "char")
    cell = data["tt"]["cells"][ctx.cell]
    i, j = cell["slews"].index(pt[0]), cell["loads"].index(pt[1])     # the cell's own index (drive)
    out = [p for p in cell["pins"].values() if p["direction"] == "output"]
    tabs = [t["tables"] for p in out for t in p["timing"]]
    rise = max(t["cell_rise"][i][j] for t in tabs)
    fall = max(t["cell_fall"][i][j] for t in tabs)
    return max(rise, fall), f"at ({pt[0]:g} ns, {pt[1]:g} pF): cell_rise {rise:.5g} ns, cell_fall {fall:.5g} ns"


def m_width_sites(ctx: Ctx) -> tuple[float, str]:
    """Cell width in sites, measured from the submission's prBoundary (never from cell.toml):
    its one box's width over the spec's site width. No prBoundary, or one that is not a single
    box, cannot be measured."""
    from .spec import template as numbers
    ly = db.Layout()
    ly.read(str(ctx.gds))
    c = ly.cell(ctx.cell)
    if c is None:
        raise ValueError(f"no cell {ctx.cell} in the submission")
    li = ly.find_layer(*kit.layer("prBoundary", "boundary"))
    bnd = db.Region(c.begin_shapes_rec(li)).merged() if li is not None else db.Region()
    if bnd.count() != 1 or not bnd.is_box():
        raise ValueError(f"prBoundary of {ctx.cell} is {bnd.count()} polygons, not one box")
    site = numbers()["site_width"]
    sites = bnd.bbox().width() / round(site / ly.dbu)        # in dbu: exact for whole sites
    w = round(bnd.bbox().width() * ly.dbu, 4)
    return sites, f"prBoundary {w:g} µm wide = {sites:g} sites of {site:g} µm"


# The S-7 figures (erla.ffbench: one erla_inv_4 clock buffer driving ten copies of the submission
# at 500 MHz, Q loaded 3 fF) at tt. The three figure metrics share one bench measurement per
# submission: the tasks below in one erla.ffbench.figures.measure call.
FF_CORNER = "tt"
FF_TASKS = [("power", "d0"), ("power", "clkq"), ("search", "hold", "rise"), ("search", "hold", "fall")]
_FF: dict = {}                 # (cell, gds sha) -> the bench's figures (SI) or the FigureError text
_FF_LOCKS: dict = {}           # (cell, gds sha) -> the lock the figure rows of that layout wait on
_FF_GUARD = threading.Lock()


class FigureError(RuntimeError):
    """The S-7 bench gave no figures for the layout (a run that failed, flip-flops that did not
    capture, a hold search that found no boundary)."""


def ff_measure(cell: str, gds: Path, root: Path) -> dict:
    """The bench's figures of FF_TASKS for `gds` as `cell` at FF_CORNER: {figure: value} (SI).
    jobs=1: the tasks run one after another in this grader worker (one ngspice at a time, as
    every other metric), the power runs first; the first task that raises stops the rest."""
    from .ffbench import figures
    from .ffbench.deck import Point
    p = Point.of(FF_CORNER)
    out = figures.measure([cell], [p], jobs=1, root=root, gds={cell: gds}, only=FF_TASKS)
    return out[(cell, p.tag())]


def ff_figures(ctx: Ctx) -> dict:
    """The S-7 figures of ctx.gds (ff_measure), measured once per layout (cell, gds sha): the
    figure rows of one layout wait on one lock, the first measures, the others read. A bench that
    raised raises FigureError (naming the task that failed) for every figure row of that layout:
    the figures come from one bench, and a flip-flop that fails any of its runs gets none."""
    key = (ctx.cell, _sha(ctx.gds))
    with _FF_GUARD:
        lock = _FF_LOCKS.setdefault(key, threading.Lock())
    with lock:
        if key not in _FF:
            try:
                _FF[key] = ff_measure(ctx.cell, ctx.gds, ctx.run_dir.parent / f"ffbench_{FF_CORNER}")
            except Exception as e:     # noqa: BLE001 — kept as text: every figure row of the layout raises it
                tasks = ", ".join(" ".join(t) for t in FF_TASKS)
                _FF[key] = f"S-7 bench at {FF_CORNER} ({tasks}): {type(e).__name__}: {e}".strip()
    got = _FF[key]
    if isinstance(got, str):
        raise FigureError(got)
    return got


def _bench_text() -> str:
    from .ffbench.deck import BUFFER, pb
    b = pb()
    return f"S-7 bench: {BUFFER} driving {b['duts']:g} copies, {b['clock_mhz']:g} MHz, Q {b['q_load'] * 1e3:g} fF"


def m_clock_power_tt(ctx: Ctx) -> tuple[float, str]:
    """Clock power (µW per flip-flop) at tt: 0 % activity, D = 0 (the bench's clock_power_d0)."""
    f = ff_figures(ctx)
    uw = f["clock_power_d0"] * 1e6
    return uw, f"{FF_CORNER}: clock power {uw:.5g} µW per flip-flop (0 % activity, D = 0; {_bench_text()})"


def m_clkq_tt(ctx: Ctx) -> tuple[float, str]:
    """C-Q (ps) at tt: the worse (larger) of rise and fall, named (the bench's C-Q run, DUT 0)."""
    from .ffbench.figures import worst
    f = ff_figures(ctx)
    ps = {e: f[f"clkq_{e}"] * 1e12 for e in ("rise", "fall")}
    edge, v = worst(ps)
    return v, (f"{FF_CORNER}: C-Q rise {ps['rise']:.5g} ps, fall {ps['fall']:.5g} ps; the worse: {edge} "
               f"(C-Q run, DUT 0; {_bench_text()})")


def m_hold_time_tt(ctx: Ctx) -> tuple[float, str]:
    """Hold time (ps) at tt: the worse (larger) of the two D edges, named (the bench's hold
    searches, SPEC S-5 criterion: C-Q pushed out 10 % or Q fails to capture, to 1 ps)."""
    from .ffbench.figures import worst
    f = ff_figures(ctx)
    ps = {e: f[f"hold_{e}"] * 1e12 for e in ("rise", "fall")}
    edge, v = worst(ps)
    return v, (f"{FF_CORNER}: hold D rise {ps['rise']:.5g} ps, D fall {ps['fall']:.5g} ps; the worse: D {edge} "
               f"({_bench_text()})")


METRICS = {name[2:]: f for name, f in list(globals().items()) if name.startswith("m_") and callable(f)}


# ---------------------------------------------------------------- grading
@dataclass
class Row:
    name: str
    points: int
    metric: str
    compare: str
    limit: float
    value: float | None = None
    reference: float | None = None
    relative_to: str = ""  # "reference": the limit is a factor of the reference's value
    margin: float = 0.0    # relative rows: added to limit x reference (in the metric's unit)
    passed: bool = False
    score: int = 0
    detail: str = ""      # what the metric found (rules hit, verdict, wrong values), one fact a line
    error: str = ""       # why the value could not be measured ("" = measured)
    gate: bool = False    # a gate row: when it does not pass, the lab scores 0
    not_graded: str = ""  # why the row was not run (a gate did not pass; "" = run)

    @property
    def measured(self) -> bool:
        return not self.error and not self.not_graded


@dataclass
class Report:
    lab: int
    cell: str
    submission: str
    rows: list = field(default_factory=list)
    json: str = ""

    @property
    def gated(self) -> str:
        """Why the lab scores 0 by a gate ("" = no gate failed)."""
        return "\n".join(f"gate {r.name}: " + (f"ERROR {r.error}" if r.error else
                                                  (r.detail.splitlines() or [f"value {r.value:g}"])[0])
                         for r in self.rows if r.gate and not r.passed)

    @property
    def total(self) -> int:
        return 0 if self.gated else sum(r.score for r in self.rows)

    def row(self, name: str) -> Row:
        return next(r for r in self.rows if r.name == name)

    def table(self) -> str:
        """One line a check: value, limit, points and the first line of its detail (or error)."""
        nw = max([10] + [len(r.name) for r in self.rows])
        mw = max([20] + [len(r.metric) for r in self.rows])
        lims = [f"{r.compare} {r.limit:g}" + (" x ref" if r.relative_to else "") +
                (f" {'+' if r.margin >= 0 else '-'} {abs(r.margin):g}" if r.margin else "") for r in self.rows]
        lw = max([12] + [len(x) for x in lims])
        lines = [f"Lab {self.lab} ({self.cell}) — submission {self.submission}",
                 f"{'check':<{nw}} {'metric':<{mw}} {'value':>9} {'limit':>{lw}} {'points':>7}  detail"]
        for r, lim in zip(self.rows, lims):
            val = "error" if r.error else "-" if r.not_graded else f"{r.value:.5g}"
            why = f"ERROR {r.error}" if r.error else f"NOT GRADED: {r.not_graded}" if r.not_graded else r.detail
            why = why.splitlines()[0] if why else ""
            why = why if len(why) <= 120 else why[:119] + "…"
            pts = (" pass" if r.passed else " FAIL") + "/gate" if r.gate else f"{r.score:>3}/{r.points:<3}"
            lines.append(f"{r.name:<{nw}} {r.metric:<{mw}} {val:>9} {lim:>{lw}} {pts}  {why}")
        lines.append(f"{'total':<{nw}} {'':<{mw}} {'':>9} {'':>{lw}} {self.total:>3}/100")
        for g in self.gated.splitlines():
            lines.append(f"total 0: {g}")
        return "\n".join(lines)


_CACHE: dict = {}
_LOCKS: dict = {}              # (metric, cell, gds sha) -> the lock its measurements wait on
_GUARD = threading.Lock()


def measure(metric: str, ctx: Ctx) -> tuple[float, str]:
    """(value, detail) of `metric` on ctx.gds; raises when it cannot be measured. Measured once
    per (metric, cell, gds sha) in this process: gradings running side by side in threads (the
    rows of one grading, or several gradings that share a reference) wait on one lock per key,
    the first measures and the others read (a measurement that raised is tried again)."""
    key = (metric, ctx.cell, _sha(ctx.gds))
    with _GUARD:
        lock = _LOCKS.setdefault(key, threading.Lock())
    with lock:
        if key not in _CACHE:
            value, detail = METRICS[metric](ctx)
            _CACHE[key] = (float(value), detail)
        return _CACHE[key]


def _error(e: Exception) -> str:
    if os.environ.get("ERLA_DEBUG"):
        traceback.print_exc()
    return f"{type(e).__name__}: {e}".strip()


def grade(lab_dir: Path, sub: Path | None = None, run_dir: Path | None = None,
          jobs: int | None = None, cell: str | None = None) -> Report:
    """Score `sub` (default: the lab's reference) as the lab's cell `cell` (default: its first)."""
    from .char import jobs_default
    lab_dir = Path(lab_dir)
    rb = rubric(lab_dir)
    cell = lab_cell(rb, cell)
    run_dir = Path(run_dir) if run_dir else build_dir() / "grade" / lab_dir.name / cell
    run_dir.mkdir(parents=True, exist_ok=True)
    sub = Path(sub) if sub else lab_dir / rb["reference"]
    rep = Report(rb["lab"], cell, str(sub))
    try:
        gds = as_gds(sub, cell, run_dir / "submission")
    except Exception as e:       # noqa: BLE001 — a submission that does not build: every row an error
        why = f"submission does not build: {_error(e)}"
        rep.rows = [_row(c, error=why) for c in rb["check"]]
        return _finish(rep, run_dir)
    ref_gds = as_gds(lab_dir / rb["reference"], cell, run_dir / "reference")
    sub_dir = run_dir / ("sub_" + _sha(gds))

    def one(c: dict) -> Row:
        return check(c, cell, gds, sub_dir / c["name"], ref_gds, run_dir / "ref" / c["name"])

    gates = {c["name"]: one(c) for c in rb["check"] if c.get("gate")}       # first, and cheap
    shut = [r for r in gates.values() if not r.passed]
    if shut:
        why = "; ".join(_gate_reason(r) for r in shut)
        rows = {c["name"]: _row(c, not_graded=why) for c in rb["check"] if not c.get("gate")}
    else:
        rest = [c for c in rb["check"] if not c.get("gate")]
        with ThreadPoolExecutor(max_workers=jobs or jobs_default()) as ex:
            rows = dict(zip([c["name"] for c in rest], ex.map(one, rest)))
    rep.rows = [gates.get(c["name"]) or rows[c["name"]] for c in rb["check"]]
    return _finish(rep, run_dir)


def _gate_reason(r: Row) -> str:
    """Why the gate row `r` stops the grading, for the rows not graded."""
    if r.error:
        return f"the {r.name} gate could not run ({r.error}): a gate that cannot run fails"
    names = re.findall(r"^copy of (kit cell \S+) ", r.detail, re.M) if r.metric == "kit_copies" else []
    if names:
        return f"the submission is a copy of {', '.join(names)} ({r.name} gate): the lab scores 0"
    first = (r.detail.splitlines() or [f"value {r.value:g}"])[0]
    return f"the {r.name} gate did not pass ({first}): the lab scores 0"


def _row(c: dict, **kw) -> Row:
    return Row(c["name"], c["points"], c["metric"], c["compare"], float(c["limit"]),
               relative_to=c.get("relative_to", ""), margin=float(c.get("margin", 0.0)),
               gate=bool(c.get("gate", False)), **kw)


def check(c: dict, cell: str, gds: Path, sub_dir: Path, ref_gds: Path, ref_dir: Path) -> Row:
    """One rubric check `c` scored on the submission `gds` (its metric run in sub_dir), a check
    relative to the reference also measuring `ref_gds` (in ref_dir): the generic checker."""
    r = _row(c)
    try:
        r.value, r.detail = measure(c["metric"], Ctx(cell, Path(gds), Path(sub_dir)))
    except Exception as e:   # noqa: BLE001 — not measured: an error row, 0 points, never a pass
        r.error = _error(e)
        return r
    if r.relative_to == "reference":
        try:
            r.reference, _ = measure(c["metric"], Ctx(cell, Path(ref_gds), Path(ref_dir)))
        except Exception as e:   # noqa: BLE001
            r.error = "reference: " + _error(e)
            return r
    limit = limit_of(c, r.reference)
    if r.relative_to == "reference":
        plus = f" {'+' if r.margin >= 0 else '-'} margin {abs(r.margin):g}" if r.margin else ""
        r.detail += f"\nlimit {r.limit:g} × reference {r.reference:.5g}{plus} = {limit:.5g}"
    r.passed = passes(r.value, r.compare, limit)
    r.score = r.points if r.passed else 0
    return r


def _finish(rep: Report, run_dir: Path) -> Report:
    """Write the JSON report and keep the report for the printed table."""
    out = run_dir / "report.json"
    checks = [{**asdict(r), "measured": r.measured} for r in rep.rows]
    out.write_text(json.dumps({"lab": rep.lab, "cell": rep.cell, "submission": rep.submission,
                               "total": rep.total, "gated": rep.gated, "checks": checks},
                              indent=2, ensure_ascii=False))
    rep.json = str(out)
    LAST_REPORTS.append(rep)
    return rep


def load_report(path: Path) -> Report:
    """A report read back from its JSON file (what _finish wrote): the same rows, total and table.
    A file that is not such a report raises."""
    data = json.loads(Path(path).read_text())
    names = {f.name for f in fields(Row)}
    rows = [Row(**{k: v for k, v in c.items() if k in names}) for c in data["checks"]]
    rep = Report(data["lab"], data["cell"], data["submission"], rows, str(path))
    if rep.total != data["total"] or rep.gated != data["gated"]:
        raise ValueError(f"{path}: total {data['total']} / gate {data['gated']!r} do not follow from its rows")
    return rep


def lab_dir(n: int) -> Path:
    found = sorted((ROOT / "labs").glob(f"lab{n}_*"))
    if not found:
        raise ValueError(f"no lab {n} under labs/")
    return found[0]
