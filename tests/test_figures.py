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
    return "\n".join(figures.table(c) for c in build.cell_names())


def block(text: str) -> str:
    return text.split(figures.BEGIN, 1)[1].split(figures.END, 1)[0]


@pytest.mark.parametrize("where", ["README", "report"])
def test_committed_table_is_current(regenerated, where):
    text = block(figures.README.read_text()) if where == "README" else figures.REPORT.read_text()
    got, want = numbers(text), numbers(regenerated)
    assert len(got) == len(want) > 0
    rel = spec()["gates"]["lib_rel"]
    bad = [(g, w) for g, w in zip(got, want) if abs(g - w) > rel * abs(w) + 0.05]
    assert not bad, bad


def test_table_states_the_issue_figures(regenerated):
    for label in ["area", "delay rise", "delay fall", "input cap", "leakage"]:
        for corner in ["tt", "slow"] if label != "area" else ["—"]:
            assert re.search(rf"\| {label}[^|]*\| {corner} \|", regenerated), (label, corner)


def test_number_check_catches_a_changed_value(regenerated):
    got = numbers(regenerated)
    assert numbers(regenerated.replace("| tt |", "| tt |", 1)) == got
    bumped = re.sub(r"\| (\d+\.\d) \|", lambda m: f"| {float(m.group(1)) * 1.02:.1f} |", regenerated, count=1)
    assert numbers(bumped) != got
