"""The abutment array read back (issue 33, case c-abut-array, part [array]): the array the DRC
gate checks is read from its GDS (erla.arrays.contents) and compared with what the README says it
holds (erla.arrays.problems), by the sign-off's gate (erla.signoff.abutment_drc) and by the lab
graders' abutment row (grade metric abut_drc_violations), on the very file each hands to the
kit's run_drc.py.

The sign-off's array holds everything. Damaged array builders (test-side monkeypatches of
erla.arrays, each a deliberate test bug) each fail the check with their named reason: the issue's
copy (each ERLA cell once, upright, in one row, no kit cell), no cell mirrored, one row, rows not
sharing rails (all upright), a kit neighbour left out, one ordered pair's edge pairing missing,
a gap and an overlap between neighbours; a kit neighbour that is not the kit's cell; and a
missing, garbled or empty array GDS. A failing array stops both gates before any DRC runs.
No kit DRC runs in this file (the arrays' DRC runs are tests/test_signoff.py's and
tests/test_graders.py's)."""
from __future__ import annotations

import pytest
import klayout.db as db

import damage
import shared_cases
from erla import arrays, build, drc, grade, kit, signoff
from erla.spec import ROOT

CASE = shared_cases.load("c-abut-array")
ERLA = build.cell_names()
NO_DRC = "the gate ran the kit's DRC on an array it should have refused"


def _no_drc(monkeypatch) -> list:
    """erla.drc.run replaced by a recorder (the calls' GDS paths): a gate that refuses an array
    never gets there."""
    calls = []
    monkeypatch.setattr(drc, "run", lambda gds, *a, **kw: calls.append(gds))
    return calls


@pytest.fixture(scope="module")
def signoff_array(run_root):
    """The sign-off's array, written as erla.signoff writes it (build_array's defaults)."""
    return arrays.build_array(out=run_root / "arrays" / "erla_abut.gds")


# ---------------------------------------------------------------- the case's [array] and the checker
def test_checker_wants_what_the_case_and_readme_state():
    """The checker's numbers are the case's [array]: 3 rows, orientations R0 and MX, the kit
    neighbours the README names."""
    a = CASE["array"]
    assert a["rows"] == arrays.ROWS == len(arrays.ROW_ORIGINS)
    assert a["row_orientations"] == list(arrays.ROW_ORIENTATIONS)
    assert a["kit_neighbours"] == arrays.KIT_NEIGHBOURS
    assert a["each_erla_cell_in_each_row"] == ["upright", "mirrored about y"]
    assert "every ordered pair" in a["erla_pairs"] and "four edge pairings" in a["erla_pairs"]
    readme = (ROOT / "README.md").read_text()
    assert all(f"`{k}`" in readme for k in arrays.KIT_NEIGHBOURS)


def test_signoff_array_holds_everything(signoff_array):
    """The sign-off's array, read back: 3 rows (MX, R0, MX bottom up) sharing VSS and VDD; in each
    row every ERLA cell upright and mirrored, each edge beside each kit neighbour, and every
    ordered pair of ERLA cells (with itself too) in the four edge pairings; no problem."""
    gds, top = signoff_array
    assert arrays.problems(gds, top, ERLA) == []
    ps = arrays.contents(gds, top)
    rows = arrays._rows(ps)
    assert [r[0].orient for r in rows] == ["MX", "R0", "MX"]
    assert {p.cell for p in ps} == set(ERLA) | set(arrays.KIT_NEIGHBOURS)
    for row in rows:
        side = {((p.cell, p.mirrored), (q.cell, q.mirrored)) for p, q in zip(row, row[1:])}
        want = {((a, ma), (b, mb)) for a in ERLA for b in ERLA for ma in (False, True) for mb in (False, True)}
        assert want <= side and len(want) == 4 * len(ERLA) ** 2


def test_grader_array_holds_everything(cell_gds, tmp_path):
    """The lab grader's array (one ERLA cell, read from the submission's GDS) holds everything
    for that cell."""
    gds, top = arrays.build_array(["erla_inv_1"], out=tmp_path / "abut.gds", top="erla_inv_1_abut",
                                  sources={"erla_inv_1": cell_gds["erla_inv_1"]})
    assert arrays.problems(gds, top, ["erla_inv_1"]) == []


@pytest.mark.parametrize("garble", ["no box", "no y", "two boxes", "unknown key", "no such layer"])
def test_case_copy_that_cannot_be_read_stops(garble):
    """A copy of the case that box_copy cannot read raises, never a recipe without the fault."""
    rec = dict(CASE["copy"]["m1_edge_stub"])
    if garble == "no box":
        del rec["metal1_box_x_um"]
    elif garble == "no y":
        del rec["metal1_box_y_um"]
    elif garble == "two boxes":
        rec.update(gatpoly_box_x_um=[0.1, 0.2], gatpoly_box_y_um=[1.5, 1.7])
    elif garble == "unknown key":
        rec["metal1_box_shift_um"] = 0.01
    else:
        rec = {("metalx" + k[len("metal1"):] if k.startswith("metal1") else k): v for k, v in rec.items()}
    with pytest.raises(shared_cases.CaseError):
        shared_cases.box_copy(rec)
    src = CASE["copy"]["m1_edge_stub"]
    assert shared_cases.box_copy(src) == {"cell": src["cell"], "op": "box_at", "layer": "Metal1",
                                          "x_um": src["metal1_box_x_um"], "y_um": src["metal1_box_y_um"]}


# ---------------------------------------------------------------- damaged builders
def _issue_copy(monkeypatch) -> None:
    """DELIBERATE TEST BUG (the issue's copy): each ERLA cell once, upright, in one row, with no
    kit cell and no mirrored cell."""
    monkeypatch.setattr(arrays, "row_sequence", lambda ly, erla, neighbours: [(ly.cell(n), False) for n in erla])
    monkeypatch.setattr(arrays, "ROW_ORIGINS", ((0, False),))


def _no_mirrored(monkeypatch) -> None:
    """DELIBERATE TEST BUG: every cell mirrored about y left out of the rows."""
    real = arrays.row_sequence
    monkeypatch.setattr(arrays, "row_sequence", lambda ly, e, n: [(c, m) for c, m in real(ly, e, n) if not m])


def _one_row(monkeypatch) -> None:
    """DELIBERATE TEST BUG: only the upright middle row."""
    monkeypatch.setattr(arrays, "ROW_ORIGINS", ((0, False),))


def _rows_not_sharing_rails(monkeypatch) -> None:
    """DELIBERATE TEST BUG: three rows stacked all upright (R0): VDD of one row meets VSS of the next."""
    monkeypatch.setattr(arrays, "ROW_ORIGINS", ((0, False), (1, False), (-1, False)))


def _kit_neighbour_missing(monkeypatch) -> None:
    """DELIBERATE TEST BUG: the kit's sg13g2_inv_4 left out of the rows."""
    real = arrays.row_sequence
    monkeypatch.setattr(arrays, "row_sequence",
                        lambda ly, e, n: real(ly, e, [k for k in n if k != "sg13g2_inv_4"]))


def _pairing_missing(monkeypatch) -> None:
    """DELIBERATE TEST BUG: a kit sg13g2_fill_1 put between erla_inv_1 and a mirrored erla_inv_4
    wherever they would stand side by side: the pairing erla_inv_1 | erla_inv_4 mirrored is gone."""
    real = arrays.row_sequence

    def seq(ly, e, n):
        out = []
        for c, m in real(ly, e, n):
            if out and (out[-1][0].name, out[-1][1], c.name, m) == ("erla_inv_1", False, "erla_inv_4", True):
                out.append((ly.cell("sg13g2_fill_1"), False))
            out.append((c, m))
        return out
    monkeypatch.setattr(arrays, "row_sequence", seq)


def _width_off(delta: int):
    def patch(monkeypatch) -> None:
        """DELIBERATE TEST BUG: erla_inv_4 taken `delta` dbu wider (a gap) or narrower (an overlap)
        than its prBoundary when the next cell is placed."""
        real = arrays._width
        monkeypatch.setattr(arrays, "_width", lambda c: real(c) + (delta if c.name == "erla_inv_4" else 0))
    return patch


# name -> (the deliberate test bug, reasons the problems must name: '*' stands for any text)
ROW = "row ? (R0, y 0..3.78 µm): "
DAMAGED = {
    "issue_copy": (_issue_copy, ["1 row, not 3", "no row in orientation MX", ROW + "erla_inv_1 never mirrored about y",
                                 ROW + "no kit neighbour sg13g2_fill_1",
                                 ROW + "the left edge of erla_inv_1 never abuts kit neighbour sg13g2_fill_1",
                                 ROW + "no erla_inv_1 | erla_inv_1 (erla_inv_1's right edge against "
                                       "erla_inv_1's left edge)",
                                 ROW + "no erla_inv_4 | erla_inv_1 *"]),
    "no_mirrored": (_no_mirrored, [ROW + "erla_tgff_1 never mirrored about y",
                                   ROW + "no erla_inv_1 | erla_inv_4 mirrored (erla_inv_1's right edge against "
                                         "erla_inv_4's right edge)"]),
    "one_row": (_one_row, ["1 row, not 3", "no row in orientation MX"]),
    "rows_not_sharing_rails": (_rows_not_sharing_rails, [
        "rows 1 and 2 do not share a rail at y 3.78 µm: row 1 has VDD there, row 2 VSS",
        "rows 0 and 1 do not share a rail at y 0 µm: row 0 has VDD there, row 1 VSS", "no row in orientation MX"]),
    "kit_neighbour_missing": (_kit_neighbour_missing, [
        ROW + "no kit neighbour sg13g2_inv_4",
        ROW + "the right edge of erla_tgff_1 never abuts kit neighbour sg13g2_inv_4"]),
    "pairing_missing": (_pairing_missing, [ROW + "no erla_inv_1 | erla_inv_4 mirrored (erla_inv_1's right edge against "
                                                 "erla_inv_4's right edge)"]),
    "gap": (_width_off(10), [ROW + "gap of 0.01 µm between erla_inv_4 and *"]),
    "overlap": (_width_off(-5), [ROW + "overlap of 0.005 µm between erla_inv_4 and *"]),
}


def _damaged_array(monkeypatch, tmp_path, name: str) -> tuple:
    DAMAGED[name][0](monkeypatch)
    return arrays.build_array(out=tmp_path / f"{name}.gds")


@pytest.mark.parametrize("name", list(DAMAGED))
def test_damaged_array_fails_the_check(monkeypatch, tmp_path, name):
    """Each damaged builder's array fails the check, its problems naming the fault; through the
    sign-off's gate it raises with them and no DRC runs."""
    gds, top = _damaged_array(monkeypatch, tmp_path, name)
    probs = arrays.problems(gds, top, ERLA)
    text = "\n".join(probs)
    for reason in DAMAGED[name][1]:
        assert damage.reported(text, reason), f"{name}: {reason!r} not among\n{text}"
    calls = _no_drc(monkeypatch)
    with pytest.raises(arrays.ArrayError, match="does not hold what it must") as e:
        signoff.abutment_drc(gds, tmp_path / "drc", top)
    assert all(p in str(e.value) for p in probs)
    assert calls == [], NO_DRC


def test_pairing_missing_is_the_only_problem(monkeypatch, tmp_path):
    """The array with one pairing taken out lacks that pairing, once a row, and nothing else."""
    gds, top = _damaged_array(monkeypatch, tmp_path, "pairing_missing")
    probs = arrays.problems(gds, top, ERLA)
    assert len(probs) == arrays.ROWS and all(
        p.endswith(": no erla_inv_1 | erla_inv_4 mirrored (erla_inv_1's right edge against erla_inv_4's right edge)")
        for p in probs), probs


@pytest.mark.parametrize("name", ["issue_copy", "one_row"])
def test_grader_refuses_a_damaged_array(monkeypatch, cell_gds, tmp_path, name):
    """The lab grader's abutment metric on a damaged builder's array raises the check's reasons
    (an error row, 0 points, never a pass) and runs no DRC."""
    DAMAGED[name][0](monkeypatch)
    calls = _no_drc(monkeypatch)
    ctx = grade.Ctx("erla_inv_1", cell_gds["erla_inv_1"], tmp_path)
    with pytest.raises(arrays.ArrayError, match="1 row, not 3"):
        grade.METRICS["abut_drc_violations"](ctx)
    assert calls == [], NO_DRC
    rb = grade.rubric(grade.lab_dir(1))
    c = next(c for c in rb["check"] if c["metric"] == "abut_drc_violations")
    grade._CACHE.pop((c["metric"], "erla_inv_1", grade._sha(ctx.gds)), None)     # measured afresh here
    row = grade.check(c, "erla_inv_1", ctx.gds, tmp_path / "sub", ctx.gds, tmp_path / "ref")
    grade._CACHE.pop((c["metric"], "erla_inv_1", grade._sha(ctx.gds)), None)
    assert not row.measured and row.score == 0 and not row.passed and "1 row, not 3" in row.error, row


def test_kit_neighbour_not_from_the_kit(signoff_array, tmp_path):
    """A kit neighbour whose drawing is not the kit GDS's cell (sg13g2_inv_1 with one extra
    Metal1 box inside, its rails kept) is named, and nothing else."""
    gds, top = signoff_array
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell("sg13g2_inv_1")
    c.shapes(ly.find_layer(*kit.layer("Metal1"))).insert(db.Box(500, 1700, 660, 2300))
    out = tmp_path / "kit_changed.gds"
    ly.write(str(out))
    assert arrays.problems(out, top, ERLA) == [
        "kit neighbour sg13g2_inv_1 is not the cell sg13g2_inv_1 of the kit's sg13g2_stdcell.gds"]


# ---------------------------------------------------------------- the gate's input removed or garbled
def _garbled(tmp_path, how: str, signoff_array) -> tuple:
    gds, top = signoff_array
    out = tmp_path / f"{how}.gds"
    if how == "missing":
        return out, top, "no such file"
    if how == "garbled":
        data = gds.read_bytes()
        out.write_bytes(data[: len(data) // 2] + b"\x00garbled" * 8)
        return out, top, "unreadable"
    if how == "no top cell":
        out.write_bytes(gds.read_bytes())
        return out, "erla_abut_elsewhere", "no top cell erla_abut_elsewhere"
    ly = db.Layout()                        # "flattened": the top cell's drawing, no cell placed
    ly.read(str(gds))
    ly.cell(top).flatten(True)
    ly.write(str(out))
    return out, top, "places no cell"


@pytest.mark.parametrize("how", ["missing", "garbled", "no top cell", "flattened"])
def test_array_gds_missing_or_garbled_fails(signoff_array, monkeypatch, tmp_path, how):
    """An array GDS that is missing, garbled, lacks the top cell or places no cell is a problem,
    never a pass: the check names it and the sign-off's gate raises without running the DRC."""
    gds, top, why = _garbled(tmp_path, how, signoff_array)
    probs = arrays.problems(gds, top, ERLA)
    assert len(probs) == 1 and why in probs[0], probs
    calls = _no_drc(monkeypatch)
    with pytest.raises(arrays.ArrayError, match=why):
        signoff.abutment_drc(gds, tmp_path / "drc", top)
    assert calls == [], NO_DRC


def test_gate_checks_the_file_it_hands_to_the_drc(signoff_array, monkeypatch, tmp_path):
    """The sign-off's gate reads back the very file it then hands to the kit's DRC."""
    gds, top = signoff_array
    read = []
    real = arrays.problems
    monkeypatch.setattr(arrays, "problems", lambda g, t, *a, **kw: read.append((g, t)) or real(g, t, *a, **kw))
    calls = _no_drc(monkeypatch)
    signoff.abutment_drc(gds, tmp_path / "drc", top)
    assert read == [(gds, top)] and calls == [gds]


def test_signoff_command_refuses_a_damaged_array(monkeypatch, tmp_path, capsys):
    """`python3 -m erla.signoff drc` (signoff.run_drc) with the issue's copy of the builder: the
    array is not run, its line names why, and the verdict is a failure; with the builder as it
    is, the same command passes (the DRC replaced by a clean result, the build folder by a
    temporary one)."""
    from erla import signoff as so
    monkeypatch.setattr(so, "build_dir", lambda: tmp_path)
    monkeypatch.setattr(arrays, "build_dir", lambda: tmp_path)
    monkeypatch.setattr(drc, "run", lambda gds, run_dir, top=None, **kw: drc.DrcResult(
        gds, top or "", 0, 1, {}, {"feol": 1}))
    assert so.run_drc([]) is True
    _issue_copy(monkeypatch)
    assert so.run_drc([]) is False
    out = capsys.readouterr().out
    assert damage.reported(out, "DRC erla_abut * NOT RUN: abutment array erla_abut.gds (erla_abut) does not hold "
                                "what it must (* problems): 1 row, not 3; *"), out
