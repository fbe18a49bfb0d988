"""The lab graders are graded (SPEC S-9, issue 2 item 12, issue 5 items 2 and 5, issue 6 items 5
and 6): lab 1 grades both its cells, lab 2 the flip-flop erla_tgff_1; each cell's reference scores
100; each starting cell is legal but incomplete; every damaged copy of
tests/cases/damaged_layout.toml loses the points of the checks (of its cell's lab) that must catch
it, and each of those rows was measured and names the fault (a crash, a missing tool or an empty
result is an error row, never a catch); the generic comparison fails just past each limit on each
side, and lab 2's width gate passes a copy 22 sites wide and fails one 23 sites wide."""
from __future__ import annotations

import json
import subprocess

import pytest

from erla import build, char, damage, grade
from erla.spec import ROOT, spec

LAB1 = grade.lab_dir(1)
LAB2 = grade.lab_dir(2)
LABS = [LAB1, LAB2]
LAB_OF = {c: lab for lab in LABS for c in grade.rubric(lab)["cells"]}     # cell -> its lab
GRADED = [c for c, r in damage.recipes().items() if r.get("reason")]
WIDTH_CASES = [c for c, r in damage.recipes().items() if r["op"] == "reframe"]


def caught(row: grade.Row, reason: str) -> bool:
    """A grader row catches a damaged copy only when it was measured (no error), lost its
    points and its detail names the fault."""
    return row.measured and row.score == 0 and damage.reported(row.detail, reason)


def report_json(rep: grade.Report) -> dict:
    with open(rep.json) as f:
        return json.load(f)


@pytest.mark.parametrize("lab, cells", [(LAB1, ["erla_inv_1", "erla_inv_4"]), (LAB2, ["erla_tgff_1"])],
                         ids=["lab1", "lab2"])
def test_rubric_is_data_adding_to_100(lab, cells):
    r = grade.rubric(lab)
    assert sum(c["points"] for c in r["check"]) == 100
    assert all(c["metric"] in grade.METRICS and c["compare"] in grade.COMPARE for c in r["check"])
    assert r["cells"] == cells and set(cells) <= set(build.cell_names())
    assert r["cells"] == spec()["labs"][f"lab{r['lab']}"]["cells"]         # SPEC S-2 (test_spec.py)
    assert sorted(r["student"]) == sorted(cells)
    assert all((lab / r["student"][c]).is_file() for c in cells)


def test_lab2_rubric_rows():
    """Lab 2 (SPEC S-2): sign-off, function at both corners, hold with CLK stopped, width gate
    at most 22 sites (the limit is the rubric's)."""
    r = {c["name"]: c for c in grade.rubric(LAB2)["check"]}
    assert list(r) == ["template", "drc", "abutment", "lvs", "function_tt", "function_slow", "hold", "width"]
    assert (r["width"]["metric"], r["width"]["compare"]) == ("width_sites", "<=")
    assert r["width"]["limit"] == spec()["labs"]["lab2"]["max_sites"] == 22      # SPEC S-2 (test_spec.py)


def test_unknown_cell_is_refused():
    with pytest.raises(ValueError, match="has no cell erla_inv_9"):
        grade.grade(LAB1, cell="erla_inv_9")


@pytest.mark.parametrize("cell, load", [("erla_inv_1", 0.0234), ("erla_inv_4", 0.0936)])
def test_delay_is_timed_at_the_cells_figure_point(cell, load):
    """SPEC S-5: the figure load x drive (drive 4: 0.0936 pF), the figure slew 0.0966 ns."""
    assert char.figure_point(cell) == (0.0966, load)


@pytest.mark.parametrize("cell", list(LAB_OF))
def test_reference_scores_100(run_root, cell):
    rep = grade.grade(LAB_OF[cell], cell=cell, run_dir=run_root / "grade_ref" / cell)
    assert rep.cell == cell and rep.total == 100, rep.table()
    assert all(r.measured for r in rep.rows), rep.table()
    if LAB_OF[cell] == LAB1:
        slew, load = char.figure_point(cell)
        assert rep.row("delay").detail.startswith(f"at ({slew:g} ns, {load:g} pF): "), rep.row("delay").detail
    else:
        sites = build.generator(cell).SITES
        assert rep.row("width").value == sites and f"= {sites:g} sites" in rep.row("width").detail
    data = report_json(rep)
    assert data["cell"] == cell and data["total"] == 100 and len(data["checks"]) == len(rep.rows)
    assert all(c["measured"] and c["error"] == "" for c in data["checks"])


@pytest.mark.parametrize("cell", list(LAB_OF))
def test_starting_cell_is_legal_but_incomplete(run_root, cell):
    lab = LAB_OF[cell]
    student = lab / grade.rubric(lab)["student"][cell]
    rep = grade.grade(lab, student, cell=cell, run_dir=run_root / "grade_student" / cell)
    for check in ("template", "drc", "abutment"):
        assert rep.row(check).measured and rep.row(check).passed, rep.table()
    lvs = rep.row("lvs")
    assert lvs.measured and not lvs.passed and "Netlists don't match" in lvs.detail, rep.table()
    assert rep.total < 100, rep.table()


@pytest.mark.parametrize("case", GRADED)
def test_damaged_copy_loses_points(run_root, case):
    """Each row named in the case's `reason` was measured, scored 0 and names the fault; the
    rows of `grader_errors` are error rows (0 points, no catch); every other row was measured."""
    rec = damage.recipes()[case]
    gds = damage.make(case, run_root / "grade_damaged" / f"{case}.gds")
    rep = grade.grade(LAB_OF[rec["cell"]], gds, cell=rec["cell"], run_dir=run_root / f"grade_{case}")
    errors = rec.get("grader_errors", [])
    assert set(rec["reason"]) | set(errors) <= {r.name for r in rep.rows}, "reason names no row of the lab"
    for row in rep.rows:
        if row.name in rec["reason"]:
            assert caught(row, rec["reason"][row.name]), \
                f"{row.name} did not name {rec['reason'][row.name]!r}:\n{row.detail}\n{row.error}\n{rep.table()}"
        elif row.name in errors:
            assert not row.measured and row.score == 0 and not row.passed, rep.table()
        else:
            assert row.measured, f"{row.name}: {row.error}\n{rep.table()}"
    assert rep.total < 100
    data = report_json(rep)
    assert [(c["name"], c["measured"], c["detail"], c["error"]) for c in data["checks"]] == \
        [(r.name, r.measured, r.detail, r.error) for r in rep.rows]


def test_width_cases_sit_on_both_sides_of_the_limit():
    limit = next(c["limit"] for c in grade.rubric(LAB2)["check"] if c["name"] == "width")
    assert sorted(damage.recipes()[c]["sites"] for c in WIDTH_CASES) == [limit, limit + 1]


@pytest.mark.parametrize("case", WIDTH_CASES)
def test_width_gate_just_past(run_root, case):
    """Lab 2's width gate on the reference redrawn in a wider template (devices and wiring in
    place, DRC and LVS clean: tests/test_signoff.py): 22 sites pass, 23 fail, by the generic
    comparison with the rubric's limit; the width is measured from the prBoundary."""
    rec = damage.recipes()[case]
    row = next(c for c in grade.rubric(LAB2)["check"] if c["name"] == "width")
    gds = damage.make(case, run_root / "grade_width" / f"{case}.gds")
    value, detail = grade.measure(row["metric"], grade.Ctx(rec["cell"], gds, run_root / "grade_width" / case))
    assert value == rec["sites"] and f"= {rec['sites']} sites" in detail, detail
    assert grade.passes(value, row["compare"], row["limit"]) == (rec["sites"] <= row["limit"])
    assert grade.measure("template_problems", grade.Ctx(rec["cell"], gds, run_root / "grade_width" / case))[0] == 0


def test_metric_that_crashes_is_an_error_row_not_a_catch(run_root, monkeypatch):
    """A metric that raises (here LVS, as if its tool were missing) gives an error row: no
    value, 0 points, not a pass, and not a catch of the damaged copy LVS must catch."""
    case = "labels_swapped"

    def crash(ctx):
        raise FileNotFoundError("run_lvs.py: no such file (the LVS tool is missing)")

    monkeypatch.setitem(grade.METRICS, "lvs_match", crash)
    # forget earlier LVS measurements (the cache would answer without calling the metric)
    monkeypatch.setattr(grade, "_CACHE", {k: v for k, v in grade._CACHE.items() if k[0] != "lvs_match"})
    gds = damage.make(case, run_root / "grade_crash" / f"{case}.gds")
    rep = grade.grade(LAB1, gds, run_dir=run_root / "grade_crash")
    row = rep.row("lvs")
    assert not row.measured and "FileNotFoundError" in row.error and "tool is missing" in row.error
    assert row.value is None and not row.passed and row.score == 0
    assert not caught(row, damage.recipes()[case]["reason"]["lvs"])
    assert "ERROR FileNotFoundError" in rep.table()
    lvs = next(c for c in report_json(rep)["checks"] if c["name"] == "lvs")
    assert lvs["measured"] is False and "tool is missing" in lvs["error"]


@pytest.mark.parametrize("compare, limit, ok, bad", [
    ("==", 0, 0, 1),
    ("<=", 1.10, 1.10, 1.10 * 1.011),
    (">=", 1.0, 1.0, 1.0 * 0.989),
    ("<", 2.0, 1.99, 2.0),
    (">", 2.0, 2.01, 2.0),
])
def test_generic_comparison_fails_just_past_its_limit(compare, limit, ok, bad):
    assert grade.passes(ok, compare, limit)
    assert not grade.passes(bad, compare, limit)


def test_submission_that_does_not_build_scores_0(run_root, tmp_path):
    """A submission that does not build scores 0: every row is an error row saying so."""
    bad = tmp_path / "broken.py"
    bad.write_text("def build(ly, name):\n    raise RuntimeError('unfinished')\n")
    rep = grade.grade(LAB1, bad, run_dir=run_root / "grade_broken")
    assert rep.total == 0
    for row in rep.rows:
        assert not row.measured and row.score == 0, rep.table()
        assert "submission does not build" in row.error and "unfinished" in row.error, row.error
    data = json.loads((run_root / "grade_broken" / "report.json").read_text())
    assert data["total"] == 0 and not any(c["measured"] for c in data["checks"])


def make_grade(*args: str, lab: int = 1) -> subprocess.CompletedProcess:
    return subprocess.run(["make", "-s", "grade", f"LAB={lab}", *args], cwd=ROOT, capture_output=True,
                          text=True, timeout=900)


def test_make_grade_prints_the_score_table(run_root):
    """`make grade LAB=1 [CELL=…] SUB=…` runs the pytest grader: a table with points per check,
    the total and the JSON report; a damaged submission makes it exit non-zero."""
    p = make_grade()
    assert p.returncode == 0, p.stdout[-3000:]
    assert "(erla_inv_1)" in p.stdout and "100/100" in p.stdout and "JSON report" in p.stdout, p.stdout[-3000:]
    bad = damage.make("labels_swapped", run_root / "make_grade" / "erla_inv_1.gds")
    p = make_grade(f"SUB={bad}")
    assert p.returncode != 0 and "100/100" not in p.stdout, p.stdout[-3000:]
    assert "Netlists don't match" in p.stdout, p.stdout[-3000:]


def test_make_grade_passes_the_cell(run_root):
    p = make_grade("CELL=erla_inv_4")
    assert p.returncode == 0, p.stdout[-3000:]
    assert "(erla_inv_4)" in p.stdout and "100/100" in p.stdout and "0.0936 pF" in p.stdout, p.stdout[-3000:]
    bad = damage.make("inv4_only_contact_removed", run_root / "make_grade" / "erla_inv_4.gds")
    p = make_grade("CELL=erla_inv_4", f"SUB={bad}")
    assert p.returncode != 0 and "(erla_inv_4)" in p.stdout and "100/100" not in p.stdout, p.stdout[-3000:]
    p = make_grade("CELL=erla_inv_9")
    assert p.returncode != 0 and "has no cell erla_inv_9" in p.stdout + p.stderr, p.stdout[-3000:]


def test_make_grade_lab2(run_root):
    """`make grade LAB=2` picks labs/lab2_tgff: the reference scores 100; D and CLK swapped make
    it exit non-zero, naming the LVS verdict."""
    p = make_grade(lab=2)
    assert p.returncode == 0, p.stdout[-3000:]
    assert "Lab 2 (erla_tgff_1)" in p.stdout and "100/100" in p.stdout and "JSON report" in p.stdout, p.stdout[-3000:]
    bad = damage.make("tgff_d_clk_swapped", run_root / "make_grade" / "erla_tgff_1.gds")
    p = make_grade(f"SUB={bad}", lab=2)
    assert p.returncode != 0 and "(erla_tgff_1)" in p.stdout and "100/100" not in p.stdout, p.stdout[-3000:]
    assert "Netlists don't match" in p.stdout, p.stdout[-3000:]
