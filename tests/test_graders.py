"""The lab graders are graded (SPEC S-9, issue 2 item 12): the reference scores 100; the
starting cell and every damaged copy of tests/cases/damaged_layout.toml lose the points of the
checks that must catch them; the generic comparison fails just past each limit on each side."""
from __future__ import annotations

import json

import pytest

from erla import damage, grade


@pytest.fixture(scope="module")
def lab1():
    return grade.lab_dir(1)


def test_rubric_is_data_adding_to_100(lab1):
    r = grade.rubric(lab1)
    assert sum(c["points"] for c in r["check"]) == 100
    assert all(c["metric"] in grade.METRICS and c["compare"] in grade.COMPARE for c in r["check"])


def test_reference_scores_100(lab1, run_root):
    rep = grade.grade(lab1, run_dir=run_root / "grade_ref")
    assert rep.total == 100, rep.table()
    data = json.loads((run_root / "grade_ref" / "report.json").read_text())
    assert data["total"] == 100 and len(data["checks"]) == len(rep.rows)


def test_starting_cell_is_legal_but_incomplete(lab1, run_root):
    rep = grade.grade(lab1, lab1 / "student.py", run_dir=run_root / "grade_student")
    assert rep.row("drc").passed and rep.row("template").passed, rep.table()
    assert not rep.row("lvs").passed and rep.total < 100, rep.table()


@pytest.mark.parametrize("case", [c for c, r in damage.recipes().items() if r.get("grader_loses")])
def test_damaged_copy_loses_points(lab1, run_root, case):
    gds = damage.make(case, run_root / "grade_damaged" / f"{case}.gds")
    rep = grade.grade(lab1, gds, run_dir=run_root / f"grade_{case}")
    for check in damage.recipes()[case]["grader_loses"]:
        assert rep.row(check).score == 0, rep.table()
    assert rep.total < 100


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


def test_submission_that_does_not_build_scores_0(lab1, run_root, tmp_path):
    bad = tmp_path / "broken.py"
    bad.write_text("def build(ly, name):\n    raise RuntimeError('unfinished')\n")
    rep = grade.grade(lab1, bad, run_dir=run_root / "grade_broken")
    assert rep.total == 0
    assert json.loads((run_root / "grade_broken" / "report.json").read_text())["total"] == 0


def test_make_grade_prints_the_score_table(lab1, run_root):
    """`make grade LAB=1 SUB=…` runs the pytest grader: a table with points per check, the total
    and the JSON report; a damaged submission makes it exit non-zero."""
    import subprocess
    from erla.spec import ROOT
    p = subprocess.run(["make", "-s", "grade", "LAB=1"], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert p.returncode == 0, p.stdout[-3000:]
    assert "total" in p.stdout and "100/100" in p.stdout and "JSON report" in p.stdout, p.stdout[-3000:]
    bad = damage.make("labels_swapped", run_root / "make_grade" / "erla_inv_1.gds")
    p = subprocess.run(["make", "-s", "grade", "LAB=1", f"SUB={bad}"], cwd=ROOT, capture_output=True,
                       text=True, timeout=900)
    assert p.returncode != 0 and "100/100" not in p.stdout, p.stdout[-3000:]
