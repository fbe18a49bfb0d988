"""Lab 1 grader (pytest): `make grade LAB=1 [CELL=erla_inv_4] SUB=path` (a GDS holding the cell,
or a generator module; CELL defaults to erla_inv_1). Each rubric check is one test; the score
table and JSON report are printed at the end."""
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
    return grade.grade(LAB, Path(sub) if sub else None, cell=os.environ.get("ERLA_CELL") or None)


@pytest.mark.parametrize("check", [c["name"] for c in CHECKS])
def test_check(report, check):
    row = report.row(check)
    assert row.measured, f"{check}: not measured: {row.error}"
    assert row.passed, f"{check}: value {row.value} not {row.compare} {row.limit}: {row.detail}"
