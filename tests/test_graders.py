"""The lab graders are graded (SPEC S-9, issue 2 item 12, issue 5 items 2 and 5, issue 6 items 5
and 6): lab 1 grades both its cells, lab 2 the flip-flop erla_tgff_1; each cell's reference scores
100; each starting cell is legal but incomplete; every damaged copy of
tests/cases/damaged_layout.toml loses the points of the checks (of its cell's lab) that must catch
it, and each of those rows was measured and names the fault (a crash, a missing tool or an empty
result is an error row, never a catch); the generic comparison fails just past each limit on each
side, and lab 2's width gate passes a copy 22 sites wide and fails one 23 sites wide. Lab 2's
figure rows (issue 8 item 6: clock power, C-Q and hold at tt from the S-7 bench, against the
reference; tests/cases/lab2_figures.toml): the reference's are measured and named, each broken
copy's are error rows naming the bench run that failed, the copy one site too wide passes them,
and each passes just inside and fails just outside its limit with figures planted in its input.
The originality gate (issue 13 item 2; SPEC S-1, S-6.6): each lab's rubric has it; a kit cell
copied under the lab's cell name (tests/cases/kit_copies.toml: as it is, pins moved onto the
tracks, an extra Metal1 bar, a kit flip-flop as erla_tgff_1) scores 0 on the whole lab with the
kit cell named, no other row run, each saying it was not graded and why (table and JSON), also
through `make grade`; a gate that cannot run zeroes the lab the same way. The issue 33 case
(c-abut-array, its [copy]): a copy clean alone loses exactly the abutment row, which names the
case's rule (the grader's array is read back and checked before its DRC: tests/test_arrays.py)."""
from __future__ import annotations

import json
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import damage
import kit_copies
import shared_cases
from erla import build, char, grade, original
from erla.char import calib, jobs_default
from erla.spec import ROOT, spec

LAB1 = grade.lab_dir(1)
LAB2 = grade.lab_dir(2)
LABS = [LAB1, LAB2]
LAB_OF = {c: lab for lab in LABS for c in grade.rubric(lab)["cells"]}     # cell -> its lab
GRADED = [c for c, r in damage.recipes().items() if r.get("reason")]
WIDTH_CASES = [c for c, r in damage.recipes().items() if r["op"] == "reframe"]
with open(ROOT / "tests" / "cases" / "lab2_figures.toml", "rb") as _f:
    FIGURES = tomllib.load(_f)              # lab 2's figure rows on the copies, and the planted figures
FIGURE_ROWS = ["clock_power", "clkq", "hold_time"]
KIT_COPIES = kit_copies.recipes()
KIT_COPY_CASES = [c for c, r in KIT_COPIES.items() if "ops" in r]
NEAREST_KIT_CELL = {"erla_inv_1": "sg13g2_inv_1", "erla_inv_4": "sg13g2_inv_4", "erla_tgff_1": "sg13g2_buf_16"}


def caught(row: grade.Row, reason: str) -> bool:
    """A grader row catches a damaged copy only when it was measured (no error), lost its
    points and its detail names the fault."""
    return row.measured and row.score == 0 and damage.reported(row.detail, reason)


def report_json(rep: grade.Report) -> dict:
    with open(rep.json) as f:
        return json.load(f)


def make_grade(*args: str, lab: int = 1) -> subprocess.CompletedProcess:
    return subprocess.run(["make", "-s", "grade", f"LAB={lab}", *args], cwd=ROOT, capture_output=True,
                          text=True, timeout=1800)


# The gradings made through `make grade` (the CLI a student runs): each cell's reference and one
# damaged copy per cell. The tests of the CLI read its output; the reference and damaged-copy
# tests read the same grading back from the JSON report the CLI wrote (grade.load_report), so
# each of these submissions is graded once, through the CLI, and checked both ways.
CLI_REFS = list(LAB_OF)
CLI_COPIES = {"erla_inv_1": "labels_swapped", "erla_inv_4": "inv4_only_contact_removed",
              "erla_tgff_1": "tgff_d_clk_swapped"}


def _cli_grade(root: Path, cell: str, case: str | None):
    """`make grade` of the cell's reference (case None) or of a damaged copy; (process, its report read back)."""
    lab = grade.rubric(LAB_OF[cell])["lab"]
    first = grade.rubric(LAB_OF[cell])["cells"][0]
    args = [] if cell == first else [f"CELL={cell}"]      # the lab's first cell: the default
    if case:
        args.append(f"SUB={damage.make(case, root / case / f'{cell}.gds')}")
    p = make_grade(*args, lab=lab)
    m = re.findall(r"(?m)^JSON report: (\S+)$", p.stdout)
    assert len(m) == 1, f"make grade {' '.join(args)}: no JSON report line\n{p.stdout[-3000:]}\n{p.stderr[-2000:]}"
    kept = root / f"{cell}_{case or 'reference'}.json"      # the CLI's path is the cell's, reused
    kept.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(m[0], kept)
    return p, grade.load_report(kept)


def _cli_pair(root: Path, cell: str) -> dict:
    """The cell's reference, then its CLI copy, through `make grade`, one after the other: the CLI
    grades a cell in one folder (build/grade/<lab>/<cell>), so two of its runs must not overlap.
    {None: (process, report), case: (process, report)}."""
    return {case: _cli_grade(root, cell, case) for case in (None, CLI_COPIES[cell])}


def _graded_copy(run_root: Path, case: str) -> grade.Report:
    rec = damage.recipes()[case]
    gds = damage.make(case, run_root / "grade_damaged" / f"{case}.gds")
    return grade.grade(LAB_OF[rec["cell"]], gds, cell=rec["cell"], run_dir=run_root / f"grade_{case}")


def _graded_student(run_root: Path, cell: str) -> grade.Report:
    lab = LAB_OF[cell]
    return grade.grade(lab, lab / grade.rubric(lab)["student"][cell], cell=cell, run_dir=run_root / "grade_student" / cell)


# The issue 33 case (c-abut-array, part [copy]): a copy caught only by abutment, graded by its
# cell's lab as `make grade` grades it (grade.grade, the labs' entry point), in the pool below.
ABUT_CASE = shared_cases.load("c-abut-array")


def _graded_abut_copy(run_root: Path, name: str) -> grade.Report:
    rec = ABUT_CASE["copy"][name]
    gds = damage.make(name, run_root / "grade_abut_case" / name / f"{rec['cell']}.gds", rec=shared_cases.box_copy(rec))
    return grade.grade(LAB_OF[rec["cell"]], gds, cell=rec["cell"], run_dir=run_root / f"grade_abut_case_{name}")


@pytest.fixture(scope="module")
def gradings(run_root):
    """Every grading of a submission in this file, started at once in a pool of ERLA_JOBS threads,
    lab 2's first (the flip-flop's figure rows take longest): {key: Future}. ("cli", cell):
    `make grade` of the reference and then of the cell's CLI copy, {None | case: (process, report)};
    ("student", cell) and ("damaged", case): grade.grade in this process, the report. Gradings of
    one cell in threads measure its reference once (grade.measure waits per metric and layout).
    Each test judges its own grading alone. The tests that change the grader's metrics for
    themselves wait for every grading first (fixture ``settled``)."""
    order = sorted(LAB_OF, key=lambda c: LAB_OF[c] != LAB2)
    todo = []
    for cell in order:
        todo.append((("cli", cell), _cli_pair, (run_root / "cli_grades", cell)))
        todo += [(("damaged", c), _graded_copy, (run_root, c)) for c in GRADED
                 if damage.recipes()[c]["cell"] == cell and CLI_COPIES.get(cell) != c]
        todo.append((("student", cell), _graded_student, (run_root, cell)))
    todo += [(("abut_case", name), _graded_abut_copy, (run_root, name)) for name in sorted(ABUT_CASE["copy"])]
    ex = ThreadPoolExecutor(max_workers=max(1, jobs_default()))
    f = {key: ex.submit(fn, *args) for key, fn, args in todo}
    _RUNNING.extend(f.values())
    yield f
    ex.shutdown(wait=True, cancel_futures=True)


_RUNNING: list = []             # the futures of the pool, once started


@pytest.fixture
def settled():
    """Every grading the pool started has ended (for a test that monkeypatches the grader's
    module, which the pool's threads use too)."""
    for fut in _RUNNING:
        fut.exception()


@pytest.fixture(scope="module")
def cli(gradings) -> dict:
    """{(cell, None | damaged case): (the `make grade` process, its report read back)}."""
    return {(cell, case): got for cell in CLI_REFS for case, got in gradings[("cli", cell)].result().items()}


def test_report_reads_back(tmp_path):
    """grade.load_report gives the rows, total and gate of the JSON; a total that does not follow
    from the rows is refused."""
    rows = [grade.Row("a", 60, "m", "==", 0, value=0.0, passed=True, score=60),
            grade.Row("b", 40, "m", "==", 0, value=1.0, passed=False, score=0, detail="x")]
    rep = grade.Report(1, "erla_inv_1", "s.gds", rows)
    grade._finish(rep, tmp_path)
    back = grade.load_report(Path(rep.json))
    assert back.rows == rep.rows and back.total == 60 and back.table() == rep.table()
    data = json.loads(Path(rep.json).read_text())
    data["total"] = 100
    (tmp_path / "bad.json").write_text(json.dumps(data))
    with pytest.raises(ValueError, match="do not follow from its rows"):
        grade.load_report(tmp_path / "bad.json")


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
    # the originality gate (SPEC S-1, S-6.6): first, 0 points of its own, the lab's only gate
    gate = r["check"][0]
    assert (gate["name"], gate["metric"], gate["compare"], gate["limit"], gate["points"], gate["gate"]) == \
        ("originality", "kit_copies", "==", 0, 0, True)
    assert [c["name"] for c in r["check"] if c.get("gate")] == ["originality"]


@pytest.mark.parametrize("bad, why", [
    ("originality", "no originality gate"),
    ("points", "a gate has 0 points"),
], ids=["no-gate", "gate-with-points"])
def test_rubric_without_the_originality_gate_is_refused(tmp_path, bad, why):
    """A rubric without the originality gate, or with a gate worth points, is refused."""
    text = (LAB1 / "rubric.toml").read_text()
    gate = 'metric = "kit_copies"            # the number of kit cells the submission is a copy of, each named\n'
    assert gate in text and "gate = true\npoints = 0\n" in text
    if bad == "originality":
        text = text.replace(gate, 'metric = "template_problems"\n')
    else:           # the gate worth 10 points, drc 10 instead of 20: still 100 in all
        text = text.replace("gate = true\npoints = 0\n", "gate = true\npoints = 10\n").replace("points = 20\n",
                                                                                                 "points = 10\n", 1)
    (tmp_path / "rubric.toml").write_text(text)
    with pytest.raises(ValueError, match=why):
        grade.rubric(tmp_path)


def test_lab2_rubric_rows():
    """Lab 2 (SPEC S-2): sign-off, function at both corners, hold with CLK stopped, width gate
    at most 22 sites (the limit is the rubric's), and the S-7 figures at tt against the reference
    (clock power and C-Q: factor 1.10; hold: factor 1 + the calibration's 10 ps margin)."""
    r = {c["name"]: c for c in grade.rubric(LAB2)["check"]}
    assert list(r) == ["originality", "template", "drc", "abutment", "lvs", "function_tt", "function_slow", "hold",
                       "width"] + FIGURE_ROWS
    assert (r["width"]["metric"], r["width"]["compare"]) == ("width_sites", "<=")
    assert r["width"]["limit"] == spec()["labs"]["lab2"]["max_sites"] == 22      # SPEC S-2 (test_spec.py)
    # the figures (issue 8 item 6), relative to the reference: clock power and C-Q at most 10 %
    # above it (lab 1's delay limit), hold at most the calibration's setup/hold gate above it
    lab1_delay = next(c for c in grade.rubric(LAB1)["check"] if c["name"] == "delay")
    for name, metric in zip(FIGURE_ROWS, ["clock_power_tt", "clkq_tt", "hold_time_tt"]):
        assert (r[name]["metric"], r[name]["compare"], r[name]["relative_to"]) == (metric, "<=", "reference")
    assert r["clock_power"]["limit"] == r["clkq"]["limit"] == lab1_delay["limit"] == 1.10
    assert "margin" not in r["clock_power"] and "margin" not in r["clkq"]
    assert r["hold_time"]["limit"] == 1
    assert r["hold_time"]["margin"] == round(calib.CALIB_FF_CONSTRAINT_ABS * 1e3, 9) == 10    # ns -> ps


def test_unknown_cell_is_refused():
    with pytest.raises(ValueError, match="has no cell erla_inv_9"):
        grade.grade(LAB1, cell="erla_inv_9")


@pytest.mark.parametrize("cell, load", [("erla_inv_1", 0.0234), ("erla_inv_4", 0.0936)])
def test_delay_is_timed_at_the_cells_figure_point(cell, load):
    """SPEC S-5: the figure load x drive (drive 4: 0.0936 pF), the figure slew 0.0966 ns."""
    assert char.figure_point(cell) == (0.0966, load)


@pytest.mark.parametrize("cell", list(LAB_OF))
def test_reference_scores_100(cli, cell):
    """The reference as `make grade LAB=… CELL=…` graded it (fixture cli)."""
    rep = cli[(cell, None)][1]
    assert rep.cell == cell and rep.total == 100, rep.table()
    assert all(r.measured for r in rep.rows), rep.table()
    gate = rep.row("originality")
    assert gate.gate and gate.passed and gate.value == 0 and rep.gated == "", rep.table()
    assert damage.reported(gate.detail, f"original: no kit cell within {100 * original.THRESHOLD:g} % on all three "
                           f"layers; nearest: kit cell {NEAREST_KIT_CELL[cell]} (orientation *"), gate.detail
    if LAB_OF[cell] == LAB1:
        slew, load = char.figure_point(cell)
        assert rep.row("delay").detail.startswith(f"at ({slew:g} ns, {load:g} pF): "), rep.row("delay").detail
    else:
        sites = build.generator(cell).SITES
        assert rep.row("width").value == sites and f"= {sites:g} sites" in rep.row("width").detail
        # the figure rows: measured on the reference itself, each naming its values (and the worse edge)
        for name in FIGURE_ROWS:
            row = rep.row(name)
            assert row.passed and row.value == row.reference, rep.table()
        assert damage.reported(rep.row("clock_power").detail, "tt: clock power * µW per flip-flop (0 % activity, D = 0;*")
        assert damage.reported(rep.row("clkq").detail, "tt: C-Q rise * ps, fall * ps; the worse: *")
        assert damage.reported(rep.row("hold_time").detail, "tt: hold D rise * ps, D fall * ps; the worse: D *")
        assert damage.reported(rep.row("hold_time").detail, "limit 1 × reference * + margin 10 = *")
        print("\n".join(f"{n}: {rep.row(n).value:.5g}\n{rep.row(n).detail}" for n in FIGURE_ROWS))
    data = report_json(rep)
    assert data["cell"] == cell and data["total"] == 100 and len(data["checks"]) == len(rep.rows)
    assert all(c["measured"] and c["error"] == "" and c["not_graded"] == "" for c in data["checks"])
    assert data["gated"] == ""


def _no_other_metric(monkeypatch) -> list:
    """Every metric but the originality gate's replaced by one that records its call and raises
    (a row it scored would be an error row); the grader's cache emptied. Returns the calls."""
    ran = []
    monkeypatch.setattr(grade, "_CACHE", {})
    for name in list(grade.METRICS):
        if name != "kit_copies":
            def called(ctx, name=name):
                ran.append(name)
                raise AssertionError(f"metric {name} was run")
            monkeypatch.setitem(grade.METRICS, name, called)
    return ran


def _assert_gated(rep: grade.Report, why: str) -> None:
    """The lab scores 0 by its originality gate: every other row not run, 0 points, not passed and
    saying `why` in its not_graded text, in the table and in the JSON report."""
    assert rep.total == 0 and damage.reported(rep.gated, "gate originality: *"), rep.table()
    table = rep.table()
    assert "total 0: gate originality: " in table and "  0/100" in table, table
    data = report_json(rep)
    assert data["total"] == 0 and data["gated"] == rep.gated
    for row, c in zip(rep.rows, data["checks"]):
        assert c["name"] == row.name
        if row.gate:
            continue
        assert not row.measured and row.value is None and row.score == 0 and not row.passed and row.error == "", table
        assert damage.reported(row.not_graded, why), row.not_graded
        assert c["measured"] is False and c["score"] == 0 and c["not_graded"] == row.not_graded
        assert f"NOT GRADED: {row.not_graded}"[:100] in table


@pytest.mark.parametrize("case", KIT_COPY_CASES)
def test_kit_copy_scores_0_on_the_whole_lab(settled, run_root, monkeypatch, case):
    """A kit cell copied as the lab's cell (as it is, or with pins moved, a bar added; a kit
    flip-flop as erla_tgff_1): the originality row was measured, fails and names the kit cell;
    the total is 0; no other row was run (its metric never called), each saying the submission
    is a copy of that kit cell, in the table and the JSON report."""
    rec = KIT_COPIES[case]
    ran = _no_other_metric(monkeypatch)
    gds = kit_copies.make(case, run_root / "grade_kit_copy" / case / f"{rec['as_cell']}.gds")
    rep = grade.grade(LAB_OF[rec["as_cell"]], gds, cell=rec["as_cell"], run_dir=run_root / f"grade_{case}")
    gate = rep.row("originality")
    assert gate.measured and gate.gate and not gate.passed and gate.score == 0 and gate.value >= 1, rep.table()
    assert damage.reported(gate.detail, rec["reason"]), gate.detail
    assert gate.detail.startswith(f"copy of kit cell {rec['kit_cell']} (orientation "), gate.detail
    _assert_gated(rep, f"the submission is a copy of kit cell {rec['kit_cell']}* (originality gate): the lab scores 0")
    assert ran == []
    print("\n" + rep.table())


def test_originality_gate_that_cannot_run_zeroes_the_lab(settled, run_root, monkeypatch):
    """The originality metric raising (as if the kit GDS were missing) on the reference: an error
    row, not a pass; the lab scores 0 and no other row is run, each saying the gate could not run."""
    ran = _no_other_metric(monkeypatch)

    def crash(ctx):
        raise FileNotFoundError("sg13g2_stdcell.gds: no such file (the kit GDS is missing)")

    monkeypatch.setitem(grade.METRICS, "kit_copies", crash)
    rep = grade.grade(LAB1, run_dir=run_root / "grade_gate_crash")
    gate = rep.row("originality")
    assert not gate.measured and not gate.passed and "kit GDS is missing" in gate.error, rep.table()
    _assert_gated(rep, "the originality gate could not run (FileNotFoundError: *kit GDS is missing*): "
                       "a gate that cannot run fails")
    assert ran == []


@pytest.mark.parametrize("cell", list(LAB_OF))
def test_starting_cell_is_legal_but_incomplete(gradings, cell):
    rep = gradings[("student", cell)].result()
    for check in ("template", "drc", "abutment"):
        assert rep.row(check).measured and rep.row(check).passed, rep.table()
    lvs = rep.row("lvs")
    assert lvs.measured and not lvs.passed and "Netlists don't match" in lvs.detail, rep.table()
    assert rep.total < 100, rep.table()


@pytest.mark.parametrize("name", sorted(ABUT_CASE["copy"]))
def test_case_abut_copy_fails_abutment_only(gradings, name):
    """The case's copy through its lab's grader: the abutment row (the copy in the grader's
    array, read back and checked by the sign-off's gate, then the kit's DRC) was measured, lost
    its points and names exactly the case's rules; the cell-alone DRC row and every other row
    pass, so the score is 100 less the abutment row's points."""
    rec = ABUT_CASE["copy"][name]
    rep = gradings[("abut_case", name)].result()
    print(rep.table())
    abut = rep.row("abutment")
    assert abut.metric == "abut_drc_violations" and abut.measured and abut.score == 0 and abut.value > 0, rep.table()
    rules = dict(re.findall(r"([\w.]+): (\d+)", abut.detail))
    assert set(rules) == set(rec["expect_abutment_rules"]), abut.detail
    alone = rep.row("drc")
    assert rec["expect_cell_alone"] == "pass" and alone.measured and alone.passed and alone.value == 0, rep.table()
    assert all(r.measured and r.passed for r in rep.rows if r.name != "abutment"), rep.table()
    assert rep.total == 100 - abut.points < 100, rep.table()


@pytest.mark.parametrize("case", GRADED)
def test_damaged_copy_loses_points(gradings, case):
    """Each row named in the case's `reason` was measured, scored 0 and names the fault; the
    rows of `grader_errors` are error rows (0 points, no catch); every other row was measured."""
    rec = damage.recipes()[case]
    if CLI_COPIES.get(rec["cell"]) == case:          # graded through `make grade`
        rep = gradings[("cli", rec["cell"])].result()[case][1]
    else:
        rep = gradings[("damaged", case)].result()
    errors = rec.get("grader_errors", [])
    fig = FIGURES["copy"].get(case, {})         # lab 2's figure rows (tests/cases/lab2_figures.toml)
    assert set(rec["reason"]) | set(errors) | set(fig.get("errors", {})) | set(fig.get("passed", [])) <= \
        {r.name for r in rep.rows}, "reason names no row of the lab"
    for row in rep.rows:
        if row.name in fig.get("errors", {}):
            assert not row.measured and row.score == 0 and not row.passed, rep.table()
            assert damage.reported(row.error, fig["errors"][row.name]), \
                f"{row.name} error did not name {fig['errors'][row.name]!r}:\n{row.error}"
        elif row.name in fig.get("passed", []):
            assert row.measured and row.passed and row.score == row.points, f"{row.detail}\n{row.error}\n{rep.table()}"
        elif row.name in rec["reason"]:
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


def test_every_lab2_copy_states_its_figure_rows():
    """Every lab 2 copy the grader grades says what its figure rows do (error naming the failed
    run, or pass): no copy's figures go unstated; the broken ones lose all three."""
    lab2 = {c for c in GRADED if LAB_OF[damage.recipes()[c]["cell"]] == LAB2}
    assert set(FIGURES["copy"]) == lab2
    for case, fig in FIGURES["copy"].items():
        assert sorted(list(fig.get("errors", {})) + fig.get("passed", [])) == sorted(FIGURE_ROWS), case
        broken = "lvs" in damage.recipes()[case]["reason"]
        assert bool(fig.get("errors")) == broken and bool(fig.get("passed")) == (not broken), case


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


def test_metric_that_crashes_is_an_error_row_not_a_catch(settled, run_root, monkeypatch):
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


def test_limit_relative_to_the_reference_factor_and_margin(tmp_path):
    """The generic checker's limit on a check relative to the reference: limit x reference for a
    factor-only row, limit x reference + margin for a margin row (the margin in the metric's
    unit, whatever the reference's sign); a row not relative keeps its limit; a margin on a row
    not relative to the reference is refused."""
    factor = {"name": "clkq", "limit": 1.10, "relative_to": "reference"}
    margin = {"name": "hold_time", "limit": 1, "margin": 10, "relative_to": "reference"}
    assert grade.limit_of(factor, 282.2) == 1.10 * 282.2
    assert grade.limit_of(margin, 3.5) == 3.5 + 10
    assert grade.limit_of(margin, -58.6) == -58.6 + 10
    assert grade.limit_of({**margin, "limit": 1.10}, 3.5) == 1.10 * 3.5 + 10
    assert grade.limit_of({"name": "width", "limit": 22}) == 22
    with pytest.raises(ValueError, match="no reference value"):
        grade.limit_of(factor)
    base = (LAB2 / "rubric.toml").read_text()
    for bad in ('[[check]]\nname = "x"\nmetric = "width_sites"\ncompare = "<="\nlimit = 22\nmargin = 1\npoints = 0\n',
                '[[check]]\nname = "x"\nmetric = "clkq_tt"\ncompare = "<="\nlimit = 1\nrelative_to = "reference"\n'
                'margin = "10 ps"\npoints = 0\n'):
        (tmp_path / "rubric.toml").write_text(base + "\n" + bad)
        with pytest.raises(ValueError, match="check x: margin must be a number on a check relative_to the reference"):
            grade.rubric(tmp_path)


def _planted(monkeypatch, tmp_path):
    """Plant S-7 bench figures in the figure metrics' input: a GDS path of its own per figures
    dict (the bench is never run), the grader's caches emptied for the test; returns a function
    giving the layout path of a figures dict."""
    monkeypatch.setattr(grade, "_CACHE", {})
    monkeypatch.setattr(grade, "_FF", {})
    monkeypatch.setattr(grade, "_FF_LOCKS", {})
    by_path = {}

    def layout(f: dict) -> Path:
        path = tmp_path / f"planted_{len(by_path)}.gds"
        path.write_text(json.dumps(f, sort_keys=True))      # its own content: its own sha
        by_path[str(path)] = dict(f)
        return path

    monkeypatch.setattr(grade, "ff_measure", lambda cell, gds, root: dict(by_path[str(gds)]))
    return layout


def _figure_cases():
    """(check, edge or None, reference, side): each figure row with its graded edge (C-Q and hold:
    either edge the worse) just inside and just outside its limit, for the planted reference; the
    hold row also for a reference whose hold is negative."""
    out = []
    for name, edges in (("clock_power", [None]), ("clkq", ["rise", "fall"]), ("hold_time", ["rise", "fall"])):
        refs = ["reference"] + (["reference_negative_hold"] if name == "hold_time" else [])
        out += [(name, e, ref, side) for e in edges for ref in refs for side in ("inside", "outside")]
    return out


FIGURE_KEY = {"clock_power": ("clock_power_d0", 1e6), "clkq": ("clkq", 1e12), "hold_time": ("hold", 1e12)}


@pytest.mark.parametrize("name, edge, ref, side", _figure_cases(),
                         ids=lambda v: str(v) if v is not None else "-")
def test_figure_gate_just_past(settled, monkeypatch, tmp_path, name, edge, ref, side):
    """Each figure row through the generic checker (grade.check, as grade() scores it), the bench's
    figures planted in its input: the submission's graded figure just inside its limit passes, just
    outside fails (factor rows: limit x (1 -/+ step); the margin row: limit -/+ step, in ps); the
    value is the worse edge's, and the detail names it."""
    layout = _planted(monkeypatch, tmp_path)
    c = next(c for c in grade.rubric(LAB2)["check"] if c["name"] == name)
    step = FIGURES["planted"]["step"]
    reff = FIGURES["planted"][ref]
    key, unit = FIGURE_KEY[name]
    keys = [key] if edge is None else [f"{key}_{e}" for e in ("rise", "fall")]
    graded = key if edge is None else f"{key}_{edge}"
    ref_value = max(reff[k] for k in keys) * unit                 # the reference's worse edge
    limit = c["limit"] * ref_value + c.get("margin", 0)           # as the rubric states it
    if "margin" in c:
        value = limit - step["margin"] if side == "inside" else limit + step["margin"]
    else:
        value = limit * (1 - step["factor"]) if side == "inside" else limit * (1 + step["factor"])
    sub = dict(reff)
    for k in keys:                          # the other edge well below the reference's worse one
        sub[k] = (ref_value - 50.0) / unit
    sub[graded] = value / unit
    row = grade.check(c, "erla_tgff_1", layout(sub), tmp_path / "sub", layout(reff), tmp_path / "ref")
    assert row.measured, row.error
    assert row.reference == pytest.approx(ref_value, rel=1e-12) and row.value == pytest.approx(value, rel=1e-12)
    assert row.passed == (side == "inside") and row.score == (row.points if side == "inside" else 0), row.detail
    assert f"= {limit:.5g}" in row.detail.splitlines()[-1], row.detail
    if edge is not None:
        assert damage.reported(row.detail, f"; the worse: {'D ' if name == 'hold_time' else ''}{edge} "), row.detail


def test_figure_rows_share_one_bench_run(settled, monkeypatch, tmp_path):
    """The three figure rows of one layout ask the bench once; a bench that raises gives each of
    them an error row naming the failure (asked once too), never a value."""
    layout = _planted(monkeypatch, tmp_path)
    calls = []
    good = FIGURES["planted"]["reference"]
    path = layout(good)
    bad = tmp_path / "bad.gds"
    bad.write_text("not a flip-flop")

    def bench(cell, gds, root):
        calls.append(str(gds))
        if str(gds) == str(bad):
            raise RuntimeError("clkq: the flip-flops did not capture the pattern (100 wrong)")
        return dict(good)

    monkeypatch.setattr(grade, "ff_measure", bench)
    rows = {c["name"]: c for c in grade.rubric(LAB2)["check"]}
    for name in FIGURE_ROWS:
        row = grade.check(rows[name], "erla_tgff_1", path, tmp_path / "s" / name, path, tmp_path / "r" / name)
        assert row.measured and row.passed, row.error
        row = grade.check(rows[name], "erla_tgff_1", bad, tmp_path / "b" / name, path, tmp_path / "r" / name)
        assert not row.measured and row.score == 0 and not row.passed and row.value is None
        assert row.error.startswith("FigureError: S-7 bench at tt (power d0, power clkq, search hold rise, "
                                    "search hold fall): RuntimeError: clkq: the flip-flops did not capture"), row.error
    assert calls == [str(path), str(bad)]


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


def test_make_grade_prints_the_score_table(cli):
    """`make grade LAB=1 [CELL=…] SUB=…` runs the pytest grader: a table with points per check,
    the total and the JSON report; a damaged submission makes it exit non-zero."""
    p = cli[("erla_inv_1", None)][0]
    assert p.returncode == 0, p.stdout[-3000:]
    assert "(erla_inv_1)" in p.stdout and "100/100" in p.stdout and "JSON report" in p.stdout, p.stdout[-3000:]
    p = cli[("erla_inv_1", "labels_swapped")][0]
    assert p.returncode != 0 and "100/100" not in p.stdout, p.stdout[-3000:]
    assert "Netlists don't match" in p.stdout, p.stdout[-3000:]


def test_make_grade_passes_the_cell(cli):
    p = cli[("erla_inv_4", None)][0]
    assert p.returncode == 0, p.stdout[-3000:]
    assert "(erla_inv_4)" in p.stdout and "100/100" in p.stdout and "0.0936 pF" in p.stdout, p.stdout[-3000:]
    p = cli[("erla_inv_4", "inv4_only_contact_removed")][0]
    assert p.returncode != 0 and "(erla_inv_4)" in p.stdout and "100/100" not in p.stdout, p.stdout[-3000:]
    p = make_grade("CELL=erla_inv_9")
    assert p.returncode != 0 and "has no cell erla_inv_9" in p.stdout + p.stderr, p.stdout[-3000:]


def test_make_grade_refuses_a_kit_copy(run_root):
    """`make grade LAB=1 SUB=<copy>.gds`, the kit's sg13g2_inv_1 with its pins moved onto the
    tracks: exit non-zero, 0/100, the originality row naming the kit cell, the others not graded."""
    gds = kit_copies.make("inv1_pins_on_tracks", run_root / "make_grade" / "kit_copy" / "erla_inv_1.gds")
    p = make_grade(f"SUB={gds}")
    assert p.returncode != 0 and "(erla_inv_1)" in p.stdout and "  0/100" in p.stdout, p.stdout[-3000:]
    assert "copy of kit cell sg13g2_inv_1 (orientation N, aligned by boundary)" in p.stdout, p.stdout[-3000:]
    assert "NOT GRADED: the submission is a copy of kit cell sg13g2_inv_1 (originality gate)" in p.stdout, \
        p.stdout[-3000:]


def test_make_grade_lab2(cli):
    """`make grade LAB=2` picks labs/lab2_tgff: the reference scores 100; D and CLK swapped make
    it exit non-zero, naming the LVS verdict."""
    p = cli[("erla_tgff_1", None)][0]
    assert p.returncode == 0, p.stdout[-3000:]
    assert "Lab 2 (erla_tgff_1)" in p.stdout and "100/100" in p.stdout and "JSON report" in p.stdout, p.stdout[-3000:]
    p = cli[("erla_tgff_1", "tgff_d_clk_swapped")][0]
    assert p.returncode != 0 and "(erla_tgff_1)" in p.stdout and "100/100" not in p.stdout, p.stdout[-3000:]
    assert "Netlists don't match" in p.stdout, p.stdout[-3000:]
