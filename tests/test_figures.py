"""The figure table in README.md and reports/figures.md is what our runs give now (within the
Liberty gate of 1 %), and it states every figure the issue asks for."""
from __future__ import annotations

import re

import pytest

import shared_cases
from erla import build, figures
from erla.char import figure_point
from erla.spec import spec


def numbers(text: str) -> list[float]:
    rows = [ln for ln in text.splitlines() if ln.startswith("| ") and not ln.startswith("| figure")]
    return [float(x) for ln in rows for x in re.findall(r"(?<![\w.])-?\d+\.?\d*(?:e-?\d+)?", ln)]


@pytest.fixture(scope="module")
def regenerated():
    return "\n".join(figures.table(c) for c in build.combinational_cells())


def block(text: str, begin: str = figures.BEGIN, end: str = figures.END) -> str:
    return text.split(begin, 1)[1].split(end, 1)[0]


def mismatches(text: str, regenerated: str) -> list:
    """Numbers of `text` off the regenerated table by more than the Liberty gate (1 %) plus half
    the last printed digit (tables print 0.1 ps, 0.001 fF)."""
    got, want = numbers(text), numbers(regenerated)
    if len(got) != len(want) or not want:
        return [("count", len(got), len(want))]
    rel = spec()["gates"]["lib_rel"]
    return [(g, w) for g, w in zip(got, want) if abs(g - w) > rel * abs(w) + 0.05]


@pytest.mark.parametrize("where", ["README", "report"])
def test_committed_table_is_current(regenerated, where):
    text = (figures.README if where == "README" else figures.REPORT).read_text()
    assert mismatches(block(text), regenerated) == []


@pytest.fixture(scope="module")
def ff_regenerated():
    return "\n".join(figures.ff_table(c) for c in build.sequential_cells())


@pytest.mark.parametrize("where", ["README", "report"])
def test_committed_flipflop_table_is_current(ff_regenerated, where):
    """The flip-flop table (CLK->Q, setup, hold, CLK cap, leakage of erla_tgff_1 beside the kit's
    sg13g2_dfrbpq_1) in README.md and reports/figures.md is what lib/ and the kit's Liberty say."""
    text = (figures.README if where == "README" else figures.REPORT).read_text()
    got = block(text, figures.FF_BEGIN, figures.FF_END)
    assert mismatches(got, ff_regenerated) == []
    for label in ["CLK→Q rise", "CLK→Q fall", "setup, D rise", "setup, D fall", "hold, D rise",
                  "hold, D fall", "CLK capacitance", "leakage"]:
        for corner in ["tt", "slow"]:
            assert re.search(rf"\| {label}[^|]*\| {corner} \|", got), (label, corner)


@pytest.mark.parametrize("factor", [1.011, 0.989])
def test_flipflop_table_check_fails_just_past_its_gate(ff_regenerated, factor):
    row = re.search(r"\| CLK→Q rise \(ps\) \| slow \| (\d+\.\d) \|", ff_regenerated)
    moved = ff_regenerated.replace(row.group(0), row.group(0).replace(row.group(1), f"{float(row.group(1)) * factor:.1f}"))
    assert mismatches(moved, ff_regenerated) != []


def test_table_states_the_issue_figures(regenerated):
    for label in ["area", "delay rise", "delay fall", "input cap", "leakage"]:
        for corner in ["tt", "slow"] if label != "area" else ["—"]:
            assert re.search(rf"\| {label}[^|]*\| {corner} \|", regenerated), (label, corner)


@pytest.mark.parametrize("factor", [1.011, 0.989])
def test_number_check_fails_just_past_its_gate(regenerated, factor):
    """The slow rise delay (over 100 ps, so the digit slack is under 0.05 %) moved 1.1 % up or
    down is reported; the table as it stands is not."""
    assert mismatches(regenerated, regenerated) == []
    row = re.search(r"\| delay rise \(ps\) \| slow \| (\d+\.\d) \|", regenerated)
    moved = regenerated.replace(row.group(0), row.group(0).replace(row.group(1), f"{float(row.group(1)) * factor:.1f}"))
    assert mismatches(moved, regenerated) != []


# ---------------------------------------------------------------- input cap, like with like (issue 28)
# The case c-incap: a bench written apart from the project (one definition for both cells: charge
# drawn from the pin from the start of its edge to its 50 % crossing, over VDD/2; mean of both
# edges; Magic extraction; tt) gives each pair's input caps and ratio at a point and over the 49
# table points. Here: our characterizer at the case's point on both cells, and the ratio each
# table prints beside the two cells.
INCAP = shared_cases.load("c-incap")
PAIRS = [k for k in INCAP if "_vs_" in k]
CAP_ROW = re.compile(r"^\| input cap([^|]*)\| (tt|slow) \| ([\d.]+) \| ([\d.]+)(?: \[[\d.]+\])? \| ([\d.]+) \|$", re.M)


def _pair(key: str) -> tuple[str, str]:
    ours, kit_cell = key.split("_vs_")
    return ours, kit_cell


@pytest.mark.parametrize("key", PAIRS)
def test_case_incap_at_its_point(run_root, key):
    """Both cells measured by the characterizer at the case's point (tt): the ratio within the
    case's tolerance of its ratio."""
    from erla import extract
    ours, kit_cell = _pair(key)
    c = INCAP[key]
    pt = (c["point"]["slew_ns"], c["point"]["load_pF"])
    root = run_root / "case_incap" / key
    a = figures.cin_at(ours, build.build_gds(ours), ["tt"], root / ours, pt)["tt"]
    b = figures.cin_at(kit_cell, extract.kit_cell_gds(kit_cell, root), ["tt"], root / kit_cell, pt)["tt"]
    print(f"{key} at {pt}: {a:.3f} / {b:.3f} fF = {a / b:.4f}; the case {c['erla_fF']} / {c['kit_fF']} = {c['ratio']}")
    assert abs(a / b - c["ratio"]) <= INCAP["tolerance"]["ratio"], (a, b, a / b, c["ratio"])


def _printed_ratios(text: str) -> dict:
    """{(cell, row words, corner): ratio} of every input-cap row of the inverter tables."""
    out, cell = {}, None
    for ln in text.splitlines():
        m = re.match(r"#### `(\w+)` beside", ln)
        if m:
            cell = m.group(1)
        r = CAP_ROW.match(ln)
        if r and cell:
            out[(cell, r.group(1).strip(), r.group(2))] = float(r.group(5))
    return out


@pytest.mark.parametrize("where", ["regenerated", "README", "report"])
def test_case_incap_ratio_in_the_table(regenerated, where):
    """Every input-cap ratio a table prints at tt (each input-cap row names its definition: at the
    figure point, or a mean over the 49 points) within the case's tolerance of the case's ratio of
    that definition; the figure point's row is there for every pair."""
    text = regenerated if where == "regenerated" else block(
        (figures.README if where == "README" else figures.REPORT).read_text())
    got = _printed_ratios(text)
    tol = INCAP["tolerance"]["ratio"]
    for key in PAIRS:
        ours, _ = _pair(key)
        c = INCAP[key]
        fig_pt = tuple(c["point"].values()) == figure_point(ours)
        rows = {w: r for (cell, w, corner), r in got.items() if cell == ours and corner == "tt"}
        assert rows, f"{ours}: no input-cap row at tt"
        for words, r in rows.items():
            if words == "at the figure point (fF)":
                assert fig_pt, f"{ours}: the case's point is not the figure point"
                want = c["ratio"]
            elif "49" in words:
                want = c["mean49_ratio"]
            else:
                raise AssertionError(f"{ours}: input-cap row {words!r} names no definition")
            assert abs(r - want) <= tol, f"{ours} input cap {words}: ratio {r}, the case {want} (± {tol})"
        assert "at the figure point (fF)" in rows, rows


def test_incap_row_reader_fails_just_past():
    """The check above on a planted table: a ratio just past the tolerance fails, just inside passes."""
    c = INCAP[PAIRS[0]]
    ours, _ = _pair(PAIRS[0])
    tol = INCAP["tolerance"]["ratio"]
    for r, ok in ((c["ratio"] + tol * 1.2, False), (c["ratio"] - tol * 1.2, False), (c["ratio"] + tol * 0.8, True)):
        text = f"#### `{ours}` beside `x`\n| input cap at the figure point (fF) | tt | 3.000 | 3.000 [2.867] | {r:.3f} |\n"
        got = _printed_ratios(text)
        assert len(got) == 1
        assert (abs(next(iter(got.values())) - c["ratio"]) <= tol) == ok
