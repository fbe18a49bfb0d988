"""Lab 1 grader (pytest): `make grade LAB=1 SUB=path` (a GDS holding erla_inv_1, or a generator
module). Each rubric check is one test; the score table and JSON report are printed at the end."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from erla import grade

LAB = Path(__file__).resolve().parent
CHECKS = grade.rubric(LAB)["check"]


@pytest.fixture(scope="module")
def report():
    sub = os.environ.get("ERLA_SUB") or None
    return grade.grade(LAB, Path(sub) if sub else None)


@pytest.mark.parametrize("check", [c["name"] for c in CHECKS])
def test_check(report, check):
    row = report.row(check)
    assert row.passed, f"{check}: value {row.value} not {row.compare} {row.limit} {row.detail}"
