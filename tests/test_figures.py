"""The figure table in README.md and reports/figures.md is what our runs give now (within the
Liberty gate of 1 %), and it states every figure the issue asks for."""
from __future__ import annotations

import re

import pytest

from erla import build, figures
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
