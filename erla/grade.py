"""Lab graders as data: a rubric (labs/<lab>/rubric.toml) lists checks as (metric, comparison,
limit, points); one generic checker scores a submission against it.

A submission is a GDS file holding the lab's cell, or a Python generator module with
``build(layout, name)``. Each metric is a function of the submission; a metric that raises
scores 0 and the report says why. The report is a printed table and a JSON file.
"""
from __future__ import annotations

import hashlib
import importlib.util
import json
import operator
import os
import tomllib
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import klayout.db as db

from . import arrays, build, drc, lvs, template
from .geom import new_layout, write_gds
from .spec import ROOT, build_dir, conventions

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
    return r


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


def m_cell_present(ctx: Ctx) -> float:
    ly = db.Layout()
    ly.read(str(ctx.gds))
    return 1.0 if ly.cell(ctx.cell) is not None else 0.0


def m_template_problems(ctx: Ctx) -> float:
    ly = db.Layout()
    ly.read(str(ctx.gds))
    c = ly.cell(ctx.cell)
    if c is None:
        raise ValueError(f"no cell {ctx.cell} in the submission")
    return float(len(template.check(c)))


def m_drc_violations(ctx: Ctx) -> float:
    return float(drc.run(ctx.gds, ctx.run_dir / "drc", ctx.cell).violations)


def m_abut_drc_violations(ctx: Ctx) -> float:
    gds, top = arrays.build_array([ctx.cell], out=ctx.run_dir / "abut.gds", top=f"{ctx.cell}_abut",
                                  sources={ctx.cell: ctx.gds})
    return float(drc.run(gds, ctx.run_dir / "drc_abut", top).violations)


def m_lvs_match(ctx: Ctx) -> float:
    return 1.0 if lvs.run(ctx.gds, build.schematic(ctx.cell), ctx.run_dir / "lvs", ctx.cell).clean else 0.0


def m_function_errors(ctx: Ctx) -> float:
    """Mismatches between the extracted cell in ngspice and the Verilog model, all corners."""
    from . import funcsim
    from .spec import corners
    n = 0
    for c in corners():
        r = funcsim.run(ctx.cell, c, gds=ctx.gds, run_dir=ctx.run_dir / f"func_{c}")
        n += len(r.problems)
    return float(n)


def m_delay_tt(ctx: Ctx) -> float:
    """Worst of cell_rise and cell_fall (ns) at the figure point, tt, Magic ngspice() extraction."""
    from . import char
    conv = conventions()
    pt = (conv["figure_slew"], conv["figure_load"])
    data = char.characterize(ctx.cell, ctx.gds, ["tt"], char.Options(jobs=2, points=[pt], leakage=False),
                             run_root=ctx.run_dir / "char")
    lib = data["tt"]
    i, j = lib["slews"].index(pt[0]), lib["loads"].index(pt[1])
    out = [p for p in lib["cells"][ctx.cell]["pins"].values() if p["direction"] == "output"]
    tabs = [t["tables"] for p in out for t in p["timing"]]
    return max(max(t["cell_rise"][i][j], t["cell_fall"][i][j]) for t in tabs)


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
    passed: bool = False
    score: int = 0
    detail: str = ""


@dataclass
class Report:
    lab: int
    cell: str
    submission: str
    rows: list = field(default_factory=list)
    json: str = ""

    @property
    def total(self) -> int:
        return sum(r.score for r in self.rows)

    def row(self, name: str) -> Row:
        return next(r for r in self.rows if r.name == name)

    def table(self) -> str:
        lines = [f"Lab {self.lab} ({self.cell}) — submission {self.submission}",
                 f"{'check':<12} {'metric':<22} {'value':>10} {'limit':>12} {'points':>7}"]
        for r in self.rows:
            lim = f"{r.compare} {r.limit:g}" + ("" if r.reference is None else " x ref")
            val = "error" if r.value is None else f"{r.value:.5g}"
            lines.append(f"{r.name:<12} {r.metric:<22} {val:>10} {lim:>12} {r.score:>3}/{r.points:<3}")
        lines.append(f"{'total':<12} {'':<22} {'':>10} {'':>12} {self.total:>3}/100")
        return "\n".join(lines)


_CACHE: dict = {}


def measure(metric: str, ctx: Ctx) -> float:
    key = (metric, ctx.cell, _sha(ctx.gds))
    if key not in _CACHE:
        _CACHE[key] = METRICS[metric](ctx)
    return _CACHE[key]


def grade(lab_dir: Path, sub: Path | None = None, run_dir: Path | None = None, jobs: int = 4) -> Report:
    """Score `sub` (default: the lab's reference) against the lab's rubric."""
    lab_dir = Path(lab_dir)
    rb = rubric(lab_dir)
    cell = rb["cell"]
    run_dir = Path(run_dir) if run_dir else build_dir() / "grade" / lab_dir.name
    run_dir.mkdir(parents=True, exist_ok=True)
    sub = Path(sub) if sub else lab_dir / rb["reference"]
    rep = Report(rb["lab"], cell, str(sub))
    try:
        gds = as_gds(sub, cell, run_dir / "submission")
    except Exception as e:       # noqa: BLE001 — a submission that does not build scores 0
        rep.rows = [Row(c["name"], c["points"], c["metric"], c["compare"], c["limit"],
                        detail=f"submission does not build: {e}") for c in rb["check"]]
        return _finish(rep, run_dir)
    ref_gds = as_gds(lab_dir / rb["reference"], cell, run_dir / "reference")
    sub_dir = run_dir / ("sub_" + _sha(gds))

    def one(c: dict) -> Row:
        r = Row(c["name"], c["points"], c["metric"], c["compare"], float(c["limit"]))
        try:
            r.value = measure(c["metric"], Ctx(cell, gds, sub_dir / c["name"]))
            limit = r.limit
            if c.get("relative_to") == "reference":
                r.reference = measure(c["metric"], Ctx(cell, ref_gds, run_dir / "ref" / c["name"]))
                limit = r.limit * r.reference
                r.detail = f"limit {r.limit:g} × reference {r.reference:.5g} = {limit:.5g}"
            r.passed = passes(r.value, r.compare, limit)
        except Exception as e:   # noqa: BLE001 — a metric that cannot be measured scores 0
            r.detail = f"{type(e).__name__}: {e}"
            if os.environ.get("ERLA_DEBUG"):
                traceback.print_exc()
        r.score = r.points if r.passed else 0
        return r

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        rep.rows = list(ex.map(one, rb["check"]))
    return _finish(rep, run_dir)


def _finish(rep: Report, run_dir: Path) -> Report:
    """Write the JSON report and keep the report for the printed table."""
    out = run_dir / "report.json"
    out.write_text(json.dumps({"lab": rep.lab, "cell": rep.cell, "submission": rep.submission,
                               "total": rep.total, "checks": [asdict(r) for r in rep.rows]}, indent=2))
    rep.json = str(out)
    LAST_REPORTS.append(rep)
    return rep


def lab_dir(n: int) -> Path:
    found = sorted((ROOT / "labs").glob(f"lab{n}_*"))
    if not found:
        raise ValueError(f"no lab {n} under labs/")
    return found[0]
